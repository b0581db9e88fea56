// Request, Priority 1, item 3, chain mode: one ring deck (static chain, then
// oscillation), leakage and dynamic power against the Liberties and
// OpenSTA report_power, as JSON and Markdown.
#include "methods/chain/Chain.hh"

#include <chrono>
#include <memory>

#include "liberty/LibertyReader.hh"
#include "methods/chain/ChainPower.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

// What one Liberty says about the chain.
struct LibView {
  std::string name;
  double leak_per_stage = 0.0, leak_state_avg = 0.0;
  StageEnergy energy;  // summed over the n stages
};

LibView libView(const Library &lib, const Cell &inv, const Cell &gate, const RingSpec &ring,
                const RingTiming &timing, double volts, const InRingLoad *load) {
  LibView v;
  v.name = lib.name;
  v.leak_per_stage = chainLeakagePerStage(inv, ring.inv.in, chainInputLevels(ring));
  v.leak_state_avg = stateAveragedLeakage(inv);
  v.energy =
      chainEnergy(lib, inv, ring.inv, ringStagePoints(timing, inv, gate, ring, load), volts);
  return v;
}

Json energyJson(const StageEnergy &e, int n) {
  return Json::object()
      .set("internal_rise", e.internal_rise / n)
      .set("internal_fall", e.internal_fall / n)
      .set("load_cv2", e.load / n)
      .set("total", e.total() / n);
}

// The dynamic power that our Liberty, the kit's and report_power give at one
// choice of load, against ngspice's.
Json pdynJson(double pdyn, double f, int n, const LibView &ours, const LibView *kit,
              const RingStaPower &sta) {
  Json j = Json::object();
  double lib = ours.energy.total() * f, p_sta = sta.inverterDynamic();
  j.set("pdyn_lib_w", lib).set("pdyn_lib_rel_err", relErr(lib, pdyn));
  j.set("pdyn_sta_w", p_sta).set("pdyn_sta_rel_err", relErr(p_sta, pdyn));
  j.set("e_stage_lib_j", energyJson(ours.energy, n));
  if (kit) {
    double k = kit->energy.total() * f;
    j.set("pdyn_kit_w", k).set("pdyn_kit_rel_err", relErr(k, pdyn));
    j.set("e_stage_kit_j", energyJson(kit->energy, n));
  }
  return j;
}

void append(Json &to, const Json &from) {
  for (const auto &m : from.members()) to.set(m.first, m.second);
}

// Everything one chain run measured and looked up.
struct ChainData {
  int n = 0;
  double f = 0.0, t_c = 0.0, t_c_sta = 0.0;
  double leak = 0.0, ptot = 0.0, pdyn = 0.0, gate_pdyn = 0.0;  // inverters unless named
  Json leak_rail = Json::object(), pdyn_rail = Json::object();
  InRingLoad load;
  double pin_cap = 0.0;
  // [0]: at the in-ring load; [1]: at the Liberty's pin capacitances.
  LibView ours[2];
  std::unique_ptr<LibView> kit[2];
  RingStaPower sta[2];
};

ChainData measureChain(RingContext &ctx, const ChainOptions &opt) {
  ChainData d;
  d.n = opt.n;
  RingSpec ring = ctx.ring(opt.n);
  RingTiming timing_pin = staRingTiming(ctx.sta, ring);
  SpiceJob job = ringJob(*ctx.bench, *ctx.inv, *ctx.gate, ring, timing_pin.period(), opt.window,
                         "chain_n" + std::to_string(opt.n));
  std::vector<SpiceResult> res = ctx.bench->runner("decks").run({job}, "chain");
  RingSim sim = readRingSim(*ctx.bench, *ctx.inv, *ctx.gate, ring, opt.window, res.at(0));
  d.load = inRingLoad(sim);
  RingTiming timing = staRingTiming(ctx.sta, ring, &d.load);
  d.sta[0] = staRingPower(ctx.sta, ring, timing, sim.t_c, &d.load);
  d.sta[1] = staRingPower(ctx.sta, ring, timing_pin, sim.t_c);
  d.t_c = sim.t_c;
  d.f = sim.frequency();
  d.t_c_sta = timing.period();
  std::vector<RingRail> rails = ringRails(*ctx.bench, *ctx.inv, *ctx.gate);
  d.leak = groupPower(sim.leak_w, rails, "inverter");
  d.ptot = groupPower(sim.osc_w, rails, "inverter");
  d.pdyn = d.ptot - d.leak;
  d.gate_pdyn = groupPower(sim.osc_w, rails, "gate") - groupPower(sim.leak_w, rails, "gate");
  for (const RingRail &r : rails) {
    if (r.group != "inverter" || r.volts == 0.0) continue;
    d.leak_rail.set(r.pg_pin, sim.leak_w.at(r.node) / d.n + 0.0);  // no "-0"
    d.pdyn_rail.set(r.pg_pin, sim.osc_w.at(r.node) - sim.leak_w.at(r.node) + 0.0);
  }
  const double volts = ctx.bench->pinVoltage(*ctx.inv, *ctx.inv->pin(ring.inv.out));
  d.pin_cap = 0.5 * (libertyPinCap(*ctx.inv, ring.inv.in, true) +
                     libertyPinCap(*ctx.inv, ring.inv.in, false));
  d.ours[0] = libView(ctx.lib, *ctx.inv, *ctx.gate, ring, timing, volts, &d.load);
  d.ours[1] = libView(ctx.lib, *ctx.inv, *ctx.gate, ring, timing_pin, volts, nullptr);
  if (!ctx.corner.kit_lib.empty()) {
    Library k = readLiberty(ctx.corner.kit_lib, {ctx.inv->name, ctx.gate->name});
    const Cell &ki = *k.cell(ctx.inv->name), &kg = *k.cell(ctx.gate->name);
    d.kit[0] = std::make_unique<LibView>(libView(k, ki, kg, ring, timing, volts, &d.load));
    d.kit[1] = std::make_unique<LibView>(libView(k, ki, kg, ring, timing_pin, volts, nullptr));
  }
  return d;
}

Json chainJson(const ChainData &d, const RingContext &ctx, const ChainOptions &opt) {
  const int n = d.n;
  Json j = Json::object();
  j.set("inverter", ctx.inv->name).set("enable", ctx.gate->name).set("n", n);
  j.set("lib", opt.lib_path).set("corner", opt.corner).set("reltol", opt.accuracy.reltol);
  j.set("t_c", d.t_c).set("frequency_hz", d.f).set("t_c_sta", d.t_c_sta);
  j.set("c_load_ring", d.load.stage).set("c_load_pin", d.pin_cap);
  j.set("leak_per_stage_w", d.leak / n).set("leak_per_stage_by_rail_w", d.leak_rail);
  j.set("leak_lib_per_stage_w", d.ours[0].leak_per_stage);
  j.set("leak_lib_rel_err", relErr(d.ours[0].leak_per_stage, d.leak / n));
  j.set("leak_lib_state_avg_w", d.ours[0].leak_state_avg);
  if (d.kit[0]) {
    j.set("kit_lib", ctx.corner.kit_lib);
    j.set("leak_kit_per_stage_w", d.kit[0]->leak_per_stage);
    j.set("leak_kit_rel_err", relErr(d.kit[0]->leak_per_stage, d.leak / n));
    j.set("leak_kit_state_avg_w", d.kit[0]->leak_state_avg);
  }
  j.set("ptot_w", d.ptot).set("pleak_w", d.leak).set("pdyn_w", d.pdyn);
  j.set("pdyn_by_rail_w", d.pdyn_rail).set("e_stage_j", d.pdyn / (n * d.f));
  j.set("load", "every net at the load ngspice measured in the ring");
  append(j, pdynJson(d.pdyn, d.f, n, d.ours[0], d.kit[0].get(), d.sta[0]));
  j.set("pin_cap_reference", pdynJson(d.pdyn, d.f, n, d.ours[1], d.kit[1].get(), d.sta[1]));
  j.set("gate_pdyn_w", d.gate_pdyn).set("sta_leak_per_stage_w", d.sta[0].inverterLeakage() / n);
  return j;
}

std::string chainMarkdown(const ChainData &d) {
  MarkdownTable table({"quantity", "ngspice", "our Liberty", "err", "kit Liberty", "err"});
  auto row = [&](const std::string &q, double s, double o, const double *k) {
    table.row({q, formatNumber(s, "%.4g"), formatNumber(o, "%.4g"),
               formatSignedPercent(relErr(o, s)), k ? formatNumber(*k, "%.4g") : "-",
               k ? formatSignedPercent(relErr(*k, s)) : "-"});
  };
  const int n = d.n;
  double kl = d.kit[0] ? d.kit[0]->leak_per_stage : 0.0;
  row("leakage per stage (W)", d.leak / n, d.ours[0].leak_per_stage, d.kit[0] ? &kl : nullptr);
  for (int v = 0; v < 2; ++v) {
    const LibView *k = d.kit[v].get();
    std::string at = v == 0 ? ", in-ring load" : ", pin capacitance";
    double ke = k ? k->energy.total() / n : 0.0, kp = k ? k->energy.total() * d.f : 0.0;
    row("energy per stage per cycle (J)" + at, d.pdyn / (n * d.f), d.ours[v].energy.total() / n,
        k ? &ke : nullptr);
    row("P_dyn of the inverters (W)" + at, d.pdyn, d.ours[v].energy.total() * d.f,
        k ? &kp : nullptr);
    row("P_dyn, OpenSTA report_power (W)" + at, d.pdyn, d.sta[v].inverterDynamic(), nullptr);
  }
  return table.str();
}

}  // namespace

ChainResult runChain(const ChainOptions &opt) {
  auto t0 = std::chrono::steady_clock::now();
  makeDirs(opt.work_dir);
  RingContext ctx(opt.inverter, opt.enable, opt.lib_path, opt.corner, opt.work_dir, opt.accuracy);
  ChainData d = measureChain(ctx, opt);
  ChainResult r;
  r.json = chainJson(d, ctx, opt);
  r.json.set("wall_s",
             secondsSince(t0));
  r.markdown = chainMarkdown(d);
  double lib = d.ours[0].energy.total() * d.f;
  r.summary = "chain n=" + std::to_string(d.n) + ": leakage/stage " +
              formatNumber(d.leak / d.n, "%.4g W") + " (lib " +
              formatSignedPercent(relErr(d.ours[0].leak_per_stage, d.leak / d.n)) + "); P_dyn " +
              formatNumber(d.pdyn, "%.5g W") + " (lib " + formatSignedPercent(relErr(lib, d.pdyn)) +
              ", report_power " + formatSignedPercent(relErr(d.sta[0].inverterDynamic(), d.pdyn)) +
              ") at the in-ring load " + formatNumber(d.load.stage, "%.3g F") + "\n";
  return r;
}

}  // namespace aproscal
