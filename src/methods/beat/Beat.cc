// The phase-accumulation method (request, Priority 1, item 5): ring A and
// every DUT's ring B through STA and one two-ring deck each, the beat and
// the fits, and the JSON and Markdown report.
#include "methods/beat/Beat.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <memory>
#include <set>
#include <tuple>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "methods/ring/Ring.hh"
#include "sta/InContext.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

std::vector<std::string> BeatOptions::defaultBeatDuts() {
  return {"sky130_fd_sc_hd__lpflow_clkinvkapwr_1",  "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
          "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",  "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
          "sky130_fd_sc_hd__lpflow_inputiso0p_1",   "sky130_fd_sc_hd__lpflow_inputiso1n_1",
          "sky130_fd_sc_hd__lpflow_isobufsrc_4",    "sky130_fd_sc_hd__lpflow_inputisolatch_1"};
}

BeatRow deriveBeat(const std::string &dut, const DutSpec &spec, const BeatSim &sim,
                   int skip, double t_a_sta, double t_b_sta, double partial_turns,
                   bool fit_only) {
  if (static_cast<int>(std::min(sim.edges_a.size(), sim.edges_b.size())) < skip + 2)
    throw Error("DUT " + dut + ": fewer than " + std::to_string(skip + 2) +
                " rising edges per ring; simulate longer");
  std::vector<double> a(sim.edges_a.begin() + skip, sim.edges_a.end());
  std::vector<double> b(sim.edges_b.begin() + skip, sim.edges_b.end());
  BeatRow r;
  r.dut = dut;
  r.placement = spec.placement;
  r.copies = spec.copies();
  std::string where = "beat rings with DUT " + dut;
  std::vector<PhasePoint> d = phaseDifference(a, b);
  if (fit_only) {
    // Less than two turns recorded: the phase fit over the record is the
    // reading (it agrees with the crossings within 0.01 ps where both exist).
    r.beat.t_a = fitPeriod(a).period;
    r.beat.t_b = fitPeriod(b).period;
    r.fit = fitPhase(d, r.beat.t_a, r.beat.t_b);
    r.beat.d_t = r.fit.d_t;
    r.beat.t_beat = beatPeriod(r.beat.t_a, r.beat.t_b);
  } else {
    r.beat = beatFromEdges(a, b, where.c_str());
    r.fit = fitPhase(d, r.beat.t_a, r.beat.t_b);
  }
  // The partial fit needs two phase samples within `partial_turns`: where
  // the phase moves further in one period (a slow DUT in a short ring) it is
  // not made, and said so.
  r.partial_fitted = phaseSamplesWithin(d, partial_turns) >= 2;
  if (r.partial_fitted) r.fit_partial = fitPhase(d, r.beat.t_a, r.beat.t_b, partial_turns);
  r.d_t_direct = r.beat.t_b - r.beat.t_a;
  r.t_dut_beat = dutDelayFromPeriodDifference(r.beat.d_t, r.copies);
  r.t_dut_fit = dutDelayFromPeriodDifference(r.fit.d_t, r.copies);
  if (r.partial_fitted)
    r.t_dut_fit_partial = dutDelayFromPeriodDifference(r.fit_partial.d_t, r.copies);
  r.t_a_sta = t_a_sta;
  r.t_b_sta = t_b_sta;
  r.t_dut_ref = dutDelayFromPeriodDifference(t_b_sta - t_a_sta, r.copies);
  r.rel_err = relErr(r.t_dut_beat, r.t_dut_ref);
  r.rel_err_fit = relErr(r.t_dut_fit, r.t_dut_ref);
  if (r.partial_fitted) r.rel_err_fit_partial = relErr(r.t_dut_fit_partial, r.t_dut_ref);
  r.deck_seconds = sim.seconds;
  return r;
}

BeatWorst beatWorst(const std::vector<BeatRow> &rows) {
  BeatWorst w;
  for (const BeatRow &r : rows) {
    w.beat = std::max(w.beat, std::fabs(r.rel_err));
    w.fit = std::max(w.fit, std::fabs(r.rel_err_fit));
    w.fit_partial = std::max(w.fit_partial, std::fabs(r.rel_err_fit_partial));
    w.mid = std::max(w.mid, std::fabs(r.rel_err_mid));
    w.nldm = std::max(w.nldm, std::fabs(r.rel_err_nldm));
  }
  w.overall = std::max(w.beat, w.fit);
  return w;
}

namespace {

double pinCapMean(const Library &lib, const RingCell &c) {
  const Cell &cell = *lib.cell(c.cell);
  return 0.5 * (libertyPinCap(cell, c.in_pin, true) + libertyPinCap(cell, c.in_pin, false));
}

// Everything one DUT needs: its ring, the STA of it, the deck plan.
struct DutCase {
  DutSpec spec;
  BeatRing ring;
  BeatRingTiming timing, timing_nldm;
  // Ring A as this DUT's deck holds it: the shared ring A, or with the
  // DUT as a dummy load (load-matched design), and its timing.
  BeatRing ring_a;
  BeatRingTiming ta, ta_nldm;
  BeatPlan plan;
  std::vector<ProbeSpec> probes;
  size_t dut_index = 0;
};

Json delayJson(const StageDelay &d) {
  return Json::object().set("rise", d.rise).set("fall", d.fall).set("mean", d.mean());
}

Json probesJson(const std::map<std::string, ProbeSim> &probes) {
  Json j = Json::object();
  for (const auto &p : probes)
    j.set(p.first, Json::object()
                       .set("c_rise_f", p.second.c_rise)
                       .set("c_fall_f", p.second.c_fall)
                       .set("c_mid_rise_f", p.second.c_mid_rise)
                       .set("c_mid_fall_f", p.second.c_mid_fall)
                       .set("delay", delayJson(p.second.delay)));
  return j;
}

Json beatRowJson(const BeatRow &r) {
  return Json::object()
      .set("dut", r.dut)
      .set("placement", placementName(r.placement))
      .set("dut_copies", r.copies)
      .set("t_dut_beat_s", r.t_dut_beat)
      .set("t_dut_fit_s", r.t_dut_fit)
      .set("t_dut_ref_s", r.t_dut_ref)
      .set("rel_err", r.rel_err)
      .set("rel_err_fit", r.rel_err_fit)
      .set("partial_fitted", r.partial_fitted)
      .set("t_dut_fit_partial_s", r.partial_fitted ? Json(r.t_dut_fit_partial) : Json())
      .set("rel_err_fit_partial", r.partial_fitted ? Json(r.rel_err_fit_partial) : Json())
      .set("t_dut_ref_mid_swing_load_s", r.t_dut_ref_mid)
      .set("rel_err_mid_swing_load", r.rel_err_mid)
      .set("t_dut_ref_nldm_pin_cap_s", r.t_dut_ref_nldm)
      .set("rel_err_nldm_pin_cap", r.rel_err_nldm)
      .set("fit_partial_turns", r.fit_partial.turns_spanned)
      .set("fit_partial_time_s", r.fit_partial.time_spanned)
      .set("t_a_s", r.beat.t_a)
      .set("t_b_s", r.beat.t_b)
      .set("t_beat_s", r.beat.t_beat)
      .set("crossings", r.beat.crossings)
      .set("d_t_beat_s", r.beat.d_t)
      .set("d_t_fit_s", r.fit.d_t)
      .set("d_t_direct_s", r.d_t_direct)
      .set("fit_turns", r.fit.turns_spanned)
      .set("fit_rms_residual_turns", r.fit.rms_residual)
      .set("t_a_sta_s", r.t_a_sta)
      .set("t_b_sta_s", r.t_b_sta)
      .set("dut_sta", delayJson(r.dut_sta))
      .set("dut_spice", delayJson(r.dut_spice))
      .set("ring_a_at_dut_position_sta", delayJson(r.replaced_sta))
      .set("ring_a_at_dut_position_spice", delayJson(r.replaced_spice))
      .set("local_t_dut_spice_s", r.local.spice)
      .set("local_t_dut_sta_s", r.local.sta)
      .set("local_driver_spice_s", r.local.driver_spice)
      .set("local_driver_sta_s", r.local.driver_sta)
      .set("c_dut_in_ring_f", r.c_dut_in)
      .set("c_dut_in_lib_f", r.c_dut_in_lib)
      .set("c_next_in_ring_f", r.c_next)
      .set("c_ring_a_in_ring_f", r.c_ring_a)
      .set("c_inv_lib_f", r.c_inv_lib)
      .set("driver_sta", delayJson(r.driver_sta))
      .set("driver_spice_in_ring", delayJson(r.driver_spice))
      .set("load_check", r.load_checked
                             ? Json::object()
                                   .set("lumped_pin_cap", delayJson(r.load_check.lumped))
                                   .set("dut_as_load", delayJson(r.load_check.inverter_load))
                             : Json())
      .set("probes", probesJson(r.probes))
      .set("sim_time_s", r.sim_time)
      .set("deck_seconds", r.deck_seconds);
}

MarkdownTable rowTable(const BeatResult &res, const BeatOptions &opt) {
  MarkdownTable t({"DUT", "placement", "T_A (ps)", "T_B (ps)", "T_beat (ns)", "turns",
                   "t_dut beat (ps)", "t_dut fit (ps)",
                   "t_dut fit <" + std::to_string(opt.partial_turns).substr(0, 4) + " turn (ps)",
                   "t_dut ref (ps)", "err beat", "err fit", "err fit partial",
                   "ref mid-swing load (ps)", "err vs it", "DUT own STA / SPICE (ps)",
                   "local part SPICE / STA (ps)", "driver part SPICE / STA (ps)",
                   "C_in ring / lib (fF)", "sim ns", "deck s"});
  for (const BeatRow &r : res.rows)
    t.row({bareCellName(r.dut), placementName(r.placement), formatPs(r.beat.t_a),
           formatPs(r.beat.t_b), formatNumber(r.beat.t_beat * 1e9, "%.3f"),
           formatNumber(r.fit.turns_spanned, "%.2f"), formatPs(r.t_dut_beat),
           formatPs(r.t_dut_fit), r.partial_fitted ? formatPs(r.t_dut_fit_partial) : "n/a",
           formatPs(r.t_dut_ref), formatSignedPercent(r.rel_err),
           formatSignedPercent(r.rel_err_fit),
           r.partial_fitted ? formatSignedPercent(r.rel_err_fit_partial) : "n/a",
           formatPs(r.t_dut_ref_mid),
           formatSignedPercent(r.rel_err_mid),
           formatPs(r.dut_sta.mean()) + " / " + formatPs(r.dut_spice.mean()),
           formatPs(r.local.spice) + " / " + formatPs(r.local.sta),
           formatPs(r.local.driver_spice) + " / " + formatPs(r.local.driver_sta),
           formatFf(r.c_dut_in) + " / " + formatFf(r.c_dut_in_lib),
           formatNumber(r.sim_time * 1e9, "%.1f"),
           formatNumber(r.deck_seconds, "%.1f")});
  return t;
}

std::string beatMarkdown(const BeatResult &res, const BeatOptions &opt) {
  std::string md = rowTable(res, opt).str();
  md += "\nWorst |rel_err|: beat " + formatPercent(res.worst_rel_err_beat) + ", fit " +
        formatPercent(res.worst_rel_err_fit) + ", fit on < " +
        formatNumber(opt.partial_turns, "%.2f") + " turn " +
        formatPercent(res.worst_rel_err_fit_partial) + "; worst overall " +
        formatPercent(res.worst_rel_err) + " (bound 5 %); against the mid-swing-load reference " +
        formatPercent(res.worst_rel_err_mid) + ". Simulated " +
        formatNumber(res.sim_time_total * 1e9, "%.1f") + " ns in " +
        std::to_string(res.rows.size()) + " decks, " +
        formatNumber(res.deck_seconds_total, "%.1f") + " s of ngspice deck time, " +
        formatNumber(res.cpu_children_s, "%.1f") + " s CPU of child processes, " +
        formatNumber(res.wall_s, "%.1f") + " s wall.\n";
  for (const BeatRow &r : res.rows) {
    if (!r.load_checked) continue;
    auto pair = [](const StageDelay &d) { return formatPs(d.rise) + " / " + formatPs(d.fall); };
    md += "\nDriver of swapped " + bareCellName(r.dut) + " (rise / fall, ps): STA " +
          pair(r.driver_sta) + "; ngspice in the ring " + pair(r.driver_spice) +
          "; load check at the ring's slews: into the lumped pin capacitance " +
          pair(r.load_check.lumped) + ", into the DUT itself " +
          pair(r.load_check.inverter_load) + ".\n";
  }
  return md;
}

// Probes on every cell from the DUT's driver to the cell after the DUT in
// ring B (pb0 the driver, pb1 the DUT, ...), and on ring A's cells from the
// same driver to the inverter that follows the position (pa0, pa1, ...).
std::vector<ProbeSpec> localProbes(const BeatRing &a, const BeatRing &b, size_t dut) {
  size_t b_end = lastDutIndex(b) + 1, a_end = b_end + a.cells.size() - b.cells.size();
  std::vector<ProbeSpec> p;
  for (size_t k = dut - 1; k <= b_end; ++k) p.push_back({"pb" + std::to_string(k - dut + 1), 1, k});
  for (size_t k = dut - 1; k <= a_end; ++k) p.push_back({"pa" + std::to_string(k - dut + 1), 0, k});
  return p;
}

// The period difference of the cells around the DUT (rise + fall summed
// over the probed span of B minus that of A, i.e. 2 copies t_dut of the
// local part), from ngspice and from STA, and its driver part.
LocalTerms localTerms(size_t dut, const BeatRingTiming &ta,
                      const BeatRingTiming &tb, const BeatSim &sim, int copies) {
  LocalTerms t;
  double scale = 0.5 / copies;
  for (const auto &pr : sim.probes) {
    bool in_b = pr.first[1] == 'b';
    size_t k = dut - 1 + std::stoul(pr.first.substr(2));
    const StageDelay &sta = (in_b ? tb : ta).delays.at(k);
    double sign = in_b ? scale : -scale;
    t.spice += sign * (pr.second.delay.rise + pr.second.delay.fall);
    t.sta += sign * (sta.rise + sta.fall);
    if (k == dut - 1) {
      t.driver_spice += sign * (pr.second.delay.rise + pr.second.delay.fall);
      t.driver_sta += sign * (sta.rise + sta.fall);
    }
  }
  return t;
}

// Mid-swing loads (ProbeSim::cMidMean) of the inputs of cells 1 ... of a
// ring: the probed cell's own where a probe sits on it, else the one of
// ring A's probed inverter pa0.
std::vector<double> midLoads(const BeatRing &ring, size_t dut, const BeatSim &sim) {
  const char prefix = ring.name == "a" ? 'a' : 'b';
  std::vector<double> loads;
  for (size_t k = 1; k < ring.cells.size(); ++k) {
    double c = sim.probes.at("pa0").cMidMean();
    if (k + 1 >= dut) {
      auto it = sim.probes.find(std::string("p") + prefix + std::to_string(k + 1 - dut));
      if (it != sim.probes.end()) c = it->second.cMidMean();
    }
    loads.push_back(c);
  }
  return loads;
}

// What every DUT shares: the library, the bench, ring A and its STA.
struct BeatContext {
  std::vector<std::string> names;  // inverter, enable, DUTs
  Library lib;
  Bench bench;
  RingStaSetup sta;
  BeatRing a;
  // On a CCS library the reference is its receiver model (ccsBeatRing);
  // OpenSTA's NLDM timing at the pin capacitances is kept beside it.
  bool ccs = false;
  BeatRingTiming ta_nldm, ta;

  explicit BeatContext(const BeatOptions &opt)
      : names(cellNames(opt)),
        lib(readLiberty(opt.lib_path, std::set<std::string>(names.begin(), names.end()))),
        bench(ToolPaths::locate(), Corner::resolve(opt.corner, pdkRoot()), opt.accuracy,
              KitPaths{pdkRoot()}.spice(), opt.work_dir, checked(lib, names, opt.lib_path)),
        sta{bench.tools().tcl_dir, opt.lib_path, &lib, opt.work_dir + "/sta"},
        a(referenceRing(inverterOf(*lib.cell(names[0])), enableGateOf(*lib.cell(names[1])),
                        opt.n)),
        ccs(hasReceiverModel(lib)),
        ta_nldm(staBeatRing(sta, a, "ring_a")),
        ta(ccs ? ccsBeatRing(lib, a, bench.thresholds()) : ta_nldm) {}
  size_t duts() const { return names.size() - 2; }
  const std::string &dut(size_t i) const { return names[i + 2]; }

  static std::vector<std::string> cellNames(const BeatOptions &opt) {
    std::vector<std::string> n{lpflowCellName(opt.inverter), lpflowCellName(opt.enable)};
    for (const std::string &d : opt.duts) n.push_back(lpflowCellName(d));
    return n;
  }
  static const Library &checked(const Library &lib, const std::vector<std::string> &names,
                                const std::string &path) {
    for (const std::string &c : names)
      if (!lib.cell(c)) throw Error(path + " has no cell " + c + "; choose another --lib");
    return lib;
  }
};

// Ring B, its STA, plan and deck of every DUT.
std::vector<DutCase> prepareCases(BeatContext &ctx, const BeatOptions &opt,
                                  std::vector<SpiceJob> *jobs) {
  auto t0 = std::chrono::steady_clock::now();
  std::vector<DutCase> cases;
  for (size_t i = 0; i < ctx.duts(); ++i) {
    DutCase c;
    c.spec = dutOf(*ctx.lib.cell(ctx.dut(i)), ctx.names[0]);
    c.ring = dutRing(ctx.a, c.spec, dutStage(opt.n));
    c.ring_a = ctx.a;
    c.ta = ctx.ta;
    c.ta_nldm = ctx.ta_nldm;
    std::string tag = bareCellName(ctx.dut(i));
    if (opt.load_matched) {
      std::tie(c.ring_a, c.ring) = loadMatched(ctx.a, c.ring, c.spec);
      c.ta_nldm = staBeatRing(ctx.sta, c.ring_a, "ring_a_" + tag);
      c.ta = ctx.ccs ? ccsBeatRing(ctx.lib, c.ring_a, ctx.bench.thresholds()) : c.ta_nldm;
    }
    c.dut_index = cellIndex(c.ring, "d");
    c.timing_nldm = staBeatRing(ctx.sta, c.ring, "ring_b_" + tag);
    c.timing = ctx.ccs ? ccsBeatRing(ctx.lib, c.ring, ctx.bench.thresholds()) : c.timing_nldm;
    c.plan = planBeat(c.ta.period(), c.timing.period(), opt.window);
    c.probes = localProbes(c.ring_a, c.ring, c.dut_index);
    std::fprintf(stderr, "beat sta: %zu/%zu DUT rings, %.1f s elapsed\n", i + 1, ctx.duts(),
                 secondsSince(t0));
    jobs->push_back(beatJob(ctx.bench, ctx.lib, c.ring_a, c.ring, c.probes, c.plan, opt.window,
                            "beat_" + tag));
    cases.push_back(std::move(c));
  }
  return cases;
}

// The load check of every swapped inverter, by case index.
std::map<size_t, LoadCheck> runLoadChecks(BeatContext &ctx, const std::vector<DutCase> &cases) {
  std::vector<SpiceJob> jobs;
  std::vector<size_t> which;
  for (size_t i = 0; i < cases.size(); ++i) {
    const DutCase &c = cases[i];
    if (c.spec.placement != DutPlacement::Swapped) continue;
    const StageDelay &in_slew = c.timing.slews.at(c.dut_index - 2);
    const RingCell &drv = c.ring.cells[c.dut_index - 1];
    jobs.push_back(loadCheckJob(ctx.bench, *ctx.lib.cell(drv.cell), *ctx.lib.cell(ctx.dut(i)),
                                pinCapMean(ctx.lib, c.ring.cells[c.dut_index]),
                                pinCapMean(ctx.lib, c.ring.cells[c.dut_index + 1]),
                                in_slew.rise, in_slew.fall,
                                "load_check_" + bareCellName(ctx.dut(i))));
    which.push_back(i);
  }
  std::map<size_t, LoadCheck> out;
  if (jobs.empty()) return out;
  std::vector<SpiceResult> res = ctx.bench.runner("decks").run(jobs, "beat load check");
  for (size_t j = 0; j < which.size(); ++j) {
    const DutCase &c = cases[which[j]];
    out[which[j]] = readLoadCheck(*ctx.lib.cell(c.ring.cells[c.dut_index - 1].cell),
                                  *ctx.lib.cell(ctx.dut(which[j])), res[j]);
  }
  return out;
}

// The diagnostics of one row: the DUT's and its driver's delays, the loads,
// the local part and the mid-swing-load reference.
void addDiagnostics(BeatContext &ctx, const DutCase &c, const BeatSim &sim, BeatRow *r) {
  const Library &lib = ctx.lib;
  r->dut_sta = c.timing.delays[c.dut_index];
  r->dut_spice = sim.probes.at("pb1").delay;
  r->replaced_sta = c.ta.delays[c.dut_index];
  r->replaced_spice = sim.probes.at("pa1").delay;
  r->driver_sta = c.timing.delays[c.dut_index - 1];
  r->driver_spice = sim.probes.at("pb0").delay;
  r->c_dut_in = sim.probes.at("pb1").cMean();
  r->c_dut_in_lib = pinCapMean(lib, c.ring.cells[c.dut_index]);
  r->c_next =
      sim.probes.at("pb" + std::to_string(lastDutIndex(c.ring) - c.dut_index + 2)).cMean();
  r->c_ring_a = sim.probes.at("pa1").cMean();
  r->c_inv_lib = pinCapMean(lib, c.ring_a.cells[1]);
  r->probes = sim.probes;
  r->local = localTerms(c.dut_index, c.ta, c.timing, sim, r->copies);
  std::vector<double> la = midLoads(c.ring_a, c.dut_index, sim);
  std::vector<double> lb = midLoads(c.ring, c.dut_index, sim);
  std::string tag = bareCellName(r->dut);
  double ta_mid = staBeatRing(ctx.sta, c.ring_a, "ring_a_mid_" + tag, &la).period();
  double tb_mid = staBeatRing(ctx.sta, c.ring, "ring_b_mid_" + tag, &lb).period();
  r->t_dut_ref_mid = dutDelayFromPeriodDifference(tb_mid - ta_mid, r->copies);
  r->rel_err_mid = relErr(r->t_dut_beat, r->t_dut_ref_mid);
}

// The worst errors over every row in `out`.
void setWorst(BeatResult *out) {
  BeatWorst w = beatWorst(out->rows);
  out->worst_rel_err = w.overall;
  out->worst_rel_err_beat = w.beat;
  out->worst_rel_err_fit = w.fit;
  out->worst_rel_err_fit_partial = w.fit_partial;
  out->worst_rel_err_mid = w.mid;
  out->worst_rel_err_nldm = w.nldm;
}

Json beatJson(const BeatContext &ctx, const BeatOptions &opt, const BeatResult &out) {
  Json rows = Json::array();
  for (const BeatRow &r : out.rows) rows.push(beatRowJson(r));
  Json j = Json::object();
  j.set("inverter", ctx.names[0]).set("enable", ctx.names[1]).set("n", opt.n);
  j.set("dut_stage", dutStage(opt.n)).set("lib", opt.lib_path).set("corner", opt.corner);
  j.set("design", opt.load_matched ? "load_matched" : "plain");
  j.set("estimator", opt.window.turns < 2.0 ? "phase fit (under 2 turns recorded)"
                                            : "whole-turn crossings and phase fit");
  if (ctx.ccs)
    j.set("reference", "CCS receiver model on the Liberty (src/sta/InContext.hh): (T_B - T_A) / "
                       "(2 copies), every net loaded by its receiver's receiver_capacitance1/2");
  else
    j.set("reference", "OpenSTA on the Liberty: (T_B - T_A) / (2 copies) with each ring broken "
                       "at its enable gate, Liberty pin capacitances as loads");
  j.set("worst_rel_err_nldm_pin_cap", out.worst_rel_err_nldm);
  j.set("reltol", opt.accuracy.reltol).set("tstep", opt.accuracy.tstep);
  j.set("skip_periods", opt.window.skip_periods).set("turns_planned", opt.window.turns);
  j.set("rows", rows);
  j.set("worst_rel_err", out.worst_rel_err);
  j.set("worst_rel_err_beat", out.worst_rel_err_beat);
  j.set("worst_rel_err_fit", out.worst_rel_err_fit);
  j.set("worst_rel_err_fit_partial", out.worst_rel_err_fit_partial);
  j.set("partial_turns", opt.partial_turns);
  j.set("worst_rel_err_mid_swing_load", out.worst_rel_err_mid);
  j.set("sim_time_total_s", out.sim_time_total);
  j.set("deck_seconds_total", out.deck_seconds_total);
  j.set("cpu_children_s", out.cpu_children_s).set("wall_s", out.wall_s);
  return j;
}

}  // namespace

namespace {

void addSweepTotals(const BeatResult &r, BeatResult *all) {
  all->sim_time_total += r.sim_time_total;
  all->deck_seconds_total += r.deck_seconds_total;
  all->cpu_children_s += r.cpu_children_s;
  all->wall_s += r.wall_s;
}

}  // namespace

BeatResult runBeatSweep(const BeatOptions &opt, const std::vector<int> &stages) {
  if (stages.empty()) throw Error("beat: no ring length given; pass --stages 11[,21,...]");
  if (stages.size() == 1) {
    BeatOptions o = opt;
    o.n = stages.front();
    return runBeat(o);
  }
  BeatResult all;
  Json rows = Json::array(), by_n = Json::array();
  for (int n : stages) {
    BeatOptions o = opt;
    o.n = n;
    o.work_dir = opt.work_dir + "/n" + std::to_string(n);
    BeatResult r = runBeat(o);
    for (size_t i = 0; i < r.json["rows"].size(); ++i) {
      Json row = r.json["rows"][i];
      rows.push(row.set("n", n));
    }
    by_n.push(Json::object().set("n", n).set("worst_rel_err", r.worst_rel_err)
                  .set("worst_rel_err_nldm_pin_cap", r.worst_rel_err_nldm)
                  .set("wall_s", r.wall_s).set("sim_time_total_s", r.sim_time_total));
    all.rows.insert(all.rows.end(), r.rows.begin(), r.rows.end());
    addSweepTotals(r, &all);
    all.markdown += "## n = " + std::to_string(n) + "\n\n" + r.markdown + "\n";
    if (all.json.kind() == Json::Kind::Null) all.json = r.json;
  }
  setWorst(&all);
  all.json.set("n", Json()).set("stages", by_n).set("rows", rows);
  all.json.set("worst_rel_err", all.worst_rel_err).set("worst_rel_err_beat", all.worst_rel_err_beat)
      .set("worst_rel_err_fit", all.worst_rel_err_fit)
      .set("worst_rel_err_fit_partial", all.worst_rel_err_fit_partial)
      .set("worst_rel_err_mid_swing_load", all.worst_rel_err_mid)
      .set("worst_rel_err_nldm_pin_cap", all.worst_rel_err_nldm)
      .set("sim_time_total_s", all.sim_time_total).set("deck_seconds_total", all.deck_seconds_total)
      .set("cpu_children_s", all.cpu_children_s).set("wall_s", all.wall_s);
  return all;
}

BeatResult runBeat(const BeatOptions &opt) {
  auto t0 = std::chrono::steady_clock::now();
  double cpu0 = childrenCpuSeconds();
  makeDirs(opt.work_dir);
  BeatContext ctx(opt);
  std::vector<SpiceJob> jobs;
  std::vector<DutCase> cases = prepareCases(ctx, opt, &jobs);
  std::vector<SpiceResult> res = ctx.bench.runner("decks").run(jobs, "beat");
  std::map<size_t, LoadCheck> checks = runLoadChecks(ctx, cases);
  BeatResult out;
  for (size_t i = 0; i < cases.size(); ++i) {
    const DutCase &c = cases[i];
    BeatSim sim = readBeatSim(ctx.bench, ctx.lib, c.ring_a, c.ring, c.probes, c.plan, res[i]);
    BeatRow r = deriveBeat(ctx.dut(i), c.spec, sim, opt.window.skip_periods, c.ta.period(),
                           c.timing.period(), opt.partial_turns, opt.window.turns < 2.0);
    r.sim_time = c.plan.tstop;
    r.t_dut_ref_nldm =
        dutDelayFromPeriodDifference(c.timing_nldm.period() - c.ta_nldm.period(), r.copies);
    r.rel_err_nldm = relErr(r.t_dut_beat, r.t_dut_ref_nldm);
    addDiagnostics(ctx, c, sim, &r);
    if (checks.count(i)) {
      r.load_check = checks.at(i);
      r.load_checked = true;
    }
    out.sim_time_total += r.sim_time;
    out.deck_seconds_total += r.deck_seconds;
    out.rows.push_back(r);
  }
  setWorst(&out);
  out.cpu_children_s = childrenCpuSeconds() - cpu0;
  out.wall_s = secondsSince(t0);
  out.json = beatJson(ctx, opt, out);
  out.markdown = beatMarkdown(out, opt);
  return out;
}

}  // namespace aproscal
