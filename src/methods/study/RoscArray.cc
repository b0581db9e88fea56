// The Rosc/Inv array under mismatch: its decks (one structure per seed, a
// step cap from the window), their reading and the array's statistics.
#include "methods/study/RoscArray.hh"

#include <algorithm>
#include <chrono>
#include <cstdio>

#include "char/CellNetlist.hh"
#include "char/Stimulus.hh"
#include "methods/ring/Ring.hh"
#include "methods/ring/RingMath.hh"
#include "methods/ring/RingSta.hh"
#include "report/Stats.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// A signal pin the structure does not wire is an error naming the cell.
std::string unwired(const Cell &cell, const Pin &p) {
  throw Error("cell " + cell.name + " pin " + p.name + " has no node in the Rosc/Inv array; "
              "the array takes a 2-pin inverter and a 3-pin enable gate (data, enable, "
              "output): choose such cells with --inverter and --enable");
}

// The gate, the stages and the chain's static levels.
void structureValues(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                     DeckValues &v) {
  auto gp = Bench::portMap(
      gate,
      [&](const Pin &p) {
        if (p.name == ring.gate.data_pin) return ringNode(ring.n);
        if (p.name == ring.gate.enable_pin) return std::string("en");
        if (p.name == ring.gate.output_pin) return ringNode(0);
        return unwired(gate, p);
      },
      "g_");
  v.set("gate_ports", instancePorts(bench.netlist(gate.name), gp));
  std::vector<DeckRecord> stages;
  for (int k = 1; k <= ring.n; ++k) {
    auto ip = Bench::portMap(
        inv,
        [&](const Pin &p) {
          if (p.name == ring.inv.in) return ringNode(k - 1);
          if (p.name == ring.inv.out) return ringNode(k);
          return unwired(inv, p);
        },
        "i_");
    stages.push_back(
        {{"k", std::to_string(k)}, {"ports", instancePorts(bench.netlist(inv.name), ip)}});
  }
  v.setList("stages", stages);
  v.setList("nodeset", ringNodeset(ring, bench.pinVoltage(inv, *inv.pin(ring.inv.out))));
}

// x0 sits at the gate's disabled level; the enable makes it follow x<n>,
// which is its opposite, so its first edge is the enable's. The first
// data-driven edge is the other direction: the one the period is timed on.
std::string timedEdge(const RingSpec &ring) { return ring.gate.disabled_output ? "rise" : "fall"; }

constexpr double kEnableTime = 0.2e-9, kEnableRamp = 10e-12;

}  // namespace

SpiceJob roscArrayJob(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                      const std::string &section, long seed, int first, int count,
                      double t_c_guess, const std::string &name, const RoscDeckModels &die) {
  DeckValues v =
      ringDeckValues(bench, inv, gate, ring, section, kEnableTime, kEnableRamp);
  v.set("section", section);
  if (!die.models.empty()) v.set("models", die.models);
  std::vector<DeckRecord> probes;
  for (size_t i = 0; i < die.probes.size(); ++i)
    probes.push_back({{"i", std::to_string(i)}, {"name", die.probes[i]}});
  v.setList("probes", probes);
  structureValues(bench, inv, gate, ring, v);
  double v_out = bench.pinVoltage(inv, *inv.pin(ring.inv.out));
  v.set("vth", bench.thresholds().output_rise * v_out);
  v.set("edge", timedEdge(ring)).set("last", ringNode(ring.n));
  // The second timed edge comes 1.5 periods after the enable's edge;
  // mismatch moves t_c by a few percent: 2 periods leave a third of one.
  double tstop = kEnableTime + kEnableRamp + 2.0 * t_c_guess;
  v.set("tstop", tstop);
  StepCap("study_rosc.sp").addTran(bench.accuracy().tstep, tstop).set(v);
  std::vector<DeckRecord> structures;
  for (int k = first; k < first + count; ++k)
    structures.push_back({{"seed", std::to_string(seed + k)},
                          {"chain", std::to_string(2 * (k - first))},
                          {"osc", std::to_string(2 * (k - first) + 1)}});
  v.setList("structures", structures);
  return {name, bench.deck("study_rosc.sp").fill(v)};
}

std::vector<RoscRaw> readRoscArray(const Bench &bench, const Cell &inv, const Cell &gate,
                                   const RingSpec &ring, long seed, int first, int count,
                                   const SpiceResult &result, size_t n_probes) {
  MeasureLog log = parseMeasureLog(result.output);
  std::string cells = inv.name + " x " + std::to_string(ring.n) + " (gate " + gate.name + ")";
  std::vector<RoscRaw> out;
  for (int k = first; k < first + count; ++k) {
    int c = 2 * (k - first), o = c + 1;
    std::string point = "structure " + std::to_string(k) + ", setseed " + std::to_string(seed + k);
    MeasureContext chain{result.deck_path, cells, "chain mode (enable off)", point};
    MeasureContext osc{result.deck_path, cells, "oscillation", point};
    RoscRaw r;
    r.seed = seed + k;
    for (size_t i = 0; i < n_probes; ++i)
      r.probes.push_back(requireMeasure(log, c, "pv_" + std::to_string(i), chain));
    r.t_c = requireMeasure(log, o, "t2", osc) - requireMeasure(log, o, "t1", osc);
    r.gate_rise = requireMeasure(log, o, "go_r", osc) - requireMeasure(log, o, "gd_r", osc);
    r.gate_fall = requireMeasure(log, o, "go_f", osc) - requireMeasure(log, o, "gd_f", osc);
    if (!(r.t_c > 0.0) || !(r.gate_rise > 0.0) || !(r.gate_fall > 0.0))
      throw Error("period or gate delay not positive at " + osc.describe() + "; read the log " +
                  result.log_path);
    for (const RingRail &rail : ringRails(bench, inv, gate)) {
      // A source's current is positive into its + node: delivered power is -V I.
      r.leak_w[rail.node] = -rail.volts * requireMeasure(log, c, "leak_" + rail.node, chain);
      r.osc_w[rail.node] = -rail.volts * requireMeasure(log, o, "i_" + rail.node, osc);
    }
    out.push_back(r);
  }
  return out;
}

RoscSample deriveRosc(const RoscRaw &raw, int n, double t_gate_lib,
                      const std::vector<RingRail> &rails) {
  RoscSample s;
  s.seed = raw.seed;
  s.probes = raw.probes;
  s.t_c = raw.t_c;
  s.t_gate_meas = 0.5 * (raw.gate_rise + raw.gate_fall);
  s.t_inv_2a = tInvFormula(raw.t_c, n);
  s.t_inv_2b = tInvGateCorrected(raw.t_c, n, t_gate_lib);
  s.t_inv_meas = tInvGateCorrected(raw.t_c, n, s.t_gate_meas);
  s.err_2a = relErr(s.t_inv_2a, s.t_inv_meas);
  s.err_2b = relErr(s.t_inv_2b, s.t_inv_meas);
  for (const RingRail &r : rails) {
    s.p_leak += raw.leak_w.at(r.node);
    s.p_tot += raw.osc_w.at(r.node);
    if (r.volts != 0.0) s.leak_rail_w[r.node] = raw.leak_w.at(r.node);
  }
  s.p_leak_inv = groupPower(raw.leak_w, rails, "inverter");
  s.p_tot_inv = groupPower(raw.osc_w, rails, "inverter");
  s.p_dyn = s.p_tot - s.p_leak;
  s.p_dyn_inv = s.p_tot_inv - s.p_leak_inv;
  return s;
}

RoscArrayStats roscArrayStats(const std::vector<RoscSample> &samples) {
  auto col = [&](double RoscSample::*f) {
    std::vector<double> v;
    for (const RoscSample &s : samples) v.push_back(s.*f);
    return v;
  };
  RoscArrayStats st;
  st.t_inv_2a = spreadStats(col(&RoscSample::t_inv_2a), "t_inv (2a)");
  st.t_inv_2b = spreadStats(col(&RoscSample::t_inv_2b), "t_inv (2b)");
  st.t_inv_meas = spreadStats(col(&RoscSample::t_inv_meas), "t_inv (measured)");
  st.t_gate_meas = spreadStats(col(&RoscSample::t_gate_meas), "t_gate (measured)");
  st.p_dyn = spreadStats(col(&RoscSample::p_dyn), "P_dyn");
  st.p_dyn_inv = spreadStats(col(&RoscSample::p_dyn_inv), "P_dyn (inverters)");
  st.p_leak = spreadStats(col(&RoscSample::p_leak), "P_leak");
  st.p_leak_inv = spreadStats(col(&RoscSample::p_leak_inv), "P_leak (inverters)");
  for (const auto &rail : samples.front().leak_rail_w) {
    std::vector<double> v;
    for (const RoscSample &s : samples) v.push_back(s.leak_rail_w.at(rail.first));
    if (maxOf(v) <= 0.0) continue;  // a rail the cell does not use (clkinvkapwr's VPWR)
    st.leak_rail[rail.first] = spreadStats(v, ("P_leak of rail " + rail.first).c_str());
  }
  st.worst_err_2a = maxAbs(col(&RoscSample::err_2a));
  st.worst_err_2b = maxAbs(col(&RoscSample::err_2b));
  return st;
}

namespace {

// CPU seconds of the finished child processes (ngspice) so far.
std::string mismatchSection(const RoscArrayOptions &opt, const Corner &corner) {
  if (!opt.section.empty()) return opt.section;
  return corner.section + "_mm";
}

}  // namespace

RoscNominal runRoscNominal(RingContext &ctx, int stages) {
  RingSpec ring = ctx.ring(stages);
  RingTiming pin = staRingTiming(ctx.sta, ring);
  RingWindow window;
  std::vector<SpiceResult> res = ctx.bench->runner("decks").run(
      {ringJob(*ctx.bench, *ctx.inv, *ctx.gate, ring, pin.period(), window,
               "nominal_n" + std::to_string(stages))},
      "study nominal ring");
  RingSim sim = readRingSim(*ctx.bench, *ctx.inv, *ctx.gate, ring, window, res.front());
  InRingLoad load = inRingLoad(sim);
  RingTiming timing = staRingTiming(ctx.sta, ring, &load);
  std::vector<RingRail> rails = ringRails(*ctx.bench, *ctx.inv, *ctx.gate);
  RoscNominal nom;
  nom.t_c = sim.t_c;
  nom.t_inv_ref = timing.tInvRef();
  nom.t_gate_lib = timing.tGate();
  for (const RingRail &r : rails) {
    nom.p_leak += sim.leak_w.at(r.node);
    nom.p_dyn += sim.osc_w.at(r.node) - sim.leak_w.at(r.node);
  }
  nom.p_leak_inv = groupPower(sim.leak_w, rails, "inverter");
  nom.p_dyn_inv = groupPower(sim.osc_w, rails, "inverter") - nom.p_leak_inv;
  nom.in_slew_rise = timing.in_slew_rise;
  nom.in_slew_fall = timing.in_slew_fall;
  return nom;
}

RoscArrayResult runRoscArray(const RoscArrayOptions &opt) {
  auto t0 = std::chrono::steady_clock::now();
  if (opt.structures < 2)
    throw Error("--structures " + std::to_string(opt.structures) +
                ": the array's statistics need at least two structures");
  if (opt.per_deck < 1) throw Error("--per-deck must be at least 1");
  makeDirs(opt.work_dir);
  RingContext ctx(opt.inverter, opt.enable, opt.lib_path, opt.corner, opt.work_dir,
                  ringAccuracy());
  RoscArrayResult r;
  r.section = mismatchSection(opt, ctx.corner);
  r.nominal = runRoscNominal(ctx, opt.stages);
  RingSpec ring = ctx.ring(opt.stages);
  std::vector<SpiceJob> jobs;
  std::vector<std::pair<int, int>> spans;
  for (int first = 0; first < opt.structures; first += opt.per_deck) {
    int count = std::min(opt.per_deck, opt.structures - first);
    spans.emplace_back(first, count);
    jobs.push_back(roscArrayJob(*ctx.bench, *ctx.inv, *ctx.gate, ring, r.section, opt.seed,
                                first, count, r.nominal.t_c,
                                "rosc_" + std::to_string(first)));
  }
  NgspiceRunner runner = ctx.bench->runner("decks");
  double cpu0 = childrenCpuSeconds();
  std::vector<SpiceResult> res = runner.run(jobs, "study rosc array");
  r.cpu_s = childrenCpuSeconds() - cpu0;
  std::vector<RingRail> rails = ringRails(*ctx.bench, *ctx.inv, *ctx.gate);
  for (size_t j = 0; j < res.size(); ++j) {
    for (const RoscRaw &raw : readRoscArray(*ctx.bench, *ctx.inv, *ctx.gate, ring, opt.seed,
                                            spans[j].first, spans[j].second, res[j]))
      r.samples.push_back(deriveRosc(raw, opt.stages, r.nominal.t_gate_lib, rails));
  }
  r.stats = roscArrayStats(r.samples);
  r.wall_s = secondsSince(t0);
  r.json = roscArrayJson(opt, r);
  return r;
}

namespace {

Json statsJson(const SpreadStats &s) {
  return Json::object()
      .set("count", s.count)
      .set("mean", s.mean)
      .set("sigma", s.sigma)
      .set("min", s.min)
      .set("max", s.max)
      .set("spread", s.spread)
      .set("ratio", s.ratio);
}

Json sampleJson(const RoscSample &s) {
  Json rails = Json::object();
  for (const auto &r : s.leak_rail_w) rails.set(r.first, r.second);
  return Json::object()
      .set("seed", s.seed)
      .set("t_c_s", s.t_c)
      .set("t_gate_meas_s", s.t_gate_meas)
      .set("t_inv_2a_s", s.t_inv_2a)
      .set("t_inv_2b_s", s.t_inv_2b)
      .set("t_inv_meas_s", s.t_inv_meas)
      .set("err_2a", s.err_2a)
      .set("err_2b", s.err_2b)
      .set("p_leak_w", s.p_leak)
      .set("p_tot_w", s.p_tot)
      .set("p_dyn_w", s.p_dyn)
      .set("p_leak_inv_w", s.p_leak_inv)
      .set("p_dyn_inv_w", s.p_dyn_inv)
      .set("p_leak_by_rail_w", rails);
}

}  // namespace

Json roscArrayJson(const RoscArrayOptions &opt, const RoscArrayResult &r) {
  const RoscArrayStats &st = r.stats;
  Json samples = Json::array();
  for (const RoscSample &s : r.samples) samples.push(sampleJson(s));
  Json stats = Json::object()
                   .set("t_inv_2a_s", statsJson(st.t_inv_2a))
                   .set("t_inv_2b_s", statsJson(st.t_inv_2b))
                   .set("t_inv_meas_s", statsJson(st.t_inv_meas))
                   .set("t_gate_meas_s", statsJson(st.t_gate_meas))
                   .set("p_dyn_w", statsJson(st.p_dyn))
                   .set("p_dyn_inv_w", statsJson(st.p_dyn_inv))
                   .set("p_leak_w", statsJson(st.p_leak))
                   .set("p_leak_inv_w", statsJson(st.p_leak_inv));
  Json rails = Json::object();
  for (const auto &rail : st.leak_rail) rails.set(rail.first, statsJson(rail.second));
  stats.set("p_leak_by_rail_w", rails);
  const RoscNominal &n = r.nominal;
  Json nominal = Json::object()
                     .set("t_c_s", n.t_c)
                     .set("t_inv_ref_s", n.t_inv_ref)
                     .set("t_gate_lib_s", n.t_gate_lib)
                     .set("p_leak_w", n.p_leak)
                     .set("p_dyn_w", n.p_dyn)
                     .set("p_leak_inv_w", n.p_leak_inv)
                     .set("p_dyn_inv_w", n.p_dyn_inv);
  return Json::object()
      .set("inverter", lpflowCellName(opt.inverter))
      .set("enable", lpflowCellName(opt.enable))
      .set("lib", opt.lib_path)
      .set("corner", opt.corner)
      .set("section", r.section)
      .set("stages", opt.stages)
      .set("structures", static_cast<int>(r.samples.size()))
      .set("seed_first", opt.seed)
      .set("per_deck", opt.per_deck)
      .set("nominal", nominal)
      .set("stats", stats)
      .set("worst_err_2a_vs_meas", st.worst_err_2a)
      .set("worst_err_2b_vs_meas", st.worst_err_2b)
      .set("ngspice_cpu_s", r.cpu_s)
      .set("wall_s", r.wall_s)
      .set("samples", samples);
}

}  // namespace aproscal
