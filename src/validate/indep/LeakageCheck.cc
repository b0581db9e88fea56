// The independent check of leakage_power per `when` state and of
// cell_leakage_power: each state's static supply power from DC operating
// points (decks/indep_leakage.sp), and cell_leakage_power as the mean over
// the cell's states, the project's definition (char/Assemble.cc
// setLeakage); and the faults planted into them.
//
// The libraries write one leakage_power group per state with no
// related_pg_pin: its value is the sum over every pg_pin of the pin's
// voltage times the current its source delivers (VGND and VNB at 0 V add
// nothing). A group that names a related_pg_pin is compared with that
// rail's power alone.
#include "validate/indep/LeakageCheck.hh"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// ngspice's default gmin, the conductance it puts across every junction:
// the characterization's decks set none, so the library's currents carry
// it, and the comparison runs at it.
constexpr double kGminLibrary = 1e-12;
// A probed node is at its level within this fraction of its rail.
constexpr double kLevelTol = 0.05;
// Per state, |library - operating point| / operating point. Measured
// residual: 7.2e-5 at worst (edfxtp_1 !CLK&D&!DE&!Q; 50 states: the
// lpflow cells, dfxtp_1 and edfxtp_1), the library's 1 ms transient average
// against the operating point. A value x2 is off by 1.
constexpr double kStateTol = 1e-3;
// cell_leakage_power against the mean of the measured states. Measured
// residual: 1.5e-5 at worst (edfxtp_1; 10 cells). The smallest state
// written instead is 2.1 % off on the latch, the closest case; a value x2
// is off by 1.
constexpr double kMeanTol = 1e-3;

// A latch's or flop's stored node in the kit's schematic netlist and its
// level as a function of the state's pins.
struct StoredNode {
  std::string node, level;
};

struct StorageCell {
  std::string cell;
  std::vector<StoredNode> nodes;
};

// The nodes the deck's .nodeset guesses at the state's levels. dfxtp_1:
// the slave loop holds Q on a_891_413# (two inverters on to Q) and its
// complement on a_1059_315#; the master loop holds on a_634_159# D while
// CLK is low (the master is open) and the value it gave Q while CLK is
// high, and the complement on a_466_413#. inputisolatch_1: Q's inverter
// reads a_476_47#, whose complement a_629_21# feeds the loop back.
// edfxtp_1: the same two loops behind a mux that passes D while DE is high
// and Q (from a_791_264#) while it is low, so its master holds that choice
// of the two while CLK is low: the slave loop holds Q on a_791_264# (the
// inverter of a_1591_413#, as Q is) and its complement on a_1591_413#; the
// master holds on a_1150_159# and its complement on a_986_413#.
// The guesses are needed: without them dfxtp_1's operating point settles on
// one stored value whatever the inputs (4 of its 8 states wrong). They are
// sound: both stored values are operating points of a holding loop, the
// guess starts Newton in the state's one, and readState reads every guessed
// node back at its level, so a solution in the other state or at the
// metastable point fails the check instead of being measured.
std::vector<StorageCell> storageCells() {
  return {
      {"sky130_fd_sc_hd__dfxtp_1",
       {{"a_891_413#", "Q"},
        {"a_1059_315#", "!Q"},
        {"a_634_159#", "CLK&Q | !CLK&D"},
        {"a_466_413#", "!(CLK&Q | !CLK&D)"}}},
      {"sky130_fd_sc_hd__edfxtp_1",
       {{"a_791_264#", "Q"},
        {"a_1591_413#", "!Q"},
        {"a_1150_159#", "CLK&Q | !CLK&(D&DE | Q&!DE)"},
        {"a_986_413#", "!(CLK&Q | !CLK&(D&DE | Q&!DE))"}}},
      {"sky130_fd_sc_hd__lpflow_inputisolatch_1", {{"a_476_47#", "!Q"}, {"a_629_21#", "Q"}}},
  };
}

// A node the deck prints, the level the state puts it at, and the rail
// voltage its tolerance (kLevelTol) is a fraction of.
struct Probe {
  std::string name, node;
  double volts = 0.0, rail = 0.0;
};

using Assignment = std::map<std::string, bool>;

// One state of a cell and what its deck measured.
struct StateLeakage {
  std::string when, deck;
  Assignment state;
  std::vector<Probe> probes;
  std::map<std::string, double> rail;  // W per pg_pin at kGminLibrary
  double total = 0.0;                  // W over every pg_pin at kGminLibrary
  double total_low = 0.0;              // W at kLeakageLowGmin
};

// A cell and its measured states: first one per distinct `when` of its
// groups, in file order, then the holdable states the groups do not list.
struct CellStates {
  const Cell *cell = nullptr;
  std::vector<StateLeakage> states;

  const StateLeakage &state(const std::string &when) const {
    for (const StateLeakage &s : states)
      if (s.when == when) return s;
    throw Error("cell " + cell->name + ": no measured state '" + when + "'");
  }
};

double pgVolts(const Library &lib, const Cell &cell, const std::string &pg) {
  const PgPin *p = cell.pgPin(pg);
  if (!p)
    throw Error("cell " + cell.name + ": no pg_pin '" + pg +
                "', which a pin names as its related power pin; fix the library");
  return lib.voltage(p->voltage_name);
}

// The one assignment of the cell's inputs (and a storage cell's output)
// that `when` holds for. Throws naming cell and condition when the
// condition is empty, leaves an input open, or holds for other than one.
Assignment stateOf(const Cell &cell, const std::string &when) {
  std::string where = "cell " + cell.name + " leakage_power when \"" + when + "\"";
  if (when.empty())
    throw Error(where + ": a group without `when` is no state; write one group per state");
  FuncExpr f = FuncExpr::parse(when, where);
  std::vector<std::string> vars = f.variables();
  for (const Pin *p : cell.inputs())
    if (std::find(vars.begin(), vars.end(), p->name) == vars.end())
      throw Error(where + ": input " + p->name + " has no level; a state names every input");
  std::vector<Assignment> hits;
  for (unsigned bits = 0; bits < (1u << vars.size()); ++bits) {
    Assignment s;
    for (size_t k = 0; k < vars.size(); ++k) s[vars[k]] = ((bits >> k) & 1u) != 0;
    if (f.eval(s)) hits.push_back(s);
  }
  if (hits.size() != 1)
    throw Error(where + ": holds for " + std::to_string(hits.size()) +
                " assignments, not one; a state fixes every pin it names");
  return hits[0];
}

// A state written as a `when` condition: "A&!B".
std::string whenOf(const Assignment &s) {
  std::string out;
  for (const auto &v : s)
    out += (out.empty() ? "" : "&") + std::string(v.second ? "" : "!") + v.first;
  return out;
}

// The state with the storage's variables (IQ, IQ_N) set from the output
// the state names, for evaluating the output functions.
Assignment withStorage(const Cell &cell, Assignment s) {
  std::string iq = cell.ff ? cell.ff->state : cell.latch ? cell.latch->state : "";
  std::string iq_n = cell.ff ? cell.ff->state_n : cell.latch ? cell.latch->state_n : "";
  if (iq.empty()) return s;
  for (const Pin *p : cell.outputs())
    if (trim(p->function) == iq && s.count(p->name)) {
      s[iq] = s[p->name];
      s[iq_n] = !s[p->name];
      return s;
    }
  throw Error("cell " + cell.name + ": no leakage state names the output whose function is " +
              iq + "; a latch's or flop's state names its stored output");
}

// The stored nodes of a latch or flop (none for another cell); throws
// naming the cell when storageCells() lacks it.
std::vector<StoredNode> storedNodes(const Cell &cell) {
  if (!cell.ff && !cell.latch) return {};
  for (const StorageCell &s : storageCells())
    if (s.cell == cell.name) return s.nodes;
  throw Error("cell " + cell.name + " stores a state, and the leakage check knows no stored "
              "nodes for it; add its loop nodes from the kit's netlist to storageCells() in "
              "src/validate/indep/LeakageCheck.cc");
}

// The outputs at their functions' values and the stored nodes at their
// levels: what the operating point must show for the state to hold.
std::vector<Probe> probesOf(const Library &lib, const Cell &cell, const Assignment &state) {
  Assignment values = withStorage(cell, state);
  std::vector<Probe> probes;
  for (const Pin *p : cell.outputs()) {
    double vdd = pgVolts(lib, cell, p->related_power_pin);
    bool high = FuncExpr::parse(p->function, "cell " + cell.name + " pin " + p->name).eval(values);
    probes.push_back({toLower(p->name), "o_" + toLower(p->name), high ? vdd : 0.0, vdd});
  }
  std::vector<StoredNode> nodes = storedNodes(cell);
  for (size_t k = 0; k < nodes.size(); ++k) {
    double vdd = pgVolts(lib, cell, cell.outputs().at(0)->related_power_pin);
    bool high = FuncExpr::parse(nodes[k].level, "stored nodes of " + cell.name).eval(values);
    probes.push_back({"s" + std::to_string(k), "xdut." + nodes[k].node, high ? vdd : 0.0, vdd});
  }
  return probes;
}

// Every assignment a static cell can hold: every input combination, and
// for a storage cell either stored value, except a latch's open states
// whose Q differs from its data.
std::vector<Assignment> holdableStates(const Cell &cell) {
  std::vector<std::string> vars;
  for (const Pin *p : cell.inputs()) vars.push_back(p->name);
  for (const Pin *p : cell.outputs())
    if (cell.ff || cell.latch) vars.push_back(p->name);
  std::vector<Assignment> out;
  for (unsigned bits = 0; bits < (1u << vars.size()); ++bits) {
    Assignment s;
    for (size_t k = 0; k < vars.size(); ++k) s[vars[k]] = ((bits >> k) & 1u) != 0;
    if (cell.latch) {
      Assignment values = withStorage(cell, s);
      std::string where = "cell " + cell.name + " latch";
      bool open = FuncExpr::parse(cell.latch->enable, where).eval(values);
      bool data = FuncExpr::parse(cell.latch->data_in, where).eval(values);
      if (open && values.at(cell.latch->state) != data) continue;
    }
    out.push_back(s);
  }
  return out;
}

// The values every deck of a cell takes: models, subcircuit, temperature,
// rails, the instance's ports and the two operating points.
DeckValues cellValues(const Library &lib, const Cell &cell, const ToolPaths &tools) {
  Corner corner = Corner::resolve(lib.default_operating_conditions, pdkRoot());
  CellNetlist net = readCellNetlist(KitPaths{pdkRoot()}.spice(), cell.name);
  std::vector<std::pair<std::string, std::string>> ports;
  std::vector<DeckRecord> rails;
  for (const PgPin &pg : cell.pg_pins) {
    ports.push_back({pg.name, "r_" + toLower(pg.name)});
    rails.push_back({{"name", toLower(pg.name)},
                     {"volts", spiceNumber(lib.voltage(pg.voltage_name))}});
  }
  for (const Pin &p : cell.pins)
    ports.push_back({p.name, (p.isOutput() ? "o_" : "i_") + toLower(p.name)});
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section)).set("subckt", net.text);
  v.set("temp", corner.temperature).set("cell", cell.name);
  v.set("ports", instancePorts(net, ports)).setList("rails", rails);
  v.setList("points", {{{"k", "0"}, {"gmin", spiceNumber(kGminLibrary)}},
                       {{"k", "1"}, {"gmin", spiceNumber(kLeakageLowGmin)}}});
  return v;
}

// The deck of one state: inputs at its levels, stored nodes guessed at
// theirs, outputs and stored nodes probed.
std::string stateDeck(const DeckTemplate &deck, DeckValues v, const Library &lib,
                      const Cell &cell, const StateLeakage &s) {
  std::vector<DeckRecord> inputs, stored, probes;
  for (const Pin *p : cell.inputs()) {
    double vdd = pgVolts(lib, cell, p->related_power_pin);
    double volts = s.state.at(p->name) ? vdd : 0.0;
    inputs.push_back({{"name", toLower(p->name)}, {"volts", spiceNumber(volts)}});
  }
  for (const Probe &p : s.probes) {
    probes.push_back({{"name", p.name}, {"node", p.node}});
    if (p.node.rfind("xdut.", 0) == 0)
      stored.push_back({{"node", p.node.substr(5)}, {"volts", spiceNumber(p.volts)}});
  }
  v.setList("inputs", inputs).setList("stored", stored).setList("probes", probes);
  return deck.fill(v);
}

// Reads one state's deck: every probe at its level at both operating
// points, then each rail's power.
void readState(const Library &lib, const Cell &cell, const SpiceResult &r, StateLeakage &s) {
  MeasureLog log = parseMeasureLog(r.output);
  MeasureContext ctx{r.deck_path, cell.name, "leakage", "state " + s.when};
  s.deck = r.deck_path;
  for (int point : {0, 1})
    for (const Probe &p : s.probes) {
      double v = requireMeasure(log, point, "v_" + p.name, ctx);
      if (std::fabs(v - p.volts) > kLevelTol * p.rail)
        throw Error("node " + p.node + " is " + spiceNumber(v) + " V, not " +
                    spiceNumber(p.volts) + " V, at " + ctx.describe() + " (operating point " +
                    std::to_string(point) + "); the state does not hold: check the stored "
                    "nodes and levels (storageCells()) against the kit's netlist");
    }
  for (const PgPin &pg : cell.pg_pins) {
    double volts = lib.voltage(pg.voltage_name);
    std::string i = "i_" + toLower(pg.name);
    s.rail[pg.name] = volts * requireMeasure(log, 0, i, ctx);
    s.total += s.rail[pg.name];
    s.total_low += volts * requireMeasure(log, 1, i, ctx);
  }
}

// A state of `cell` to measure: its `when`, assignment and probes.
StateLeakage newState(const Library &lib, const Cell &cell, const std::string &when,
                      const Assignment &state) {
  StateLeakage s;
  s.when = when;
  s.state = state;
  s.probes = probesOf(lib, cell, state);
  return s;
}

// The states of `cell` to measure: one per distinct `when` of its groups,
// then every holdable state they miss; a message in `gaps` when the groups
// are not exactly the holdable states.
CellStates statesOf(const Library &lib, const Cell &cell, std::vector<std::string> &gaps) {
  CellStates cs{&cell, {}};
  std::vector<Assignment> holdable = holdableStates(cell);
  for (const LeakagePower &lp : cell.leakage_power)
    if (std::none_of(cs.states.begin(), cs.states.end(),
                     [&](const StateLeakage &s) { return s.when == lp.when; }))
      cs.states.push_back(newState(lib, cell, lp.when, stateOf(cell, lp.when)));
  std::string missing, extra;
  for (const StateLeakage &s : cs.states)
    if (std::find(holdable.begin(), holdable.end(), s.state) == holdable.end())
      extra += " " + s.when;
  size_t listed = cs.states.size();
  for (const Assignment &h : holdable)
    if (std::none_of(cs.states.begin(), cs.states.begin() + listed,
                     [&](const StateLeakage &s) { return s.state == h; })) {
      cs.states.push_back(newState(lib, cell, whenOf(h), h));
      missing += " " + whenOf(h);
    }
  if (!missing.empty() || !extra.empty())
    gaps.push_back("cell " + cell.name + ": the leakage_power states are not every state the "
                   "cell can hold (missing:" + (missing.empty() ? " none" : missing) +
                   "; not holdable:" + (extra.empty() ? " none" : extra) +
                   "); write one group per holdable state");
  return cs;
}

// The cells of `lib` to measure: `cells`, or every cell when empty.
std::vector<const Cell *> chosenCells(const Library &lib, const std::vector<std::string> &cells) {
  std::vector<const Cell *> out;
  if (cells.empty())
    for (const Cell &c : lib.cells) out.push_back(&c);
  for (const std::string &name : cells) {
    const Cell *c = lib.cell(name);
    if (!c)
      throw Error("the library has no cell " + name + "; the leakage check cannot measure it");
    out.push_back(c);
  }
  return out;
}

// A value's tolerance in W: `rel` of the measured power, which must be
// positive for a relative bound to mean anything.
double toleranceOf(const LeakageValue &v, double rel) {
  if (!(v.measured > 0.0))
    throw Error("cell " + v.cell + " " + (v.isDefault() ? "cell_leakage_power" : "when " + v.when) +
                ": measured " + spiceNumber(v.measured) + " W (" + v.deck + "); the check "
                "compares a positive supply power, so relate the group to a powered pg_pin");
  return rel * v.measured;
}

// The values of one measured cell: its groups in file order, then the
// default against the mean of every measured state.
void cellValuesOf(const CellStates &cs, std::vector<LeakageValue> &out) {
  const Cell &cell = *cs.cell;
  for (const LeakagePower &lp : cell.leakage_power) {
    const StateLeakage &s = cs.state(lp.when);
    LeakageValue v;
    v.cell = cell.name;
    v.when = lp.when;
    v.related_pg_pin = lp.related_pg_pin;
    v.deck = s.deck;
    auto rail = s.rail.find(lp.related_pg_pin);
    if (!lp.related_pg_pin.empty() && rail == s.rail.end())
      throw Error("cell " + cell.name + " leakage_power when \"" + lp.when + "\": related_pg_pin " +
                  lp.related_pg_pin + " is not a pg_pin of the cell; fix the library");
    v.measured = lp.related_pg_pin.empty() ? s.total : rail->second;
    v.library = lp.value;
    v.rails = s.rail;
    v.measured_low_gmin = s.total_low;
    v.tolerance = toleranceOf(v, kStateTol);
    out.push_back(v);
  }
  if (!cell.cell_leakage_power)
    throw Error("cell " + cell.name + " has no cell_leakage_power; write the mean of its states "
                "(char/Assemble.cc setLeakage)");
  LeakageValue d;
  d.cell = cell.name;
  for (const StateLeakage &s : cs.states) {
    d.measured += s.total;
    d.measured_low_gmin += s.total_low;
  }
  d.measured /= static_cast<double>(cs.states.size());
  d.measured_low_gmin /= static_cast<double>(cs.states.size());
  d.library = *cell.cell_leakage_power;
  d.tolerance = toleranceOf(d, kMeanTol);
  out.push_back(d);
}

// The cells the planted faults use: one each, to keep them cheap.
constexpr const char *kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
constexpr const char *kIso = "sky130_fd_sc_hd__lpflow_inputiso1n_1";

// The cell `name` of `lib` with at least two leakage states, to plant into.
Cell &plantCell(Library &lib, const std::string &name) {
  Cell *c = lib.cell(name);
  if (!c || c->leakage_power.size() < 2)
    throw Error("the library has no cell " + name + " with two leakage_power states; cannot "
                "plant a leakage fault into it");
  return *c;
}

// Its states' groups of smallest and largest value.
std::pair<LeakagePower *, LeakagePower *> extremeStates(Cell &c) {
  auto less = [](const LeakagePower &a, const LeakagePower &b) { return a.value < b.value; };
  auto mm = std::minmax_element(c.leakage_power.begin(), c.leakage_power.end(), less);
  return {&*mm.first, &*mm.second};
}

// The first state's leakage doubled.
void doubleState(Library &lib) { plantCell(lib, kInv).leakage_power.front().value *= 2.0; }

// The values of the cell's two most different states exchanged; each then
// sits on the other's state, off by more than kStateTol.
void swapStates(Library &lib) {
  Cell &c = plantCell(lib, kIso);
  auto [lo, hi] = extremeStates(c);
  if (!(hi->value - lo->value > kStateTol * hi->value))
    throw Error(c.name + ": its most different leakage states (" + lo->when + ", " + hi->when +
                ") differ by no more than the check's tolerance; plant the swap on a cell "
                "whose states differ more");
  std::swap(lo->value, hi->value);
}

// cell_leakage_power written as the smallest state's value: a minimum for
// the convention's mean, off it by more than kMeanTol.
void smallestAsDefault(Library &lib) {
  Cell &c = plantCell(lib, kInv);
  double mean = 0.0;
  for (const LeakagePower &lp : c.leakage_power)
    mean += lp.value / static_cast<double>(c.leakage_power.size());
  double smallest = extremeStates(c).first->value;
  if (!(std::fabs(mean - smallest) > kMeanTol * mean))
    throw Error(c.name + ": its smallest leakage state is within the check's tolerance of the "
                "mean of its states; plant the fault on a cell whose states differ more");
  c.cell_leakage_power = smallest;
}

// `plant` on `cell` of the clean library, both copies checked in one run
// folder under work_dir/<id>.
FaultOutcome leakageFault(const FaultOptions &opt, const std::string &name,
                          const std::string &cell, const EntryPlant &plant) {
  EntryCheck check = [](const Library &lib, const std::string &run_dir) {
    return leakageVerdict(measureLeakage(lib, run_dir, defaultWorkers()));
  };
  return entryFault(name, opt.lib_path, {cell}, plant, check,
                    opt.work_dir + "/" + faultId(name));
}

}  // namespace

std::string LeakageValue::where() const {
  if (isDefault()) return cell + " cell_leakage_power";
  std::string rail = related_pg_pin.empty() ? "" : " related_pg_pin " + related_pg_pin;
  return cell + " when " + when + rail + " (" + deck + ")";
}

double LeakageValue::relErr() const { return std::fabs(library - measured) / std::fabs(measured); }

double LeakageValue::figure() const { return std::fabs(library - measured) / tolerance; }

LeakageMeasurement measureLeakage(const Library &lib, const std::string &run_dir, int workers,
                                  const std::vector<std::string> &cells) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate deck(tools.decks_dir, "indep_leakage.sp");
  LeakageMeasurement m;
  std::vector<CellStates> measured;
  std::vector<SpiceJob> jobs;
  for (const Cell *cell : chosenCells(lib, cells)) {
    measured.push_back(statesOf(lib, *cell, m.state_gaps));
    DeckValues common = cellValues(lib, *cell, tools);
    const std::vector<StateLeakage> &states = measured.back().states;
    for (size_t k = 0; k < states.size(); ++k)
      jobs.push_back({cell->name + "__s" + std::to_string(k),
                      stateDeck(deck, common, lib, *cell, states[k])});
  }
  NgspiceRunner runner(run_dir, tools.spiceinit(), workers);
  runner.setResume(true);
  std::vector<SpiceResult> res = runner.run(jobs, "independent leakage");
  size_t j = 0;
  for (CellStates &cs : measured) {
    for (StateLeakage &s : cs.states) {
      m.ngspice_seconds += res.at(j).seconds;
      readState(lib, *cs.cell, res.at(j++), s);
    }
    cellValuesOf(cs, m.values);
  }
  m.cells = measured.size();
  m.decks = res.size();
  m.decks_read_back = static_cast<size_t>(
      std::count_if(res.begin(), res.end(), [](const SpiceResult &r) { return r.reused; }));
  return m;
}

EntryVerdict leakageVerdict(const LeakageMeasurement &m) {
  if (m.values.empty())
    throw Error("the leakage check measured no value; the library holds no cell to check");
  EntryVerdict verdict;
  verdict.tolerance = 1.0;
  verdict.figure = -1.0;
  for (const LeakageValue &v : m.values) {
    double f = v.figure();
    if (f > verdict.figure) {
      verdict.figure = f;
      verdict.where = v.where();
    }
    if (!(f <= 1.0)) verdict.pass = false;
  }
  return verdict;
}

std::vector<PlantedFault> leakageFaults() {
  return {
      {"leakage state x2",
       [](const FaultOptions &o) {
         return leakageFault(o, "leakage state x2", kInv, doubleState);
       }},
      {"leakage states swapped",
       [](const FaultOptions &o) {
         return leakageFault(o, "leakage states swapped", kIso, swapStates);
       }},
      {"cell leakage as the smallest state",
       [](const FaultOptions &o) {
         return leakageFault(o, "cell leakage as the smallest state", kInv, smallestAsDefault);
       }},
  };
}

}  // namespace aproscal
