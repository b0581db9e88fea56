// Independent check of the written delay tables: cell_rise, cell_fall,
// rise_transition and fall_transition of every delay arc of the kept
// libraries (the 8 lpflow cells and dfxtp_1, tt_025C_1v80), measured at two
// on-grid points per arc by decks/indep_delay.sp, a deck of its own with its
// own stimulus and measures: nothing of the characterizer's benches is used,
// only the Liberty reader, the kit's netlists and paths, the models and the
// runner.
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "validate/indep/Common.hh"
#include "util/Text.hh"
#include "TestPaths.hh"

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {

const char *const kDeck = "indep_delay.sp";
// The grid points checked on every arc: (input slew index, load index).
const std::vector<std::pair<size_t, size_t>> kGrid = {{1, 1}, {5, 4}};
// Every edge starts at a phase boundary; a phase is the slowest ramp of the
// deck plus kSettle. Copy k starts at kStart + k x kStagger, so no two
// copies' edges meet (coincident breakpoints a rounding apart stop ngspice
// with "Timestep too small").
constexpr double kStart = 0.2e-9, kSettle = 2.5e-9, kStagger = 0.1e-9;
constexpr double kTstep = 10e-12, kTmax = 50e-12;
// The output must sit within this fraction of its swing of the rail before
// a measured edge and at the end of its window.
constexpr double kSettledFraction = 0.01;
// Tolerance of a check: |measured - library| <= kRelTol x library + kAbsTol.
// Measured residual over the 104 values: worst 0.95 % / 0.48 ps (isobufsrc_4
// SLEEP->X cell_rise at (1,1)), worst absolute 1.89 ps / 0.45 % (the latch's
// SLEEP_B->Q cell_fall at (5,4), also the largest residual over its
// tolerance: 0.72, 1.89 of 2.61 ps). The residual is the cells' memory, not
// numerics: reltol 1e-6 with 5 ps steps moves no value by more than 0.14 %,
// but floating nodes inside the cells relax for tens of ns after an edge,
// so a value depends on how long the previous edge settled (kSettle from
// 1 ns to 60 ns moves these values by up to 1.4 %; the characterizer's
// first edge starts from the DC state, its second after a short window).
constexpr double kRelTol = 0.005, kAbsTol = 0.5e-12;

const char *const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char *const kMeasures[] = {"cr", "cf", "rt", "ft"};

// One delay arc to check and how its deck moves the cell's pins.
struct ArcCheck {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  const Pin *out = nullptr;
  const TimingArc *arc = nullptr;
  bool edge = false;          // a clock or enable edge arc, else combinational
  bool positive = true;       // the output follows the input (edge: the data)
  bool opens_on_rise = true;  // edge arcs: the active edge of the clock rises
  std::string data_pin;       // edge arcs
  // Side-input levels, one copy of the cell per state and grid point: the
  // arc's sensitizing states (its `when` ones when it has one).
  std::vector<std::map<std::string, bool>> states;

  std::string id() const { return arc->id(out->name); }
  std::string where() const { return cell->name + " " + id(); }
};

// The signal inputs of a cell other than `pin`.
std::vector<std::string> otherInputs(const Cell &cell, const std::string &pin) {
  std::vector<std::string> names;
  for (const Pin *p : cell.inputs())
    if (p->name != pin) names.push_back(p->name);
  return names;
}

// A combinational arc: the output's function, or for a latch's state its
// data_in with the enable held open; every side state that makes the output
// follow the related pin and meets the arc's `when`.
void planCombinational(ArcCheck &a) {
  const Cell &c = *a.cell;
  std::string fn = a.out->function, cond;
  if (c.latch && fn == c.latch->state) {
    fn = c.latch->data_in;
    cond = c.latch->enable;
  }
  FuncExpr f = FuncExpr::parse(fn, a.where() + " function");
  std::vector<std::string> sides = otherInputs(c, a.arc->related_pin);
  auto holds = [&](const std::string &text, const std::map<std::string, bool> &v) {
    return text.empty() || FuncExpr::parse(text, a.where()).eval(v);
  };
  std::vector<bool> senses;
  for (unsigned mask = 0; mask < (1u << sides.size()); ++mask) {
    std::map<std::string, bool> v;
    for (size_t k = 0; k < sides.size(); ++k) v[sides[k]] = (mask >> k) & 1u;
    v[a.arc->related_pin] = false;
    bool low = f.eval(v);
    if (!holds(a.arc->when, v) || !holds(cond, v)) continue;
    v[a.arc->related_pin] = true;
    if (f.eval(v) == low) continue;
    senses.push_back(!low);
    v.erase(a.arc->related_pin);
    a.states.push_back(v);
  }
  bool unate = std::all_of(senses.begin(), senses.end(), [&](bool s) { return s == senses[0]; });
  if (a.states.empty() || !unate)
    throw Error(a.where() + ": no side state, or states of both senses, sensitize the arc "
                "(function '" + fn + "'); this check measures unate arcs only, fix the library or "
                "extend planCombinational");
  a.positive = senses[0];
}

// An edge arc: the clock (latch enable) opens on its active edge; Q follows
// the one data pin of the latch's data_in or the flop's next_state.
void planEdge(ArcCheck &a) {
  const Cell &c = *a.cell;
  a.edge = true;
  a.opens_on_rise = a.arc->timing_type == "rising_edge";
  std::string data = c.latch ? c.latch->data_in : c.ff ? c.ff->next_state : "";
  std::string state_n = c.latch ? c.latch->state_n : c.ff ? c.ff->state_n : "";
  FuncExpr d = FuncExpr::parse(data.empty() ? "0" : data, a.where() + " data");
  std::vector<std::string> vars = d.variables();
  if (vars.size() != 1 || otherInputs(c, a.arc->related_pin) != vars)
    throw Error(a.where() + ": an edge arc is checked on a cell with one clock and one data "
                "pin only (data '" + data + "'); extend planEdge for this cell");
  a.data_pin = vars[0];
  a.positive = d.eval({{a.data_pin, true}}) != (a.out->function == state_n);
  a.states = {{}};
}

// Every delay arc (one with a cell_rise table) of a library.
std::vector<ArcCheck> delayArcs(const Library &lib) {
  std::vector<ArcCheck> arcs;
  for (const Cell &c : lib.cells)
    for (const Pin *out : c.outputs())
      for (const TimingArc &t : out->timing) {
        if (!t.table("cell_rise")) continue;
        ArcCheck a;
        a.lib = &lib;
        a.cell = &c;
        a.out = out;
        a.arc = &t;
        if (t.timing_type == "combinational") planCombinational(a);
        else if (t.timing_type == "rising_edge" || t.timing_type == "falling_edge") planEdge(a);
        else
          throw Error(a.where() + ": timing_type '" + t.timing_type + "' has delay tables this "
                      "check does not drive; extend delayArcs");
        arcs.push_back(a);
      }
  return arcs;
}

// A grid point of an arc: its indices, slew (s) and load (F).
struct GridPoint {
  size_t slew_i = 0, load_j = 0;
  double slew = 0.0, load = 0.0;

  std::string describe() const {
    char text[96];
    std::snprintf(text, sizeof text, "grid (%zu,%zu): slew %.6g ns, load %.6g pF", slew_i, load_j,
                  slew / kNs, load / kPf);
    return text;
  }
};

// Whether a delay table's template puts the input slew first.
bool slewFirst(const ArcCheck &a, const Table &t) {
  const TableTemplate *tt = a.lib->tableTemplate(t.template_name);
  if (tt && tt->variables.size() == 2) {
    if (tt->variables[0] == "input_net_transition") return true;
    if (tt->variables[0] == "total_output_net_capacitance") return false;
  }
  throw Error(a.where() + ": template '" + t.template_name + "' is not a slew-by-load table; "
              "this check reads two-variable delay tables only");
}

GridPoint gridPoint(const ArcCheck &a, size_t slew_i, size_t load_j) {
  const Table &t = *a.arc->table("cell_rise");
  bool first = slewFirst(a, t);
  const std::vector<double> &slews = first ? t.index_1 : t.index_2;
  const std::vector<double> &loads = first ? t.index_2 : t.index_1;
  if (slew_i >= slews.size() || load_j >= loads.size())
    throw Error(a.where() + ": cell_rise has no grid point (" + std::to_string(slew_i) + "," +
                std::to_string(load_j) + "); the check needs a 7x7 table");
  return {slew_i, load_j, slews[slew_i], loads[load_j]};
}

// A table's value at a grid point; its indices must be cell_rise's.
double tableAt(const ArcCheck &a, const std::string &name, const GridPoint &g) {
  const Table *t = a.arc->table(name);
  const Table &ref = *a.arc->table("cell_rise");
  if (!t || t->index_1 != ref.index_1 || t->index_2 != ref.index_2)
    throw Error(a.where() + ": " + name + " is missing or not on cell_rise's grid; fix the "
                "library");
  return slewFirst(a, *t) ? t->at(g.slew_i, g.load_j) : t->at(g.load_j, g.slew_i);
}

// The deck's lists, copy by copy.
struct DeckLists {
  std::vector<DeckRecord> levels, pulses, duts, points;
};

// One copy's node of a pin.
std::string node(const std::string &pin, size_t k) { return toLower(pin) + "_" + std::to_string(k); }

// A pin's PULSE: from v1 to v2 at td in `first`, back after `high` more in
// `second`, again every `period`.
DeckRecord pulse(const std::string &pin, size_t k, double v1, double v2, double td, double first,
                 double second, double high, double period) {
  return {{"name", node(pin, k)}, {"node", node(pin, k)}, {"v1", spiceNumber(v1)},
          {"v2", spiceNumber(v2)}, {"td", spiceNumber(td)}, {"tr", spiceNumber(first)},
          {"tf", spiceNumber(second)}, {"pw", spiceNumber(high)}, {"per", spiceNumber(period)}};
}

// A measured window: where the input edge that moves the output starts.
struct Window {
  double td;
  bool in_rises;
};

// One copy's measures: the output's rise and fall windows.
DeckRecord pointRecord(const ArcCheck &a, const Conventions &cv, size_t k,
                       const std::string &in_pin, Window rise, Window fall, double phase) {
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.cell->pin(in_pin));
  auto th = [&](const Window &w) {
    return spiceNumber(lo + (w.in_rises ? cv.in_rise : cv.in_fall) * (hi - lo));
  };
  auto edge = [](const Window &w) { return std::string(w.in_rises ? "rise" : "fall"); };
  return {{"k", std::to_string(k)},          {"in", node(in_pin, k)},
          {"out", node(a.out->name, k)},      {"td_r", spiceNumber(rise.td)},
          {"edge_r", edge(rise)},             {"in_th_r", th(rise)},
          {"end_r", spiceNumber(rise.td + 0.99 * phase)},
          {"td_f", spiceNumber(fall.td)},     {"edge_f", edge(fall)},
          {"in_th_f", th(fall)},              {"end_f", spiceNumber(fall.td + 0.99 * phase)}};
}

// A combinational copy: the related pin rises at `start`, falls one phase
// later (measured) and rises again one more phase later (measured); the
// side pins hold the state.
void addCombinationalCopy(const ArcCheck &a, const Conventions &cv, size_t k,
                          const std::map<std::string, bool> &state, const GridPoint &g,
                          double start, double phase, DeckLists &lists) {
  const Pin &in = *a.cell->pin(a.arc->related_pin);
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, in);
  double up = cv.ramp(g.slew, true);
  lists.pulses.push_back(
      pulse(in.name, k, lo, hi, start, up, cv.ramp(g.slew, false), phase - up, 2.0 * phase));
  for (const auto &[pin, high] : state) {
    auto [side_lo, side_hi] = pinLevels(*a.lib, *a.cell, *a.cell->pin(pin));
    lists.levels.push_back({{"name", node(pin, k)}, {"node", node(pin, k)},
                            {"volts", spiceNumber(high ? side_hi : side_lo)}});
  }
  Window in_rise{start + 2.0 * phase, true}, in_fall{start + phase, false};
  lists.points.push_back(pointRecord(a, cv, k, in.name, a.positive ? in_rise : in_fall,
                                     a.positive ? in_fall : in_rise, phase));
}

// An edge copy: the clock opens at `start` (Q takes the low data), closes
// a phase later, the data rises at 2 phases, the clock opens at 3 (measured)
// and closes at 4, the data falls at 5, the clock opens at 6 (measured).
void addEdgeCopy(const ArcCheck &a, const Conventions &cv, size_t k, const GridPoint &g,
                 double start, double phase, DeckLists &lists) {
  const Pin &clk = *a.cell->pin(a.arc->related_pin), &data = *a.cell->pin(a.data_pin);
  auto [c_lo, c_hi] = pinLevels(*a.lib, *a.cell, clk);
  auto [d_lo, d_hi] = pinLevels(*a.lib, *a.cell, data);
  double opening = cv.ramp(g.slew, a.opens_on_rise), closing = cv.ramp(g.slew, !a.opens_on_rise);
  double closed = a.opens_on_rise ? c_lo : c_hi, open = a.opens_on_rise ? c_hi : c_lo;
  lists.pulses.push_back(
      pulse(clk.name, k, closed, open, start, opening, closing, phase - opening, 3.0 * phase));
  double up = cv.ramp(g.slew, true);
  lists.pulses.push_back(pulse(data.name, k, d_lo, d_hi, start + 2.0 * phase, up,
                               cv.ramp(g.slew, false), 3.0 * phase - up, 6.0 * phase));
  Window high{start + 3.0 * phase, a.opens_on_rise}, low{start + 6.0 * phase, a.opens_on_rise};
  lists.points.push_back(pointRecord(a, cv, k, clk.name, a.positive ? high : low,
                                     a.positive ? low : high, phase));
}

// The instance of one copy: pg pins on the shared rails, signal pins on the
// copy's own nodes, its output loaded by the grid point's capacitance.
DeckRecord dutRecord(const ArcCheck &a, const CellNetlist &n, size_t k, const GridPoint &g) {
  std::vector<std::pair<std::string, std::string>> map;
  for (const PgPin &p : a.cell->pg_pins) map.emplace_back(p.name, toLower(p.name));
  for (const Pin &p : a.cell->pins) map.emplace_back(p.name, node(p.name, k));
  return {{"k", std::to_string(k)}, {"ports", instancePorts(n, map)},
          {"out", node(a.out->name, k)}, {"load", spiceNumber(g.load)}};
}

std::vector<DeckRecord> rails(const ArcCheck &a) {
  std::vector<DeckRecord> records;
  for (const PgPin &p : a.cell->pg_pins)
    records.push_back({{"name", p.name}, {"node", toLower(p.name)},
                       {"volts", spiceNumber(a.lib->voltage(p.voltage_name))}});
  return records;
}

// The output's thresholds in volts.
void setOutputLevels(const ArcCheck &a, const Conventions &cv, DeckValues &v) {
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  auto at = [&](double fraction) { return spiceNumber(lo + fraction * (hi - lo)); };
  v.set("out_th_r", at(cv.out_rise)).set("out_th_f", at(cv.out_fall));
  v.set("lo_r", at(cv.lo_rise)).set("hi_r", at(cv.hi_rise));
  v.set("lo_f", at(cv.lo_fall)).set("hi_f", at(cv.hi_fall));
}

// One arc's deck: the job, the grid points in kGrid order (copy k checks
// state k / kGrid.size() at point k % kGrid.size()) and its size.
struct ArcDeck {
  ArcCheck arc;
  std::vector<GridPoint> grid;
  SpiceJob job;
  size_t copies = 0;
  double quiet_steps = 0.0;
};

std::string jobName(const ArcCheck &a) {
  std::string name = a.cell->name + "__" + a.id();
  for (char &c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return name;
}

// The copies of an arc's deck: one per side state and grid point.
DeckLists copies(const ArcCheck &a, const Conventions &cv, const CellNetlist &n,
                 const std::vector<GridPoint> &grid, double phase) {
  DeckLists lists;
  for (size_t s = 0; s < a.states.size(); ++s)
    for (size_t g = 0; g < grid.size(); ++g) {
      size_t k = s * grid.size() + g;
      double start = kStart + double(k) * kStagger;
      if (a.edge) addEdgeCopy(a, cv, k, grid[g], start, phase, lists);
      else addCombinationalCopy(a, cv, k, a.states[s], grid[g], start, phase, lists);
      lists.duts.push_back(dutRecord(a, n, k, grid[g]));
    }
  return lists;
}

ArcDeck buildDeck(const ArcCheck &a, const DeckTemplate &tpl, const ToolPaths &tools,
                  const std::string &dir) {
  Conventions cv = Conventions::read(*a.lib);
  Corner corner = Corner::resolve(a.lib->default_operating_conditions, pdkRoot());
  CellNetlist n = readCellNetlist(KitPaths{pdkRoot()}.spice(), a.cell->name);
  std::string netlist = dir + "/cells/" + a.cell->name + ".sp";
  writeFileAtomic(netlist, n.text + "\n");
  ArcDeck d{a, {}, {}, 0, 0.0};
  double slowest = 0.0;
  for (auto [i, j] : kGrid) {
    d.grid.push_back(gridPoint(a, i, j));
    slowest = std::max({slowest, cv.ramp(d.grid.back().slew, true),
                        cv.ramp(d.grid.back().slew, false)});
  }
  double phase = slowest + kSettle;
  DeckLists lists = copies(a, cv, n, d.grid, phase);
  double tstop = kStart + double(lists.duts.size() - 1) * kStagger + (a.edge ? 7.0 : 3.0) * phase;
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section)).set("netlist", netlist);
  v.set("temp", corner.temperature).set("cell", a.cell->name);
  v.setList("rails", rails(a)).setList("levels", lists.levels).setList("pulses", lists.pulses);
  v.setList("duts", lists.duts).setList("points", lists.points);
  setOutputLevels(a, cv, v);
  v.set("tstep", kTstep).set("tstop", tstop).set("tmax", kTmax);
  d.copies = lists.duts.size();
  d.quiet_steps = quietSteps(kTstep, tstop, kTmax);
  // The step cap of this deck kind (its budget in spice/StepCap.cc).
  StepCap(tpl.name(), double(d.copies)).addTran(kTstep, tstop, kTmax).set(v);
  d.job = {jobName(a), tpl.fill(v)};
  return d;
}

// The four values of one copy in kTables order, as the library states them
// (transitions divided by the derate). Throws naming deck, cell, arc and
// point when a measure failed or the output had not settled.
std::vector<double> readCopy(const ArcDeck &d, const SpiceResult &r, const MeasureLog &log,
                             size_t k) {
  const ArcCheck &a = d.arc;
  std::string point = d.grid[k % d.grid.size()].describe();
  if (!a.states[k / d.grid.size()].empty())
    point += ", side " + whenString(otherInputs(*a.cell, a.arc->related_pin),
                                    a.states[k / d.grid.size()]);
  MeasureContext ctx{r.deck_path, a.cell->name, a.id(), point};
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  for (auto [name, level] : {std::pair{"r0", lo}, {"r1", hi}, {"f0", hi}, {"f1", lo}}) {
    double got = requireMeasure(log, int(k), name, ctx);
    if (std::fabs(got - level) > kSettledFraction * (hi - lo))
      throw Error(ctx.describe() + ": the output is at " + std::to_string(got) + " V, not " +
                  std::to_string(level) + " V, at measure " + name + " (before or at the end " +
                  "of a measured edge); lengthen kSettle or check the side states");
  }
  double derate = Conventions::read(*a.lib).derate;
  std::vector<double> values;
  for (size_t t = 0; t < 4; ++t)
    values.push_back(requireMeasure(log, int(k), kMeasures[t], ctx) / (t < 2 ? 1.0 : derate));
  return values;
}

// One value compared: the measured one, the library's at that point, and
// the library's of the other edge (cell_fall for cell_rise, ...).
struct Compared {
  std::string where;  // cell, arc, grid point, table
  double measured, lib, swapped;
};

bool within(double measured, double lib) {
  return std::fabs(measured - lib) <= kRelTol * std::fabs(lib) + kAbsTol;
}

// Accepted time points of a run's transient ("No. of Data Rows"), or 0.
long acceptedPoints(const std::string &output) {
  const std::string key = "No. of Data Rows :";
  size_t at = output.find(key);
  return at == std::string::npos ? 0 : std::atol(output.c_str() + at + key.size());
}

// Compares a deck's grid points: each value the worst (largest) over the
// arc's states, against the library's.
void compareDeck(const ArcDeck &d, const SpiceResult &r, std::vector<Compared> &out) {
  MeasureLog log = parseMeasureLog(r.output);
  const ArcCheck &a = d.arc;
  for (size_t g = 0; g < d.grid.size(); ++g) {
    std::vector<double> worst(4, -1.0);
    for (size_t s = 0; s < a.states.size(); ++s) {
      std::vector<double> v = readCopy(d, r, log, s * d.grid.size() + g);
      for (size_t t = 0; t < 4; ++t) worst[t] = std::max(worst[t], v[t]);
    }
    for (size_t t = 0; t < 4; ++t)
      out.push_back({a.where() + " " + d.grid[g].describe() + " " + kTables[t], worst[t],
                     tableAt(a, kTables[t], d.grid[g]), tableAt(a, kTables[t ^ 1], d.grid[g])});
  }
}

// Runs every deck (2 at a time) and compares; prints each deck's accepted
// points per quiet step and copy (the step budget) and its seconds.
std::vector<Compared> measureAll(const std::vector<ArcDeck> &decks, const std::string &dir) {
  NgspiceRunner runner(dir, ToolPaths::locate().spiceinit(), 2);
  std::vector<SpiceJob> jobs;
  for (const ArcDeck &d : decks) jobs.push_back(d.job);
  std::vector<SpiceResult> res = runner.run(jobs, "independent delay");
  std::vector<Compared> out;
  double seconds = 0.0, densest = 0.0;
  for (size_t i = 0; i < decks.size(); ++i) {
    double density = acceptedPoints(res[i].output) / (decks[i].quiet_steps * decks[i].copies);
    std::printf("%-60s %5.2f points/quiet step/copy, %.2f s\n", res[i].name.c_str(), density,
                res[i].seconds);
    seconds += res[i].seconds;
    densest = std::max(densest, density);
    compareDeck(decks[i], res[i], out);
  }
  std::printf("ngspice: %.1f s over %zu decks; densest %.2f points per quiet step and copy\n",
              seconds, decks.size(), densest);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
  return out;
}

// The planted faults: every value x2 fails, and so does every value
// against the other edge's table wherever the two tables differ by more
// than the tolerance. Returns the count of swapped values caught.
size_t checkPlantedFaults(const std::vector<Compared> &values) {
  size_t doubled = 0, swapped = 0, differing = 0;
  for (const Compared &c : values) {
    doubled += !within(c.measured, 2.0 * c.lib);
    if (within(c.lib, c.swapped) && within(c.swapped, c.lib)) {
      std::printf("rise and fall within the tolerance of each other: %s\n", c.where.c_str());
      continue;
    }
    ++differing;
    swapped += !within(c.measured, c.swapped);
    EXPECT_FALSE(within(c.measured, c.swapped)) << c.where << ": passes against the other edge";
  }
  EXPECT_EQ(doubled, values.size()) << "values x2 that still pass: " << values.size() - doubled;
  std::printf("planted x2: %zu of %zu caught; swapped rise/fall: %zu of %zu differing caught\n",
              doubled, values.size(), swapped, differing);
  return swapped;
}

TEST(IndependentDelay, EveryDelayArcMatchesAnIndependentDeckAtTwoGridPoints) {
  std::vector<Library> libs;
  libs.push_back(readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib"));
  libs.push_back(readLiberty(kCases + "/aproscal__tt_025C_1v80_dfxtp_1.lib"));
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  std::string dir = kOut + "/indep_delay";
  std::vector<ArcDeck> decks;
  for (const Library &lib : libs)
    for (const ArcCheck &a : delayArcs(lib)) decks.push_back(buildDeck(a, tpl, tools, dir));
  // 4 one-input cells, 3 isolation cells x 2 arcs, the latch's D->Q and
  // SLEEP_B->Q, the flop's CLK->Q.
  ASSERT_EQ(decks.size(), 13u);
  std::vector<Compared> values = measureAll(decks, dir);
  double worst_rel = 0.0, worst_abs = 0.0, worst_share = 0.0;
  for (const Compared &c : values) {
    double diff = std::fabs(c.measured - c.lib);
    EXPECT_TRUE(within(c.measured, c.lib))
        << c.where << ": measured " << c.measured / kNs << " ns, library " << c.lib / kNs
        << " ns; the library's table is off at this point, or the tolerance (kRelTol, "
        << "kAbsTol) no longer covers the residual";
    worst_rel = std::max(worst_rel, diff / std::fabs(c.lib));
    worst_abs = std::max(worst_abs, diff);
    worst_share = std::max(worst_share, diff / (kRelTol * std::fabs(c.lib) + kAbsTol));
  }
  std::printf("%zu values: worst %.3f %%, worst %.3f ps, worst residual over tolerance %.2f\n",
              values.size(), 100.0 * worst_rel, worst_abs / 1e-12, worst_share);
  RecordProperty("worst_rel", std::to_string(worst_rel));
  // Planted faults: every value x2 fails; swapped rise and fall fail on
  // the 102 values whose two tables differ by more than the tolerance (all
  // but clkinvkapwr_1's transitions at (1,1): 13.214 and 13.456 ps).
  EXPECT_EQ(checkPlantedFaults(values), 102u);
}

}  // namespace
}  // namespace aproscal
