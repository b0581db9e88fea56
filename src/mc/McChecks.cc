// Latch timing checks under mismatch: per sample, bracketing searches whose
// candidates run in one deck per sample and round.
#include "mc/McChecks.hh"

#include <cmath>
#include <limits>

#include "liberty/FuncExpr.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

// First candidates at nominal +- (10 ps + 1 % of the ramps): mismatch moves
// a check's threshold by a few ps at sharp edges, tens of ps at 2.5 ns ramps.
constexpr double kFirstStepFloor = 10e-12;
constexpr double kFirstStepOfRamps = 0.01;
double firstStep(double t_close, double td) {
  return kFirstStepFloor + kFirstStepOfRamps * (t_close + td);
}
constexpr int kMaxRounds = 16;
const double kNaN = std::numeric_limits<double>::quiet_NaN();

struct Search {
  size_t table;       // index into the McCheckTable list
  size_t point;       // row-major over the table's grid
  CheckKind kind;
  bool data_rises;
  CheckBench::Ramps ramps;
  std::vector<CheckRootFinder> finders;  // per sample
  std::vector<double> dq_open;           // per sample (setup)
};

// The far candidate that gives the reference delay (setup's wide-open
// data-to-Q, a flop's undisturbed clock-to-Q): the high end of the nominal
// search's bracket.
double openOffset(const Search &s) { return checkBracket(s.kind, s.ramps).hi; }

}  // namespace

CheckRootFinder::CheckRootFinder(double nominal, double step, double tol)
    : nominal_(nominal), step_(step), tol_(tol), lo_(kNaN), hi_(kNaN), m_lo_(kNaN),
      m_hi_(kNaN) {}

std::vector<double> CheckRootFinder::next() const {
  if (done_) return {};
  if (!have_lo_ && !have_hi_) return {nominal_ - step_, nominal_ + step_};
  double grow = step_ * std::pow(2.0, expansions_ + 1);
  if (!have_hi_) return {lo_ + grow, lo_ + 2 * grow};
  if (!have_lo_) return {hi_ - grow, hi_ - 2 * grow};
  if (marginsBracket()) return {falsePosition()};
  double q = 0.25 * (hi_ - lo_);
  return {lo_ + q, lo_ + 2 * q, lo_ + 3 * q};
}

bool CheckRootFinder::marginsBracket() const {
  return !std::isnan(m_lo_) && !std::isnan(m_hi_) && m_lo_ < 0 && m_hi_ > 0;
}

// The Illinois variant halves the margin of an end kept twice running, so
// the bracket closes from both sides.
double CheckRootFinder::falsePosition() const {
  double ml = m_lo_ * (kept_ >= 2 ? std::pow(0.5, kept_ - 1) : 1.0);
  double mh = m_hi_ * (kept_ <= -2 ? std::pow(0.5, -kept_ - 1) : 1.0);
  return lo_ + (hi_ - lo_) * (-ml) / (mh - ml);
}

bool CheckRootFinder::record(double x, bool pass, double margin, std::string *why) {
  ++runs_;
  if (pass) {
    if (have_lo_ && x <= lo_) {
      *why = "passes at " + spiceNumber(x) + " s below a fail at " + spiceNumber(lo_) + " s";
      return false;
    }
    if (!have_hi_ || x < hi_) {
      hi_ = x, m_hi_ = margin, have_hi_ = true;
      kept_ = kept_ > 0 ? kept_ + 1 : 1;
    }
  } else {
    if (have_hi_ && x >= hi_) {
      *why = "fails at " + spiceNumber(x) + " s above a pass at " + spiceNumber(hi_) + " s";
      return false;
    }
    if (!have_lo_ || x > lo_) {
      lo_ = x, m_lo_ = margin, have_lo_ = true;
      kept_ = kept_ < 0 ? kept_ - 1 : -1;
    }
  }
  settle();
  return true;
}

void CheckRootFinder::settle() {
  if (!have_lo_ || !have_hi_) {
    ++expansions_;
    return;
  }
  if (hi_ - lo_ > tol_) return;
  x_ = marginsBracket() ? falsePosition() : hi_;
  done_ = true;
}

namespace {

// Every grid point of every check table of the latch or flop, one search
// per sample.
bool wanted(const std::string &timing_type, const std::vector<std::string> &kinds) {
  if (kinds.empty()) return true;
  for (const std::string &k : kinds)
    if (timing_type.rfind(k, 0) == 0) return true;
  return false;
}

std::vector<Search> plannedMcSearches(const Cell &cell, const CheckBench &lb, int n,
                                      double tol, const std::vector<std::string> &kinds,
                                      std::vector<McCheckTable> *tables) {
  std::vector<Search> searches;
  for (const Pin &p : cell.pins)
    for (const TimingArc &t : p.timing) {
      if (!t.isConstraint() || !wanted(t.timing_type, kinds)) continue;
      for (const char *name : {"rise_constraint", "fall_constraint"}) {
        const Table *nom = t.table(name);
        if (!nom) continue;
        bool rises = std::string(name) == "rise_constraint";
        for (size_t i = 0; i < nom->rows(); ++i)
          for (size_t j = 0; j < nom->cols(); ++j) {
            Search s{tables->size(), i * nom->cols() + j, checkKindOf(t.timing_type), rises,
                     lb.ramps(*nom, i, j, rises), {}, std::vector<double>(static_cast<size_t>(n))};
            for (int k = 0; k < n; ++k)
              s.finders.emplace_back(nom->at(i, j), firstStep(s.ramps.t_close, s.ramps.td), tol);
            searches.push_back(s);
          }
        tables->push_back({p.name, t.timing_type, name, *nom,
                           std::vector<std::vector<double>>(static_cast<size_t>(n))});
      }
    }
  return searches;
}

// Per sample: (search, x) of every candidate to run this round.
std::vector<std::vector<std::pair<size_t, double>>> roundPlan(const std::vector<Search> &searches,
                                                              const CheckBench &lb, int n,
                                                              int round) {
  std::vector<std::vector<std::pair<size_t, double>>> plan(static_cast<size_t>(n));
  for (size_t si = 0; si < searches.size(); ++si)
    for (size_t k = 0; k < static_cast<size_t>(n); ++k) {
      const Search &s = searches[si];
      if (round == 0 && lb.needsReference(s.kind)) plan[k].push_back({si, openOffset(s)});
      for (double x : s.finders[k].next()) plan[k].push_back({si, x});
    }
  return plan;
}

// Records one sample's round: every candidate's pass and margin.
void recordSample(std::vector<Search> &searches, const std::vector<McCheckTable> &tables,
                  const std::vector<std::pair<size_t, double>> &plan, size_t k,
                  const SpiceResult &res, const CheckBench &lb, const std::string &cell,
                  int round) {
  double vout = lb.vout();
  MeasureLog log = parseMeasureLog(res.output);
  for (size_t c = 0; c < plan.size(); ++c) {
    Search &s = searches[plan[c].first];
    double x = plan[c].second;
    MeasureContext ctx{res.deck_path, cell,
                       tables[s.table].pin + " " + tables[s.table].timing_type,
                       "candidate " + spiceNumber(x) + " s"};
    CheckMeasures m = lb.measures(log, static_cast<int>(c), ctx);
    if (round == 0 && lb.needsReference(s.kind) && x == openOffset(s)) {
      if (!m.has_dq)
        throw Error("no reference delay to Q at " + ctx.describe() +
                    "; the cell did not pass or capture data");
      s.dq_open[k] = m.dq;
      continue;
    }
    bool pass = judgeCheck(s.kind, s.data_rises, m, vout, s.dq_open[k], kCheckDegrade, lb.flop());
    double margin = kNaN;
    // The value Q must end at: new data, except a flop's hold (old data).
    bool wants_new = !(lb.flop() && s.kind == CheckKind::Hold);
    bool captured =
        std::fabs(m.qend - ((s.data_rises == wants_new) ? vout : 0.0)) < 0.1 * vout;
    if (lb.needsReference(s.kind) && m.has_dq && captured)
      margin = (1.0 + kCheckDegrade) * s.dq_open[k] - m.dq;
    if (s.kind == CheckKind::Hold && !lb.flop())
      margin = kCheckDegrade * vout - (s.data_rises ? m.qmax : vout - m.qmin);
    std::string why;
    if (!s.finders[k].record(x, pass, margin, &why))
      throw Error("timing check not monotonic at " + ctx.describe() + ": " + why);
  }
}

}  // namespace

std::vector<McCheckTable> runMcChecks(Bench &bench, const Cell &cell, int n, long seed,
                                      double tol, const std::vector<std::string> &kinds) {
  if (!storageOf(cell)) return {};
  const Pin *q = cell.outputs().at(0);
  CheckBench lb(bench, cell, q->timing.at(0).table("cell_rise")->index_2.front());
  std::vector<McCheckTable> tables;
  std::vector<Search> searches = plannedMcSearches(cell, lb, n, tol, kinds, &tables);
  DeckTemplate deck = bench.deck("mc_checks.sp");
  NgspiceRunner runner = bench.runner("checks");
  for (int round = 0; round < kMaxRounds; ++round) {
    auto plan = roundPlan(searches, lb, n, round);
    std::vector<SpiceJob> jobs;
    std::vector<size_t> job_sample;
    for (size_t k = 0; k < plan.size(); ++k) {
      if (plan[k].empty()) continue;
      DeckValues dv = lb.values();
      dv.set("models", bench.tools().modelInclude(bench.corner().section + "_mm"));
      dv.set("seed", std::to_string(seed + static_cast<long>(k)));
      std::vector<DeckRecord> pts;
      for (const auto &c : plan[k]) {
        const Search &s = searches[c.first];
        // A pulse width's sigma: the data value its table edge stores (a
        // high pulse a 1), as the search of Monte Carlo samples starts from
        // the nominal table.
        DeckRecord r =
            lb.records(s.kind, s.data_rises, s.ramps, {c.second}, s.data_rises).front();
        r["k"] = std::to_string(pts.size());
        pts.push_back(r);
      }
      dv.setList("points", pts);
      StepCap(deck.name()).addRecords(pts, bench.accuracy().tstep).set(dv);
      char name[64];
      std::snprintf(name, sizeof name, "sample_%04zu_round%d", k, round);
      jobs.push_back({name, deck.fill(dv)});
      job_sample.push_back(k);
    }
    if (jobs.empty()) break;
    std::vector<SpiceResult> res =
        runner.run(jobs, "monte carlo timing checks, round " + std::to_string(round + 1));
    for (size_t r = 0; r < res.size(); ++r)
      recordSample(searches, tables, plan[job_sample[r]], job_sample[r], res[r], lb, cell.name,
                   round);
  }
  for (const Search &s : searches)
    for (size_t k = 0; k < static_cast<size_t>(n); ++k) {
      if (!s.finders[k].done())
        throw Error("cell " + cell.name + ": a Monte Carlo timing-check search of sample " +
                    std::to_string(k) + " did not converge in " + std::to_string(kMaxRounds) +
                    " rounds; widen its first step");
      std::vector<double> &row = tables[s.table].samples[k];
      row.resize(tables[s.table].nominal.values.size());
      row[s.point] = s.finders[k].threshold();
    }
  return tables;
}

}  // namespace aproscal
