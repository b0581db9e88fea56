// Latch timing checks under mismatch: per sample, bracketing searches whose
// candidates run in one deck per sample and round; a pulse width the
// larger over the two data values, as its nominal table.
#include "mc/McChecks.hh"

#include <cmath>
#include <cstdio>
#include <limits>
#include <string>
#include <utility>
#include <vector>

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
  size_t table = 0;   // index into the McCheckTable list
  size_t point = 0;   // row-major over the table's grid
  CheckKind kind = CheckKind::Setup;
  bool data_rises = true;
  bool pulse_high = true;  // a flop's pulse level: the table's edge (rise_constraint high)
  CheckBench::Ramps ramps;
  std::vector<CheckRootFinder> finders;  // per sample
  std::vector<double> dq_open;           // per sample (setup)
  // A pulse width: the other data value's search of the same point, and
  // per sample whether this one stopped below it (belowOther).
  long partner = -1;
  std::vector<char> dropped;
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

bool belowOther(const CheckRootFinder &a, const CheckRootFinder &b) {
  return a.passed() && b.failed() && a.lowestPass() <= b.highestFail();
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

// Whether a check of `timing_type` is among `kinds` (empty: every check).
bool wanted(const std::string &timing_type, const std::vector<std::string> &kinds) {
  if (kinds.empty()) return true;
  for (const std::string &k : kinds)
    if (timing_type.rfind(k, 0) == 0) return true;
  return false;
}

// The searches of grid point (i, j) of table `table`: one, or for a pulse
// width one per data value (a 1, then a 0), partners. Both start from the
// table's value: the Liberty holds no other, and it is the larger one's
// nominal, so the data value that sets the width starts where the nominal
// search ended and the other stops at its first pass below that one's
// fail (request, item 6).
void addPointSearches(std::vector<Search> *searches, size_t table, const Table &nom, size_t i,
                      size_t j, CheckKind kind, bool rises, const CheckBench &lb, int n,
                      double tol) {
  std::vector<bool> data = {rises};
  if (kind == CheckKind::MinPulseWidth) data = {true, false};
  size_t first = searches->size();
  for (bool d : data) {
    Search s;
    s.table = table;
    s.point = i * nom.cols() + j;
    s.kind = kind;
    s.data_rises = d;
    s.pulse_high = rises;
    s.ramps = lb.ramps(nom, i, j, d);
    s.dq_open.assign(static_cast<size_t>(n), 0.0);
    s.dropped.assign(static_cast<size_t>(n), 0);
    for (int k = 0; k < n; ++k)
      s.finders.emplace_back(nom.at(i, j), firstStep(s.ramps.t_close, s.ramps.td), tol);
    if (data.size() == 2) s.partner = static_cast<long>(d ? first + 1 : first);
    searches->push_back(s);
  }
}

// Every grid point of every check table of the latch or flop: its
// searches, each with a finder per sample.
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
          for (size_t j = 0; j < nom->cols(); ++j)
            addPointSearches(&searches, tables->size(), *nom, i, j, checkKindOf(t.timing_type),
                             rises, lb, n, tol);
        tables->push_back({p.name, t.timing_type, name, *nom,
                           std::vector<std::vector<double>>(static_cast<size_t>(n)),
                           {}, {}, 0, 0});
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
      if (s.dropped[k]) continue;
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

// A pulse width's data value that can no longer set a sample's width
// stops: no more candidates for it.
void dropBelowPartner(std::vector<Search> &searches) {
  for (Search &s : searches) {
    if (s.partner < 0) continue;
    const Search &o = searches[static_cast<size_t>(s.partner)];
    for (size_t k = 0; k < s.finders.size(); ++k)
      if (!s.dropped[k] && !o.dropped[k] && belowOther(s.finders[k], o.finders[k]))
        s.dropped[k] = 1;
  }
}

// Sample k's deck of one round: its candidates as points under its seed.
SpiceJob sampleJob(Bench &bench, const CheckBench &lb, const DeckTemplate &deck,
                   const std::vector<Search> &searches,
                   const std::vector<std::pair<size_t, double>> &plan, size_t k, long seed,
                   int round) {
  DeckValues dv = lb.values();
  dv.set("models", bench.tools().modelInclude(bench.corner().section + "_mm"));
  dv.set("seed", std::to_string(seed + static_cast<long>(k)));
  std::vector<DeckRecord> pts;
  for (const auto &c : plan) {
    const Search &s = searches[c.first];
    DeckRecord r = lb.records(s.kind, s.data_rises, s.ramps, {c.second}, s.pulse_high).front();
    r["k"] = std::to_string(pts.size());
    pts.push_back(r);
  }
  dv.setList("points", pts);
  StepCap(deck.name()).addRecords(pts, bench.accuracy().tstep).set(dv);
  char name[64];
  std::snprintf(name, sizeof name, "sample_%04zu_round%d", k, round);
  return {name, deck.fill(dv)};
}

// Search s's finder of sample k, which must have converged.
const CheckRootFinder &finished(const Search &s, size_t k, const std::string &cell) {
  if (!s.finders[k].done())
    throw Error("cell " + cell + ": a Monte Carlo timing-check search of sample " +
                std::to_string(k) + " did not converge in " + std::to_string(kMaxRounds) +
                " rounds; widen its first step");
  return s.finders[k];
}

// Sample k's value of search s's point into its table: its threshold, or
// for a pulse width (s the data value 1's search) the larger over both data
// values, counting which one sets it.
void collectSample(const std::vector<Search> &searches, const Search &s, size_t k,
                   const std::string &cell, McCheckTable &t) {
  std::vector<double> &row = t.samples[k];
  row.resize(t.nominal.values.size());
  t.runs += s.finders[k].runs();
  if (s.partner < 0) {
    row[s.point] = finished(s, k, cell).threshold();
    return;
  }
  const Search &z = searches[static_cast<size_t>(s.partner)];
  t.runs += z.finders[k].runs();
  bool one_sets = z.dropped[k] || (!s.dropped[k] && finished(s, k, cell).threshold() >=
                                                        finished(z, k, cell).threshold());
  const Search &sets = one_sets ? s : z;
  row[s.point] = finished(sets, k, cell).threshold();
  t.runs_losing += (one_sets ? z : s).finders[k].runs();
  t.store_1_sets.resize(row.size());
  t.store_0_sets.resize(row.size());
  ++(one_sets ? t.store_1_sets : t.store_0_sets)[s.point];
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
      jobs.push_back(sampleJob(bench, lb, deck, searches, plan[k], k, seed, round));
      job_sample.push_back(k);
    }
    if (jobs.empty()) break;
    std::vector<SpiceResult> res =
        runner.run(jobs, "monte carlo timing checks, round " + std::to_string(round + 1));
    for (size_t r = 0; r < res.size(); ++r)
      recordSample(searches, tables, plan[job_sample[r]], job_sample[r], res[r], lb, cell.name,
                   round);
    dropBelowPartner(searches);
  }
  for (const Search &s : searches)
    if (s.partner < 0 || s.data_rises)
      for (size_t k = 0; k < static_cast<size_t>(n); ++k)
        collectSample(searches, s, k, cell.name, tables[s.table]);
  return tables;
}

}  // namespace aproscal
