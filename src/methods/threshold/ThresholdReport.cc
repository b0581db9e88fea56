// The threshold bench's report: per launch edge the fits, the Monte Carlo
// prediction and its interval, as JSON, Markdown and terminal lines.
#include "methods/threshold/ThresholdReport.hh"

#include <cmath>
#include <limits>

#include "report/Compare.hh"
#include "report/Stats.hh"
#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr const char *kPs = "%.3f";  // picoseconds in the report and the summary

// An ocv_sigma table: the early_and_late one, else the rms of early and late.
double sigmaAt(const TimingArc &arc, const std::string &table, double slew, double load,
               const std::string &cell, std::string *type) {
  if (const Table *t = arc.table(table + ":early_and_late")) {
    *type = "early_and_late";
    return lookup(*t, slew, load);
  }
  const Table *e = arc.table(table + ":early"), *l = arc.table(table + ":late");
  if (!e || !l)
    throw Error("cell " + cell + " arc " + arc.id("Y") + " has no " + table +
                " table (early_and_late, or early and late) in the LVF library; rerun "
                "`aproscal mc` or give --lvf");
  *type = "rms(early, late)";
  double a = lookup(*e, slew, load), b = lookup(*l, slew, load);
  return std::sqrt(0.5 * (a * a + b * b));
}

}  // namespace

namespace {

const TimingArc &onlyArc(const Library &lvf, const std::string &cell, const std::string &out) {
  const Cell *c = lvf.cell(cell);
  const Pin *y = c ? c->pin(out) : nullptr;
  if (!y || y->timing.empty())
    throw Error("the LVF library lacks " + cell + " with an A -> " + out + " arc; rerun "
                "`aproscal mc` or give --lvf");
  return y->timing.front();
}

}  // namespace

StageSigma stageSigma(const Library &lvf, const ThresholdOptions &opt, const Thresholds &th,
                      const ChainMeasures &c) {
  const TimingArc &arc = onlyArc(lvf, opt.inverter, "Y");
  const TimingArc &drv = onlyArc(lvf, opt.driver, "X");
  const Pin *a = lvf.cell(opt.inverter)->pin("A");
  if (!a || !a->capacitance)
    throw Error("the LVF library gives no capacitance for " + opt.inverter + " pin A; rerun "
                "`aproscal mc` or give --lvf");
  StageSigma s;
  s.slew_rise = th.libraryTransition(median(c.sr), true);
  s.slew_fall = th.libraryTransition(median(c.sf), false);
  s.load = *a->capacitance;
  s.sigma_rise = sigmaAt(arc, "ocv_sigma_cell_rise", s.slew_fall, s.load, opt.inverter, &s.sigma_type);
  s.sigma_fall = sigmaAt(arc, "ocv_sigma_cell_fall", s.slew_rise, s.load, opt.inverter, &s.sigma_type);
  std::string t;
  s.driver_rise = sigmaAt(drv, "ocv_sigma_cell_rise", opt.launch_slew, s.load, opt.driver, &t);
  s.driver_fall = sigmaAt(drv, "ocv_sigma_cell_fall", opt.launch_slew, s.load, opt.driver, &t);
  return s;
}

EdgeAnalysis analyzeEdge(const EdgeRun &e, const ChainMeasures &c, const StageSigma &st,
                         int chains, int stages, double confidence) {
  EdgeAnalysis a;
  a.rising = e.rising;
  a.sorted = monotoneCounts(e.points, chains, &a.monotone);
  a.ml = fitCountsMl(a.sorted, chains);
  a.probit = fitCountsProbit(a.sorted, chains);
  a.final_step = kNan;
  for (size_t k = 0; k + 1 < a.sorted.size(); ++k) {
    double d = a.sorted[k + 1].period - a.sorted[k].period;
    if (std::isnan(a.final_step) || d < a.final_step) a.final_step = d;
  }
  const std::vector<double> &delay = e.rising ? c.dr : c.df;
  const std::vector<double> &buf = e.rising ? c.br : c.bf;
  std::vector<double> path;
  for (size_t i = 0; i < delay.size(); ++i) path.push_back(delay[i] + buf[i]);
  a.mean_delay = mean(delay);
  a.sigma_true = stddev(delay);
  a.mean_path = mean(path);
  a.sigma_path = stddev(path);
  a.sigma_driver = stddev(buf);
  a.predicted = predictChainSigma(st.sigma_rise, st.sigma_fall, stages, e.rising);
  a.ci = a.ml.ok ? sigmaConfidenceInterval(a.ml.sigma, chains, confidence) : SigmaInterval{kNan, kNan};
  a.agrees = a.ml.ok && a.predicted.sigma >= a.ci.low && a.predicted.sigma <= a.ci.high;
  double drv = e.rising ? st.driver_rise : st.driver_fall;
  a.predicted_path = std::sqrt(a.predicted.sigma * a.predicted.sigma + drv * drv);
  a.path_agrees = a.ml.ok && a.predicted_path >= a.ci.low && a.predicted_path <= a.ci.high;
  a.ci_true = sigmaConfidenceInterval(a.sigma_true, chains, confidence);
  a.true_agrees = a.predicted.sigma >= a.ci_true.low && a.predicted.sigma <= a.ci_true.high;
  std::vector<double> offsets, periods, thresholds;
  for (const CountPoint &p : e.points) periods.push_back(p.period);
  for (int i = 0; i < chains; ++i) {
    std::vector<bool> got;
    for (const std::vector<bool> &l : e.caught) got.push_back(l[static_cast<size_t>(i)]);
    double t = chainThreshold(periods, got);
    if (std::isnan(t)) continue;
    thresholds.push_back(t);
    offsets.push_back(t - path[static_cast<size_t>(i)]);
  }
  const std::vector<std::vector<double>> &sd = e.rising ? c.stage_rise : c.stage_fall;
  a.has_stages = sd.size() >= 3 && stages >= 4;
  if (a.has_stages) a.stages = stageSpread(sd);
  a.offsets = static_cast<int>(offsets.size());
  a.offset_mean = offsets.empty() ? kNan : mean(offsets);
  a.offset_sigma = offsets.size() < 2 ? kNan : stddev(offsets);
  a.sigma_thresholds = thresholds.size() < 2 ? kNan : stddev(thresholds);
  return a;
}

namespace {

Json fitJson(const CdfFit &f) {
  Json j = Json::object().set("ok", f.ok).set("mu_s", f.mu).set("sigma_s", f.sigma)
               .set("sigma_ml_s", f.sigma_ml).set("iterations", f.iterations);
  if (!f.ok) j.set("status", f.status);
  return j;
}

Json stageJson(const StageSpread &s) {
  return Json::object().set("sigma_odd_positions_s", s.sigma_odd)
      .set("sigma_even_positions_s", s.sigma_even)
      .set("lag1_correlation", s.lag1_correlation).set("variance_ratio", s.variance_ratio);
}

Json edgeJson(const EdgeAnalysis &a, const StageSigma &st) {
  Json pts = Json::array();
  for (const CountPoint &p : a.sorted)
    pts.push(Json::object().set("period_s", p.period).set("count", p.count));
  return Json::object()
      .set("edge", a.rising ? "rise" : "fall")
      .set("fit_ml", fitJson(a.ml)).set("fit_probit", fitJson(a.probit))
      .set("sigma_fit_s", a.ml.sigma).set("mu_fit_s", a.ml.mu)
      .set("sigma_mc_s", a.predicted.sigma)
      .set("stages_on_cell_rise", a.predicted.n_rise).set("stages_on_cell_fall", a.predicted.n_fall)
      .set("sigma_stage_rise_s", st.sigma_rise).set("sigma_stage_fall_s", st.sigma_fall)
      .set("sigma_mc_driver_s", a.rising ? st.driver_rise : st.driver_fall)
      .set("sigma_mc_path_s", a.predicted_path).set("path_agrees", a.path_agrees)
      .set("ci_low_s", a.ci.low).set("ci_high_s", a.ci.high).set("agrees", a.agrees)
      .set("sigma_true_s", a.sigma_true).set("mean_chain_delay_s", a.mean_delay)
      .set("ci_true_low_s", a.ci_true.low).set("ci_true_high_s", a.ci_true.high)
      .set("mc_inside_ci_true", a.true_agrees)
      .set("sigma_driver_s", a.sigma_driver).set("sigma_path_s", a.sigma_path)
      .set("mean_path_s", a.mean_path)
      .set("flop_offset_mean_s", a.offset_mean).set("flop_offset_sigma_s", a.offset_sigma)
      .set("flop_offsets_read", a.offsets)
      .set("sigma_path_plus_flop_s", std::hypot(a.sigma_path, a.offset_sigma))
      .set("sigma_flop_thresholds_s", a.sigma_thresholds)
      .set("count_falls", a.monotone.falls).set("largest_count_fall", a.monotone.largest_fall)
      .set("final_step_s", a.final_step)
      .set("stage_spread", a.has_stages ? stageJson(a.stages) : Json())
      .set("points", pts);
}

// "[low, high]" in ps.
std::string psRange(double low, double high) {
  return "[" + formatPs(low, kPs) + ", " + formatPs(high, kPs) + "]";
}

std::vector<std::string> edgeRow(const EdgeAnalysis &a) {
  return {a.rising ? "rising" : "falling", formatPs(a.ml.sigma, kPs),
          formatPs(a.probit.sigma, kPs), formatPs(a.sigma_true, kPs),
          formatPs(a.sigma_path, kPs), formatPs(a.predicted.sigma, kPs),
          formatPs(a.predicted_path, kPs), psRange(a.ci.low, a.ci.high),
          std::string(a.agrees ? "yes" : "no") + " / " + (a.path_agrees ? "yes" : "no"),
          psRange(a.ci_true.low, a.ci_true.high), formatPs(a.ml.mu, kPs),
          formatPs(a.mean_path, kPs), formatPs(a.offset_mean, kPs),
          formatPs(a.offset_sigma, kPs), formatPs(a.final_step, kPs)};
}

// The per-stage, decomposition and in-chain stage lines.
std::string stageLines(const ThresholdOptions &o, const StageSigma &st, const EdgeAnalysis &er,
                       const EdgeAnalysis &ef) {
  std::string m = "Per stage (LVF " + st.sigma_type + ", at slew rise " +
                  formatPs(st.slew_rise, kPs) + " ps, fall " + formatPs(st.slew_fall, kPs) +
                  " ps, load " + formatFf(st.load, "%.4f") +
                  " fF): sigma cell_rise " + formatPs(st.sigma_rise, kPs) + " ps, cell_fall " +
                  formatPs(st.sigma_fall, kPs) + " ps; driver " + o.driver + " cell_rise " +
                  formatPs(st.driver_rise, kPs) + " ps, cell_fall " +
                  formatPs(st.driver_fall, kPs) + " ps.\n";
  for (const EdgeAnalysis *a : {&er, &ef})
    m += std::string("Decomposition, ") + (a->rising ? "rising" : "falling") +
         ": sqrt(sigma path^2 + flop offset sigma^2) = " +
         formatPs(std::hypot(a->sigma_path, a->offset_sigma), kPs) +
         " ps; sd of the per-flop thresholds " + formatPs(a->sigma_thresholds, kPs) +
         " ps; the count fit " + formatPs(a->ml.sigma, kPs) + " ps.\n";
  for (const EdgeAnalysis *a : {&er, &ef}) {
    if (!a->has_stages) continue;
    // Odd positions take cell_fall after a rising launch, cell_rise after a falling one.
    double lvf_odd = a->rising ? st.sigma_fall : st.sigma_rise;
    double lvf_even = a->rising ? st.sigma_rise : st.sigma_fall;
    m += std::string("Stages in the chain, ") + (a->rising ? "rising" : "falling") +
         " launch: sigma of one stage " + formatPs(a->stages.sigma_odd, kPs) +
         " ps at odd positions (LVF " + formatPs(lvf_odd, kPs) + "), " +
         formatPs(a->stages.sigma_even, kPs) + " ps at even (LVF " + formatPs(lvf_even, kPs) +
         "); neighbour correlation " + formatNumber(a->stages.lag1_correlation, "%.3f") +
         "; Var(chain) / sum of stage variances " +
         formatNumber(a->stages.variance_ratio, "%.3f") + ".\n";
  }
  return m;
}

std::string thresholdMarkdown(const ThresholdOptions &o, const ThresholdRun &r,
                              const StageSigma &st, const EdgeAnalysis &er,
                              const EdgeAnalysis &ef) {
  std::string m = "# Threshold counting, " + o.corner + ": " + std::to_string(o.chains) +
                  " chains x " + std::to_string(o.stages) + " stages, seed " +
                  std::to_string(o.seed) + "\n\n";
  if (o.delays_only)
    m += "Delays only: one rising and one falling launch, no sweep; the fit columns are "
         "empty and the check is the MC prediction against the CI of the chains' own sigma.\n\n";
  m += "Sigmas in ps. Interval: " + formatNumber(100 * o.confidence, "%.0f") +
       " % chi-square on M - 1 = " + std::to_string(o.chains - 1) + " degrees of freedom.\n\n";
  MarkdownTable table({"launch", "sigma fit (ML)", "probit", "sigma true (chain)",
                       "sigma path (driver+chain)", "sigma MC chain", "MC chain+driver",
                       "CI of fit", "MC in CI (chain / +driver)", "CI of true", "mu fit",
                       "mean path", "flop offset mean", "flop offset sigma", "finest step"});
  table.row(edgeRow(er)).row(edgeRow(ef));
  m += table.str() + "\n" + stageLines(o, st, er, ef);
  m += "Resolution: one stage in " + std::to_string(o.stages) + " = " +
       formatNumber(100 * stageResolution(o.stages), "%.3g") + " % of the chain delay (" +
       formatPs(er.mean_delay / o.stages, kPs) + " ps per stage).\n";
  m += "Same seed across decks: largest difference of one chain's delay " +
       formatPs(r.max_delay_diff, kPs) + " ps (reltol " + formatNumber(o.reltol, "%g") +
       ", trtol " + formatNumber(o.trtol, "%g") + "). " + std::to_string(r.decks) + " decks, " +
       formatNumber(r.seconds, "%.1f") + " s.\n";
  return m;
}

// The few terminal lines.
std::string summary(const ThresholdOptions &opt, const EdgeAnalysis &er, const EdgeAnalysis &ef,
                    bool agrees) {
  std::string size = std::to_string(opt.chains) + "x" + std::to_string(opt.stages);
  if (opt.delays_only)
    return "threshold " + size + " delays only: rising sigma true " +
           formatPs(er.sigma_true, kPs) + " ps CI " + psRange(er.ci_true.low, er.ci_true.high) +
           ", MC " + formatPs(er.predicted.sigma, kPs) + "; falling true " +
           formatPs(ef.sigma_true, kPs) + " CI " + psRange(ef.ci_true.low, ef.ci_true.high) +
           ", MC " + formatPs(ef.predicted.sigma, kPs) + "; MC inside both: " +
           (er.true_agrees && ef.true_agrees ? "yes" : "no") + "\n";
  return "threshold " + size + ": rising sigma fit " + formatPs(er.ml.sigma, kPs) + " ps (true " +
         formatPs(er.sigma_true, kPs) + "), MC " + formatPs(er.predicted.sigma, kPs) +
         " ps (+driver " + formatPs(er.predicted_path, kPs) + "), CI " +
         psRange(er.ci.low, er.ci.high) + "; falling fit " + formatPs(ef.ml.sigma, kPs) +
         " (true " + formatPs(ef.sigma_true, kPs) + "), MC " + formatPs(ef.predicted.sigma, kPs) +
         " (+driver " + formatPs(ef.predicted_path, kPs) + "), CI " +
         psRange(ef.ci.low, ef.ci.high) + "; agrees " + (agrees ? "yes" : "no") +
         ", with driver " + (er.path_agrees && ef.path_agrees ? "yes" : "no") + "\n";
}

}  // namespace

ThresholdResult thresholdReport(const ThresholdOptions &opt, const Library &lvf,
                                const Thresholds &th, const ThresholdRun &run) {
  StageSigma st = stageSigma(lvf, opt, th, run.chains);
  EdgeAnalysis er = analyzeEdge(run.rise, run.chains, st, opt.chains, opt.stages, opt.confidence);
  EdgeAnalysis ef = analyzeEdge(run.fall, run.chains, st, opt.chains, opt.stages, opt.confidence);
  ThresholdResult r;
  r.agrees = er.agrees && ef.agrees;
  Json edges = Json::array();
  edges.push(edgeJson(er, st));
  edges.push(edgeJson(ef, st));
  Json per_chain = Json::array();
  for (size_t i = 0; i < run.chains.dr.size(); ++i)
    per_chain.push(Json::object().set("chain", static_cast<int>(i))
                       .set("delay_rise_s", run.chains.dr[i]).set("delay_fall_s", run.chains.df[i])
                       .set("driver_rise_s", run.chains.br[i]).set("driver_fall_s", run.chains.bf[i]));
  r.json = Json::object()
      .set("chains", opt.chains).set("stages", opt.stages).set("seed", opt.seed)
      .set("corner", opt.corner).set("edge", "rise")
      .set("mode", opt.delays_only ? "delays_only" : "sweep")
      .set("sigma_fit_s", er.ml.sigma).set("sigma_mc_s", er.predicted.sigma)
      .set("ci_low_s", er.ci.low).set("ci_high_s", er.ci.high).set("agrees", r.agrees)
      .set("sigma_true_s", er.sigma_true).set("confidence", opt.confidence)
      .set("sigma_mc_path_s", er.predicted_path)
      .set("path_agrees", er.path_agrees && ef.path_agrees)
      .set("mc_inside_ci_true", er.true_agrees && ef.true_agrees)
      .set("resolution_fraction", stageResolution(opt.stages))
      .set("stage_delay_s", er.mean_delay / opt.stages)
      .set("in_chain", Json::object().set("slew_rise_s", st.slew_rise)
                           .set("slew_fall_s", st.slew_fall).set("load_f", st.load)
                           .set("sigma_type", st.sigma_type))
      .set("cells", Json::object().set("inverter", opt.inverter).set("driver", opt.driver)
                        .set("flop", opt.flop))
      .set("numerics", Json::object().set("reltol", opt.reltol).set("trtol", opt.trtol)
                           .set("max_cross_deck_delay_diff_s", run.max_delay_diff))
      .set("prior_path_estimate_s", run.estimate).set("lvf_lib", opt.lvf_lib)
      .set("edges", edges).set("per_chain", per_chain)
      .set("passes", run.passes).set("decks", run.decks)
      .set("seconds", run.seconds);
  r.markdown = thresholdMarkdown(opt, run, st, er, ef);
  r.summary = summary(opt, er, ef, r.agrees);
  return r;
}

}  // namespace aproscal
