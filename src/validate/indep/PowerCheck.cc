// The independent check of the written internal energies (internal_power
// rise_power and fall_power): every output arc's groups at two grid points
// and every input pin's groups at two slews, measured by
// decks/indep_power.sp, a deck of its own with its own stimulus and
// measures; and the faults planted on them. Nothing of the characterizer's
// benches is used, only the Liberty reader, the kit's netlists and paths,
// the models and the runner.
//
// What a written energy is (the project's definition, char/Assemble.cc):
// per power pg_pin (primary, backup or internal power) with its
// related_bias_pin, the energy their sources deliver over a window around
// one edge, each source's voltage times its charge. An output arc's group
// on the output's related power pin has half the load's C x V^2 taken off
// both edges (the kit's split: the load's energy is the tool's switching
// power). Liberty's convention: an output pin's group (with related_pin)
// is rise_power when the output rises, whatever the input does (on a
// negative-unate arc the input falls); an input pin's group (no
// related_pin) when the pin rises, the other inputs in the group's `when`
// state and the output quiet.
//
// The method: each point is a copy of the cell with supplies of its own,
// in one transient per cell; each measured edge follows a toggle of the
// same pin, and its window runs from just before it to just before the
// copy's next edge. The charge each source delivers is read from a meter
// the simulator integrates itself, so it is consistent with the devices'
// charges at any time step. A value's tolerance grows by the energy its
// window has not settled (windowEnergy).
#include "validate/indep/PowerCheck.hh"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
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
#include "liberty/Library.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"
#include "validate/indep/Common.hh"

namespace aproscal {

namespace {

constexpr const char *kDeck = "indep_power.sp";
// The points checked: (input slew index, load index) of an output arc's
// tables, slew indices of an input pin's.
constexpr std::array<std::pair<size_t, size_t>, 2> kGrid = {{{1, 1}, {5, 4}}};
constexpr std::array<size_t, 2> kSlews = {1, 5};
// Every edge starts at a phase boundary of its copy; a phase is the slowest
// ramp of the deck plus kSettle. Copy k starts at kStart + k x kStagger, so
// no two copies' breakpoints meet.
constexpr double kStart = 0.2e-9, kSettle = 2.5e-9, kStagger = 0.1e-9;
// A window starts kLead before its edge and ends kLead before the copy's
// next phase boundary; the current over its last kTail shows how far it
// is from settled.
constexpr double kLead = 50e-12, kTail = 300e-12;
// A storage cell's capturing (or closing) edge while one of its inputs is
// checked.
constexpr double kCaptureRamp = 100e-12;
// Simulator settings of this check (not the characterization's).
constexpr double kTstep = 10e-12, kTmax = 200e-12;
constexpr double kReltol = 1e-5, kChgtol = 1e-16;
// A charge meter (decks/indep_power.sp): 1 V per fC, and a leak whose time
// constant (1 ms) is far beyond the run (it takes less than 2e-18 J from
// any window: the meters stay below 210 V).
constexpr double kMeterFarads = 1e-15, kMeterOhms = 1e12;
// The output sits within this fraction of its swing of its level at each
// window's ends.
constexpr double kSettledFraction = 0.01;
// A window whose unsettled energy (windowEnergy) is more than this share
// of its value is an error: its edge has not ended.
constexpr double kUnsettledShare = 0.25;

using Levels = std::map<std::string, bool>;

// The energy rails of a cell: each power pg_pin with its bias pin.
struct Rail {
  std::string name;
  std::vector<std::string> pg_pins;
};

bool isPowerPin(const PgPin &p) {
  return p.pg_type == "primary_power" || p.pg_type == "backup_power" ||
         p.pg_type == "internal_power";
}

std::vector<Rail> energyRails(const Cell &cell) {
  std::vector<Rail> rails;
  for (const PgPin &p : cell.pg_pins) {
    if (!isPowerPin(p)) continue;
    Rail r{p.name, {p.name}};
    if (!p.related_bias_pin.empty()) {
      if (!cell.pgPin(p.related_bias_pin))
        throw Error("cell " + cell.name + " pg_pin " + p.name + ": related_bias_pin '" +
                    p.related_bias_pin + "' is no pg_pin of the cell; fix the library");
      r.pg_pins.push_back(p.related_bias_pin);
    }
    rails.push_back(r);
  }
  return rails;
}

double pgVolts(const Library &lib, const Cell &cell, const std::string &pg) {
  const PgPin *p = cell.pgPin(pg);
  if (!p)
    throw Error("cell " + cell.name + ": '" + pg + "' is no pg_pin of the cell; fix the "
                "library's related power or ground pin");
  return lib.voltage(p->voltage_name);
}

// A signal pin's high level: its related power pin's voltage (its low is
// its related ground pin's, 0 V in every checked cell).
double pinVolts(const Library &lib, const Cell &cell, const Pin &pin) {
  if (pgVolts(lib, cell, pin.related_ground_pin) != 0.0)
    throw Error("cell " + cell.name + " pin " + pin.name + ": related ground pin " +
                pin.related_ground_pin + " is not at 0 V; this check drives 0 V lows only");
  return pgVolts(lib, cell, pin.related_power_pin);
}

std::vector<std::string> otherInputs(const Cell &cell, const std::string &pin) {
  std::vector<std::string> names;
  for (const Pin *p : cell.inputs())
    if (p->name != pin) names.push_back(p->name);
  return names;
}

// Every assignment of `pins` for which `when` (empty: always) holds.
std::vector<Levels> statesWhere(const std::vector<std::string> &pins, const std::string &when,
                                const std::string &where) {
  std::vector<Levels> states;
  for (unsigned mask = 0; mask < (1u << pins.size()); ++mask) {
    Levels v;
    for (size_t k = 0; k < pins.size(); ++k) v[pins[k]] = (mask >> k) & 1u;
    if (when.empty() || FuncExpr::parse(when, where + " when").eval(v)) states.push_back(v);
  }
  return states;
}

// A storage cell's clock (latch enable) and data, seen from its inputs.
struct Clocked {
  bool flop = false;
  std::string clock, data, state, state_n;
  bool active_high = true;
};

// Fills `s` for a flop or a latch; false for a combinational cell.
bool clockedOf(const Cell &cell, Clocked *s) {
  std::string clocked;
  if (cell.ff) {
    *s = {true, "", cell.ff->next_state, cell.ff->state, cell.ff->state_n, true};
    clocked = cell.ff->clocked_on;
  } else if (cell.latch) {
    *s = {false, "", cell.latch->data_in, cell.latch->state, cell.latch->state_n, true};
    clocked = cell.latch->enable;
  } else {
    return false;
  }
  FuncExpr c = FuncExpr::parse(clocked, "cell " + cell.name + " clock");
  if (c.variables().size() != 1)
    throw Error("cell " + cell.name + ": clock '" + clocked + "' is not one pin; this check "
                "drives single-pin clocks only");
  s->clock = c.variables().front();
  s->active_high = c.eval({{s->clock, true}});
  return true;
}

// What one library owner of internal_power groups is: an output arc or an
// input pin, its groups (one per energy rail) and how its deck drives it.
struct Subject {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  const Pin *pin = nullptr;  // the arc's output, or the input pin
  std::string related_pin;   // the arc's related pin; empty for an input pin
  std::string when;
  std::vector<std::pair<Rail, const InternalPower *>> groups;
  enum Kind { kComb, kEdge, kInput } kind = kInput;
  Levels side;           // the other inputs' levels (kComb, kInput; kEdge: besides
                         // the data pin)
  bool positive = true;  // kComb, kEdge: the output follows the related pin (data)
  bool out_high = false; // kInput: the quiet output's level
  std::string companion;    // kInput on a storage cell's data pin: its clock
  bool companion_from = false, companion_to = false;  // the clock's levels
  bool starts_high = false;  // kInput: the pin is high from time 0 (planInput)
  std::string data_pin;  // kEdge

  std::string id() const {
    std::string s = related_pin.empty() ? "pin " + pin->name : related_pin + "->" + pin->name;
    return when.empty() ? s : s + " [" + when + "]";
  }
  std::string where() const { return cell->name + " " + id(); }
};

// The groups of one owner, matched to the cell's energy rails: one group
// per rail, none for any other pg_pin.
void matchGroups(Subject &s, const std::vector<const InternalPower *> &groups) {
  std::vector<Rail> rails = energyRails(*s.cell);
  for (const Rail &r : rails) {
    auto it = std::find_if(groups.begin(), groups.end(), [&](const InternalPower *g) {
      return g->related_pg_pin == r.name;
    });
    if (it == groups.end())
      throw Error(s.where() + ": no internal_power group with related_pg_pin " + r.name +
                  " (a power pg_pin of the cell); the library must write one per power rail");
    s.groups.emplace_back(r, *it);
  }
  if (groups.size() != rails.size())
    throw Error(s.where() + ": " + std::to_string(groups.size()) + " internal_power groups for " +
                std::to_string(rails.size()) + " power rails; a group names no power pg_pin "
                "or a rail twice; fix the library");
}

// The function an output follows from its inputs, and the condition under
// which it does: a latch's state follows its data with the enable open.
std::pair<std::string, std::string> followedFunction(const Cell &cell, const Pin &out) {
  if (cell.latch && out.function == cell.latch->state)
    return {cell.latch->data_in, cell.latch->enable};
  if (cell.latch && out.function == cell.latch->state_n)
    return {"!(" + cell.latch->data_in + ")", cell.latch->enable};
  return {out.function, ""};
}

// A combinational arc: the one side state that meets the arc's `when`
// and makes the output follow the related pin.
void planComb(Subject &s) {
  s.kind = Subject::kComb;
  auto [fn, cond] = followedFunction(*s.cell, *s.pin);
  FuncExpr f = FuncExpr::parse(fn, s.where() + " function");
  std::vector<Levels> found;
  for (Levels v : statesWhere(otherInputs(*s.cell, s.related_pin), s.when, s.where())) {
    if (!cond.empty() && !FuncExpr::parse(cond, s.where() + " enable").eval(v)) continue;
    v[s.related_pin] = false;
    bool low = f.eval(v);
    v[s.related_pin] = true;
    if (f.eval(v) == low) continue;
    s.positive = !low;
    v.erase(s.related_pin);
    found.push_back(v);
  }
  if (found.size() != 1)
    throw Error(s.where() + ": " + std::to_string(found.size()) + " side states sensitize the "
                "arc (function '" + fn + "'); this check drives an arc in one state: give the "
                "groups a `when`, or extend planComb");
  s.side = found.front();
}

// The data (next_state, data_in) under `v`, the same whatever the cell
// stores; empty when the stored value decides it.
std::optional<bool> storedWhatever(const Clocked &st, const FuncExpr &data, Levels v) {
  std::optional<bool> out;
  for (bool stored : {false, true}) {
    v[st.state] = stored;
    if (!st.state_n.empty()) v[st.state_n] = !stored;
    bool got = data.eval(v);
    if (out && *out != got) return std::nullopt;
    out = got;
  }
  return out;
}

// A clock arc of a flop whose next_state reads more than its data pin (an
// enable flop's "(D&DE) | (IQ&!DE)"): the one input next_state follows
// whatever the flop stores, in the one side state of the other inputs that
// makes it so and meets the group's `when` (the enable capturing).
void planFlopEdge(Subject &s, const Clocked &st) {
  FuncExpr next = FuncExpr::parse(st.data, s.where() + " next_state");
  std::vector<std::pair<std::string, Levels>> found;
  for (const std::string &pin : otherInputs(*s.cell, s.related_pin)) {
    std::vector<std::string> sides = otherInputs(*s.cell, s.related_pin);
    sides.erase(std::find(sides.begin(), sides.end(), pin));
    for (Levels v : statesWhere(sides, s.when, s.where())) {
      v[pin] = false;
      std::optional<bool> low = storedWhatever(st, next, v);
      v[pin] = true;
      std::optional<bool> high = storedWhatever(st, next, v);
      if (!low || !high || *low == *high) continue;
      s.positive = *high != (s.pin->function == st.state_n);
      v.erase(pin);
      found.emplace_back(pin, v);
    }
  }
  if (found.size() != 1)
    throw Error(s.where() + ": " + std::to_string(found.size()) + " inputs and side states set "
                "next_state '" + st.data + "' whatever the flop stores; this check drives a "
                "clock arc in one: give the groups a `when`, or extend planFlopEdge");
  s.data_pin = found.front().first;
  s.side = found.front().second;
}

// A clock (enable) arc: Q follows the one data pin on the opening edge, or
// a flop's data pin as planFlopEdge finds it.
void planEdge(Subject &s) {
  s.kind = Subject::kEdge;
  Clocked st;
  if (!clockedOf(*s.cell, &st) || st.clock != s.related_pin)
    throw Error(s.where() + ": an edge arc whose related pin is not the cell's clock; extend "
                "planEdge");
  std::vector<std::string> vars = FuncExpr::parse(st.data, s.where() + " data").variables();
  if (st.flop && (vars.size() != 1 || otherInputs(*s.cell, s.related_pin) != vars)) {
    planFlopEdge(s, st);
    return;
  }
  if (vars.size() != 1 || otherInputs(*s.cell, s.related_pin) != vars)
    throw Error(s.where() + ": a clock arc is driven on a cell with one clock and one data pin "
                "only (data '" + st.data + "'); extend planEdge");
  s.data_pin = vars[0];
  bool stored_high = FuncExpr::parse(st.data, s.where()).eval({{s.data_pin, true}});
  s.positive = stored_high != (s.pin->function == st.state_n);
}

// The output's level while an input pin toggles in state `side`, or throws
// when it would move.
bool quietOutput(const Subject &s, const Pin &out) {
  Levels v = s.side;
  v[s.pin->name] = false;
  FuncExpr f = FuncExpr::parse(out.function, s.where() + " output " + out.name);
  bool low = f.eval(v);
  v[s.pin->name] = true;
  if (f.eval(v) != low)
    throw Error(s.where() + ": output " + out.name + " follows the pin in the group's state; "
                "an input pin's energy needs a state with the output quiet; fix the `when`");
  return low;
}

// An input pin: its group's `when` is one state of the other inputs. A
// storage cell's data pin is stored high first (the clock captures, or the
// enable closes, on it); its clock toggles with the stored data's level.
void planInput(Subject &s) {
  s.kind = Subject::kInput;
  std::vector<Levels> states = statesWhere(otherInputs(*s.cell, s.pin->name), s.when,
                                           s.where());
  if (states.size() != 1)
    throw Error(s.where() + ": `when` holds in " + std::to_string(states.size()) + " states of "
                "the other inputs; this check drives one; extend planInput");
  s.side = states.front();
  const Pin &out = *s.cell->outputs().at(0);
  Clocked st;
  if (!clockedOf(*s.cell, &st)) {
    s.out_high = quietOutput(s, out);
    return;
  }
  Levels at_capture = s.side;
  at_capture[s.pin->name] = true;  // a data pin is high when stored
  std::optional<bool> stored =
      storedWhatever(st, FuncExpr::parse(st.data, s.where() + " data"), at_capture);
  if (!stored)
    throw Error(s.where() + ": in the `when` state with the pin high, '" + st.data + "' keeps "
                "what the cell held before, which the check does not know; extend planInput");
  if (s.pin->name != st.clock) {
    bool active = s.side.at(st.clock) == st.active_high;
    if (active != st.flop)
      throw Error(s.where() + ": the `when` holds the " + std::string(st.flop ? "flop's clock "
                  "inactive" : "latch open") + "; this check drives a data pin with the flop "
                  "clocked or the latch closed; extend planInput");
    s.companion = st.clock;
    s.companion_to = s.side.at(st.clock);
    s.companion_from = !s.companion_to;
    // A flop's pin whose low level makes next_state keep the stored value
    // (an enable flop's enable) starts high: with it low, the master, open
    // before the capture, would take the stored value back from Q, and the
    // operating point at time 0 settled between the two values (edfxtp_1
    // DE: Q at 0.61 V, 18 uA through the cell, which the charge meters'
    // leak then carried into every window of the copy: 1.3e-13 J).
    Levels low = s.side;
    low[s.pin->name] = false;
    FuncExpr data = FuncExpr::parse(st.data, s.where() + " data");
    s.starts_high = st.flop && !storedWhatever(st, data, low);
  }
  s.out_high = *stored != (out.function == st.state_n);
}

std::vector<const InternalPower *> groupsOf(const Pin &pin, const std::string &related,
                                            const std::string &when) {
  std::vector<const InternalPower *> out;
  for (const InternalPower &g : pin.internal_power)
    if (g.related_pin == related && g.when == when) out.push_back(&g);
  return out;
}

// The delay arc of an output's internal_power groups (same related pin and
// `when`).
const TimingArc &arcOf(const Subject &s) {
  for (const TimingArc &t : s.pin->timing)
    if (t.related_pin == s.related_pin && t.when == s.when && t.table("cell_rise")) return t;
  throw Error(s.where() + ": internal_power groups with no delay arc of the same related pin "
              "and `when`; fix the library");
}

bool isEdge(const std::string &timing_type) {
  return timing_type == "rising_edge" || timing_type == "falling_edge";
}

// Every owner of internal_power groups in a cell.
std::vector<Subject> subjectsOf(const Library &lib, const Cell &cell) {
  std::vector<Subject> out;
  std::set<std::pair<std::string, std::string>> seen;
  for (const Pin &p : cell.pins)
    for (const InternalPower &g : p.internal_power) {
      if (!seen.insert({p.name + "/" + g.related_pin, g.when}).second) continue;
      Subject s;
      s.lib = &lib;
      s.cell = &cell;
      s.pin = &p;
      s.related_pin = g.related_pin;
      s.when = g.when;
      matchGroups(s, groupsOf(p, g.related_pin, g.when));
      if (p.isInput() && g.related_pin.empty()) planInput(s);
      else if (p.isOutput() && arcOf(s).timing_type == "combinational") planComb(s);
      else if (p.isOutput() && isEdge(arcOf(s).timing_type)) planEdge(s);
      else
        throw Error(s.where() + ": internal_power on a " + p.direction + " pin this check "
                    "does not drive; extend subjectsOf");
      out.push_back(s);
    }
  return out;
}

// A point of a subject: its tables' indices, slew (s) and load (F).
struct Point {
  const Subject *subject = nullptr;
  size_t slew_i = 0, load_j = 0;
  double slew = 0.0, load = 0.0;
  size_t rise_w = 0, fall_w = 0;  // the windows of its output's (pin's) edges

  std::string describe() const {
    char text[112];
    if (subject->kind == Subject::kInput)
      std::snprintf(text, sizeof text, "slew %zu: %.6g ns (output load %.6g pF)", slew_i,
                    slew / kNs, load / kPf);
    else
      std::snprintf(text, sizeof text, "grid (%zu,%zu): slew %.6g ns, load %.6g pF", slew_i,
                    load_j, slew / kNs, load / kPf);
    return text;
  }
};

// A power table's value at a point; checks its template's variables.
double tableAt(const Point &p, const Table &t, const char *name) {
  const Subject &s = *p.subject;
  const TableTemplate *tt = s.lib->tableTemplate(t.template_name);
  bool two = s.kind != Subject::kInput;
  if (!tt || tt->variables.size() != (two ? 2u : 1u) ||
      tt->variables[0] != "input_transition_time" ||
      (two && tt->variables[1] != "total_output_net_capacitance"))
    throw Error(s.where() + " " + name + ": template '" + t.template_name + "' is not "
                "input_transition_time" + (two ? " by total_output_net_capacitance" : "") +
                "; this check reads only those");
  if (p.slew_i >= t.rows() || (two && p.load_j >= t.cols()))
    throw Error(s.where() + " " + name + ": no value at " + p.describe() + "; the check needs "
                "a 7-point (7x7) table");
  return t.at(p.slew_i, two ? p.load_j : 0);
}

// The smallest load of an output's power tables: an input pin's energy
// is taken with the output at it (the library states no load there).
double smallestLoad(const Cell &cell) {
  for (const Pin *o : cell.outputs())
    for (const InternalPower &g : o->internal_power)
      if (!g.rise_power.index_2.empty()) return g.rise_power.index_2.front();
  throw Error("cell " + cell.name + ": no output power table gives a load for its input "
              "pins' energy; the check needs one");
}

std::vector<Point> pointsOf(const Subject &s) {
  const Table &t = s.groups.front().second->rise_power;
  std::vector<Point> points;
  if (s.kind == Subject::kInput) {
    for (size_t i : kSlews) points.push_back({&s, i, 0, 0.0, smallestLoad(*s.cell)});
  } else {
    for (auto [i, j] : kGrid) points.push_back({&s, i, j, 0.0, 0.0});
  }
  for (Point &p : points) {
    tableAt(p, t, "rise_power");
    p.slew = t.index_1[p.slew_i];
    if (s.kind != Subject::kInput) p.load = t.index_2[p.load_j];
  }
  return points;
}

// An input's waveform: a level at time 0, then linear ramps.
struct Wave {
  double v0 = 0.0;
  std::vector<std::pair<double, double>> pts;  // (s, V) after time 0

  double last() const { return pts.empty() ? v0 : pts.back().second; }
  void ramp(double t, double to, double duration) {
    pts.emplace_back(t, last());
    pts.emplace_back(t + duration, to);
  }
  std::string pwl() const {
    std::string s = "0 " + spiceNumber(v0);
    for (auto [t, v] : pts) s += " " + spiceNumber(t) + " " + spiceNumber(v);
    return s;
  }
};

// A copy of the cell: its inputs, the output it loads and probes (an
// arc's, or an input pin's cell's first), its load, its end.
struct Copy {
  std::map<std::string, Wave> inputs;
  const Pin *out = nullptr;
  double load = 0.0, tstop = 0.0;
};

// A measured window: the edge it holds and the output's levels before and
// after it.
struct Window {
  size_t copy = 0;
  double edge = 0.0;
  bool out_from = false, out_to = false;
};

// One cell's deck: its subjects, their points (point k in copy k), the
// copies' stimulus and the windows.
struct CellDeck {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  std::vector<Subject> subjects;
  std::vector<Point> points;
  std::vector<Copy> copies;
  std::vector<Window> windows;
  double phase = 0.0, quiet_steps = 0.0;
  SpiceJob job;
};

double levelOf(const CellDeck &d, const std::string &pin, bool high) {
  return high ? pinVolts(*d.lib, *d.cell, *d.cell->pin(pin)) : 0.0;
}

// A pin that starts low and toggles at start, start + phase, ...: `edges`
// edges, the first rising.
Wave toggling(const CellDeck &d, const std::string &pin, const Point &p, double start,
              int edges) {
  double hi = levelOf(d, pin, true);
  Wave w;
  for (int e = 0; e < edges; ++e) {
    bool up = e % 2 == 0;
    w.ramp(start + e * d.phase, up ? hi : 0.0, rampTime(*d.lib, p.slew, up));
  }
  return w;
}

size_t addWindow(CellDeck &d, size_t copy, double edge, bool from, bool to) {
  d.windows.push_back({copy, edge, from, to});
  return d.windows.size() - 1;
}

// A combinational arc: the related pin rises at start, falls a phase later
// (window) and rises again (window); the side pins hold the state.
void addComb(CellDeck &d, Point &p, size_t k, double start) {
  const Subject &s = *p.subject;
  Copy &c = d.copies[k];
  c.inputs[s.related_pin] = toggling(d, s.related_pin, p, start, 3);
  for (const auto &[pin, high] : s.side) c.inputs[pin].v0 = levelOf(d, pin, high);
  bool pos = s.positive;
  size_t in_fall = addWindow(d, k, start + d.phase, pos, !pos);
  size_t in_rise = addWindow(d, k, start + 2.0 * d.phase, !pos, pos);
  p.rise_w = pos ? in_rise : in_fall;
  p.fall_w = pos ? in_fall : in_rise;
  c.tstop = start + 3.0 * d.phase;
}

// A clock arc: the clock opens at start (Q takes the low data), closes a
// phase later, the data rises at 2 phases, the clock opens at 3 (window)
// and closes at 4, the data falls at 5, the clock opens at 6 (window); the
// side pins hold the state.
void addEdge(CellDeck &d, Point &p, size_t k, double start) {
  const Subject &s = *p.subject;
  Clocked st;
  clockedOf(*d.cell, &st);
  Copy &c = d.copies[k];
  double open = levelOf(d, st.clock, st.active_high);
  double closed = levelOf(d, st.clock, !st.active_high);
  double opening = rampTime(*d.lib, p.slew, st.active_high);
  double closing = rampTime(*d.lib, p.slew, !st.active_high);
  Wave clk;
  clk.v0 = closed;
  for (int e : {0, 1, 3, 4, 6}) {
    bool opens = e % 3 == 0;
    clk.ramp(start + e * d.phase, opens ? open : closed, opens ? opening : closing);
  }
  c.inputs[st.clock] = clk;
  for (const auto &[pin, high] : s.side) c.inputs[pin].v0 = levelOf(d, pin, high);
  Wave data;
  data.ramp(start + 2.0 * d.phase, levelOf(d, s.data_pin, true), rampTime(*d.lib, p.slew, true));
  data.ramp(start + 5.0 * d.phase, 0.0, rampTime(*d.lib, p.slew, false));
  c.inputs[s.data_pin] = data;
  bool pos = s.positive;
  size_t high = addWindow(d, k, start + 3.0 * d.phase, !pos, pos);
  size_t low = addWindow(d, k, start + 6.0 * d.phase, pos, !pos);
  p.rise_w = pos ? high : low;
  p.fall_w = pos ? low : high;
  c.tstop = start + 7.0 * d.phase;
}

// An input pin: it rises at start (or is high from time 0: starts_high; a
// storage cell's clock then captures, or its enable closes, on it when it
// is the data pin), falls a phase later, rises at 2 phases (window) and
// falls at 3 (window).
void addInput(CellDeck &d, Point &p, size_t k, double start) {
  const Subject &s = *p.subject;
  Copy &c = d.copies[k];
  Wave &w = c.inputs[s.pin->name] = toggling(d, s.pin->name, p, start, 4);
  if (s.starts_high) {
    w.v0 = levelOf(d, s.pin->name, true);
    w.pts.erase(w.pts.begin(), w.pts.begin() + 2);
  }
  for (const auto &[pin, high] : s.side) c.inputs[pin].v0 = levelOf(d, pin, high);
  if (!s.companion.empty()) {
    double up = rampTime(*d.lib, p.slew, true);
    Wave &h = c.inputs[s.companion];
    h.v0 = levelOf(d, s.companion, s.companion_from);
    h.ramp(start + up + 0.5 * (d.phase - up), levelOf(d, s.companion, s.companion_to),
           kCaptureRamp);
  }
  p.rise_w = addWindow(d, k, start + 2.0 * d.phase, s.out_high, s.out_high);
  p.fall_w = addWindow(d, k, start + 3.0 * d.phase, s.out_high, s.out_high);
  c.tstop = start + 4.0 * d.phase;
}

// The subjects, points, copies and windows of one cell.
void planCell(CellDeck &d) {
  d.subjects = subjectsOf(*d.lib, *d.cell);
  for (const Subject &s : d.subjects)
    for (const Point &p : pointsOf(s)) d.points.push_back(p);
  double slowest = 0.0;
  for (const Point &p : d.points)
    slowest = std::max({slowest, rampTime(*d.lib, p.slew, true), rampTime(*d.lib, p.slew, false)});
  d.phase = slowest + kSettle;
  d.copies.resize(d.points.size());
  for (size_t k = 0; k < d.points.size(); ++k) {
    Point &p = d.points[k];
    double start = kStart + double(k) * kStagger;
    d.copies[k].load = p.load;
    d.copies[k].out = p.subject->kind == Subject::kInput ? d.cell->outputs().at(0)
                                                         : p.subject->pin;
    if (p.subject->kind == Subject::kComb) addComb(d, p, k, start);
    else if (p.subject->kind == Subject::kEdge) addEdge(d, p, k, start);
    else addInput(d, p, k, start);
  }
}

// One copy's node of a pin or pg_pin.
std::string node(const std::string &pin, size_t k) {
  return toLower(pin) + "_" + std::to_string(k);
}

// The pg_pins whose sources carry energy: every rail's.
std::vector<std::string> energyPins(const Cell &cell) {
  std::vector<std::string> pins;
  for (const Rail &r : energyRails(cell))
    pins.insert(pins.end(), r.pg_pins.begin(), r.pg_pins.end());
  return pins;
}

void setCopies(const CellDeck &d, const CellNetlist &n, DeckValues &v) {
  std::vector<DeckRecord> supplies, levels, ramps, duts;
  for (size_t k = 0; k < d.copies.size(); ++k) {
    std::vector<std::pair<std::string, std::string>> map;
    for (const PgPin &p : d.cell->pg_pins) {
      map.emplace_back(p.name, node(p.name, k));
      supplies.push_back({{"name", node(p.name, k)}, {"node", node(p.name, k)},
                          {"volts", spiceNumber(d.lib->voltage(p.voltage_name))}});
    }
    for (const Pin &p : d.cell->pins) map.emplace_back(p.name, node(p.name, k));
    for (const Pin *p : d.cell->inputs()) {
      auto it = d.copies[k].inputs.find(p->name);
      if (it == d.copies[k].inputs.end())
        throw Error(d.cell->name + " " + d.points[k].subject->id() + ": input " + p->name +
                    " has no level in the check's plan; extend its planner");
      DeckRecord r{{"name", node(p->name, k)}, {"node", node(p->name, k)}};
      bool moves = !it->second.pts.empty();
      r[moves ? "pwl" : "volts"] = moves ? it->second.pwl() : spiceNumber(it->second.v0);
      (moves ? ramps : levels).push_back(r);
    }
    duts.push_back({{"k", std::to_string(k)}, {"ports", instancePorts(n, map)},
                    {"out", node(d.copies[k].out->name, k)},
                    {"load", spiceNumber(d.copies[k].load)}});
  }
  v.setList("supplies", supplies).setList("levels", levels).setList("ramps", ramps);
  v.setList("duts", duts);
}

void setWindows(const CellDeck &d, DeckValues &v) {
  std::vector<DeckRecord> charges, probes;
  for (size_t w = 0; w < d.windows.size(); ++w) {
    const Window &win = d.windows[w];
    std::string from = spiceNumber(win.edge - kLead), to = spiceNumber(win.edge + d.phase - kLead);
    for (const std::string &pg : energyPins(*d.cell))
      charges.push_back({{"w", std::to_string(w)}, {"source", node(pg, win.copy)},
                         {"from", from}, {"to", to},
                         {"tail", spiceNumber(win.edge + d.phase - kLead - kTail)}});
    std::string out = node(d.copies[win.copy].out->name, win.copy);
    probes.push_back({{"w", std::to_string(w)}, {"out", out}, {"from", from}, {"to", to}});
  }
  std::vector<DeckRecord> meters;
  for (size_t k = 0; k < d.copies.size(); ++k)
    for (const std::string &pg : energyPins(*d.cell)) meters.push_back({{"source", node(pg, k)}});
  v.setList("charges", charges).setList("probes", probes).setList("meters", meters);
}

void buildDeck(CellDeck &d, const DeckTemplate &tpl, const ToolPaths &tools,
               const std::string &dir) {
  planCell(d);
  Corner corner = Corner::resolve(d.lib->default_operating_conditions, pdkRoot());
  CellNetlist n = readCellNetlist(KitPaths{pdkRoot()}.spice(), d.cell->name);
  std::string netlist = dir + "/cells/" + d.cell->name + ".sp";
  writeFileAtomic(netlist, n.text + "\n");
  double tstop = 0.0;
  for (const Copy &c : d.copies) tstop = std::max(tstop, c.tstop);
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section)).set("netlist", netlist);
  v.set("temp", corner.temperature).set("cell", d.cell->name);
  v.set("chgtol", kChgtol).set("reltol", kReltol).set("tail", kTail);
  v.set("meter_c", kMeterFarads).set("meter_r", kMeterOhms);
  setCopies(d, n, v);
  setWindows(d, v);
  v.set("tstep", kTstep).set("tstop", tstop).set("tmax", kTmax);
  d.quiet_steps = quietSteps(kTstep, tstop, kTmax);
  // The step cap of this deck kind (its budget in spice/StepCap.cc).
  StepCap(tpl.name(), double(d.copies.size())).addTran(kTstep, tstop, kTmax).set(v);
  d.job = {d.cell->name, tpl.fill(v)};
}

// Tolerance of a check: |measured - library| <= kRelTol x |library| +
// kAbsTol + the window's unsettled energy (windowEnergy). Measured residual
// over the 108 values: with the unsettled term, 0.72 of the tolerance at
// worst (isobufsrc_4 A's rise_power at slew 1: +4.0 %, 1.4e-16 J, of which
// 1.3e-16 J unsettled). Without it, every value but three of isobufsrc_4
// lies within 0.79 of kRelTol x |library| + kAbsTol (worst: dfxtp_1
// CLK->Q fall_power at (5,4), +0.90 %, 1.5e-16 J); the three are the cell
// whose windows never settle: SLEEP->X fall_power at (1,1), -4.9 %
// (2.1e-16 J, 3.1e-16 J unsettled: the library's window at this point
// ends 0.8 ns after the edge, this check's 3.5 ns), and A's rise_power at
// both slews, +4.0 % (1.4e-16 J, 1.3e-16 and 1.5e-16 J unsettled). The
// smallest values, the kapwr cells' VPWR groups (their n-well VPB alone,
// 7.4e-17 J on clkbufkapwr_2), carry noise in the library of up to 6.1 %
// (4.8e-18 J). This check's own numerics: 1 ps and 10 ps steps against
// 10 ps and 200 ps, chgtol 1e-17 against 1e-16, or Gear against the
// trapezoidal rule move no value by more than 3e-17 J; kSettle 10 ns
// against 2.5 ns moves isobufsrc_4's values by up to 1.6e-16 J and the
// others' by up to 5.2e-17 J.
constexpr double kRelTol = 0.01, kAbsTol = 2.5e-17;

// Where a deck's point is, for error messages.
MeasureContext contextOf(const CellDeck &d, const SpiceResult &r, size_t k) {
  const Point &p = d.points[k];
  return {r.deck_path, d.cell->name, p.subject->id(), p.describe() + " (copy " +
          std::to_string(k) + ")"};
}

// A rail's energy over window w (J), from its start (`from` a) or from
// kTail before its end (t) to its end: each pg_pin's voltage times the
// charge its source delivered.
double railEnergy(const CellDeck &d, const Rail &rail, size_t w, const std::string &from,
                  const MeasureLog &log, const MeasureContext &ctx) {
  double e = 0.0;
  for (const std::string &pg : rail.pg_pins) {
    std::string src = std::to_string(w) + "_" + node(pg, d.windows[w].copy);
    double q = requireMeasure(log, 0, "b" + src, ctx) - requireMeasure(log, 0, from + src, ctx);
    e -= pgVolts(*d.lib, *d.cell, pg) * q * kMeterFarads;
  }
  return e;
}

// The output at both ends of a window is at the level the plan expects.
void requireSettledOutput(const CellDeck &d, size_t w, const MeasureLog &log,
                          const MeasureContext &ctx) {
  const Window &win = d.windows[w];
  const Pin &out = *d.copies[win.copy].out;
  double hi = pinVolts(*d.lib, *d.cell, out);
  for (auto [end, high] : {std::pair{"start", win.out_from}, {"end", win.out_to}}) {
    std::string name = "v" + std::to_string(w) + (end[0] == 's' ? "a" : "b");
    double got = requireMeasure(log, 0, name, ctx);
    if (std::fabs(got - (high ? hi : 0.0)) > kSettledFraction * hi)
      throw Error(ctx.describe() + ": output " + out.name + " is at " + spiceNumber(got) +
                  " V, not " + spiceNumber(high ? hi : 0.0) + " V, at the " + end +
                  " of window " + std::to_string(w) + "; lengthen kSettle or check the state");
  }
}

// A rail's energy over a window, and its unsettled part: what the rail
// still delivers at the window's end, over a decade of time before it.
// Some cells never settle within a window: a node left floating by the
// edge (isobufsrc_4's node between its series p-channel devices, stranded
// near their threshold when SLEEP rises) leaks on with a current falling
// as 1/t, which adds the same energy every decade of window length. A
// window a decade shorter or longer than this check's then differs by
// its current at the end times its length times ln 10.
struct WindowEnergy {
  double energy = 0.0, unsettled = 0.0;
};

WindowEnergy windowEnergy(const CellDeck &d, const Rail &rail, size_t w, const MeasureLog &log,
                          const MeasureContext &ctx) {
  double tail = railEnergy(d, rail, w, "t", log, ctx);
  double span = d.phase - kLead;  // from the edge's start to the window's end
  return {railEnergy(d, rail, w, "a", log, ctx), std::log(10.0) * std::fabs(tail) / kTail * span};
}

// The value compared for one edge: the window's energy less the load's
// split; throws when the window is far from settled.
PowerValue edgeValue(const CellDeck &d, const Rail &rail, size_t w, double split,
                     const MeasureLog &log, const MeasureContext &ctx) {
  WindowEnergy e = windowEnergy(d, rail, w, log, ctx);
  double value = e.energy - split;
  if (e.unsettled > kUnsettledShare * std::fabs(value) + kAbsTol)
    throw Error(ctx.describe() + ": rail " + rail.name + " still delivers " +
                spiceNumber(e.unsettled) + " J a decade at the end of window " +
                std::to_string(w) + " (" + spiceNumber(value) + " J in all); the edge has not "
                "ended: lengthen kSettle or check the state");
  PowerValue out;
  out.measured = value;
  out.unsettled = e.unsettled;
  return out;
}

// Compares one point's groups with the library's rise_power and fall_power.
void comparePoint(const CellDeck &d, const SpiceResult &r, const MeasureLog &log, size_t k,
                  std::vector<PowerValue> &out) {
  const Point &p = d.points[k];
  const Subject &s = *p.subject;
  MeasureContext ctx = contextOf(d, r, k);
  requireSettledOutput(d, p.rise_w, log, ctx);
  requireSettledOutput(d, p.fall_w, log, ctx);
  double vout = pinVolts(*d.lib, *d.cell, *d.copies[k].out);
  for (const auto &[rail, group] : s.groups) {
    double split = 0.0;
    if (s.kind != Subject::kInput && rail.name == s.pin->related_power_pin)
      split = 0.5 * p.load * vout * vout;
    PowerValue rise = edgeValue(d, rail, p.rise_w, split, log, ctx);
    PowerValue fall = edgeValue(d, rail, p.fall_w, split, log, ctx);
    rise.lib = fall.other_edge = tableAt(p, group->rise_power, "rise_power");
    fall.lib = rise.other_edge = tableAt(p, group->fall_power, "fall_power");
    std::string where = s.where() + " " + rail.name + " " + p.describe();
    rise.where = where + " rise_power";
    fall.where = where + " fall_power";
    for (PowerValue *v : {&rise, &fall}) {
      v->input_pin = s.kind == Subject::kInput;
      v->tolerance = powerTolerance(v->lib, v->unsettled);
      out.push_back(*v);
    }
  }
}

// Accepted time points of a run's transient ("No. of Data Rows"), or 0.
long acceptedPoints(const std::string &output) {
  const std::string key = "No. of Data Rows :";
  size_t at = output.find(key);
  return at == std::string::npos ? 0 : std::atol(output.c_str() + at + key.size());
}

// The cells of `lib` to check: `cells` (every cell when empty).
std::vector<const Cell *> cellsToCheck(const Library &lib, const std::vector<std::string> &cells) {
  std::vector<const Cell *> out;
  if (cells.empty()) {
    for (const Cell &c : lib.cells) out.push_back(&c);
    return out;
  }
  for (const std::string &name : cells) {
    const Cell *c = lib.cell(name);
    if (!c)
      throw Error("the library has no cell " + name + "; the internal-power check cannot "
                  "measure it: name a cell of the library");
    out.push_back(c);
  }
  return out;
}

std::vector<CellDeck> buildDecks(const Library &lib, const std::vector<const Cell *> &cells,
                                 const std::string &dir) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  std::vector<CellDeck> decks(cells.size());
  for (size_t i = 0; i < cells.size(); ++i) {
    decks[i].lib = &lib;
    decks[i].cell = cells[i];
    buildDeck(decks[i], tpl, tools, dir);
  }
  return decks;
}

// The planted faults' cells: an output arc with two power rails, and an
// isolation cell with two output arcs and two input pins.
constexpr const char *kInvCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
constexpr const char *kIsoCell = "sky130_fd_sc_hd__lpflow_inputiso0p_1";

// The internal_power groups of `cell`'s pin `pin` with related pin
// `related` (empty: an input pin's own), every `when` and rail; throws
// when there are none.
std::vector<InternalPower *> plantGroups(Library &lib, const std::string &cell,
                                         const std::string &pin, const std::string &related) {
  Cell *c = lib.cell(cell);
  Pin *p = c ? c->pin(pin) : nullptr;
  std::vector<InternalPower *> out;
  if (p)
    for (InternalPower &g : p->internal_power)
      if (g.related_pin == related) out.push_back(&g);
  if (out.empty())
    throw Error("the library has no internal_power group on " + cell + " pin " + pin +
                (related.empty() ? "" : " related to " + related) +
                "; cannot plant the fault: give a library with the cell's power");
  return out;
}

// How far a group's rise_power and fall_power lie apart at the check's
// output points, in tolerances of the smaller (the window's unsettled
// energy left out).
double riseFallSpread(const InternalPower &g, const std::string &where) {
  double spread = 0.0;
  for (auto [i, j] : kGrid) {
    const Table &r = g.rise_power, &f = g.fall_power;
    if (i >= r.rows() || j >= r.cols() || i >= f.rows() || j >= f.cols())
      throw Error(where + ": rise_power or fall_power has no value at (" + std::to_string(i) +
                  "," + std::to_string(j) + "); the check needs a 7x7 table");
    double a = r.at(i, j), b = f.at(i, j);
    spread = std::max(spread, std::fabs(a - b) /
                                  powerTolerance(std::min(std::fabs(a), std::fabs(b)), 0.0));
  }
  return spread;
}

// rise_power and fall_power exchanged in every group (every rail) of the
// output arc of `cell` whose groups' two tables lie furthest apart.
void swapWidestArc(Library &lib, const std::string &cell) {
  Cell *c = lib.cell(cell);
  if (!c) throw Error("the library has no cell " + cell + "; cannot plant the fault into it");
  Pin *pin = nullptr;
  std::string related;
  double widest = 0.0;
  for (Pin &p : c->pins)
    for (const InternalPower &g : p.internal_power) {
      if (!p.isOutput() || g.related_pin.empty()) continue;
      double s = riseFallSpread(g, cell + " " + g.related_pin + "->" + p.name);
      if (s <= widest) continue;
      widest = s;
      pin = &p;
      related = g.related_pin;
    }
  if (widest <= 1.0)
    throw Error(cell + ": no output arc whose rise_power and fall_power differ by more than "
                "the tolerance at the check's points; a swap there cannot be caught: plant it "
                "on another cell");
  for (InternalPower *g : plantGroups(lib, cell, pin->name, related))
    std::swap(g->rise_power.values, g->fall_power.values);
}

// The fault planted by `plant` on `cell` alone, checked by measuring the
// clean and the faulted copy (one deck each, the second read back: the
// deck does not depend on the tables' values).
FaultOutcome powerFault(const FaultOptions &opt, const std::string &name, const char *cell,
                        const EntryPlant &plant) {
  EntryCheck check = [](const Library &lib, const std::string &run_dir) {
    return powerVerdict(measureInternalPower(lib, run_dir, 1).values);
  };
  return entryFault(name, opt.lib_path, {cell}, plant, check,
                    opt.work_dir + "/" + faultId(name));
}

}  // namespace

double PowerMeasurement::seconds() const {
  double s = 0.0;
  for (const PowerDeckRun &d : decks) s += d.seconds;
  return s;
}

double powerTolerance(double lib_value, double unsettled) {
  return kRelTol * std::fabs(lib_value) + kAbsTol + unsettled;
}

bool powerWithin(const PowerValue &v, double lib_value) {
  return std::fabs(v.measured - lib_value) <= powerTolerance(lib_value, v.unsettled);
}

PowerMeasurement measureInternalPower(const Library &lib, const std::string &run_dir,
                                      int workers, const std::vector<std::string> &cells) {
  std::vector<CellDeck> decks = buildDecks(lib, cellsToCheck(lib, cells), run_dir);
  NgspiceRunner runner(run_dir, ToolPaths::locate().spiceinit(), workers);
  runner.setResume(true);
  std::vector<SpiceJob> jobs;
  for (const CellDeck &d : decks) jobs.push_back(d.job);
  std::vector<SpiceResult> res = runner.run(jobs, "independent power");
  PowerMeasurement out;
  for (size_t i = 0; i < decks.size(); ++i) {
    double copies = double(decks[i].copies.size());
    out.decks.push_back({res[i].name, decks[i].copies.size(),
                         acceptedPoints(res[i].output) / (decks[i].quiet_steps * copies),
                         res[i].seconds, res[i].reused});
    MeasureLog log = parseMeasureLog(res[i].output);
    for (size_t k = 0; k < decks[i].points.size(); ++k)
      comparePoint(decks[i], res[i], log, k, out.values);
  }
  return out;
}

EntryVerdict powerVerdict(const std::vector<PowerValue> &values) {
  if (values.empty())
    throw Error("the internal-power check measured no value: the cells hold no "
                "internal_power group; check a library with internal power");
  EntryVerdict v;
  v.tolerance = 1.0;
  v.where = values.front().where;
  for (const PowerValue &c : values) {
    double share = std::fabs(c.measured - c.lib) / c.tolerance;
    if (share > v.figure) {
      v.figure = share;
      v.where = c.where;
    }
  }
  v.pass = v.figure <= v.tolerance;
  return v;
}

std::vector<PlantedFault> powerFaults() {
  return {
      {"rise power x2",
       [](const FaultOptions &o) {
         return powerFault(o, "rise power x2", kInvCell, [](Library &lib) {
           for (InternalPower *g : plantGroups(lib, kInvCell, "Y", "A"))
             for (double &x : g->rise_power.values) x *= 2.0;
         });
       }},
      {"power rise and fall swapped",
       [](const FaultOptions &o) {
         return powerFault(o, "power rise and fall swapped", kIsoCell,
                           [](Library &lib) { swapWidestArc(lib, kIsoCell); });
       }},
      {"input pin power x2",
       [](const FaultOptions &o) {
         return powerFault(o, "input pin power x2", kIsoCell, [](Library &lib) {
           for (InternalPower *g : plantGroups(lib, kIsoCell, "A", "")) {
             for (double &x : g->rise_power.values) x *= 2.0;
             for (double &x : g->fall_power.values) x *= 2.0;
           }
         });
       }},
  };
}

}  // namespace aproscal
