// The beat rings: DUT roles read from the Liberty, ring A and ring B, their
// Verilog for OpenSTA, the two-ring deck and the load-check deck.
#include "methods/beat/BeatCircuit.hh"

#include <algorithm>
#include <cmath>
#include <set>

#include "char/CellNetlist.hh"
#include "char/Stimulus.hh"
#include "liberty/FuncExpr.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// The latch's data pin in the ring, its enable held transparent.
DutSpec latchDut(const Cell &cell) {
  const Latch &l = *cell.latch;
  const Pin &out = singleOutput(cell, "a DUT in the beat rings");
  if (out.function != l.state)
    throw Error("cell " + cell.name + ": output " + out.name + " is '" + out.function +
                "', not the latch state " + l.state + "; the beat ring needs Q = state");
  FuncExpr en = FuncExpr::parse(l.enable, "cell " + cell.name + " latch enable");
  std::vector<const Pin *> ins = cell.inputs();
  DutSpec d;
  d.cell = {"d", cell.name, l.data_in, out.name, false, {}};
  for (const Pin *p : ins) {
    if (p->name == l.data_in) continue;
    bool transparent_high = en.eval({{p->name, true}});
    if (transparent_high == en.eval({{p->name, false}}))
      throw Error("cell " + cell.name + ": latch enable '" + l.enable + "' does not depend on " +
                  p->name + "; cannot hold the latch transparent");
    d.cell.held.push_back({p->name, transparent_high, false});
  }
  return d;
}

}  // namespace

const char *placementName(DutPlacement p) {
  switch (p) {
    case DutPlacement::Inserted: return "inserted";
    case DutPlacement::Swapped: return "swapped";
    case DutPlacement::InsertedPair: return "inserted pair";
  }
  return "?";
}

DutSpec dutOf(const Cell &cell, const std::string &ring_inverter) {
  if (cell.latch) return latchDut(cell);
  const Pin &out = singleOutput(cell, "a DUT in the beat rings");
  std::vector<const Pin *> ins = cell.inputs();
  DutSpec d;
  if (ins.size() == 1) {
    const std::string &a = ins[0]->name;
    FuncExpr f = FuncExpr::parse(out.function, "cell " + cell.name + " pin " + out.name);
    bool lo = f.eval({{a, false}}), hi = f.eval({{a, true}});
    if (lo == hi)
      throw Error("cell " + cell.name + " (function " + out.function + ") does not follow its "
                  "input; it cannot be a DUT in a ring");
    d.cell = {"d", cell.name, a, out.name, lo, {}};
    d.placement = !lo                           ? DutPlacement::Inserted
                  : cell.name == ring_inverter ? DutPlacement::InsertedPair
                                               : DutPlacement::Swapped;
    return d;
  }
  EnableGate g = enableGateOf(cell);  // throws for anything else
  d.cell = {"d", cell.name, g.data_pin, g.output_pin, false, {{g.enable_pin, g.enable_level, false}}};
  return d;
}

BeatRing referenceRing(const InverterPins &inv, const EnableGate &gate, int n) {
  checkStageCount(n);
  BeatRing r{"a", {}, {}};
  r.cells.push_back({"g", gate.cell, gate.data_pin, gate.output_pin, false,
                     {{gate.enable_pin, gate.enable_level, true}}});
  for (int k = 1; k <= n; ++k)
    r.cells.push_back({"i" + std::to_string(k), inv.cell, inv.in, inv.out, true, {}});
  return r;
}

int dutStage(int n) { return (n + 1) / 2; }

BeatRing dutRing(const BeatRing &a, const DutSpec &dut, int stage) {
  if (stage < 1 || static_cast<size_t>(stage) >= a.cells.size())
    throw Error("DUT stage " + std::to_string(stage) + " is outside the ring's " +
                std::to_string(a.cells.size() - 1) + " inverters");
  BeatRing b = a;
  b.name = "b";
  if (dut.placement == DutPlacement::Swapped) {
    b.cells[stage] = dut.cell;
    return b;
  }
  b.cells.insert(b.cells.begin() + stage + 1, dut.cell);
  if (dut.placement == DutPlacement::InsertedPair) {
    RingCell second = dut.cell;
    second.inst = "d2";
    b.cells.insert(b.cells.begin() + stage + 2, second);
  }
  return b;
}

std::pair<BeatRing, BeatRing> loadMatched(const BeatRing &a, const BeatRing &b,
                                          const DutSpec &dut) {
  if (dut.placement == DutPlacement::InsertedPair) return {a, b};
  size_t d = cellIndex(b, "d");
  BeatRing ma = a, mb = b;
  RingCell dummy_dut = b.cells[d], dummy_inv = a.cells.at(1);
  dummy_dut.inst = "md";
  dummy_inv.inst = "mi";
  ma.loads.push_back({dummy_dut, d - 1});
  mb.loads.push_back({dummy_inv, d - 1});
  return {ma, mb};
}

size_t cellIndex(const BeatRing &ring, const std::string &inst) {
  for (size_t i = 0; i < ring.cells.size(); ++i)
    if (ring.cells[i].inst == inst) return i;
  throw Error("ring " + ring.name + " has no instance " + inst);
}

size_t lastDutIndex(const BeatRing &ring) {
  for (size_t i = ring.cells.size(); i-- > 0;)
    if (ring.cells[i].inst == "d" || ring.cells[i].inst == "d2") return i;
  throw Error("ring " + ring.name + " holds no DUT");
}

std::string beatRingVerilog(const BeatRing &ring) {
  const size_t m = ring.cells.size();
  std::vector<std::string> held_ports;
  for (const RingCell &c : ring.cells)
    for (const HeldPin &h : c.held) held_ports.push_back(c.inst + "_" + h.pin);
  for (const RingLoad &l : ring.loads)
    for (const HeldPin &h : l.cell.held) held_ports.push_back(l.cell.inst + "_" + h.pin);
  std::string ports = "ring_in, ring_out", ins = "ring_in";
  for (const std::string &p : held_ports) ports += ", " + p, ins += ", " + p;
  std::string v = "module ring (" + ports + ");\n  input " + ins + ";\n  output ring_out;\n";
  for (size_t k = 0; k + 1 < m; ++k) v += "  wire x" + std::to_string(k) + ";\n";
  for (size_t k = 0; k < m; ++k) {
    const RingCell &c = ring.cells[k];
    std::string in = k == 0 ? "ring_in" : "x" + std::to_string(k - 1);
    std::string out = k + 1 == m ? "ring_out" : "x" + std::to_string(k);
    v += "  " + c.cell + " " + c.inst + " (." + c.in_pin + "(" + in + ")";
    for (const HeldPin &h : c.held) v += ", ." + h.pin + "(" + c.inst + "_" + h.pin + ")";
    v += ", ." + c.out_pin + "(" + out + "));\n";
  }
  for (const RingLoad &l : ring.loads) {
    const RingCell &c = l.cell;
    std::string in = l.node + 1 == m ? "ring_out" : "x" + std::to_string(l.node);
    v += "  " + c.cell + " " + c.inst + " (." + c.in_pin + "(" + in + ")";
    for (const HeldPin &h : c.held) v += ", ." + h.pin + "(" + c.inst + "_" + h.pin + ")";
    v += ", ." + c.out_pin + "());\n";
  }
  return v + "endmodule\n";
}

BeatPlan planBeat(double t_a, double t_b, const BeatWindow &w) {
  if (!(t_a > 0.0) || !(t_b > 0.0) || t_a == t_b)
    throw Error("beat plan: ring periods " + spiceNumber(t_a) + " s and " + spiceNumber(t_b) +
                " s must be positive and differ (a DUT that leaves the ring unchanged has "
                "no beat)");
  BeatPlan p;
  p.beat_estimate = beatPeriod(t_a, t_b);
  double record = std::max(w.turns * p.beat_estimate, w.min_record_periods * std::max(t_a, t_b));
  // Edges land at most `margin` times later than estimated, so ask for
  // edges that cover the record even then.
  p.edges_a = w.skip_periods + 1 + static_cast<int>(std::ceil(record / t_a));
  p.edges_b = w.skip_periods + 1 + static_cast<int>(std::ceil(record / t_b));
  double last = std::max(p.edges_a * t_a, p.edges_b * t_b) + 0.5 * std::max(t_a, t_b);
  p.tstop = w.t_enable + w.enable_ramp + w.margin * last;
  return p;
}

namespace {

std::string beatNode(const BeatRing &r, size_t k) { return r.name + std::to_string(k); }

// Input node of cell k: the previous cell's output, the last node for
// cell 0; "<node>p" when a probe sits in front of it.
std::string beatInputNode(const BeatRing &r, size_t k, bool probed) {
  std::string n = beatNode(r, k == 0 ? r.cells.size() - 1 : k - 1);
  return probed ? n + "p" : n;
}

struct DeckParts {
  std::vector<DeckRecord> instances, rails, ties, nodeset;
};

// Adds the cell's rails to the shared sources; throws when two cells of the
// rings need one rail at different voltages.
void addRails(const Bench &bench, const Cell &cell, std::map<std::string, double> *rails) {
  for (const PgPin &pg : cell.pg_pins) {
    std::string rn = Bench::railNode(pg.name);
    double v = bench.pgVoltage(cell, pg.name);
    auto it = rails->find(rn);
    if (it != rails->end() && std::fabs(it->second - v) > 1e-9)
      throw Error("rail " + pg.name + " of " + cell.name + " is at " + spiceNumber(v) +
                  " V but another cell of the beat rings puts it at " +
                  spiceNumber(it->second) + " V; the rings share one source per rail");
    (*rails)[rn] = v;
  }
}

// The node of each signal pin of ring cell k: its input, its output, and
// every held pin (the shared enable, or a tie source added to `parts`).
std::map<std::string, std::string> cellNodes(const Bench &bench, const Cell &cell,
                                             const BeatRing &r, size_t k, bool probed,
                                             DeckParts *parts) {
  const RingCell &c = r.cells[k];
  std::map<std::string, std::string> nodes{{c.in_pin, beatInputNode(r, k, probed)},
                                           {c.out_pin, beatNode(r, k)}};
  for (const HeldPin &h : c.held) {
    if (h.enable) {
      nodes[h.pin] = "en";
      continue;
    }
    std::string t = toLower("t" + r.name + "_" + c.inst + "_" + h.pin);
    double v = h.level ? bench.pinVoltage(cell, *cell.pin(h.pin)) : 0.0;
    parts->ties.push_back({{"node", t}, {"volts", spiceNumber(v)}});
    nodes[h.pin] = t;
  }
  return nodes;
}

// The subckt ports of `cell` in the beat decks.
std::string beatPorts(Bench &bench, const Cell &cell,
                      const std::map<std::string, std::string> &nodes) {
  return cellPorts(bench, cell, nodes, "", "the beat decks");
}

void addRing(Bench &bench, const Library &lib, const BeatRing &r, int ring_id,
             const std::vector<ProbeSpec> &probes, DeckParts *parts,
             std::map<std::string, double> *rails) {
  for (size_t k = 0; k < r.cells.size(); ++k) {
    const RingCell &c = r.cells[k];
    const Cell &cell = *lib.cell(c.cell);
    bool probed = std::any_of(probes.begin(), probes.end(), [&](const ProbeSpec &p) {
      return p.ring == ring_id && p.cell == k;
    });
    addRails(bench, cell, rails);
    parts->instances.push_back(
        {{"inst", r.name + "_" + c.inst},
         {"ports", beatPorts(bench, cell, cellNodes(bench, cell, r, k, probed, parts))},
         {"cell", c.cell}});
  }
  for (const RingLoad &l : r.loads) {
    const Cell &cell = *lib.cell(l.cell.cell);
    addRails(bench, cell, rails);
    BeatRing one{r.name, {l.cell}, {}};
    std::map<std::string, std::string> nodes = cellNodes(bench, cell, one, 0, false, parts);
    nodes[l.cell.in_pin] = beatNode(r, l.node);
    nodes[l.cell.out_pin] = r.name + "_" + l.cell.inst + "_out";
    parts->instances.push_back({{"inst", r.name + "_" + l.cell.inst},
                                {"ports", beatPorts(bench, cell, nodes)},
                                {"cell", l.cell.cell}});
  }
  // Static levels with the enable off: the gate's disabled output, then
  // each cell's function of its input.
  const Cell &gate = *lib.cell(r.cells[0].cell);
  bool v = enableGateOf(gate).disabled_output;
  double v_hi = bench.pinVoltage(gate, *gate.pin(r.cells[0].out_pin));
  for (size_t k = 0; k < r.cells.size(); ++k) {
    if (k > 0) v = r.cells[k].inverting ? !v : v;
    parts->nodeset.push_back({{"node", beatNode(r, k)}, {"volts", spiceNumber(v ? v_hi : 0.0)}});
  }
}

std::vector<DeckRecord> edgeList(int count) {
  std::vector<DeckRecord> e;
  for (int k = 1; k <= count; ++k) e.push_back({{"k", std::to_string(k)}});
  return e;
}

}  // namespace

SpiceJob beatJob(Bench &bench, const Library &lib, const BeatRing &a, const BeatRing &b,
                 const std::vector<ProbeSpec> &probes, const BeatPlan &plan,
                 const BeatWindow &window, const std::string &name) {
  const RingCell &dut = b.cells[cellIndex(b, "d")];
  DeckValues v;
  v.set("n", std::to_string(a.cells.size() - 1)).set("inv_cell", a.cells[1].cell);
  v.set("gate_cell", a.cells[0].cell).set("dut_cell", dut.cell);
  v.set("placement", b.cells.size() == a.cells.size() ? "swapped for the inverter of stage " +
                                                            std::to_string(cellIndex(b, "d"))
                     : b.cells.size() == a.cells.size() + 1 ? "inserted"
                                                            : "a pair inserted");
  v.set("models", bench.tools().modelInclude(bench.corner().section));
  std::set<std::string> cells;
  for (const BeatRing *r : {&a, &b})
    for (const RingCell &c : r->cells) cells.insert(c.cell);
  std::vector<DeckRecord> netlists;
  for (const std::string &c : cells) netlists.push_back({{"path", bench.netlistFile(c)}});
  v.setList("netlists", netlists);
  const Accuracy &acc = bench.accuracy();
  v.set("chgtol", acc.chgtol).set("reltol", acc.reltol).set("trtol", acc.trtol);
  v.set("tstep", acc.tstep).set("temp", bench.corner().temperature).set("tstop", plan.tstop);
  DeckParts parts;
  std::map<std::string, double> rails;
  addRing(bench, lib, a, 0, probes, &parts, &rails);
  addRing(bench, lib, b, 1, probes, &parts, &rails);
  for (const auto &r : rails) parts.rails.push_back({{"node", r.first}, {"volts", spiceNumber(r.second)}});
  v.setList("instances", parts.instances).setList("rails", parts.rails);
  v.setList("ties", parts.ties).setList("nodeset", parts.nodeset);
  const Cell &gate = *lib.cell(a.cells[0].cell);
  const HeldPin &en_pin = a.cells[0].held.at(0);
  double v_en = bench.pinVoltage(gate, *gate.pin(en_pin.pin));
  double v_off = en_pin.level ? 0.0 : v_en, v_on = v_en - v_off;
  Pwl en(v_off);
  en.rampAt(window.t_enable, v_on, window.enable_ramp);
  v.set("en_pwl", en.text()).set("t_en", window.t_enable);
  const Cell &inv = *lib.cell(a.cells[1].cell);
  v.set("vth", bench.thresholds().output_rise * bench.pinVoltage(inv, *inv.pin(a.cells[1].out_pin)));
  v.setList("edges_a", edgeList(plan.edges_a)).setList("edges_b", edgeList(plan.edges_b));
  int e1 = window.skip_periods + 1;
  v.set("probe_edge", std::to_string(e1));
  std::vector<DeckRecord> pr;
  for (const ProbeSpec &p : probes) {
    const BeatRing &r = p.ring == 0 ? a : b;
    const RingCell &c = r.cells.at(p.cell);
    std::string pre = p.ring == 0 ? "ra" : "rb";
    pr.push_back({{"name", p.name},
                  {"from", beatInputNode(r, p.cell, false)},
                  {"to", beatInputNode(r, p.cell, true)},
                  {"out", beatNode(r, p.cell)},
                  {"out_after_rise", c.inverting ? "fall" : "rise"},
                  {"out_after_fall", c.inverting ? "rise" : "fall"},
                  {"e1", pre + std::to_string(e1)},
                  {"e2", pre + std::to_string(e1 + 1)}});
  }
  v.setList("probes", pr);
  StepCap("beat_two_rings.sp").addTran(acc.tstep, plan.tstop).set(v);
  return {name, bench.deck("beat_two_rings.sp").fill(v)};
}

BeatSim readBeatSim(const Bench &bench, const Library &lib, const BeatRing &a, const BeatRing &b,
                    const std::vector<ProbeSpec> &probes, const BeatPlan &plan,
                    const SpiceResult &result) {
  MeasureLog log = parseMeasureLog(result.output);
  const std::string dut = b.cells[cellIndex(b, "d")].cell;
  MeasureContext ctx{result.deck_path, "DUT " + dut + " (ring B) and ring A", "edges",
                     "n=" + std::to_string(a.cells.size() - 1)};
  BeatSim s;
  s.seconds = result.seconds;
  for (int k = 1; k <= plan.edges_a; ++k)
    s.edges_a.push_back(requireMeasure(log, 1, "ra" + std::to_string(k), ctx));
  for (int k = 1; k <= plan.edges_b; ++k)
    s.edges_b.push_back(requireMeasure(log, 1, "rb" + std::to_string(k), ctx));
  for (const ProbeSpec &p : probes) {
    const BeatRing &r = p.ring == 0 ? a : b;
    const RingCell &c = r.cells.at(p.cell);
    const Cell &cell = *lib.cell(c.cell);
    MeasureContext pc{result.deck_path, c.cell + " (" + r.name + "_" + c.inst + ")",
                      "probe " + p.name, ctx.point};
    auto m = [&](const char *suffix) { return requireMeasure(log, 2, p.name + suffix, pc); };
    double v_in = bench.pinVoltage(cell, *cell.pin(c.in_pin));
    ProbeSim ps;
    ps.c_rise = m("_qr") / v_in;
    ps.c_fall = -m("_qf") / v_in;
    double vth = bench.thresholds().input_rise * v_in;
    ps.c_mid_rise = m("_hr") / vth;
    ps.c_mid_fall = -m("_hf") / (v_in - vth);
    double after_rise = m("_or") - m("_tr"), after_fall = m("_of") - m("_tf");
    ps.delay.rise = c.inverting ? after_fall : after_rise;
    ps.delay.fall = c.inverting ? after_rise : after_fall;
    s.probes[p.name] = ps;
  }
  return s;
}

SpiceJob loadCheckJob(Bench &bench, const Cell &driver, const Cell &load, double cap,
                      double tail_cap, double slew_rise, double slew_fall,
                      const std::string &name) {
  InverterPins d = inverterOf(driver), l = inverterOf(load);
  DeckValues v;
  v.set("driver_cell", driver.name).set("load_cell", load.name);
  v.set("models", bench.tools().modelInclude(bench.corner().section));
  v.set("driver_netlist", bench.netlistFile(driver.name));
  v.set("load_netlist", bench.netlistFile(load.name));
  const Accuracy &acc = bench.accuracy();
  v.set("chgtol", acc.chgtol).set("reltol", acc.reltol).set("trtol", acc.trtol);
  v.set("temp", bench.corner().temperature);
  std::map<std::string, double> rails;
  for (const Cell *c : {&driver, &load})
    for (const PgPin &pg : c->pg_pins)
      rails[Bench::railNode(pg.name)] = bench.pgVoltage(*c, pg.name);
  std::vector<DeckRecord> rr;
  for (const auto &r : rails) rr.push_back({{"node", r.first}, {"volts", spiceNumber(r.second)}});
  v.setList("rails", rr);
  v.set("driver_lumped_ports", beatPorts(bench, driver, {{d.in, "in"}, {d.out, "yl"}}));
  v.set("driver_real_ports", beatPorts(bench, driver, {{d.in, "in"}, {d.out, "yx"}}));
  v.set("load_ports", beatPorts(bench, load, {{l.in, "yx"}, {l.out, "zx"}}));
  v.set("cap", cap).set("tail_cap", tail_cap);
  double v_in = bench.pinVoltage(driver, *driver.pin(d.in));
  double ramp_r = bench.thresholds().rampTime(slew_rise, true);
  double ramp_f = bench.thresholds().rampTime(slew_fall, false);
  Pwl in(0.0);
  in.rampAt(0.5e-9, v_in, ramp_r).rampAt(1.5e-9, 0.0, ramp_f);
  v.set("in_pwl", in.text()).set("ramp_rise", ramp_r).set("vth", bench.thresholds().input_rise * v_in);
  const double tstep = 1e-12, tstop = 2.5e-9;
  v.set("tstep", tstep).set("tstop", tstop);
  StepCap("beat_load_check.sp").addTran(tstep, tstop).set(v);
  return {name, bench.deck("beat_load_check.sp").fill(v)};
}

LoadCheck readLoadCheck(const Cell &driver, const Cell &load, const SpiceResult &result) {
  MeasureLog log = parseMeasureLog(result.output);
  MeasureContext ctx{result.deck_path, driver.name + " driving " + load.name, "A->Y", "1"};
  auto m = [&](const char *n) { return requireMeasure(log, 1, n, ctx); };
  LoadCheck c;
  // An inverter: input rise -> output fall.
  c.lumped = {m("yl_r") - m("t_if"), m("yl_f") - m("t_ir")};
  c.inverter_load = {m("yx_r") - m("t_if"), m("yx_f") - m("t_ir")};
  return c;
}

}  // namespace aproscal
