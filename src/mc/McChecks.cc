#include "mc/McChecks.hh"

#include <cmath>
#include <limits>

#include "liberty/FuncExpr.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

// First candidates at nominal +- (10 ps + 1 % of the ramps): mismatch moves
// a check's threshold by a few ps at sharp edges, tens of ps at 2.5 ns ramps.
double firstStep(double t_close, double td) { return 10e-12 + 0.01 * (t_close + td); }
constexpr int kMaxRounds = 16;
const double kNaN = std::numeric_limits<double>::quiet_NaN();

CheckKind kindOf(const std::string &timing_type) {
  if (timing_type.rfind("setup", 0) == 0) return CheckKind::Setup;
  if (timing_type.rfind("hold", 0) == 0) return CheckKind::Hold;
  return CheckKind::MinPulseWidth;
}

struct Search {
  size_t table;       // index into the McCheckTable list
  size_t point;       // row-major over the table's grid
  CheckKind kind;
  bool data_rises;
  double t_close, t_open, td;
  std::vector<CheckRootFinder> finders;  // per sample
  std::vector<double> dq_open;           // per sample (setup)
};

double dataRamp(const Thresholds &thr, const Table &t, size_t j, bool rises) {
  return thr.rampTime(t.index_2.empty() ? t.index_1.front() : t.index_2[j], rises);
}

Stimulus stimulusOf(const Search &s, double x, double v, bool high) {
  return s.kind == CheckKind::MinPulseWidth
             ? pulseStimulus(s.data_rises, x, s.t_open, s.t_close, s.td, v, high)
             : checkStimulus(s.kind, s.data_rises, x, s.t_close, s.td, v, high);
}

// The far candidate that gives setup's wide-open data-to-Q delay.
double openOffset(const Search &s) { return 2 * (s.t_close + s.td) + 2e-9; }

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

std::vector<McCheckTable> runMcChecks(Bench &bench, const Cell &cell, int n, long seed,
                                      double tol) {
  const Thresholds &thr = bench.thresholds();
  if (!cell.latch) return {};
  FuncExpr enable = FuncExpr::parse(cell.latch->enable, "cell " + cell.name);
  std::string en = enable.variables().front();
  bool high = enable.eval({{en, true}});
  std::string data =
      FuncExpr::parse(cell.latch->data_in, "cell " + cell.name).variables().front();
  const Pin *q = cell.outputs().at(0);
  double v = bench.pinVoltage(cell, *cell.pin(data)), vout = bench.pinVoltage(cell, *q);
  double load = q->timing.at(0).table("cell_rise")->index_2.front();

  std::vector<McCheckTable> tables;
  std::vector<Search> searches;
  for (const Pin &p : cell.pins)
    for (const TimingArc &t : p.timing) {
      if (!t.isConstraint()) continue;
      for (const char *name : {"rise_constraint", "fall_constraint"}) {
        const Table *nom = t.table(name);
        if (!nom) continue;
        McCheckTable mt{p.name, t.timing_type, name, *nom,
                        std::vector<std::vector<double>>(static_cast<size_t>(n))};
        bool rises = std::string(name) == "rise_constraint";
        for (size_t i = 0; i < nom->rows(); ++i)
          for (size_t j = 0; j < nom->cols(); ++j) {
            Search s{tables.size(), i * nom->cols() + j, kindOf(t.timing_type), rises,
                     thr.rampTime(nom->index_1[i], !high), thr.rampTime(nom->index_1[i], high),
                     dataRamp(thr, *nom, j, rises), {}, std::vector<double>(static_cast<size_t>(n))};
            for (int k = 0; k < n; ++k)
              s.finders.emplace_back(nom->at(i, j), firstStep(s.t_close, s.td), tol);
            searches.push_back(s);
          }
        tables.push_back(mt);
      }
    }

  DeckTemplate deck = bench.deck("mc_checks.sp");
  std::vector<std::pair<std::string, std::string>> ports;
  for (const PgPin &pg : cell.pg_pins) ports.emplace_back(pg.name, Bench::railNode(pg.name));
  ports.emplace_back(data, "d");
  ports.emplace_back(en, "en");
  ports.emplace_back(q->name, "out");
  NgspiceRunner runner = bench.runner("checks");
  for (int round = 0; round < kMaxRounds; ++round) {
    // Per sample: (search, x) of every candidate to run.
    std::vector<std::vector<std::pair<size_t, double>>> plan(static_cast<size_t>(n));
    for (size_t si = 0; si < searches.size(); ++si)
      for (int k = 0; k < n; ++k) {
        const Search &s = searches[si];
        if (round == 0 && s.kind == CheckKind::Setup) plan[k].push_back({si, openOffset(s)});
        for (double x : s.finders[static_cast<size_t>(k)].next()) plan[k].push_back({si, x});
      }
    std::vector<SpiceJob> jobs;
    std::vector<int> job_sample;
    for (int k = 0; k < n; ++k) {
      if (plan[k].empty()) continue;
      DeckValues dv = bench.commonValues(cell);
      dv.set("models", bench.tools().modelInclude(bench.corner().section + "_mm"));
      dv.set("seed", std::to_string(seed + k)).set("load", load);
      dv.set("ports", instancePorts(bench.netlist(cell.name), ports));
      std::vector<DeckRecord> pts;
      for (size_t c = 0; c < plan[k].size(); ++c) {
        const Search &s = searches[plan[k][c].first];
        Stimulus sm = stimulusOf(s, plan[k][c].second, v, high);
        std::string edge = s.data_rises ? "rise" : "fall";
        pts.push_back({{"k", std::to_string(c)}, {"pwl_d", sm.pwl_d}, {"pwl_en", sm.pwl_en},
                       {"tclose", spiceNumber(sm.tclose)}, {"tend", spiceNumber(sm.tend)},
                       {"tstop", spiceNumber(sm.tend + 20e-12)},
                       {"vin_mid", spiceNumber((s.data_rises ? thr.input_rise : thr.input_fall) * v)},
                       {"vout_mid", spiceNumber((s.data_rises ? thr.output_rise : thr.output_fall) * vout)},
                       {"d_edge", edge}, {"q_edge", edge}});
      }
      dv.setList("points", pts);
      char name[64];
      std::snprintf(name, sizeof name, "sample_%04d_round%d", k, round);
      jobs.push_back({name, deck.fill(dv)});
      job_sample.push_back(k);
    }
    if (jobs.empty()) break;
    std::vector<SpiceResult> res =
        runner.run(jobs, "monte carlo timing checks, round " + std::to_string(round + 1));
    for (size_t r = 0; r < res.size(); ++r) {
      size_t k = static_cast<size_t>(job_sample[r]);
      MeasureLog log = parseMeasureLog(res[r].output);
      for (size_t c = 0; c < plan[k].size(); ++c) {
        Search &s = searches[plan[k][c].first];
        double x = plan[k][c].second;
        MeasureContext ctx{res[r].deck_path, cell.name, tables[s.table].pin + " " +
                           tables[s.table].timing_type, "candidate " + spiceNumber(x) + " s"};
        int idx = static_cast<int>(c);
        CheckMeasures m;
        m.qend = requireMeasure(log, idx, "qend", ctx);
        m.qmax = requireMeasure(log, idx, "qmax", ctx);
        m.qmin = requireMeasure(log, idx, "qmin", ctx);
        auto it = log.point(idx)->values.find("dq");
        m.has_dq = it != log.point(idx)->values.end();
        if (m.has_dq) m.dq = it->second;
        if (round == 0 && s.kind == CheckKind::Setup && x == openOffset(s)) {
          if (!m.has_dq)
            throw Error("no wide-open data-to-Q delay at " + ctx.describe() +
                        "; the latch did not pass data");
          s.dq_open[k] = m.dq;
          continue;
        }
        bool pass = judgeCheck(s.kind, s.data_rises, m, vout, s.dq_open[k], kCheckDegrade);
        double margin = kNaN;
        if (s.kind == CheckKind::Setup && m.has_dq && std::fabs(m.qend - (s.data_rises ? vout : 0.0)) < 0.1 * vout)
          margin = (1.0 + kCheckDegrade) * s.dq_open[k] - m.dq;
        if (s.kind == CheckKind::Hold)
          margin = kCheckDegrade * vout - (s.data_rises ? m.qmax : vout - m.qmin);
        std::string why;
        if (!s.finders[k].record(x, pass, margin, &why))
          throw Error("timing check not monotonic at " + ctx.describe() + ": " + why);
      }
    }
  }
  for (const Search &s : searches)
    for (int k = 0; k < n; ++k) {
      const CheckRootFinder &f = s.finders[static_cast<size_t>(k)];
      if (!f.done())
        throw Error("cell " + cell.name + ": a Monte Carlo timing-check search of sample " +
                    std::to_string(k) + " did not converge in " + std::to_string(kMaxRounds) +
                    " rounds; widen its first step");
      std::vector<double> &row = tables[s.table].samples[static_cast<size_t>(k)];
      row.resize(tables[s.table].nominal.values.size());
      row[s.point] = f.threshold();
    }
  return tables;
}

}  // namespace aproscal
