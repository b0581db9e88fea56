// The ring-oscillator structure: its cells' roles read from the Liberty,
// its Verilog for OpenSTA, and its ngspice deck and read-out.
#include "methods/ring/RingCircuit.hh"

#include <algorithm>
#include <cmath>

#include "char/CellNetlist.hh"
#include "char/Stimulus.hh"
#include "liberty/FuncExpr.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"

namespace aproscal {

const Pin &singleOutput(const Cell &cell, const std::string &role) {
  std::vector<const Pin *> outs = cell.outputs();
  if (outs.size() != 1 || outs[0]->function.empty())
    throw Error("cell " + cell.name + " has " + std::to_string(outs.size()) + " outputs; " +
                role + " needs exactly one with a function");
  return *outs[0];
}

std::string cellPorts(Bench &bench, const Cell &cell,
                      const std::map<std::string, std::string> &nodes,
                      const std::string &rail_prefix, const std::string &where) {
  auto node_of = [&](const Pin &pin) {
    auto it = nodes.find(pin.name);
    if (it == nodes.end())
      throw Error("cell " + cell.name + ": pin " + pin.name + " has no node in " + where +
                  "; choose a cell with the pins that bench wires");
    return it->second;
  };
  return instancePorts(bench.netlist(cell.name), Bench::portMap(cell, node_of, rail_prefix));
}

std::string ringNode(int k) { return "x" + std::to_string(k); }

std::string ringGatePorts(Bench &bench, const Cell &gate, const RingSpec &ring,
                          const std::string &data_node) {
  return cellPorts(bench, gate,
                   {{ring.gate.data_pin, data_node},
                    {ring.gate.enable_pin, "en"},
                    {ring.gate.output_pin, ringNode(0)}},
                   "g_", "the ring (as its enable gate)");
}

std::string ringStagePorts(Bench &bench, const Cell &inv, const RingSpec &ring, int k,
                           const std::string &in_node) {
  return cellPorts(bench, inv, {{ring.inv.in, in_node}, {ring.inv.out, ringNode(k)}}, "i_",
                   "the ring (as a stage)");
}

std::vector<DeckRecord> ringNodeset(const RingSpec &ring, double v_out) {
  std::vector<DeckRecord> nodeset;
  std::vector<bool> in_levels = chainInputLevels(ring);
  for (int k = 0; k <= ring.n; ++k) {
    bool high = k < ring.n ? in_levels[k] : !in_levels[k - 1];
    nodeset.push_back({{"node", ringNode(k)}, {"volts", spiceNumber(high ? v_out : 0.0)}});
  }
  return nodeset;
}

EnableGate enableGateOf(const Cell &gate) {
  const Pin &out = singleOutput(gate, "a ring enable gate");
  std::vector<const Pin *> ins = gate.inputs();
  if (ins.size() != 2 || gate.latch)
    throw Error("cell " + gate.name + " cannot be a ring's enable gate: it needs two inputs "
                "and no latch; choose an isolation cell such as lpflow_inputiso0p_1");
  FuncExpr f = FuncExpr::parse(out.function, "cell " + gate.name + " pin " + out.name);
  for (int d = 0; d < 2; ++d) {
    const std::string &data = ins[d]->name, &en = ins[1 - d]->name;
    auto eval = [&](bool dv, bool ev) { return f.eval({{data, dv}, {en, ev}}); };
    for (int e = 0; e < 2; ++e) {
      bool on = e == 1;
      bool passes = !eval(false, on) && eval(true, on);
      bool held = eval(false, !on) == eval(true, !on);
      if (passes && held)
        return {gate.name, data, en, out.name, on, eval(false, !on)};
    }
  }
  throw Error("cell " + gate.name + " (function " + out.function + ") has no input that it "
              "passes unchanged while the other holds it constant; a ring enable gate must "
              "be non-inverting with an enable, e.g. lpflow_inputiso0p_1");
}

InverterPins inverterOf(const Cell &inv) {
  const Pin &out = singleOutput(inv, "a ring stage");
  std::vector<const Pin *> ins = inv.inputs();
  if (ins.size() != 1)
    throw Error("cell " + inv.name + " has " + std::to_string(ins.size()) +
                " inputs; a ring stage must be an inverter");
  FuncExpr f = FuncExpr::parse(out.function, "cell " + inv.name + " pin " + out.name);
  const std::string &a = ins[0]->name;
  if (f.eval({{a, false}}) != true || f.eval({{a, true}}) != false)
    throw Error("cell " + inv.name + " (function " + out.function + ") is not an inverter; "
                "choose lpflow_clkinvkapwr_1, _4 or _8");
  return {inv.name, a, out.name};
}

void checkStageCount(int n) {
  if (n < 3 || n % 2 == 0)
    throw Error("ring with " + std::to_string(n) + " stages: the enable gate does not invert, "
                "so the stage count must be odd and at least 3");
}

std::vector<bool> chainInputLevels(const RingSpec &ring) {
  std::vector<bool> levels;
  bool v = ring.gate.disabled_output;
  for (int k = 1; k <= ring.n; ++k) {
    levels.push_back(v);
    v = !v;
  }
  return levels;
}

std::string ringVerilog(const RingSpec &ring) {
  const EnableGate &g = ring.gate;
  const InverterPins &p = ring.inv;
  std::string v = "module ring (ring_in, en, ring_out);\n  input ring_in, en;\n"
                  "  output ring_out;\n";
  for (int k = 0; k < ring.n; ++k) v += "  wire " + ringNode(k) + ";\n";
  v += "  " + g.cell + " g (." + g.data_pin + "(ring_in), ." + g.enable_pin + "(en), ." +
       g.output_pin + "(x0));\n";
  for (int k = 1; k <= ring.n; ++k) {
    std::string out = k == ring.n ? "ring_out" : ringNode(k);
    v += "  " + p.cell + " i" + std::to_string(k) + " (." + p.in + "(" + ringNode(k - 1) + "), ." +
         p.out + "(" + out + "));\n";
  }
  return v + "endmodule\n";
}

double RingWindow::stopTime(double t_c, bool disabled_output) const {
  // x0 first rises at the enable when it was low, half a period later
  // when it was high. 15 % margin on the period estimate.
  // The load-charge windows reach a quarter period past the first edges
  // after t1, beyond t2 when periods = 1.
  double rises = riseAtT2() - 1 + (disabled_output ? 0.5 : 0.0);
  double beyond = periods == 1 ? 0.5 : 0.2;
  return t_enable + enable_ramp + (rises + beyond) * t_c * 1.25;
}

std::vector<RingRail> ringRails(const Bench &bench, const Cell &inv, const Cell &gate) {
  std::vector<RingRail> rails;
  for (const Cell *c : {&inv, &gate})
    for (const PgPin &pg : c->pg_pins)
      rails.push_back({std::string(c == &inv ? "i_" : "g_") + Bench::railNode(pg.name), pg.name,
                       c == &inv ? "inverter" : "gate", bench.pgVoltage(*c, pg.name)});
  return rails;
}

namespace {

// The gate and stage instances, with the probe sources' nodes: stage m + 1's
// input and the gate's data input are renamed <node>p behind a 0 V source.
void instanceValues(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                    DeckValues &v) {
  const int m = probeStage(ring) - 1;
  v.set("probe_stage", std::to_string(m + 1));
  v.set("probe_from", ringNode(m)).set("probe_to", ringNode(m) + "p");
  v.set("probe_out", ringNode(m + 1));
  v.set("gate_from", ringNode(ring.n)).set("gate_to", ringNode(ring.n) + "p");
  v.set("gate_ports", ringGatePorts(bench, gate, ring, ringNode(ring.n) + "p"));
  std::vector<DeckRecord> stages;
  for (int k = 1; k <= ring.n; ++k) {
    std::string in = k - 1 == m ? ringNode(m) + "p" : ringNode(k - 1);
    stages.push_back(
        {{"k", std::to_string(k)}, {"ports", ringStagePorts(bench, inv, ring, k, in)}});
  }
  v.setList("stages", stages);
}

}  // namespace

DeckValues ringDeckValues(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                          const std::string &section, double t_enable, double enable_ramp) {
  checkStageCount(ring.n);
  DeckValues v;
  v.set("n", std::to_string(ring.n)).set("inv_cell", inv.name).set("gate_cell", gate.name);
  v.set("models", bench.tools().modelInclude(section));
  v.setList("netlists", {{{"path", bench.netlistFile(inv.name)}},
                         {{"path", bench.netlistFile(gate.name)}}});
  const Accuracy &acc = bench.accuracy();
  v.set("chgtol", acc.chgtol).set("reltol", acc.reltol).set("trtol", acc.trtol);
  v.set("tstep", acc.tstep).set("temp", bench.corner().temperature);
  std::vector<DeckRecord> rails;
  for (const RingRail &r : ringRails(bench, inv, gate))
    rails.push_back({{"node", r.node}, {"volts", spiceNumber(r.volts)}});
  v.setList("rails", rails);
  double v_en = bench.pinVoltage(gate, *gate.pin(ring.gate.enable_pin));
  double v_off = ring.gate.enable_level ? 0.0 : v_en, v_on = v_en - v_off;
  Pwl en(v_off);
  en.rampAt(t_enable, v_on, enable_ramp);
  v.set("en_pwl", en.text()).set("t_en", t_enable);
  return v;
}

SpiceJob ringJob(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                 double t_c_guess, const RingWindow &window, const std::string &name) {
  DeckValues v = ringDeckValues(bench, inv, gate, ring, bench.corner().section,
                                window.t_enable, window.enable_ramp);
  instanceValues(bench, inv, gate, ring, v);
  double v_out = bench.pinVoltage(inv, *inv.pin(ring.inv.out));
  v.setList("nodeset", ringNodeset(ring, v_out));
  v.set("vth", bench.thresholds().output_rise * v_out);
  v.set("r1", std::to_string(window.riseAtT1())).set("r2", std::to_string(window.riseAtT2()));
  v.set("periods", std::to_string(window.periods));
  double tstop = window.stopTime(t_c_guess, ring.gate.disabled_output);
  v.set("tstop", tstop);
  StepCap("ring_osc.sp").addTran(bench.accuracy().tstep, tstop).set(v);
  return {name, bench.deck("ring_osc.sp").fill(v)};
}

RingSim readRingSim(const Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                    const RingWindow &window, const SpiceResult &result) {
  MeasureLog log = parseMeasureLog(result.output);
  std::string cells = inv.name + " ring (gate " + gate.name + ")";
  MeasureContext chain{result.deck_path, cells, "chain mode (enable off)",
                       "n=" + std::to_string(ring.n)};
  MeasureContext osc{result.deck_path, cells, "oscillation", "n=" + std::to_string(ring.n)};
  RingSim s;
  s.n = ring.n;
  s.t1 = requireMeasure(log, 1, "t1", osc);
  s.t2 = requireMeasure(log, 1, "t2", osc);
  s.t_c = (s.t2 - s.t1) / window.periods;
  double v_in = bench.pinVoltage(inv, *inv.pin(ring.inv.in));
  s.c_stage_rise = requireMeasure(log, 1, "qs_r", osc) / v_in;
  s.c_stage_fall = -requireMeasure(log, 1, "qs_f", osc) / v_in;
  s.c_gate_rise = requireMeasure(log, 1, "qg_r", osc) / v_in;
  s.c_gate_fall = -requireMeasure(log, 1, "qg_f", osc) / v_in;
  s.stage_delay.fall = requireMeasure(log, 1, "so_f", osc) - requireMeasure(log, 1, "ps_r", osc);
  s.stage_delay.rise = requireMeasure(log, 1, "so_r", osc) - requireMeasure(log, 1, "ps_f", osc);
  if (!(s.t_c > 0.0))
    throw Error("ring period " + spiceNumber(s.t_c) + " s is not positive at " + osc.describe() +
                "; read the deck's log");
  for (const RingRail &r : ringRails(bench, inv, gate)) {
    // A source's current is positive into its + node: delivered power is -V I.
    s.leak_w[r.node] = -r.volts * requireMeasure(log, 0, "leak_" + r.node, chain);
    s.osc_w[r.node] = -r.volts * requireMeasure(log, 1, "i_" + r.node, osc);
  }
  return s;
}

double groupPower(const std::map<std::string, double> &power_w,
                  const std::vector<RingRail> &rails, const std::string &group) {
  double p = 0.0;
  for (const RingRail &r : rails)
    if (r.group == group) p += power_w.at(r.node);
  return p;
}

int probeStage(const RingSpec &ring) { return (ring.n + 1) / 2 + 1; }

Accuracy ringAccuracy() {
  Accuracy a;
  a.reltol = 1e-4;
  // trtol 3 (1 is the characterization's): t_c at n = 11 moves from +0.016 %
  // to +0.034 % of the 1 ps reference (RingSpice's bound 0.1 %), and a ring
  // deck takes 28 % less CPU (n = 27: 3.30 s -> 2.37 s).
  a.trtol = 3.0;
  return a;
}

}  // namespace aproscal
