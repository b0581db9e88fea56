// The threshold bench's report: per launch edge the fits, the Monte Carlo
// prediction and its interval, as JSON, Markdown and terminal lines.
#include "methods/threshold/ThresholdReport.hh"

#include <cmath>
#include <limits>

#include "char/Arcs.hh"
#include "mc/PathSigma.hh"
#include "report/Compare.hh"
#include "report/Stats.hh"
#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr const char *kPs = "%.3f";  // picoseconds in the report and the summary

// An ocv_sigma table (lvfSigmaAt) and which kind the library holds.
double sigmaAt(const TimingArc &arc, const std::string &table, double slew, double load,
               const std::string &cell, std::string *type) {
  *type = arc.table(table + ":early_and_late") ? "early_and_late" : "rms(early, late)";
  return lvfSigmaAt(arc, table, slew, load, "cell " + cell + " arc " + arc.id("Y"));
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

// The flop's setup check on its data pin, when the LVF library holds the
// flop with sigma on it; null otherwise.
const TimingArc *flopSetup(const Library &lvf, const ThresholdOptions &opt, double *d_cap) {
  const Cell *f = lvf.cell(opt.flop);
  std::optional<Storage> st = f ? storageOf(*f) : std::nullopt;
  if (!st || !st->flop) return nullptr;
  const Pin *d = f->pin(st->data);
  for (const TimingArc &t : d->timing)
    if (t.timing_type.rfind("setup_", 0) == 0 &&
        (t.table("ocv_sigma_rise_constraint:early_and_late") ||
         t.table("ocv_sigma_rise_constraint:early"))) {
      if (!d->capacitance)
        throw Error("the LVF library gives no capacitance for " + opt.flop + " pin " + d->name);
      *d_cap = *d->capacitance;
      return &t;
    }
  return nullptr;
}

PathSigma thresholdPathSigma(const Library &lvf, const ThresholdOptions &opt, bool rising) {
  const TimingArc &inv = onlyArc(lvf, opt.inverter, "Y");
  const TimingArc &drv = onlyArc(lvf, opt.driver, "X");
  double load = *lvf.cell(opt.inverter)->pin("A")->capacitance;
  double d_cap = 0.0;
  const TimingArc *setup = flopSetup(lvf, opt, &d_cap);
  std::vector<PathStage> path{{"driver " + opt.driver, &drv, rising, load}};
  bool out_rises = rising;
  for (int k = 1; k <= opt.stages; ++k) {
    out_rises = !out_rises;
    // The last stage drives the flop's D pin when the flop is in the library.
    double c = k == opt.stages && setup ? d_cap : load;
    path.push_back({"stage " + std::to_string(k) + " " + opt.inverter, &inv, out_rises, c});
  }
  PathSigma p = pathSigma(path, opt.launch_slew);
  if (setup) appendCheck(p, opt.flop + " setup", *setup, out_rises, opt.launch_slew);
  return p;
}

namespace {

// The in-context prediction's figures and their agreement with the fit's
// interval (the path) and the chains' own (the chain alone); a.ci and
// a.ci_true set.
void setInPathPrediction(const PathSigma &in_path, int stages, EdgeAnalysis *a) {
  a->in_path = in_path;
  a->sigma_pred_path = in_path.linear.sigma;
  // The chain alone: stages 1 .. S (the flop's setup, when present, last).
  a->flop_term = in_path.stages.size() > static_cast<size_t>(stages) + 1;
  if (!a->flop_term) {
    a->sigma_pred_chain = in_path.linear.sigma_from.at(1);
  } else {
    // Without the last stage: propagate the driver and the chain alone.
    std::vector<LinearStage> chain(in_path.stages.begin(), in_path.stages.end() - 1);
    a->sigma_pred_chain = propagateLinear(chain).sigma_from.at(1);
    a->sigma_pred_setup = in_path.stages.back().sigma_delay;
  }
  a->sigma_pred_independent = in_path.linear.sigma_independent;
  a->pred_agrees = edgeAgrees(*a, false);
  a->pred_chain_agrees_true = edgeAgrees(*a, true);
}

}  // namespace

bool insideInterval(double sigma, const SigmaInterval &ci) {
  return sigma >= ci.low && sigma <= ci.high;
}

bool edgeAgrees(const EdgeAnalysis &a, bool delays_only) {
  if (delays_only) return insideInterval(a.sigma_pred_chain, a.ci_true);
  return a.ml.ok && insideInterval(a.sigma_pred_path, a.ci);
}

bool thresholdAgrees(const EdgeAnalysis &rise, const EdgeAnalysis &fall, bool delays_only) {
  return edgeAgrees(rise, delays_only) && edgeAgrees(fall, delays_only);
}

EdgeAnalysis analyzeEdge(const EdgeRun &e, const ChainMeasures &c, const StageSigma &st,
                         const PathSigma &in_path, int chains, int stages, double confidence) {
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
  a.agrees = a.ml.ok && insideInterval(a.predicted.sigma, a.ci);
  double drv = e.rising ? st.driver_rise : st.driver_fall;
  a.predicted_path = std::sqrt(a.predicted.sigma * a.predicted.sigma + drv * drv);
  a.path_agrees = a.ml.ok && insideInterval(a.predicted_path, a.ci);
  a.ci_true = sigmaConfidenceInterval(a.sigma_true, chains, confidence);
  a.true_agrees = insideInterval(a.predicted.sigma, a.ci_true);
  setInPathPrediction(in_path, stages, &a);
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

// The predicted neighbour correlation as stageSpread measures it: the mean
// over the interior pairs (stages 2 .. S-1; index 0 is the driver).
double interiorLag1(const LinearPathSigma &l) {
  size_t n = l.stage_sigma.size();
  double corr = 0.0;
  int pairs = 0;
  for (size_t k = 2; k + 2 < n; ++k, ++pairs) corr += l.lag1_corr[k];
  return pairs > 0 ? corr / pairs : kNan;
}

// The propagation's stages: interior odd/even positions and the
// neighbour correlation, as the chains' own stage spread reports them.
Json inPathJson(const PathSigma &p) {
  const LinearPathSigma &l = p.linear;
  Json stages = Json::array();
  for (size_t k = 0; k < p.stages.size(); ++k)
    stages.push(Json::object().set("slew_in_s", p.slew_in[k]).set("delay_s", p.delay[k])
                    .set("sigma_own_s", p.stages[k].sigma_delay)
                    .set("sigma_slew_own_s", p.stages[k].sigma_slew)
                    .set("ddelay_dslew", p.stages[k].ddelay_dslew)
                    .set("dslew_dslew", p.stages[k].dslew_dslew)
                    .set("sigma_in_path_s", l.stage_sigma[k])
                    .set("corr_with_next", k + 1 < p.stages.size() ? Json(l.lag1_corr[k]) : Json()));
  return Json::object().set("variance_ratio", l.variance_ratio).set("delay_total_s", p.delay_total)
      .set("lag1_correlation_interior_mean", interiorLag1(l))
      .set("stages", stages);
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
      .set("sigma_pred_path_s", a.sigma_pred_path).set("sigma_pred_chain_s", a.sigma_pred_chain)
      .set("sigma_pred_independent_s", a.sigma_pred_independent)
      .set("flop_setup_in_prediction", a.flop_term)
      .set("sigma_pred_flop_setup_s", a.flop_term ? Json(a.sigma_pred_setup) : Json())
      .set("pred_agrees", a.pred_agrees).set("pred_chain_inside_ci_true", a.pred_chain_agrees_true)
      .set("in_path", inPathJson(a.in_path))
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
          formatPs(a.predicted_path, kPs), formatPs(a.sigma_pred_independent, kPs),
          formatPs(a.sigma_pred_chain, kPs), formatPs(a.sigma_pred_path, kPs),
          psRange(a.ci.low, a.ci.high),
          std::string(a.agrees ? "yes" : "no") + " / " + (a.pred_agrees ? "yes" : "no"),
          psRange(a.ci_true.low, a.ci_true.high), formatPs(a.ml.mu, kPs),
          formatPs(a.mean_path, kPs), formatPs(a.offset_mean, kPs),
          formatPs(a.offset_sigma, kPs), formatPs(a.final_step, kPs)};
}

// The in-context prediction of one stage at an interior odd and even
// position and of the neighbour correlation, beside the measured spread.
std::string inPathLine(const EdgeAnalysis &a) {
  const LinearPathSigma &l = a.in_path.linear;
  size_t n = l.stage_sigma.size();  // driver + S stages
  if (n < 5) return "";
  size_t mid = (n - 1) / 2;         // an interior stage index (stage = index)
  size_t odd = mid % 2 == 1 ? mid : mid + 1, even = odd + 1 < n ? odd + 1 : odd - 1;
  double corr = interiorLag1(l);
  std::string m = std::string("In-context prediction, ") + (a.rising ? "rising" : "falling") +
                  " launch: one stage " + formatPs(l.stage_sigma[odd], kPs) +
                  " ps at odd positions, " + formatPs(l.stage_sigma[even], kPs) +
                  " ps at even; neighbour correlation " +
                  formatNumber(corr, "%.3f") + " (alternating " +
                  formatNumber(l.lag1_corr[odd], "%.3f") + " / " +
                  formatNumber(l.lag1_corr[even], "%.3f") + ")" +
                  "; Var(path) / sum of stage variances " +
                  formatNumber(l.variance_ratio, "%.3f") + "; chain " +
                  formatPs(a.sigma_pred_chain, kPs) + " ps (inside the chains' own CI " +
                  psRange(a.ci_true.low, a.ci_true.high) + ": " +
                  (a.pred_chain_agrees_true ? "yes" : "no") + ").\n";
  return m;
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
  for (const EdgeAnalysis *a : {&er, &ef}) m += inPathLine(*a);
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
                       "independent, in-path slews", "in-context chain", "in-context path",
                       "CI of fit", "in CI (MC chain / in-context path)", "CI of true", "mu fit",
                       "mean path", "flop offset mean", "flop offset sigma", "finest step"});
  table.row(edgeRow(er)).row(edgeRow(ef));
  m += table.str() + "\n" + stageLines(o, st, er, ef);
  m += "OpenSTA POCV on the LVF library (driver + chain, independent stages, no slew "
       "variance): rising " + formatPs(r.pocv_rise, kPs) + " ps, falling " +
       formatPs(r.pocv_fall, kPs) + " ps.\n";
  m += er.flop_term ? "The in-context path includes the flop's setup (LVF constraint sigma " +
                          formatPs(er.sigma_pred_setup, kPs) + " ps rising, " +
                          formatPs(ef.sigma_pred_setup, kPs) + " ps falling data).\n"
                    : "The LVF library holds no setup sigma of " + o.flop +
                          ": the in-context path is driver + chain only.\n";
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
           ", MC " + formatPs(er.predicted.sigma, kPs) + ", in-context " +
           formatPs(er.sigma_pred_chain, kPs) + "; falling true " + formatPs(ef.sigma_true, kPs) +
           " CI " + psRange(ef.ci_true.low, ef.ci_true.high) + ", MC " +
           formatPs(ef.predicted.sigma, kPs) + ", in-context " + formatPs(ef.sigma_pred_chain, kPs) +
           "; MC inside both: " + (er.true_agrees && ef.true_agrees ? "yes" : "no") +
           ", in-context inside both: " +
           (er.pred_chain_agrees_true && ef.pred_chain_agrees_true ? "yes" : "no") + "\n";
  return "threshold " + size + ": rising sigma fit " + formatPs(er.ml.sigma, kPs) + " ps (true " +
         formatPs(er.sigma_true, kPs) + "), MC " + formatPs(er.predicted.sigma, kPs) +
         " ps (+driver " + formatPs(er.predicted_path, kPs) + "), CI " +
         psRange(er.ci.low, er.ci.high) + "; falling fit " + formatPs(ef.ml.sigma, kPs) +
         " (true " + formatPs(ef.sigma_true, kPs) + "), MC " + formatPs(ef.predicted.sigma, kPs) +
         " (+driver " + formatPs(ef.predicted_path, kPs) + "), CI " +
         psRange(ef.ci.low, ef.ci.high) + "; in-context path rising " +
         formatPs(er.sigma_pred_path, kPs) + ", falling " + formatPs(ef.sigma_pred_path, kPs) +
         " ps; agrees " + (agrees ? "yes" : "no") + "\n";
}

Json perChainJson(const ChainMeasures &c) {
  Json per_chain = Json::array();
  for (size_t i = 0; i < c.dr.size(); ++i)
    per_chain.push(Json::object().set("chain", static_cast<int>(i))
                       .set("delay_rise_s", c.dr[i]).set("delay_fall_s", c.df[i])
                       .set("driver_rise_s", c.br[i]).set("driver_fall_s", c.bf[i]));
  return per_chain;
}

// The run's identity and item 6's predictions (rising launch at the top
// level; each edge's in "edges"). Delays only: the prediction of the
// measured quantity, the chain's own delay.
Json predictionJson(const ThresholdOptions &opt, const ThresholdRun &run, const EdgeAnalysis &er,
                    const EdgeAnalysis &ef) {
  bool d = opt.delays_only;
  std::string what =
      d ? "the chain's own delay (stages 1..S, the driver's slew spread inherited), first "
          "order with slew variance (src/mc/PathSigma.hh), against the chains' own sigma"
        : std::string("driver + chain") +
              (er.flop_term ? " + the flop's setup (its LVF constraint sigma)"
                            : "; no flop setup term: the LVF library has no setup sigma of "
                              "the flop") +
              ", first order with slew variance (src/mc/PathSigma.hh)";
  return Json::object()
      .set("chains", opt.chains).set("stages", opt.stages).set("seed", opt.seed)
      .set("corner", opt.corner).set("edge", "rise")
      .set("mode", d ? "delays_only" : "sweep")
      .set("sigma_fit_s", er.ml.sigma).set("sigma_mc_s", er.predicted.sigma)
      .set("sigma_pred_path_s", d ? er.sigma_pred_chain : er.sigma_pred_path)
      .set("sigma_pred_path_fall_s", d ? ef.sigma_pred_chain : ef.sigma_pred_path)
      .set("sigma_pred_chain_s", er.sigma_pred_chain)
      .set("sigma_pred_independent_s", er.sigma_pred_independent)
      .set("sigma_pocv_s", run.pocv_rise).set("sigma_pocv_fall_s", run.pocv_fall)
      .set("prediction", what).set("flop_setup_in_prediction", er.flop_term);
}

}  // namespace

ThresholdResult thresholdReport(const ThresholdOptions &opt, const Library &lvf,
                                const Thresholds &th, const ThresholdRun &run) {
  StageSigma st = stageSigma(lvf, opt, th, run.chains);
  EdgeAnalysis er = analyzeEdge(run.rise, run.chains, st, thresholdPathSigma(lvf, opt, true),
                                opt.chains, opt.stages, opt.confidence);
  EdgeAnalysis ef = analyzeEdge(run.fall, run.chains, st, thresholdPathSigma(lvf, opt, false),
                                opt.chains, opt.stages, opt.confidence);
  ThresholdResult r;
  // Delays only: the measured quantity is each chain's own delay, so the
  // prediction is the chain's share and the interval the chains' own.
  bool d = opt.delays_only;
  r.agrees = thresholdAgrees(er, ef, d);
  const SigmaInterval &ci = d ? er.ci_true : er.ci;
  r.json = predictionJson(opt, run, er, ef)
      .set("ci_low_s", ci.low).set("ci_high_s", ci.high).set("agrees", r.agrees)
      .set("agrees_chain_independent", er.agrees && ef.agrees)
      .set("pred_chain_inside_ci_true", er.pred_chain_agrees_true && ef.pred_chain_agrees_true)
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
      .set("edges", Json::array().push(edgeJson(er, st)).push(edgeJson(ef, st)))
      .set("per_chain", perChainJson(run.chains))
      .set("passes", run.passes).set("decks", run.decks)
      .set("seconds", run.seconds).set("work_dir", opt.work_dir);
  // The conditions of sigma_pocv_s, in SI, as OpenSTA's script sets them.
  if (run.pocv_ran)
    r.json.set("pocv_input_transition_s", run.pocv_input_transition)
        .set("pocv_load_f", run.pocv_load);
  r.markdown = thresholdMarkdown(opt, run, st, er, ef);
  r.summary = summary(opt, er, ef, r.agrees);
  return r;
}

}  // namespace aproscal
