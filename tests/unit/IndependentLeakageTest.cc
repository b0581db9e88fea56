// Independent check of leakage_power and cell_leakage_power in the written
// libraries kept in tests/cases: each `when` state's static supply power
// from DC operating points of the kit's subcircuit (decks/indep_leakage.sp,
// which shares no deck and no measuring code with the characterization's
// leakage bench), and cell_leakage_power as the mean over the measured
// states, the project's definition (char/Assemble.cc setLeakage).
//
// The libraries write one leakage_power group per state with no
// related_pg_pin: its value is the sum over every pg_pin of the pin's
// voltage times the current its source delivers (VGND and VNB at 0 V add
// nothing). A group that names a related_pg_pin is compared with that
// rail's power alone.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "TestPaths.hh"

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {
namespace {

const std::vector<std::string> kLibraries = {"aproscal__tt_025C_1v80_lvf.lib",
                                             "aproscal__tt_025C_1v80_dfxtp_1.lib"};
// ngspice's default gmin, the conductance it puts across every junction:
// the characterization's decks set none, so the library's currents carry
// it, and the comparison runs at it.
constexpr double kGminLibrary = 1e-12;
// Three decades lower: the cell's own leakage, printed beside the check.
constexpr double kGminLow = 1e-15;
// A probed node is at its level within this fraction of its rail.
constexpr double kLevelTol = 0.05;
// Per state, |library - operating point| / operating point. Measured
// residual: 5.2e-5 at worst (inputisolatch_1 !D&!SLEEP_B&!Q; 34 states),
// the library's 1 ms transient average against the operating point. A
// value x2 is off by 1.
constexpr double kStateTol = 1e-3;
// cell_leakage_power against the mean of the measured states. Measured
// residual: 9.3e-6 at worst (clkbufkapwr_2; 9 cells). The smallest state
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
// The guesses are needed: without them dfxtp_1's operating point settles on
// one stored value whatever the inputs (4 of its 8 states wrong). They are
// sound: both stored values are operating points of a holding loop, the
// guess starts Newton in the state's one, and readState reads every guessed
// node back at its level, so a solution in the other state or at the
// metastable point fails the test instead of being measured.
const std::vector<StorageCell> kStorageCells = {
    {"sky130_fd_sc_hd__dfxtp_1",
     {{"a_891_413#", "Q"},
      {"a_1059_315#", "!Q"},
      {"a_634_159#", "CLK&Q | !CLK&D"},
      {"a_466_413#", "!(CLK&Q | !CLK&D)"}}},
    {"sky130_fd_sc_hd__lpflow_inputisolatch_1", {{"a_476_47#", "!Q"}, {"a_629_21#", "Q"}}},
};

// A node the deck prints, the level the state puts it at, and the rail
// voltage its tolerance (kLevelTol) is a fraction of.
struct Probe {
  std::string name, node;
  double volts = 0.0, rail = 0.0;
};

// One `when` state of a cell and what its deck measured.
struct StateLeakage {
  std::string when, deck;
  std::map<std::string, bool> state;
  std::vector<Probe> probes;
  std::map<std::string, double> rail;  // W per pg_pin at kGminLibrary
  double total = 0.0;                  // W over every pg_pin at kGminLibrary
  double total_low = 0.0;              // W at kGminLow
};

// A cell of one of kLibraries and its measured states.
struct CellLeakage {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  std::vector<StateLeakage> states;  // one per distinct `when`, in file order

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

double relErr(double value, double reference) {
  return std::fabs(value - reference) / std::fabs(reference);
}

// The one assignment of the cell's inputs (and a storage cell's output)
// that `when` holds for. Throws naming cell and condition when the
// condition is empty, leaves an input open, or holds for other than one.
std::map<std::string, bool> stateOf(const Cell &cell, const std::string &when) {
  std::string where = "cell " + cell.name + " leakage_power when \"" + when + "\"";
  if (when.empty())
    throw Error(where + ": a group without `when` is no state; write one group per state");
  FuncExpr f = FuncExpr::parse(when, where);
  std::vector<std::string> vars = f.variables();
  for (const Pin *p : cell.inputs())
    if (std::find(vars.begin(), vars.end(), p->name) == vars.end())
      throw Error(where + ": input " + p->name + " has no level; a state names every input");
  std::vector<std::map<std::string, bool>> hits;
  for (unsigned bits = 0; bits < (1u << vars.size()); ++bits) {
    std::map<std::string, bool> s;
    for (size_t k = 0; k < vars.size(); ++k) s[vars[k]] = ((bits >> k) & 1u) != 0;
    if (f.eval(s)) hits.push_back(s);
  }
  if (hits.size() != 1)
    throw Error(where + ": holds for " + std::to_string(hits.size()) +
                " assignments, not one; a state fixes every pin it names");
  return hits[0];
}

// The state with the storage's variables (IQ, IQ_N) set from the output
// the state names, for evaluating the output functions.
std::map<std::string, bool> withStorage(const Cell &cell, std::map<std::string, bool> s) {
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
// naming the cell when kStorageCells lacks it.
std::vector<StoredNode> storedNodes(const Cell &cell) {
  if (!cell.ff && !cell.latch) return {};
  for (const StorageCell &s : kStorageCells)
    if (s.cell == cell.name) return s.nodes;
  throw Error("cell " + cell.name + " stores a state, and kStorageCells has no stored nodes "
              "for it; add its loop nodes from the kit's netlist");
}

// The outputs at their functions' values and the stored nodes at their
// levels: what the operating point must show for the state to hold.
std::vector<Probe> probesOf(const Library &lib, const Cell &cell,
                            const std::map<std::string, bool> &state) {
  std::map<std::string, bool> values = withStorage(cell, state);
  std::vector<Probe> probes;
  for (const Pin *p : cell.outputs()) {
    double vdd = pgVolts(lib, cell, p->related_power_pin);
    bool high = FuncExpr::parse(p->function, "cell " + cell.name + " pin " + p->name).eval(values);
    probes.push_back({toLower(p->name), "o_" + toLower(p->name), high ? vdd : 0.0, vdd});
  }
  std::vector<StoredNode> nodes = storedNodes(cell);
  for (size_t k = 0; k < nodes.size(); ++k) {
    double vdd = pgVolts(lib, cell, cell.outputs().at(0)->related_power_pin);
    bool high = FuncExpr::parse(nodes[k].level, "kStorageCells " + cell.name).eval(values);
    probes.push_back({"s" + std::to_string(k), "xdut." + nodes[k].node, high ? vdd : 0.0, vdd});
  }
  return probes;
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
                       {{"k", "1"}, {"gmin", spiceNumber(kGminLow)}}});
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
                    std::to_string(point) + "); the state does not hold: check kStorageCells' "
                    "nodes and levels against the kit's netlist");
    }
  for (const PgPin &pg : cell.pg_pins) {
    double volts = lib.voltage(pg.voltage_name);
    std::string i = "i_" + toLower(pg.name);
    s.rail[pg.name] = volts * requireMeasure(log, 0, i, ctx);
    s.total += s.rail[pg.name];
    s.total_low += volts * requireMeasure(log, 1, i, ctx);
  }
}

// Every assignment a static cell can hold: every input combination, and
// for a storage cell either stored value, except a latch's open states
// whose Q differs from its data.
std::vector<std::map<std::string, bool>> holdableStates(const Cell &cell) {
  std::vector<std::string> vars;
  for (const Pin *p : cell.inputs()) vars.push_back(p->name);
  for (const Pin *p : cell.outputs())
    if (cell.ff || cell.latch) vars.push_back(p->name);
  std::vector<std::map<std::string, bool>> out;
  for (unsigned bits = 0; bits < (1u << vars.size()); ++bits) {
    std::map<std::string, bool> s;
    for (size_t k = 0; k < vars.size(); ++k) s[vars[k]] = ((bits >> k) & 1u) != 0;
    if (cell.latch) {
      std::map<std::string, bool> values = withStorage(cell, s);
      std::string where = "cell " + cell.name + " latch";
      bool open = FuncExpr::parse(cell.latch->enable, where).eval(values);
      bool data = FuncExpr::parse(cell.latch->data_in, where).eval(values);
      if (open && values.at(cell.latch->state) != data) continue;
    }
    out.push_back(s);
  }
  return out;
}

struct Measured {
  std::vector<Library> libs;
  std::vector<CellLeakage> cells;
  double ngspice_seconds = 0.0;
};

// Every state of every cell of kLibraries: one deck each, two ngspice
// processes at a time.
void measureAll(Measured &m) {
  for (const std::string &f : kLibraries) m.libs.push_back(readLiberty(kCases + "/" + f));
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate deck(tools.decks_dir, "indep_leakage.sp");
  std::vector<SpiceJob> jobs;
  for (const Library &lib : m.libs)
    for (const Cell &cell : lib.cells) {
      CellLeakage cl{&lib, &cell, {}};
      DeckValues common = cellValues(lib, cell, tools);
      for (const LeakagePower &lp : cell.leakage_power) {
        if (std::any_of(cl.states.begin(), cl.states.end(),
                        [&](const StateLeakage &s) { return s.when == lp.when; }))
          continue;
        StateLeakage s;
        s.when = lp.when;
        s.state = stateOf(cell, lp.when);
        s.probes = probesOf(lib, cell, s.state);
        jobs.push_back({cell.name + "__s" + std::to_string(cl.states.size()),
                        stateDeck(deck, common, lib, cell, s)});
        cl.states.push_back(s);
      }
      m.cells.push_back(cl);
    }
  NgspiceRunner runner(kOut + "/indep_leakage", tools.spiceinit(), 2);
  std::vector<SpiceResult> res = runner.run(jobs, "independent leakage");
  size_t j = 0;
  for (CellLeakage &cl : m.cells)
    for (StateLeakage &s : cl.states) {
      m.ngspice_seconds += res.at(j).seconds;
      readState(*cl.lib, *cl.cell, res.at(j++), s);
    }
}

class IndependentLeakage : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    m_ = new Measured;
    try {
      measureAll(*m_);
    } catch (const Error &e) {
      error_ = new std::string(e.what());
    }
  }
  static void TearDownTestSuite() {
    delete m_;
    delete error_;
    m_ = nullptr;
    error_ = nullptr;
  }
  void SetUp() override {
    if (error_) FAIL() << *error_;
  }
  static Measured *m_;
  static std::string *error_;
};
Measured *IndependentLeakage::m_ = nullptr;
std::string *IndependentLeakage::error_ = nullptr;

// Each leakage_power group against its state's operating points; the same
// measurement rejects the library value x2.
TEST_F(IndependentLeakage, EveryWhenStateMatchesItsOperatingPoint) {
  double worst = 0.0;
  std::string worst_at;
  size_t groups = 0;
  for (const CellLeakage &cl : m_->cells)
    for (const LeakagePower &lp : cl.cell->leakage_power) {
      const StateLeakage &s = cl.state(lp.when);
      double measured = lp.related_pg_pin.empty() ? s.total : s.rail.at(lp.related_pg_pin);
      double err = relErr(lp.value, measured);
      std::string at = cl.cell->name + " when " + lp.when + " (" + s.deck + ")";
      EXPECT_LE(err, kStateTol) << at << ": library " << lp.value << " W, operating point "
                                << measured << " W";
      EXPECT_GT(relErr(2.0 * lp.value, measured), kStateTol) << at << ": a value x2 passes";
      std::string rails;
      for (const auto &r : s.rail)
        if (r.second != 0.0) rails += " " + r.first + " " + spiceNumber(r.second * 1e12);
      std::printf("%s %s: library %.6g pW, measured %.6g pW (err %.2e; pW per rail:%s), "
                  "gmin %g: %.4g pW\n", cl.cell->name.c_str(), lp.when.c_str(),
                  lp.value * 1e12, measured * 1e12, err, rails.c_str(), kGminLow,
                  s.total_low * 1e12);
      if (err > worst) {
        worst = err;
        worst_at = at;
      }
      ++groups;
    }
  EXPECT_EQ(groups, 34u);  // 26 groups on the eight lpflow cells, 8 on the flop
  RecordProperty("worst_state_rel_err", std::to_string(worst));
  RecordProperty("ngspice_seconds", std::to_string(m_->ngspice_seconds));
  std::printf("worst state error %.2e at %s; ngspice %.1f s over the decks\n", worst,
              worst_at.c_str(), m_->ngspice_seconds);
}

// cell_leakage_power against the mean of the measured states, over every
// state the cell can hold; the same measurement rejects the value x2 and
// the smallest state written as the default (a minimum for the mean).
TEST_F(IndependentLeakage, CellLeakageIsTheMeanOfTheMeasuredStates) {
  double worst = 0.0;
  for (const CellLeakage &cl : m_->cells) {
    const Cell &cell = *cl.cell;
    std::vector<std::map<std::string, bool>> listed, holdable = holdableStates(cell);
    for (const StateLeakage &s : cl.states) listed.push_back(s.state);
    std::sort(listed.begin(), listed.end());
    std::sort(holdable.begin(), holdable.end());
    EXPECT_EQ(listed, holdable) << cell.name << ": the leakage states are not every state "
                                << "the cell can hold";
    ASSERT_TRUE(cell.cell_leakage_power.has_value()) << cell.name;
    double sum = 0.0, smallest_written = cell.leakage_power.at(0).value;
    for (const StateLeakage &s : cl.states) sum += s.total;
    for (const LeakagePower &lp : cell.leakage_power)
      smallest_written = std::min(smallest_written, lp.value);
    double mean = sum / static_cast<double>(cl.states.size());
    double err = relErr(*cell.cell_leakage_power, mean);
    EXPECT_LE(err, kMeanTol) << cell.name << ": cell_leakage_power " << *cell.cell_leakage_power
                             << " W, mean of the operating points " << mean << " W";
    EXPECT_GT(relErr(2.0 * *cell.cell_leakage_power, mean), kMeanTol)
        << cell.name << ": cell_leakage_power x2 passes";
    EXPECT_GT(relErr(smallest_written, mean), kMeanTol)
        << cell.name << ": the smallest state " << smallest_written << " W passes for the mean";
    std::printf("%s: cell_leakage_power %.6g pW, mean %.6g pW (err %.2e), smallest state "
                "%.6g pW (off %.2e)\n", cell.name.c_str(), *cell.cell_leakage_power * 1e12,
                mean * 1e12, err, smallest_written * 1e12, relErr(smallest_written, mean));
    worst = std::max(worst, err);
  }
  EXPECT_EQ(m_->cells.size(), 9u);
  RecordProperty("worst_mean_rel_err", std::to_string(worst));
}

}  // namespace
}  // namespace aproscal
