// The independent check of cell delay and transition (cell_rise, cell_fall,
// rise_transition, fall_transition): every delay arc measured by
// decks/indep_delay.sp at given points, compared with the written library
// on its grid points; and its planted faults.
#include "validate/indep/DelayCheck.hh"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "util/Text.hh"
#include "validate/indep/Common.hh"
#include "validate/indep/InputEdge.hh"

namespace aproscal {

namespace {

constexpr const char *kDeck = "indep_delay.sp";
// Every edge starts at a phase boundary, the first at kStart; a phase is
// the slowest ramp of the deck plus kSettle times the deck's window scale
// (DelayRun::window_scale, doubled per stretch). The settle time before an
// edge moves a value by up to 1.4 % (kRelTol below): each point settled by
// its own slowest ramp alone moved the grid values by up to 0.19 %.
constexpr double kStart = 0.2e-9, kSettle = 2.5e-9;
// The run ends this fraction of a phase before the input's next edge (its
// measures end at 0.99 of a phase): an edge at tstop is a breakpoint there,
// and ngspice stops on it with "Timestep too small".
constexpr double kEndBeforeEdge = 0.005;
constexpr double kTstep = 10e-12, kTmax = 50e-12;
// The output must sit within this fraction of its swing of the rail before
// a measured edge and at the end of its window.
constexpr double kSettledFraction = 0.01;
// Tolerance of a check: |measured - library| <= kRelTol x library + kAbsTol.
// Measured residual over the 112 values of the kept libraries (the lpflow
// cells, dfxtp_1, edfxtp_1): worst 0.95 % / 0.48 ps (isobufsrc_4
// SLEEP->X cell_rise at (1,1)), worst absolute 1.89 ps / 0.45 % (the latch's
// SLEEP_B->Q cell_fall at (5,4), also the largest residual over its
// tolerance: 0.72, 1.89 of 2.61 ps). The residual is the cells' memory, not
// numerics: reltol 1e-6 with 5 ps steps moves no value by more than 0.14 %,
// but floating nodes inside the cells relax for tens of ns after an edge,
// so a value depends on how long the previous edge settled (kSettle from
// 1 ns to 60 ns moves these values by up to 1.4 %; the characterizer's
// first edge starts from the DC state, its second after a short window).
constexpr double kRelTol = 0.005, kAbsTol = 0.5e-12;

// The deck's measure of each of kDelayTables.
constexpr std::array<const char *, 4> kMeasures = {"cr", "cf", "rt", "ft"};

// The corner a run measures at: its models' section and temperature, and
// the library whose voltage_map gives the supplies.
struct DelayCorner {
  Corner corner;
  Library supplies;
};

// One delay arc to check and how its deck moves the cell's pins.
struct ArcCheck {
  const Library *lib = nullptr;       // the checked library: tables, conventions
  const Library *supplies = nullptr;  // the corner's voltage_map
  const Cell *cell = nullptr;
  const Pin *out = nullptr;
  const TimingArc *arc = nullptr;
  bool edge = false;          // a clock or enable edge arc, else combinational
  bool positive = true;       // the output follows the input (edge: the data)
  bool opens_on_rise = true;  // edge arcs: the active edge of the clock rises
  std::string data_pin;       // edge arcs
  // Side-input levels, one deck per state: the arc's
  // sensitizing states (its `when` ones when it has one).
  std::vector<std::map<std::string, bool>> states;

  std::string id() const { return arc->id(out->name); }
  std::string where() const { return cell->name + " " + id(); }
  std::pair<double, double> levels(const Pin &pin) const {
    return pinLevels(*supplies, *cell, pin);
  }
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

// next_state of `c` under `v`, the same whatever the flop stores; empty
// when the stored value decides it.
std::optional<bool> nextWhateverStored(const Cell &c, const FuncExpr &next,
                                       std::map<std::string, bool> v) {
  std::optional<bool> out;
  for (bool stored : {false, true}) {
    v[c.ff->state] = stored;
    if (!c.ff->state_n.empty()) v[c.ff->state_n] = !stored;
    bool got = next.eval(v);
    if (out && *out != got) return std::nullopt;
    out = got;
  }
  return out;
}

// A flop whose next_state reads more than its data pin (an enable flop's
// "(D&DE) | (IQ&!DE)"): the data pin is the input next_state follows
// whatever the flop stores, in the side states of the other inputs that
// make it so and meet the arc's `when` (the enable at its capturing level);
// one deck per such state.
void planFlopEdge(ArcCheck &a, const FuncExpr &next) {
  const Cell &c = *a.cell;
  std::vector<bool> senses;
  for (const std::string &pin : otherInputs(c, a.arc->related_pin)) {
    std::vector<std::string> sides = otherInputs(c, a.arc->related_pin);
    sides.erase(std::find(sides.begin(), sides.end(), pin));
    for (unsigned mask = 0; mask < (1u << sides.size()); ++mask) {
      std::map<std::string, bool> v;
      for (size_t k = 0; k < sides.size(); ++k) v[sides[k]] = (mask >> k) & 1u;
      if (!a.arc->when.empty() && !FuncExpr::parse(a.arc->when, a.where()).eval(v)) continue;
      v[pin] = false;
      std::optional<bool> low = nextWhateverStored(c, next, v);
      v[pin] = true;
      std::optional<bool> high = nextWhateverStored(c, next, v);
      if (!low || !high || *low == *high) continue;
      if (!a.data_pin.empty() && a.data_pin != pin)
        throw Error(a.where() + ": next_state '" + c.ff->next_state + "' follows both " +
                    a.data_pin + " and " + pin + "; this check drives one data pin, extend "
                    "planFlopEdge");
      a.data_pin = pin;
      senses.push_back(*high);
      v.erase(pin);
      a.states.push_back(v);
    }
  }
  if (a.states.empty() ||
      !std::all_of(senses.begin(), senses.end(), [&](bool s) { return s == senses[0]; }))
    throw Error(a.where() + ": no input, or one in states of both senses, sets next_state '" +
                c.ff->next_state + "' whatever the flop stores; extend planFlopEdge");
  a.positive = senses[0] != (a.out->function == c.ff->state_n);
}

// An edge arc: the clock (latch enable) opens on its active edge; Q follows
// the one data pin of the latch's data_in or the flop's next_state, or a
// flop's data pin as planFlopEdge finds it.
void planEdge(ArcCheck &a) {
  const Cell &c = *a.cell;
  a.edge = true;
  a.opens_on_rise = a.arc->timing_type == "rising_edge";
  std::string data = c.latch ? c.latch->data_in : c.ff ? c.ff->next_state : "";
  std::string state_n = c.latch ? c.latch->state_n : c.ff ? c.ff->state_n : "";
  FuncExpr d = FuncExpr::parse(data.empty() ? "0" : data, a.where() + " data");
  std::vector<std::string> vars = d.variables();
  if (c.ff && (vars.size() != 1 || otherInputs(c, a.arc->related_pin) != vars)) {
    planFlopEdge(a, d);
    return;
  }
  if (vars.size() != 1 || otherInputs(c, a.arc->related_pin) != vars)
    throw Error(a.where() + ": an edge arc is checked on a cell with one clock and one data "
                "pin only (data '" + data + "'); extend planEdge for this cell");
  a.data_pin = vars[0];
  a.positive = d.eval({{a.data_pin, true}}) != (a.out->function == state_n);
  a.states = {{}};
}

// Every delay arc (one with a cell_rise table) of a cell.
std::vector<ArcCheck> delayArcs(const Library &lib, const Library &supplies, const Cell &c) {
  std::vector<ArcCheck> arcs;
  for (const Pin *out : c.outputs())
    for (const TimingArc &t : out->timing) {
      if (!t.table("cell_rise")) continue;
      ArcCheck a;
      a.lib = &lib;
      a.supplies = &supplies;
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

// The grid point (slew_i, load_j) of an arc's cell_rise table.
DelayPoint gridPoint(const Library &lib, const TimingArc &arc, const std::string &where,
                     size_t slew_i, size_t load_j) {
  const Table &t = *arc.table("cell_rise");
  bool first = slewFirst(lib, t, where);
  const std::vector<double> &slews = first ? t.index_1 : t.index_2;
  const std::vector<double> &loads = first ? t.index_2 : t.index_1;
  if (slew_i >= slews.size() || load_j >= loads.size())
    throw Error(where + ": cell_rise has no grid point (" + std::to_string(slew_i) + "," +
                std::to_string(load_j) + "); measure at grid points its table holds");
  return {slews[slew_i], loads[load_j], std::pair{slew_i, load_j}};
}

// A table's value at a grid point; its indices must be cell_rise's.
double tableAt(const Library &lib, const TimingArc &arc, const std::string &where,
               const std::string &name, const DelayPoint &p) {
  const Table *t = arc.table(name);
  const Table &ref = *arc.table("cell_rise");
  if (!t || t->index_1 != ref.index_1 || t->index_2 != ref.index_2)
    throw Error(where + ": " + name + " is missing or not on cell_rise's grid; fix the "
                "library");
  auto [i, j] = *p.grid;
  return slewFirst(lib, *t, where) ? t->at(i, j) : t->at(j, i);
}

}  // namespace

std::string DelayPoint::describe() const {
  char text[96];
  std::snprintf(text, sizeof text, "slew %.6g ns, load %.6g pF", slew / kNs, load / kPf);
  if (!grid) return text;
  return "grid (" + std::to_string(grid->first) + "," + std::to_string(grid->second) + "): " +
         text;
}

DelayPoints delayGridPoints(std::vector<std::pair<size_t, size_t>> indices) {
  return [indices](const Library &lib, const Cell &cell, const Pin &out, const TimingArc &arc) {
    std::vector<DelayPoint> points;
    for (auto [i, j] : indices)
      points.push_back(gridPoint(lib, arc, cell.name + " " + arc.id(out.name), i, j));
    return points;
  };
}

DelayPoints delayGridPoints() {
  return delayGridPoints(std::vector<std::pair<size_t, size_t>>(kDelayGrid.begin(),
                                                                kDelayGrid.end()));
}

double delayTolerance(double lib) { return kRelTol * std::fabs(lib) + kAbsTol; }

bool withinDelay(double measured, double lib) {
  return std::fabs(measured - lib) <= delayTolerance(lib);
}

namespace {

// A moving pin's source at one point: PULSE fields (td tr tf pw per; its
// levels v1 v2 stay the same from point to point) or PWL time-volts pairs
// (points).
struct InputSource {
  bool pulse = true;
  std::string v1, v2;
  DeckRecord fields;
};

// The deck's lists: the sources' definitions at the first point, which of
// the moving pins' sources are PULSE and which PWL, and the points.
struct DeckLists {
  std::vector<DeckRecord> levels, pulses, waves, points;
  std::map<std::string, std::vector<DeckRecord>> kinds;  // rel_pulse, rel_wave, ...
};

// The copy's node of a pin.
std::string node(const std::string &pin) { return toLower(pin) + "_0"; }

// An edge of `pin` at library slew `slew` (src/validate/indep/InputEdge.hh).
InputEdge inputEdge(const ArcCheck &a, const Pin &pin, bool rising, double slew) {
  return inputEdge(*a.lib, *a.cell, pin, rising, slew,
                   a.where() + " pin " + pin.name + (rising ? " rise" : " fall"));
}

// Whether the library states a driver waveform for either edge of `pin`.
bool statesWaveform(const Pin &pin) {
  return !pin.flag("driver_waveform_rise").empty() || !pin.flag("driver_waveform_fall").empty();
}

// A pin that moves at library slew `slew`: edges starting at `times`,
// alternately away from its level before the first (rising first when
// `rises`) and back. Linear ramps are a PULSE repeating every `period` (as
// PWL sources, ngspice stopped a deck of 8 copies with "Timestep too small"
// that it ran as PULSE sources); the edges of a driver waveform the library
// states are a PWL of its row at the slew.
InputSource inputSource(const ArcCheck &a, const Pin &pin, double slew, bool rises,
                        const std::vector<double> &times, double period) {
  auto [lo, hi] = a.levels(pin);
  InputSource s;
  if (!statesWaveform(pin) && !a.lib->driverWaveform("")) {
    Conventions cv = Conventions::read(*a.lib);
    double first = cv.ramp(slew, rises), second = cv.ramp(slew, !rises);
    s.v1 = spiceNumber(rises ? lo : hi);
    s.v2 = spiceNumber(rises ? hi : lo);
    s.fields = {{"td", spiceNumber(times[0])}, {"tr", spiceNumber(first)},
                {"tf", spiceNumber(second)}, {"pw", spiceNumber(times[1] - times[0] - first)},
                {"per", spiceNumber(period)}};
    return s;
  }
  s.pulse = false;
  std::string text = "0 " + spiceNumber(rises ? lo : hi);
  for (size_t n = 0; n < times.size(); ++n) {
    bool up = (n % 2 == 0) == rises;
    InputEdge e = inputEdge(a, pin, up, slew);
    for (size_t j = 0; j < e.t.size(); ++j) {
      double swing = e.f[j] * (hi - lo);
      text += " " + spiceNumber(times[n] + e.t[j]) + " " +
              spiceNumber(up ? lo + swing : hi - swing);
    }
  }
  s.fields = {{"points", text}};
  return s;
}

// Source `role` ("rel": the related pin, "data": an edge arc's data pin) of
// `pin` at one point: its fields in the point's record as <role>_<field>,
// and at the first point its definition and its kind.
void addSource(const std::string &role, const Pin &pin, const InputSource &s, DeckRecord &point,
               DeckLists &lists) {
  for (const auto &[key, value] : s.fields) point[role + "_" + key] = value;
  if (!lists.points.empty()) return;
  DeckRecord def = s.fields;
  def["name"] = role;
  def["node"] = node(pin.name);
  if (s.pulse) {
    def["v1"] = s.v1;
    def["v2"] = s.v2;
    lists.pulses.push_back(def);
  } else {
    lists.waves.push_back(def);
  }
  lists.kinds[role + "_pulse"] = {};
  lists.kinds[role + "_wave"] = {};
  lists.kinds[role + (s.pulse ? "_pulse" : "_wave")] = {{{"v1", s.v1}, {"v2", s.v2}}};
}

// The longest input edge of an arc's moving pins at `slew`.
double slowestEdge(const ArcCheck &a, double slew) {
  std::vector<const Pin *> pins = {a.cell->pin(a.arc->related_pin)};
  if (a.edge) pins.push_back(a.cell->pin(a.data_pin));
  double slowest = 0.0;
  for (const Pin *p : pins)
    for (bool rising : {true, false})
      slowest = std::max(slowest, inputEdge(a, *p, rising, slew).duration());
  return slowest;
}

// A measured window: where the input edge that moves the output starts.
struct Window {
  double td;
  bool in_rises;
};

// One point's run: its index, load, stop time and measure windows.
DeckRecord pointRecord(const ArcCheck &a, const Conventions &cv, size_t k, const DelayPoint &p,
                       double tstop, Window rise, Window fall, double phase) {
  auto [lo, hi] = a.levels(*a.cell->pin(a.arc->related_pin));
  auto th = [&](const Window &w) {
    return spiceNumber(lo + (w.in_rises ? cv.in_rise : cv.in_fall) * (hi - lo));
  };
  auto edge = [](const Window &w) { return std::string(w.in_rises ? "rise" : "fall"); };
  return {{"k", std::to_string(k)},           {"load", spiceNumber(p.load)},
          {"tstop", spiceNumber(tstop)},       {"td_r", spiceNumber(rise.td)},
          {"edge_r", edge(rise)},              {"in_th_r", th(rise)},
          {"end_r", spiceNumber(rise.td + 0.99 * phase)},
          {"td_f", spiceNumber(fall.td)},      {"edge_f", edge(fall)},
          {"in_th_f", th(fall)},               {"end_f", spiceNumber(fall.td + 0.99 * phase)}};
}

// The copy's side pins held at the levels of `state`.
std::vector<DeckRecord> holdSides(const ArcCheck &a, const std::map<std::string, bool> &state) {
  std::vector<DeckRecord> levels;
  for (const auto &[pin, high] : state) {
    auto [side_lo, side_hi] = a.levels(*a.cell->pin(pin));
    levels.push_back({{"name", node(pin)}, {"node", node(pin)},
                      {"volts", spiceNumber(high ? side_hi : side_lo)}});
  }
  return levels;
}

// The end of a point's run of phases `phase` long: kEndBeforeEdge of a
// phase before its next edge.
double stopTime(const ArcCheck &a, double phase) {
  return kStart + ((a.edge ? 7.0 : 3.0) - kEndBeforeEdge) * phase;
}

// A combinational point: the related pin rises at kStart, falls one phase
// later (measured) and rises again one more phase later (measured).
void addCombinationalPoint(const ArcCheck &a, const Conventions &cv, size_t k,
                           const DelayPoint &p, double phase, DeckLists &lists) {
  const Pin &in = *a.cell->pin(a.arc->related_pin);
  DeckRecord r;
  addSource("rel", in, inputSource(a, in, p.slew, true, {kStart, kStart + phase,
                                   kStart + 2.0 * phase}, 2.0 * phase), r, lists);
  Window in_rise{kStart + 2.0 * phase, true}, in_fall{kStart + phase, false};
  DeckRecord w = pointRecord(a, cv, k, p, stopTime(a, phase), a.positive ? in_rise : in_fall,
                             a.positive ? in_fall : in_rise, phase);
  r.insert(w.begin(), w.end());
  lists.points.push_back(r);
}

// An edge point: the clock opens at kStart (Q takes the low data), closes
// a phase later, the data rises at 2 phases, the clock opens at 3
// (measured) and closes at 4, the data falls at 5, the clock opens at 6
// (measured).
void addEdgePoint(const ArcCheck &a, const Conventions &cv, size_t k, const DelayPoint &p,
                  double phase, DeckLists &lists) {
  const Pin &clk = *a.cell->pin(a.arc->related_pin), &data = *a.cell->pin(a.data_pin);
  bool opens = a.opens_on_rise;
  std::vector<double> clock_edges;
  for (double at : {0.0, 1.0, 3.0, 4.0, 6.0}) clock_edges.push_back(kStart + at * phase);
  DeckRecord r;
  addSource("rel", clk, inputSource(a, clk, p.slew, opens, clock_edges, 3.0 * phase), r, lists);
  addSource("data", data, inputSource(a, data, p.slew, true, {kStart + 2.0 * phase,
                                      kStart + 5.0 * phase}, 6.0 * phase), r, lists);
  Window high{kStart + 3.0 * phase, opens}, low{kStart + 6.0 * phase, opens};
  DeckRecord w = pointRecord(a, cv, k, p, stopTime(a, phase), a.positive ? high : low,
                             a.positive ? low : high, phase);
  r.insert(w.begin(), w.end());
  lists.points.push_back(r);
}

// The copy's ports: pg pins on the shared rails, signal pins on the copy's
// own nodes.
std::string dutPorts(const ArcCheck &a, const CellNetlist &n) {
  std::vector<std::pair<std::string, std::string>> map;
  for (const PgPin &pg : a.cell->pg_pins) map.emplace_back(pg.name, toLower(pg.name));
  for (const Pin &pin : a.cell->pins) map.emplace_back(pin.name, node(pin.name));
  return instancePorts(n, map);
}

// One supply per pg_pin at the corner's voltage.
std::vector<DeckRecord> rails(const ArcCheck &a) {
  std::vector<DeckRecord> records;
  for (const PgPin &p : a.cell->pg_pins)
    records.push_back({{"name", p.name}, {"node", toLower(p.name)},
                       {"volts", spiceNumber(a.supplies->voltage(p.voltage_name))}});
  return records;
}

// The output's thresholds in volts.
void setOutputLevels(const ArcCheck &a, const Conventions &cv, DeckValues &v) {
  auto [lo, hi] = a.levels(*a.out);
  auto at = [&](double fraction) { return spiceNumber(lo + fraction * (hi - lo)); };
  v.set("out_th_r", at(cv.out_rise)).set("out_th_f", at(cv.out_fall));
  v.set("lo_r", at(cv.lo_rise)).set("hi_r", at(cv.hi_rise));
  v.set("lo_f", at(cv.lo_fall)).set("hi_f", at(cv.hi_fall));
}

// One deck of an arc: the job, its points (run k measures point k in side
// state `state`), the first one's index among the arc's points, the arc's
// place among the run's, its place among the arc's decks, its settle
// time's scale, and each point's quiet steps (StepCap.hh).
struct ArcDeck {
  ArcCheck arc;
  std::vector<DelayPoint> points;
  size_t first = 0, state = 0, arc_index = 0;
  size_t index = 0, decks = 1;
  double window_scale = 1.0;
  SpiceJob job;
  std::vector<double> quiet_steps;
};

// The deck's name: cell and arc, its side state's place when the arc has
// several, the deck's place among the state's when it has several, and its
// settle time's scale when not 1 ("__w2").
std::string jobName(const ArcDeck &d) {
  std::string name = d.arc.cell->name + "__" + d.arc.id();
  if (d.arc.states.size() > 1) name += "__s" + std::to_string(d.state);
  if (d.decks > 1) name += "__p" + std::to_string(d.index);
  if (d.window_scale != 1.0) name += "__w" + formatNumber(d.window_scale, "%g");
  for (char &c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = c == '.' ? 'p' : '_';
  return name;
}

// The runs of an arc's deck, one per point, each of phases the deck's
// slowest edge long plus the settle time times `scale`.
DeckLists pointRuns(const ArcCheck &a, const Conventions &cv,
                    const std::vector<DelayPoint> &points, double scale) {
  DeckLists lists;
  double slowest = 0.0;
  for (const DelayPoint &p : points) slowest = std::max(slowest, slowestEdge(a, p.slew));
  double phase = slowest + kSettle * scale;
  for (size_t k = 0; k < points.size(); ++k) {
    if (a.edge) addEdgePoint(a, cv, k, points[k], phase, lists);
    else addCombinationalPoint(a, cv, k, points[k], phase, lists);
  }
  if (!a.edge) lists.kinds["data_pulse"] = lists.kinds["data_wave"] = {};
  return lists;
}

// Where a deck is built: the template, the tools, the corner, the run
// folder and the SPICE file of the cells' subcircuits.
struct DeckSetting {
  const DeckTemplate &tpl;
  const ToolPaths &tools;
  const Corner &corner;
  std::string dir;
  std::string netlist;
};

// The deck measuring `d.arc` in its side state at `d.points` with its
// settle time's scale, named by jobName.
void buildDeck(ArcDeck &d, const DeckSetting &s) {
  const ArcCheck &a = d.arc;
  Conventions cv = Conventions::read(*a.lib);
  CellNetlist n = readCellNetlist(s.netlist, a.cell->name);
  std::string netlist = s.dir + "/cells/" + a.cell->name + ".sp";
  writeFileAtomic(netlist, n.text + "\n");
  DeckLists lists = pointRuns(a, cv, d.points, d.window_scale);
  DeckValues v;
  v.set("models", s.tools.modelInclude(s.corner.section)).set("netlist", netlist);
  v.set("temp", s.corner.temperature).set("cell", a.cell->name);
  v.setList("rails", rails(a)).setList("levels", holdSides(a, a.states[d.state]));
  v.setList("pulses", lists.pulses).setList("waves", lists.waves);
  for (const auto &[kind, records] : lists.kinds) v.setList(kind, records);
  v.set("ports", dutPorts(a, n)).set("out", node(a.out->name));
  v.set("in", node(a.arc->related_pin)).set("load", lists.points[0].at("load"));
  v.setList("points", lists.points);
  setOutputLevels(a, cv, v);
  v.set("tstep", kTstep).set("tmax", kTmax);
  // The step cap of this deck kind (its budget in spice/StepCap.cc): the
  // longest point's transient.
  StepCap cap(s.tpl.name());
  d.quiet_steps.clear();
  for (const DeckRecord &p : lists.points) {
    double tstop = std::stod(p.at("tstop"));
    cap.addTran(kTstep, tstop, kTmax);
    d.quiet_steps.push_back(quietSteps(kTstep, tstop, kTmax));
  }
  cap.set(v);
  d.job = {jobName(d), s.tpl.fill(v)};
}

// The decks of one arc (the run's `arc_index`-th) at its points: per side
// state, at most `per_deck` points each, with the settle time scaled by
// `window_scale`.
std::vector<ArcDeck> arcDecks(const ArcCheck &a, size_t arc_index,
                              const std::vector<DelayPoint> &points, size_t per_deck,
                              double window_scale, const DeckSetting &s) {
  if (points.empty())
    throw Error(a.where() + ": no point to measure the arc at; give the check its points");
  size_t decks = (points.size() + per_deck - 1) / per_deck;
  std::vector<ArcDeck> out;
  for (size_t state = 0; state < a.states.size(); ++state)
    for (size_t k = 0; k < decks; ++k) {
      size_t first = k * per_deck, last = std::min(points.size(), first + per_deck);
      ArcDeck d;
      d.arc = a;
      d.points.assign(points.begin() + long(first), points.begin() + long(last));
      d.first = first;
      d.state = state;
      d.arc_index = arc_index;
      d.index = k;
      d.decks = decks;
      d.window_scale = window_scale;
      buildDeck(d, s);
      out.push_back(std::move(d));
    }
  return out;
}

// Where run k of a deck reads its values: deck, cell, arc, point and the
// side state.
MeasureContext runContext(const ArcDeck &d, const SpiceResult &r, size_t k) {
  const ArcCheck &a = d.arc;
  std::string point = d.points[k].describe();
  if (!a.states[d.state].empty())
    point += ", side " + whenString(otherInputs(*a.cell, a.arc->related_pin), a.states[d.state]);
  return {r.deck_path, a.cell->name, a.id(), point};
}

// Why run k's output had not settled (off its rail before a measured edge
// or at the end of its window), or empty. Throws as requireMeasure does.
std::string unsettled(const ArcDeck &d, const SpiceResult &r, const MeasureLog &log, size_t k) {
  MeasureContext ctx = runContext(d, r, k);
  auto [lo, hi] = d.arc.levels(*d.arc.out);
  for (auto [name, level] : {std::pair{"r0", lo}, {"r1", hi}, {"f0", hi}, {"f1", lo}}) {
    double got = requireMeasure(log, int(k), name, ctx);
    if (std::fabs(got - level) > kSettledFraction * (hi - lo))
      return ctx.describe() + ": the output is at " + std::to_string(got) + " V, not " +
             std::to_string(level) + " V, at measure " + name + " (before or at the end of a " +
             "measured edge) with the settle time x" + formatNumber(d.window_scale, "%g");
  }
  return "";
}

// Why some run of a deck had not settled, or empty.
std::string deckUnsettled(const ArcDeck &d, const SpiceResult &r) {
  MeasureLog log = parseMeasureLog(r.output);
  for (size_t k = 0; k < d.points.size(); ++k) {
    std::string why = unsettled(d, r, log, k);
    if (!why.empty()) return why;
  }
  return "";
}

// The four values of run k in kDelayTables order, as the library states
// them (transitions divided by the derate). Throws naming deck, cell, arc
// and point when a measure failed or the output had not settled.
std::vector<double> readRun(const ArcDeck &d, const SpiceResult &r, const MeasureLog &log,
                            size_t k) {
  const ArcCheck &a = d.arc;
  MeasureContext ctx = runContext(d, r, k);
  std::string why = unsettled(d, r, log, k);
  if (!why.empty())
    throw Error(why + "; raise DelayRun::stretch_rounds or window_scale, or check the side "
                "states");
  double derate = Conventions::read(*a.lib).derate;
  std::vector<double> values;
  for (size_t t = 0; t < kMeasures.size(); ++t)
    values.push_back(requireMeasure(log, int(k), kMeasures[t], ctx) / (t < 2 ? 1.0 : derate));
  return values;
}

// One value of a deck: the measured one, and at a grid point the library's
// of the same and of the other edge.
DelayValue delayValue(const ArcDeck &d, size_t g, size_t t, double measured) {
  const ArcCheck &a = d.arc;
  const DelayPoint &p = d.points[g];
  DelayValue v;
  v.cell = a.cell->name;
  v.arc = a.id();
  v.table = kDelayTables[t];
  v.point = p;
  v.point_index = d.first + g;
  v.where = a.where() + " " + p.describe() + " " + v.table;
  v.measured = measured;
  if (p.grid) {
    v.lib = tableAt(*a.lib, *a.arc, a.where(), kDelayTables[t], p);
    v.other_edge = tableAt(*a.lib, *a.arc, a.where(), kDelayTables[t ^ 1], p);
  }
  v.tolerance = delayTolerance(v.lib ? *v.lib : measured);
  return v;
}

// An arc's point as the decks measured it: the worst (largest) of each
// table over the arc's side states, and a deck that measured it.
struct WorstOverStates {
  const ArcDeck *deck = nullptr;
  size_t g = 0;
  std::vector<double> worst = std::vector<double>(kDelayTables.size(), -1.0);
};

// The values of every deck, arc by arc and point by point, each the worst
// over the arc's side states.
void readDecks(const std::vector<ArcDeck> &decks, const std::vector<SpiceResult> &results,
               std::vector<DelayValue> &out) {
  std::map<std::pair<size_t, size_t>, WorstOverStates> points;
  for (size_t i = 0; i < decks.size(); ++i) {
    MeasureLog log = parseMeasureLog(results[i].output);
    for (size_t g = 0; g < decks[i].points.size(); ++g) {
      WorstOverStates &w = points[{decks[i].arc_index, decks[i].first + g}];
      w.deck = &decks[i];
      w.g = g;
      std::vector<double> v = readRun(decks[i], results[i], log, g);
      for (size_t t = 0; t < v.size(); ++t) w.worst[t] = std::max(w.worst[t], v[t]);
    }
  }
  for (const auto &[key, w] : points)
    for (size_t t = 0; t < w.worst.size(); ++t)
      out.push_back(delayValue(*w.deck, w.g, t, w.worst[t]));
}

// The largest of a run's transients' accepted time points ("No. of Data
// Rows", one per transient in order) over their quiet steps, or 0.
double densestRun(const std::string &output, const std::vector<double> &quiet_steps) {
  const std::string key = "No. of Data Rows :";
  double densest = 0.0;
  size_t at = 0;
  for (size_t k = 0; k < quiet_steps.size(); ++k) {
    at = output.find(key, at);
    if (at == std::string::npos) break;
    at += key.size();
    densest = std::max(densest, std::atol(output.c_str() + at) / quiet_steps[k]);
  }
  return densest;
}

// The corner a run measures `lib`'s `cells` at, resolved as the
// characterization resolves it, with `supplies` set over its voltage_map.
DelayCorner delayCorner(const Library &lib, const std::string &name,
                        const std::vector<const Cell *> &cells,
                        const std::vector<std::pair<std::string, double>> &supplies) {
  std::string corner = name.empty() ? lib.default_operating_conditions : name;
  if (corner.empty())
    throw Error("library '" + lib.name + "' states no default_operating_conditions; name the "
                "corner the delay check measures at");
  std::set<std::string> names;
  for (const Cell *c : cells) names.insert(c->name);
  CornerConventions cc = cornerConventions(corner, names);
  for (const auto &[supply, volts] : supplies) cc.library.setVoltage(supply, volts);
  return {cc.corner, std::move(cc.library)};
}

// The cells of `lib` that `names` lists (every cell when empty).
std::vector<const Cell *> chosenCells(const Library &lib, const std::vector<std::string> &names) {
  std::vector<const Cell *> cells;
  for (const Cell &c : lib.cells)
    if (names.empty() || std::find(names.begin(), names.end(), c.name) != names.end())
      cells.push_back(&c);
  for (const std::string &n : names)
    if (!lib.cell(n))
      throw Error("library '" + lib.name + "' has no cell " + n + "; the delay check cannot "
                  "measure it, name a cell of the library");
  return cells;
}

// Throws when a grid point would compare the library's values with a run
// at another corner than the library's.
void requireSameCorner(const Library &lib, const Corner &corner, const ArcDeck &d) {
  if (corner.name == lib.default_operating_conditions) return;
  for (const DelayPoint &p : d.points)
    if (p.grid)
      throw Error(d.arc.where() + " " + p.describe() + ": the delay check measures at corner " +
                  corner.name + " but library '" + lib.name + "' is of corner '" +
                  lib.default_operating_conditions + "'; compare the library of that corner, "
                  "or measure off-grid points only");
}

// One run of a deck as the measurement lists it.
DelayDeck deckRun(const ArcDeck &d, const SpiceResult &r) {
  return {r.name, densestRun(r.output, d.quiet_steps), r.seconds, r.reused, d.window_scale};
}

// Runs the decks and reads their values. A deck in which an output has not
// settled runs again with its settle time doubled, at most
// run.stretch_rounds times; readDecks throws if it still has not.
DelayMeasurement runDecks(std::vector<ArcDeck> decks, const DelayRun &run,
                          const DeckSetting &setting) {
  NgspiceRunner runner(run.run_dir, ToolPaths::locate().spiceinit(), run.workers);
  runner.setResume(run.resume);
  DelayMeasurement m;
  std::vector<SpiceResult> results(decks.size());
  std::vector<size_t> pending(decks.size());
  for (size_t i = 0; i < decks.size(); ++i) pending[i] = i;
  for (int round = 0; !pending.empty(); ++round) {
    std::vector<SpiceJob> jobs;
    for (size_t i : pending) jobs.push_back(decks[i].job);
    std::string label = "independent delay";
    if (round > 0) label += ", settle time doubled " + std::to_string(round) + "x";
    std::vector<SpiceResult> res = runner.run(jobs, label);
    std::vector<size_t> again;
    for (size_t j = 0; j < pending.size(); ++j) {
      ArcDeck &d = decks[pending[j]];
      m.decks.push_back(deckRun(d, res[j]));
      m.seconds += res[j].seconds;
      results[pending[j]] = res[j];
      if (round >= run.stretch_rounds || deckUnsettled(d, res[j]).empty()) continue;
      d.window_scale *= 2.0;
      buildDeck(d, setting);
      again.push_back(pending[j]);
    }
    pending = std::move(again);
  }
  readDecks(decks, results, m.values);
  return m;
}

// Throws when a run's counts or scale cannot measure anything.
void requireRunLimits(const DelayRun &run) {
  if (run.points_per_deck == 0)
    throw Error("the delay check's points_per_deck is 0; give each deck at least one point");
  if (!(run.window_scale > 0.0) || run.stretch_rounds < 0)
    throw Error("the delay check's window_scale is " + formatNumber(run.window_scale, "%g") +
                " and stretch_rounds " + std::to_string(run.stretch_rounds) + "; give a "
                "positive scale and a count of 0 or more");
}

// Throws, naming the arc and its states, when several side states
// sensitize it.
void requireOneState(const ArcCheck &a) {
  if (a.states.size() <= 1) return;
  std::string states;
  for (const auto &st : a.states)
    states += (states.empty() ? "" : "; ") +
              whenString(otherInputs(*a.cell, a.arc->related_pin), st);
  throw Error(a.where() + ": " + std::to_string(a.states.size()) + " side states sensitize the "
              "arc (" + states + ") and its value would be the worst over them, while a timer's "
              "arc stands for one; give the library one arc per state (a `when` each) or "
              "compare without one_state");
}

}  // namespace

DelayMeasurement measureDelays(const Library &lib, const DelayRun &run) {
  requireRunLimits(run);
  std::vector<const Cell *> cells = chosenCells(lib, run.cells);
  DelayCorner corner = delayCorner(lib, run.corner, cells, run.supplies);
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  std::string netlist = run.netlist.empty() ? KitPaths{pdkRoot()}.spice() : run.netlist;
  DeckSetting setting{tpl, tools, corner.corner, absolutePath(run.run_dir), netlist};
  DelayPoints points = run.points ? run.points : delayGridPoints();
  std::vector<ArcDeck> decks;
  size_t arcs = 0;
  for (const Cell *c : cells)
    for (const ArcCheck &a : delayArcs(lib, corner.supplies, *c)) {
      if (run.one_state) requireOneState(a);
      for (ArcDeck &d : arcDecks(a, arcs++, points(lib, *c, *a.out, *a.arc),
                                 run.points_per_deck, run.window_scale, setting)) {
        requireSameCorner(lib, corner.corner, d);
        decks.push_back(std::move(d));
      }
    }
  return runDecks(std::move(decks), run, setting);
}

EntryVerdict delayVerdict(const std::vector<DelayValue> &values) {
  EntryVerdict v;
  v.tolerance = 1.0;
  bool any = false;
  for (const DelayValue &d : values) {
    if (!d.lib) continue;
    double share = std::fabs(d.measured - *d.lib) / d.tolerance;
    if (!any || share > v.figure) {
      v.figure = share;
      v.where = d.where;
    }
    any = true;
    v.pass = v.pass && share <= 1.0;
  }
  if (!any)
    throw Error("no value of the delay check has a library value (every point is off the "
                "grid); measure at grid points to compare with the library");
  return v;
}

namespace {

constexpr const char *kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

// The delay check as an entry fault's check: the library at its corner, at
// the check's own grid points, resuming in the run folder.
EntryCheck delayEntryCheck(const std::string &corner) {
  return [corner](const Library &lib, const std::string &dir) {
    DelayRun run;
    run.run_dir = dir;
    run.resume = true;
    run.corner = corner;
    return delayVerdict(measureDelays(lib, run).values);
  };
}

// The arc of `cell`'s pin `pin` whose id (TimingArc::id) is `id`.
TimingArc &arcById(Library &lib, const std::string &cell, const std::string &pin,
                   const std::string &id) {
  Cell *c = lib.cell(cell);
  Pin *p = c ? c->pin(pin) : nullptr;
  if (p)
    for (TimingArc &t : p->timing)
      if (t.id(pin) == id) return t;
  throw Error("the library has no arc " + cell + " " + id + "; cannot plant the fault");
}

// Where rise_transition and fall_transition differ most.
struct Asymmetry {
  std::string cell, pin, arc;
  double figure = -1.0;  // |rise - fall| over the tolerance of the smaller
};

// The delay arc of `lib` whose two transitions differ most at the check's
// grid points, counted in the check's tolerance.
Asymmetry mostAsymmetricTransitions(const Library &lib, const std::string &lib_path) {
  Asymmetry best;
  DelayPoints points = delayGridPoints();
  for (const Cell &c : lib.cells)
    for (const Pin *out : c.outputs())
      for (const TimingArc &t : out->timing) {
        if (!t.table("cell_rise")) continue;
        std::string where = c.name + " " + t.id(out->name);
        for (const DelayPoint &p : points(lib, c, *out, t)) {
          double rise = tableAt(lib, t, where, "rise_transition", p);
          double fall = tableAt(lib, t, where, "fall_transition", p);
          double figure = std::fabs(rise - fall) / delayTolerance(std::min(rise, fall));
          if (figure > best.figure) best = {c.name, out->name, t.id(out->name), figure};
        }
      }
  if (best.figure < 0.0)
    throw Error(lib_path + " has no delay arc to swap transitions on; characterize its cells "
                "first");
  return best;
}

// clkinvkapwr_1's A->Y cell_rise doubled.
FaultOutcome cellRiseFault(const FaultOptions &opt) {
  EntryPlant plant = [](Library &lib) {
    scaleTable(findTable(findArc(lib, kInv, "Y", "A", "combinational"), "cell_rise"), 2.0);
  };
  return entryFault("cell rise x2", opt.lib_path, {kInv}, plant, delayEntryCheck(opt.corner),
                    opt.work_dir + "/cell_rise_x2");
}

// rise_transition and fall_transition exchanged on the arc where they
// differ most (isobufsrc_4's A->X in the kept tt library: 0.191 against
// 0.066 ns at (5,4)).
FaultOutcome transitionsFault(const FaultOptions &opt) {
  Asymmetry a = mostAsymmetricTransitions(readLiberty(opt.lib_path), opt.lib_path);
  EntryPlant plant = [a](Library &lib) {
    swapTables(arcById(lib, a.cell, a.pin, a.arc), "rise_transition", "fall_transition");
  };
  return entryFault("transitions swapped", opt.lib_path, {a.cell}, plant,
                    delayEntryCheck(opt.corner), opt.work_dir + "/transitions_swapped");
}

}  // namespace

// No minimum written for a maximum: a value of this check is a maximum over
// side states only on an arc that more than one side state sensitizes, and
// no delay arc of the 8 lpflow cells has one (the isolation cells' two
// inputs leave one sensitizing state for each arc, the latch's D->Q holds
// its enable open, its SLEEP_B->Q and the one-input cells have no side
// input), so the minimum over the states is the same value.
std::vector<PlantedFault> delayFaults() {
  return {
      {"cell rise x2", cellRiseFault},
      {"transitions swapped", transitionsFault},
  };
}

}  // namespace aproscal
