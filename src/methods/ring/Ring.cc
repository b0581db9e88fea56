// The ring-oscillator method (request, Priority 1, item 2): the rings' STA
// and decks, the three derivations of t_inv, and the JSON and Markdown
// report.
#include "methods/ring/Ring.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <set>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "sta/InContext.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

void checkCalibration(const std::vector<int> &n, const std::vector<int> &cal) {
  std::set<int> all(n.begin(), n.end()), c(cal.begin(), cal.end());
  if (all.size() != n.size()) throw Error("--stages lists an n twice; give each once");
  for (int k : c)
    if (!all.count(k))
      throw Error("calibration n=" + std::to_string(k) + " is not among --stages; the "
                  "calibration set must be a subset of the stage counts");
  if (c.size() < 2) throw Error("the fit needs at least two calibration stage counts");
  if (c.size() == all.size())
    throw Error("every stage count is in the calibration set; leave at least one held out");
}

}  // namespace

std::string lpflowCellName(const std::string &s) {
  if (s.rfind("sky130_fd_sc_hd__", 0) == 0) return s;
  if (s.rfind("lpflow_", 0) == 0) return "sky130_fd_sc_hd__" + s;
  return "sky130_fd_sc_hd__lpflow_" + s;
}

RingContext::RingContext(const std::string &inverter, const std::string &enable,
                         const std::string &lib_path, const std::string &corner_name,
                         const std::string &work_dir, const Accuracy &acc)
    : lib(readLiberty(lib_path, {lpflowCellName(inverter), lpflowCellName(enable)})),
      corner(Corner::resolve(corner_name, pdkRoot())) {
  inv = lib.cell(lpflowCellName(inverter));
  gate = lib.cell(lpflowCellName(enable));
  spec.inv = inverterOf(*inv);
  spec.gate = enableGateOf(*gate);
  bench = std::make_unique<Bench>(ToolPaths::locate(), corner, acc, KitPaths{pdkRoot()}.spice(),
                                  work_dir, lib);
  sta.tcl_dir = bench->tools().tcl_dir;
  sta.lib_path = lib_path;
  sta.lib = &lib;
  sta.work_dir = work_dir + "/sta";
}

RingSpec RingContext::ring(int n) const {
  RingSpec r = spec;
  r.n = n;
  checkStageCount(n);
  return r;
}

RingResult deriveRing(const std::vector<int> &n, const std::vector<double> &t_c,
                      const std::vector<RingTiming> &timing, const std::vector<int> &calibration,
                      double prediction_tolerance) {
  checkCalibration(n, calibration);
  RingResult r;
  std::set<int> cal(calibration.begin(), calibration.end());
  std::vector<int> cal_n;
  std::vector<double> cal_t;
  for (size_t i = 0; i < n.size(); ++i)
    if (cal.count(n[i])) cal_n.push_back(n[i]), cal_t.push_back(t_c[i]);
  r.fit = fitHalfPeriod(cal_n, cal_t);
  for (size_t i = 0; i < n.size(); ++i) {
    RingRow w;
    w.n = n[i];
    w.calibration = cal.count(n[i]) > 0;
    w.t_c = t_c[i];
    w.t_c_sta = timing[i].period();
    w.t_inv_ref = timing[i].tInvRef();
    w.t_inv_mid = timing[i].tInvMid();
    w.mid = timing[i].midStage();
    w.t_gate = timing[i].tGate();
    w.t_inv_formula = tInvFormula(w.t_c, w.n);
    w.t_inv_gate_corrected = tInvGateCorrected(w.t_c, w.n, w.t_gate);
    w.t_inv_fit = r.fit.slope;
    w.err_formula = relErr(w.t_inv_formula, w.t_inv_ref);
    w.err_gate_corrected = relErr(w.t_inv_gate_corrected, w.t_inv_ref);
    // The fit's slope is what one more stage adds: a middle stage's delay,
    // not the mean over a chain whose end stages differ.
    w.err_fit = relErr(w.t_inv_fit, w.t_inv_mid);
    w.err_fit_vs_mean = relErr(w.t_inv_fit, w.t_inv_ref);
    w.prediction = checkFormulaPrediction(w.t_c, w.n, w.t_inv_ref, w.t_gate, 2,
                                          prediction_tolerance);
    r.rows.push_back(w);
  }
  RingWorst worst = ringWorst(r.rows);
  r.worst_err_gate_corrected_heldout = worst.gate_corrected_heldout;
  r.worst_err_fit_heldout = worst.fit_heldout;
  r.worst_err_gate_corrected = worst.gate_corrected;
  r.worst_err_formula = worst.formula;
  r.worst_prediction_diff = worst.prediction_diff;
  r.prediction_pass = worst.prediction_pass;
  return r;
}

RingWorst ringWorst(const std::vector<RingRow> &rows) {
  RingWorst worst;
  for (const RingRow &w : rows) {
    worst.formula = std::max(worst.formula, std::fabs(w.err_formula));
    worst.gate_corrected = std::max(worst.gate_corrected, std::fabs(w.err_gate_corrected));
    if (!w.calibration) {
      worst.gate_corrected_heldout =
          std::max(worst.gate_corrected_heldout, std::fabs(w.err_gate_corrected));
      worst.fit_heldout = std::max(worst.fit_heldout, std::fabs(w.err_fit));
    }
    worst.prediction_diff = std::max(worst.prediction_diff, w.prediction.diff);
    worst.prediction_pass = worst.prediction_pass && w.prediction.pass;
  }
  return worst;
}

namespace {

Json ringRowJson(const RingRow &w, const RingRow &pin, const RingSim &sim, double pin_cap) {
  return Json::object()
      .set("n", w.n)
      .set("calibration", w.calibration)
      .set("t_c", w.t_c)
      .set("t_c_sta", w.t_c_sta)
      .set("t_inv_ref", w.t_inv_ref)
      .set("t_inv_mid", w.t_inv_mid)
      .set("t_inv_mid_rise", w.mid.rise)
      .set("t_inv_mid_fall", w.mid.fall)
      .set("t_gate", w.t_gate)
      .set("t_inv_formula", w.t_inv_formula)
      .set("t_inv_gate_corrected", w.t_inv_gate_corrected)
      .set("t_inv_fit", w.t_inv_fit)
      .set("err_formula", w.err_formula)
      .set("err_formula_predicted", w.prediction.predicted)
      .set("err_formula_prediction_diff", w.prediction.diff)
      .set("err_gate_corrected", w.err_gate_corrected)
      .set("err_fit", w.err_fit)
      .set("err_fit_vs_mean", w.err_fit_vs_mean)
      .set("c_load_ring", 0.5 * (sim.c_stage_rise + sim.c_stage_fall))
      .set("c_load_pin", pin_cap)
      .set("c_gate_ring", 0.5 * (sim.c_gate_rise + sim.c_gate_fall))
      .set("t_inv_mid_spice", sim.stage_delay.mean())
      .set("t_inv_mid_spice_rise", sim.stage_delay.rise)
      .set("t_inv_mid_spice_fall", sim.stage_delay.fall)
      .set("in_ring_load_reference", Json::object()
                                    .set("t_c_sta", pin.t_c_sta)
                                    .set("t_inv_ref", pin.t_inv_ref)
                                    .set("t_gate", pin.t_gate)
                                    .set("err_formula", pin.err_formula)
                                    .set("err_formula_predicted", pin.prediction.predicted)
                                    .set("err_gate_corrected", pin.err_gate_corrected)
                                    .set("err_fit", pin.err_fit));
}

Json ringSummaryJson(const RingResult &r) {
  return Json::object()
      .set("fit_t_inv", r.fit.slope)
      .set("fit_t_0", r.fit.intercept)
      .set("worst_err_formula", r.worst_err_formula)
      .set("worst_err_gate_corrected", r.worst_err_gate_corrected)
      .set("worst_err_gate_corrected_heldout", r.worst_err_gate_corrected_heldout)
      .set("worst_err_fit_heldout", r.worst_err_fit_heldout)
      .set("worst_formula_prediction_diff", r.worst_prediction_diff)
      .set("formula_prediction_pass", r.prediction_pass);
}

std::string ringMarkdown(const RingResult &r, const RingResult &pin, const RingOptions &opt,
                         const std::vector<RingSim> &sims, const RingResult *nldm) {
  MarkdownTable table({"n", "set", "t_c (ps)", "t_c STA (ps)", "t_inv ref (ps)", "t_gate (ps)",
                       "2a err", "2a predicted", "2b err", "2c err", "C_load ring (fF)",
                       "2b err at that load"});
  for (size_t i = 0; i < r.rows.size(); ++i) {
    const RingRow &w = r.rows[i];
    double c_ring = 0.5 * (sims[i].c_stage_rise + sims[i].c_stage_fall);
    table.row({std::to_string(w.n), w.calibration ? "cal" : "held-out", formatPs(w.t_c),
               formatPs(w.t_c_sta), formatPs(w.t_inv_ref), formatPs(w.t_gate),
               formatSignedPercent(w.err_formula), formatSignedPercent(w.prediction.predicted),
               formatSignedPercent(w.err_gate_corrected), formatSignedPercent(w.err_fit),
               formatFf(c_ring),
               formatSignedPercent(pin.rows[i].err_gate_corrected)});
  }
  std::string md = table.str() + "\nFit (2c) on n in {";
  for (size_t i = 0; i < opt.calibration.size(); ++i)
    md += (i ? ", " : "") + std::to_string(opt.calibration[i]);
  md += "}: t_inv = " + formatPs(r.fit.slope) + " ps, t_0 = " + formatPs(r.fit.intercept) +
        " ps, rms residual " + formatPs(r.fit.rms_residual) + " ps.\n";
  md += std::string("Held-out worst |error| against ") +
        (nldm ? "the CCS receiver model" : "the Liberty at its pin capacitances") + ": 2b " +
        formatSignedPercent(r.worst_err_gate_corrected_heldout) + ", 2c " +
        formatSignedPercent(r.worst_err_fit_heldout) + "; at the load ngspice measured in the "
        "ring: 2b " + formatSignedPercent(pin.worst_err_gate_corrected_heldout) + ", 2c " +
        formatSignedPercent(pin.worst_err_fit_heldout) +
        ". 2a prediction: worst |measured - predicted| " +
        formatSignedPercent(r.worst_prediction_diff) +
        (r.prediction_pass ? " (pass)" : " (FAIL)") + ".\n";
  if (nldm)
    md += "OpenSTA (NLDM) at the Liberty's pin capacitances: 2b " +
          formatSignedPercent(nldm->worst_err_gate_corrected_heldout) + ", 2c " +
          formatSignedPercent(nldm->worst_err_fit_heldout) + ", 2a prediction " +
          formatSignedPercent(nldm->worst_prediction_diff) + ".\n";
  return md;
}

// OpenSTA timing of every ring, with the Liberty's pin capacitances
// (sims == nullptr) or at the loads the simulations measured.
std::vector<RingTiming> staAll(const RingContext &ctx, const std::vector<int> &stages,
                               const std::vector<RingSim> *sims, const char *label) {
  auto t0 = std::chrono::steady_clock::now();
  std::vector<RingTiming> out;
  for (size_t i = 0; i < stages.size(); ++i) {
    if (sims) {
      InRingLoad load = inRingLoad((*sims)[i]);
      out.push_back(staRingTiming(ctx.sta, ctx.ring(stages[i]), &load));
    } else {
      out.push_back(staRingTiming(ctx.sta, ctx.ring(stages[i])));
    }
    std::fprintf(stderr, "%s: %zu/%zu rings, %.1f s elapsed\n", label, i + 1, stages.size(),
                 secondsSince(t0));
  }
  return out;
}

// One deck per ring in the pool, largest first so that the pool ends
// together; results in the order of `stages`.
std::vector<RingSim> simulateAll(RingContext &ctx, const RingOptions &opt,
                                 const std::vector<RingTiming> &timing) {
  std::vector<size_t> order(opt.stages.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::sort(order.begin(), order.end(),
            [&](size_t a, size_t b) { return opt.stages[a] > opt.stages[b]; });
  std::vector<SpiceJob> jobs;
  for (size_t i : order)
    jobs.push_back(ringJob(*ctx.bench, *ctx.inv, *ctx.gate, ctx.ring(opt.stages[i]),
                           timing[i].period(), opt.window,
                           "ring_n" + std::to_string(opt.stages[i])));
  std::vector<SpiceResult> res = ctx.bench->runner("decks").run(jobs, "ring");
  std::vector<RingSim> sims(opt.stages.size());
  for (size_t j = 0; j < order.size(); ++j)
    sims[order[j]] = readRingSim(*ctx.bench, *ctx.inv, *ctx.gate, ctx.ring(opt.stages[order[j]]),
                                 opt.window, res[j]);
  return sims;
}

Json ringJson(const RingContext &ctx, const RingOptions &opt, const RingResult &r,
              const RingResult &pin, const std::vector<RingSim> &sims,
              const RingResult *nldm) {
  // The Liberty's pin capacitance (rise and fall, averaged); absent is an error.
  double pin_cap = 0.5 * (libertyPinCap(*ctx.inv, ctx.spec.inv.in, true) +
                          libertyPinCap(*ctx.inv, ctx.spec.inv.in, false));
  Json rows = Json::array();
  for (size_t i = 0; i < r.rows.size(); ++i)
    rows.push(ringRowJson(r.rows[i], pin.rows[i], sims[i], pin_cap));
  Json j = Json::object();
  j.set("inverter", ctx.inv->name).set("enable", ctx.gate->name);
  j.set("enable_pin", ctx.spec.gate.enable_pin).set("enable_level", ctx.spec.gate.enable_level);
  j.set("lib", opt.lib_path).set("corner", opt.corner);
  if (nldm) {
    j.set("reference", "CCS receiver model on the Liberty (src/sta/InContext.hh): every net "
                       "loaded by its receiver's receiver_capacitance1/2, tables characterized "
                       "with the library's driver waveform");
    j.set("nldm_pin_cap_reference", ringSummaryJson(*nldm));
  } else {
    j.set("reference", "OpenSTA on the Liberty at its pin capacitances, ring broken at the "
                       "enable gate");
  }
  j.set("reltol", opt.accuracy.reltol).set("tstep", opt.accuracy.tstep);
  j.set("periods", opt.window.periods).set("skip_periods", opt.window.skip_periods);
  j.set("rows", rows);
  Json summary = ringSummaryJson(r);
  for (const auto &m : summary.members()) j.set(m.first, m.second);
  j.set("fit_rms_residual", r.fit.rms_residual);
  j.set("formula_prediction_tolerance", opt.prediction_tolerance);
  j.set("in_ring_load_reference", ringSummaryJson(pin));
  j.set("wall_s", r.wall_s);
  return j;
}

}  // namespace

RingResult runRing(const RingOptions &opt) {
  auto t0 = std::chrono::steady_clock::now();
  checkCalibration(opt.stages, opt.calibration);
  makeDirs(opt.work_dir);
  RingContext ctx(opt.inverter, opt.enable, opt.lib_path, opt.corner, opt.work_dir, opt.accuracy);
  std::vector<RingTiming> timing_pin = staAll(ctx, opt.stages, nullptr, "ring sta (pin caps)");
  std::vector<RingSim> sims = simulateAll(ctx, opt, timing_pin);
  std::vector<RingTiming> timing = staAll(ctx, opt.stages, &sims, "ring sta (in-ring load)");
  std::vector<double> t_c;
  for (const RingSim &s : sims) t_c.push_back(s.t_c);
  // The reference is the Liberty at its pin capacitances (the issue's), or
  // on a CCS library its receiver model; OpenSTA's timing at the load
  // ngspice measured in the ring is the cross-check.
  bool ccs = hasReceiverModel(ctx.lib);
  std::vector<RingTiming> timing_ccs;
  for (size_t i = 0; ccs && i < opt.stages.size(); ++i)
    timing_ccs.push_back(ccsRingTiming(ctx.lib, ctx.ring(opt.stages[i]), ctx.bench->thresholds()));
  RingResult r = deriveRing(opt.stages, t_c, ccs ? timing_ccs : timing_pin, opt.calibration,
                            opt.prediction_tolerance);
  RingResult nldm =
      deriveRing(opt.stages, t_c, timing_pin, opt.calibration, opt.prediction_tolerance);
  RingResult in_ring =
      deriveRing(opt.stages, t_c, timing, opt.calibration, opt.prediction_tolerance);
  r.wall_s = secondsSince(t0);
  r.json = ringJson(ctx, opt, r, in_ring, sims, ccs ? &nldm : nullptr);
  r.markdown = ringMarkdown(r, in_ring, opt, sims, ccs ? &nldm : nullptr);
  return r;
}

}  // namespace aproscal
