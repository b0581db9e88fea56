// The independent check of setup, hold and min_pulse_width: the cells'
// waveforms (an enable flop's enable checks among them), the deck of every
// grid point's candidates, the criteria, and the planted faults on the
// latch.
#include "validate/indep/ConstraintCheck.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <optional>
#include <utility>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Json.hh"
#include "util/Text.hh"
#include "validate/indep/Common.hh"

namespace aproscal {

namespace {

const char *const kDeck = "indep_check.sp";
// The grid points checked: (related pin slew index, constrained pin slew
// index) of setup and hold; the first index alone of a pulse width.
const std::vector<std::pair<size_t, size_t>> kGrid = {{0, 0}, {2, 1}};
// The criterion's degradation: the kit's violation_delay_degrade_pct (10 %)
// of a delay to Q; and how far, as a fraction of the supply, Q may stand
// from a level it is said to hold or take.
constexpr double kDegrade = 0.10, kLevelFraction = 0.10;
// Timeline of a copy: the preparing edges a phase apart (its slowest ramp
// plus kSettle), the output's window kSettle after the tested edges end;
// copy k starts at kStart + k x kStagger, so no two copies' breakpoints meet.
constexpr double kStart = 0.2e-9, kSettle = 2e-9, kStagger = 0.1e-9;
constexpr double kTstep = 10e-12, kTmax = 50e-12;
// Copies per deck: a transient's cost grows with its copies times the
// edges of all of them, so a grid point's candidates run in small decks.
constexpr size_t kCopiesPerDeck = 4;

// The one variable of a storage cell's expression and whether the
// expression is true when it is high ("SLEEP_B": true, "!GATE_N": false).
std::pair<std::string, bool> onePin(const std::string &text, const std::string &where) {
  FuncExpr f = FuncExpr::parse(text, where);
  std::vector<std::string> vars = f.variables();
  if (vars.size() != 1)
    throw Error(where + ": '" + text + "' is not a function of one pin; this check drives "
                "cells with one data and one clock pin only, extend storageOf");
  return {vars[0], f.eval({{vars[0], true}})};
}

// An enable flop's enable: the input next_state reads besides the data
// pin, choosing between the data (at its capturing level) and the stored
// value. It holds its capturing level through the data pin's and the
// clock's checks and has checks of its own.
struct Enable {
  std::string pin;
  bool captures_high = true;
  double v = 0.0;  // its high level
};

// The latch or flop as the check drives it.
struct StorageCell {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  bool flop = false;
  std::string data, clock, out;
  bool opens_high = true;  // a latch open high, a flop capturing on a rising edge
  bool q_follows = true;   // Q high when the stored data is high
  double v_in = 0.0, v_clock = 0.0, v_out = 0.0;
  double load = 0.0;       // the smallest load of Q's delay tables
  std::optional<Enable> enable;
};

// A pin's high level; its low level must be 0 V.
double pinVolts(const Library &lib, const Cell &cell, const std::string &pin) {
  const Pin *p = cell.pin(pin);
  const PgPin *power = p ? cell.pgPin(p->related_power_pin) : nullptr;
  const PgPin *ground = p ? cell.pgPin(p->related_ground_pin) : nullptr;
  if (!power || !ground)
    throw Error(cell.name + " pin " + pin + ": no related power or ground pin among its "
                "pg_pins; fix the library");
  if (lib.voltage(ground->voltage_name) != 0.0)
    throw Error(cell.name + " pin " + pin + ": its ground is not at 0 V; this check drives "
                "pins from 0 V, extend pinVolts");
  return lib.voltage(power->voltage_name);
}

// The load: the smallest of Q's first delay table.
double smallestLoad(const Library &lib, const Pin &out, const std::string &where) {
  const Table *delay = out.timing[0].table("cell_rise");
  const TableTemplate *tt = delay ? lib.tableTemplate(delay->template_name) : nullptr;
  if (!tt || tt->variables.size() != 2)
    throw Error(where + ": Q's first arc has no two-variable cell_rise; the check's load is "
                "its smallest load, fix the library");
  bool load_first = tt->variables[0] == "total_output_net_capacitance";
  return (load_first ? delay->index_1 : delay->index_2).front();
}

// next_state of flop `cell` with the stored value `stored` and the pins at
// `levels`.
bool nextState(const Cell &cell, std::map<std::string, bool> levels, bool stored) {
  levels[cell.ff->state] = stored;
  if (!cell.ff->state_n.empty()) levels[cell.ff->state_n] = !stored;
  return FuncExpr::parse(cell.ff->next_state, cell.name + " ff next_state").eval(levels);
}

// Whether flop `cell`'s next_state is `data` while `enable` is at `level`
// and the stored value while it is at the other, whatever the two store.
bool isEnableMux(const Cell &cell, const std::string &data, const std::string &enable,
                 bool level) {
  for (bool d : {false, true})
    for (bool stored : {false, true})
      for (bool e : {false, true})
        if (nextState(cell, {{data, d}, {enable, e}}, stored) != (e == level ? d : stored))
          return false;
  return true;
}

// An enable flop's data pin and enable read from next_state: two inputs
// and the stored value, one input followed while the other is at one level
// and the stored value kept while it is at the other. Returns the data pin;
// throws for any other next_state of several pins.
std::string enableFlopPins(const Library &lib, const Cell &cell, StorageCell &s) {
  std::vector<std::string> pins;
  for (const std::string &v :
       FuncExpr::parse(cell.ff->next_state, cell.name + " ff next_state").variables())
    if (v != cell.ff->state && v != cell.ff->state_n) pins.push_back(v);
  if (pins.size() == 2)
    for (size_t d = 0; d < 2; ++d)
      for (bool level : {true, false})
        if (isEnableMux(cell, pins[d], pins[1 - d], level)) {
          s.enable = Enable{pins[1 - d], level, pinVolts(lib, cell, pins[1 - d])};
          return pins[d];
        }
  throw Error(cell.name + " ff: next_state '" + cell.ff->next_state + "' is neither one pin "
              "nor a data pin and an enable choosing between it and the stored value; this "
              "check drives those two forms, extend storageOf");
}

StorageCell storageOf(const Library &lib, const Cell &cell) {
  StorageCell s;
  s.lib = &lib;
  s.cell = &cell;
  s.flop = cell.ff.has_value();
  if (!s.flop && !cell.latch)
    throw Error(cell.name + " is neither a latch nor a flop: it has no timing checks to check");
  std::string where = cell.name + (s.flop ? " ff" : " latch");
  std::string state = s.flop ? cell.ff->state : cell.latch->state;
  std::string data_text = s.flop ? cell.ff->next_state : cell.latch->data_in;
  if (s.flop && FuncExpr::parse(data_text, where).variables().size() > 1)
    data_text = enableFlopPins(lib, cell, s);
  auto [data, data_true] = onePin(data_text, where);
  auto [clock, clock_true] = onePin(s.flop ? cell.ff->clocked_on : cell.latch->enable, where);
  std::vector<const Pin *> outs = cell.outputs();
  if (outs.size() != 1 || outs[0]->timing.empty())
    throw Error(where + ": this check drives cells with one output with delay tables");
  s.data = data;
  s.clock = clock;
  s.out = outs[0]->name;
  s.opens_high = clock_true;
  s.q_follows = data_true == (outs[0]->function == state);
  s.v_in = pinVolts(lib, cell, data);
  s.v_clock = pinVolts(lib, cell, clock);
  s.v_out = pinVolts(lib, cell, s.out);
  s.load = smallestLoad(lib, *outs[0], where);
  return s;
}

// One constraint table to check.
struct TableCheck {
  const StorageCell *st = nullptr;
  ConstraintKind kind = ConstraintKind::Setup;
  const Pin *pin = nullptr;
  const TimingArc *timing = nullptr;
  std::string arc;           // "D setup_falling SLEEP_B"
  std::string table;         // rise_constraint or fall_constraint
  const Table *values = nullptr;  // index_1 the related (clock) pin's slew
  bool rise = true;               // the table's edge: data rising, or a high pulse

  std::string where() const { return st->cell->name + " " + arc + " " + table; }
  // An enable flop's enable's own check.
  bool onEnable() const { return st->enable && pin->name == st->enable->pin; }
};

ConstraintKind kindOf(const std::string &timing_type, const std::string &where) {
  if (timing_type.rfind("setup_", 0) == 0) return ConstraintKind::Setup;
  if (timing_type.rfind("hold_", 0) == 0) return ConstraintKind::Hold;
  if (timing_type == "min_pulse_width") return ConstraintKind::MinPulseWidth;
  throw Error(where + ": timing_type '" + timing_type + "' is not a check this check drives");
}

bool wanted(const std::vector<ConstraintKind> &kinds, ConstraintKind k) {
  return kinds.empty() || std::find(kinds.begin(), kinds.end(), k) != kinds.end();
}

// A table this check can drive: indexed by the related pin's slew first, a
// latch pulsed open only.
void requireDrivable(const TableCheck &c) {
  const TableTemplate *tt = c.st->lib->tableTemplate(c.values->template_name);
  if (!tt || tt->variables.empty() || tt->variables[0] != "related_pin_transition")
    throw Error(c.where() + ": template '" + c.values->template_name + "' does not index the "
                "related pin's slew first; this check reads such tables only");
  if (c.kind == ConstraintKind::MinPulseWidth && !c.st->flop && c.rise != c.st->opens_high)
    throw Error(c.where() + ": a latch's pulse width at its closed level; this check "
                "pulses a latch open only");
}

// Every rise_constraint and fall_constraint of the cell's timing checks of
// `kinds`.
std::vector<TableCheck> tableChecks(const StorageCell &st,
                                    const std::vector<ConstraintKind> &kinds) {
  std::vector<TableCheck> out;
  for (const Pin &p : st.cell->pins)
    for (const TimingArc &t : p.timing) {
      if (!t.isConstraint()) continue;
      for (const char *name : {"rise_constraint", "fall_constraint"}) {
        const Table *v = t.table(name);
        if (!v) continue;
        TableCheck c{&st, ConstraintKind::Setup, &p, &t, t.id(p.name), name, v, name[0] == 'r'};
        c.kind = kindOf(t.timing_type, c.where());
        if (!wanted(kinds, c.kind)) continue;
        requireDrivable(c);
        out.push_back(c);
      }
    }
  return out;
}

// A grid point of a table: its indices, slews and value (s).
struct GridPoint {
  size_t i = 0, j = 0;
  double clock_slew = 0.0, data_slew = 0.0, value = 0.0;

  std::string describe(ConstraintKind kind) const {
    char text[128];
    if (kind == ConstraintKind::MinPulseWidth)
      std::snprintf(text, sizeof text, "grid (%zu): clock slew %.6g ns, value %.6g ns", i,
                    clock_slew / kNs, value / kNs);
    else
      std::snprintf(text, sizeof text, "grid (%zu,%zu): clock slew %.6g ns, data slew %.6g ns, "
                    "value %.6g ns", i, j, clock_slew / kNs, data_slew / kNs, value / kNs);
    return text;
  }
};

// A pulse width's data moves a phase before the pulse: at the table's
// smallest slew (it does not matter).
GridPoint gridPoint(const TableCheck &c, size_t i, size_t j) {
  const Table &t = *c.values;
  bool pulse = c.kind == ConstraintKind::MinPulseWidth;
  if (pulse) j = 0;
  if (i >= t.rows() || j >= t.cols() || (!pulse && t.index_2.empty()))
    throw Error(c.where() + ": no grid point (" + std::to_string(i) + "," + std::to_string(j) +
                "); the check needs a 3x3 table (3 slews for a pulse width)");
  return {i, j, t.index_1[i], pulse ? t.index_1.front() : t.index_2[j], t.at(i, j)};
}

// The grid points this check tries of a table: kGrid (a pulse width's at
// each distinct first index).
std::vector<GridPoint> gridPoints(const TableCheck &c) {
  std::vector<GridPoint> out;
  std::vector<size_t> done;
  for (auto [i, j] : kGrid) {
    if (c.kind == ConstraintKind::MinPulseWidth &&
        std::find(done.begin(), done.end(), i) != done.end())
      continue;
    done.push_back(i);
    out.push_back(gridPoint(c, i, j));
  }
  return out;
}

// A piecewise-linear source: holds its level until a ramp starts.
class Wave {
public:
  explicit Wave(double level) : pts_{{0.0, level}} {}

  double level() const { return pts_.back().second; }
  double end() const { return pts_.back().first; }

  // A linear ramp from the present level to `to` over [t, t + ramp].
  Wave &ramp(double t, double to, double ramp) {
    requireAfterEnd(t);
    if (!(ramp > 0.0))
      throw Error("internal: a ramp at " + std::to_string(t) + " s has no length; report this "
                  "as a bug of the check");
    pts_.emplace_back(t, level());
    pts_.emplace_back(t + ramp, to);
    return *this;
  }

  // A pulse to `peak` and back starting at t: its first ramp takes `first`
  // over the full swing, its second `second`, and the two cross the middle
  // `width` apart. When the second ramp would start before the first ends,
  // the pulse is the triangle where the two ramps' lines meet.
  Wave &pulse(double t, double peak, double first, double second, double width) {
    double base = level(), fall = t + 0.5 * first + width - 0.5 * second;
    if (fall >= t + first) return ramp(t, peak, first).ramp(fall, base, second);
    double apex = (1.0 + t / first + fall / second) / (1.0 / first + 1.0 / second);
    requireAfterEnd(t);
    if (!(width >= 0.0) || !(apex > t))
      throw Error("internal: a pulse of width " + std::to_string(width) + " s cannot be drawn; "
                  "report this as a bug of the check");
    pts_.emplace_back(t, base);
    pts_.emplace_back(apex, base + (peak - base) * (apex - t) / first);
    pts_.emplace_back(fall + second, base);
    return *this;
  }

  // "t0 v0 t1 v1 ...", the PWL's list.
  std::string text() const {
    std::string s;
    for (const auto &[t, v] : pts_) {
      if (!s.empty()) s += " ";
      s += spiceNumber(t) + " " + spiceNumber(v);
    }
    return s;
  }

private:
  void requireAfterEnd(double t) const {
    if (!(t > end()))
      throw Error("internal: an edge at " + std::to_string(t) + " s starts before the wave's "
                  "last point; report this as a bug of the check");
  }

  std::vector<std::pair<double, double>> pts_;
};

// The full ramps of a grid point's edges.
struct Ramps {
  double open = 0.0, close = 0.0;   // clock: the active (capturing) edge, the other
  double to_new = 0.0, to_old = 0.0;  // the checked pin: to the tested value and back
  double data_up = 0.0, data_down = 0.0;  // an enable's check: the data pin's edges
};

// The ramps at grid point `g`, the checked pin's tested edge rising when
// `rises`; the data pin of an enable's check moves at the enable's slew.
Ramps rampsAt(const StorageCell &st, const Conventions &cv, const GridPoint &g, bool rises) {
  return {cv.ramp(g.clock_slew, st.opens_high), cv.ramp(g.clock_slew, !st.opens_high),
          cv.ramp(g.data_slew, rises),          cv.ramp(g.data_slew, !rises),
          cv.ramp(g.data_slew, true),           cv.ramp(g.data_slew, false)};
}

// A delay measured on a copy: from the data (or clock) pin crossing its
// input threshold to Q crossing its output threshold, both after td.
struct Delay {
  std::string name;
  bool from_clock = false;
  double td = 0.0;
  bool in_rises = true, q_rises = true;
};

// One copy's waveforms and measuring times. t0: the tested edges start no
// earlier, and Q must stand at q0 there; tend: the window's end.
struct Copy {
  Copy(double data_level, double clock_level) : data(data_level), clock(clock_level) {}

  Wave data, clock;
  std::optional<Wave> enable;  // an enable flop's enable
  double t0 = 0.0, tend = 0.0, stop = 0.0;
  bool q0_high = false;
  // An enable's check is judged by what next_state stores (enableCheck):
  // Q's level after the tested edges when the check's value holds.
  bool by_outcome = false, q_after_high = false;
  std::vector<Delay> delays;
};

// Whether Q is high when the stored data is (high).
bool qHigh(const StorageCell &st, bool high) { return st.q_follows == high; }

// A copy's levels: data before and after its tested edge, the clock's idle
// (closed) and active (open, capturing) levels.
struct Levels {
  double d_old, d_new, idle, active;

  Levels(const StorageCell &st, bool rises)
      : d_old(rises ? 0.0 : st.v_in), d_new(rises ? st.v_in : 0.0),
        idle(st.opens_high ? 0.0 : st.v_clock), active(st.opens_high ? st.v_clock : 0.0) {}
};

// A flop's capture at t: the clock goes active, then idle a phase later.
void capture(Copy &c, const Levels &lv, const Ramps &r, double t, double phase) {
  c.clock.ramp(t, lv.active, r.open).ramp(t + phase, lv.idle, r.close);
}

// Latch setup: open with Q at new data; data moves to old, new (the
// reference: data to Q, wide open) and old, so that the reference and the
// tested edge follow the same moves of Q; then data moves to new x before
// the enable's closing edge (50 % to 50 %). The enable reopens after the
// window.
Copy latchSetup(const StorageCell &st, const Ramps &r, double x, bool rises, double t, double p) {
  Levels lv(st, rises);
  Copy c(lv.d_new, lv.active);
  c.data.ramp(t, lv.d_old, r.to_old).ramp(t + p, lv.d_new, r.to_new);
  c.data.ramp(t + 2.0 * p, lv.d_old, r.to_old);
  c.t0 = t + 3.0 * p;
  double close = c.t0 + std::max(0.5 * r.close, x + 0.5 * r.to_new);  // the enable's 50 %
  c.clock.ramp(close - 0.5 * r.close, lv.idle, r.close);
  c.data.ramp(close - x - 0.5 * r.to_new, lv.d_new, r.to_new);
  c.tend = std::max(close + 0.5 * r.close, close - x + 0.5 * r.to_new) + kSettle;
  c.clock.ramp(c.tend, lv.active, r.open);
  c.stop = c.tend + r.open + kSettle;
  c.q0_high = qHigh(st, !rises);
  c.delays = {{"ref", false, t + p, rises, qHigh(st, rises)},
              {"dq", false, c.t0, rises, qHigh(st, rises)}};
  return c;
}

// Latch hold: closed; the enable opens on new data, data moves to old (Q
// follows); the enable closes and data moves to new x after (50 % to 50 %).
Copy latchHold(const StorageCell &st, const Ramps &r, double x, bool rises, double t, double p) {
  Levels lv(st, rises);
  Copy c(lv.d_new, lv.idle);
  c.clock.ramp(t, lv.active, r.open);
  c.data.ramp(t + p, lv.d_old, r.to_old);
  c.t0 = t + 2.0 * p;
  double close = c.t0 + std::max(0.5 * r.close, 0.5 * r.to_new - x);
  c.clock.ramp(close - 0.5 * r.close, lv.idle, r.close);
  c.data.ramp(close + x - 0.5 * r.to_new, lv.d_new, r.to_new);
  c.tend = std::max(close + 0.5 * r.close, close + x + 0.5 * r.to_new) + kSettle;
  c.stop = c.tend + kStagger;
  c.q0_high = qHigh(st, !rises);
  return c;
}

// Latch pulse width: open on old data, the enable closes, data moves to new,
// the enable opens for x (50 % to 50 %).
Copy latchPulse(const StorageCell &st, const Ramps &r, double x, bool rises, double t, double p) {
  Levels lv(st, rises);
  Copy c(lv.d_old, lv.active);
  c.clock.ramp(t, lv.idle, r.close);
  c.data.ramp(t + p, lv.d_new, r.to_new);
  c.t0 = t + 2.0 * p;
  c.clock.pulse(c.t0, lv.active, r.open, r.close, x);
  c.tend = c.clock.end() + kSettle;
  c.stop = c.tend + kStagger;
  c.q0_high = qHigh(st, !rises);
  return c;
}

// Flop setup: captures old, new (the reference: clock to Q, data long
// settled) and old; data moves to new x before the capturing edge (50 % to
// 50 %). The clock captures again after the window.
Copy flopSetup(const StorageCell &st, const Ramps &r, double x, bool rises, double t, double p) {
  Levels lv(st, rises);
  Copy c(lv.d_old, lv.idle);
  capture(c, lv, r, t, p);
  c.data.ramp(t + 2.0 * p, lv.d_new, r.to_new);
  capture(c, lv, r, t + 3.0 * p, p);
  c.data.ramp(t + 5.0 * p, lv.d_old, r.to_old);
  capture(c, lv, r, t + 6.0 * p, p);
  c.t0 = t + 8.0 * p;
  double edge = c.t0 + std::max(0.5 * r.open, x + 0.5 * r.to_new);  // the clock's 50 %
  c.clock.ramp(edge - 0.5 * r.open, lv.active, r.open);
  c.data.ramp(edge - x - 0.5 * r.to_new, lv.d_new, r.to_new);
  c.tend = std::max(edge + 0.5 * r.open, edge - x + 0.5 * r.to_new) + kSettle;
  c.clock.ramp(c.tend, lv.idle, r.close).ramp(c.tend + p, lv.active, r.open);
  c.stop = c.tend + 2.0 * p;
  c.q0_high = qHigh(st, !rises);
  c.delays = {{"ref", true, t + 3.0 * p, st.opens_high, qHigh(st, rises)},
              {"dq", true, c.t0, st.opens_high, qHigh(st, rises)}};
  return c;
}

// Flop hold: captures new, old (the reference: clock to Q, data moving long
// after) and new; data moves to old, the clock captures it and data moves
// to new x after the edge (50 % to 50 %). After the window data returns to
// old and the clock captures again.
Copy flopHold(const StorageCell &st, const Ramps &r, double x, bool rises, double t, double p) {
  Levels lv(st, rises);
  Copy c(lv.d_new, lv.idle);
  capture(c, lv, r, t, p);
  c.data.ramp(t + 2.0 * p, lv.d_old, r.to_old);
  capture(c, lv, r, t + 3.0 * p, p);
  c.data.ramp(t + 5.0 * p, lv.d_new, r.to_new);
  capture(c, lv, r, t + 6.0 * p, p);
  c.data.ramp(t + 8.0 * p, lv.d_old, r.to_old);
  c.t0 = t + 9.0 * p;
  double edge = c.t0 + std::max(0.5 * r.open, 0.5 * r.to_new - x);  // the clock's 50 %
  c.clock.ramp(edge - 0.5 * r.open, lv.active, r.open);
  c.data.ramp(edge + x - 0.5 * r.to_new, lv.d_new, r.to_new);
  c.tend = std::max(edge + 0.5 * r.open, edge + x + 0.5 * r.to_new) + kSettle;
  c.clock.ramp(c.tend, lv.idle, r.close).ramp(c.tend + p, lv.active, r.open);
  c.data.ramp(c.tend, lv.d_old, r.to_old);
  c.stop = c.tend + 2.0 * p;
  c.q0_high = qHigh(st, rises);
  c.delays = {{"ref", true, t + 3.0 * p, st.opens_high, qHigh(st, !rises)},
              {"dq", true, c.t0, st.opens_high, qHigh(st, !rises)}};
  return c;
}

// Flop pulse width: captures old; data moves to new; a clock pulse of width
// x (50 % to 50 %) at the active level, or at the idle level after the
// clock went active again, must store it.
Copy flopPulse(const StorageCell &st, const Ramps &r, double x, bool rises, bool active_pulse,
               double t, double p) {
  Levels lv(st, rises);
  Copy c(lv.d_old, lv.idle);
  if (active_pulse) {
    capture(c, lv, r, t, p);
    c.data.ramp(t + 2.0 * p, lv.d_new, r.to_new);
    c.t0 = t + 3.0 * p;
    c.clock.pulse(c.t0, lv.active, r.open, r.close, x);
  } else {
    c.clock.ramp(t, lv.active, r.open);
    c.data.ramp(t + p, lv.d_new, r.to_new);
    c.t0 = t + 2.0 * p;
    c.clock.pulse(c.t0, lv.idle, r.close, r.open, x);
  }
  c.tend = c.clock.end() + kSettle;
  c.stop = c.tend + kStagger;
  c.q0_high = qHigh(st, !rises);
  return c;
}

// The enable's three levels in an enable's check: where it captures, and
// before and after its tested edge.
struct EnableLevels {
  double capture, old_level, new_level;

  EnableLevels(const Enable &e, bool rises)
      : capture(e.captures_high ? e.v : 0.0), old_level(rises ? 0.0 : e.v),
        new_level(rises ? e.v : 0.0) {}
};

// Q's level after the tested edges of an enable's check when the check's
// value holds: next_state with data at `d_high`, the stored value its
// complement, and the enable where the value puts it at the edge (setup:
// its new level; hold: its old one).
bool enableOutcome(const StorageCell &st, const TableCheck &c, bool d_high) {
  bool e_high = c.kind == ConstraintKind::Setup ? c.rise : !c.rise;
  bool stored = nextState(*st.cell, {{st.data, d_high}, {st.enable->pin, e_high}}, !d_high);
  return qHigh(st, stored);
}

// An enable's check: the enable's tested edge (rising when c.rise) x
// before (setup) or after (hold) the capturing edge (50 % to 50 %), data at
// `d_high`. With the enable capturing, the flop captures the complement of
// data, data (the reference: clock to Q, all long settled) and the
// complement again; then data takes its level and the enable its old one.
// Where the edge must store data (enableOutcome), the push-out criterion
// judges it and the clock captures again after the window, with the
// enable capturing, so that Q's crossing exists; where it must keep the
// stored value, the glitch criterion.
Copy enableCheck(const TableCheck &c, const Ramps &r, double x, bool d_high, double t, double p) {
  const StorageCell &st = *c.st;
  Levels lv(st, d_high);  // d_old: the stored value's level, d_new: data's
  EnableLevels en(*st.enable, c.rise);
  Copy cp(lv.d_old, lv.idle);
  cp.enable = Wave(en.capture);
  double to_d = d_high ? r.data_up : r.data_down, to_stored = d_high ? r.data_down : r.data_up;
  capture(cp, lv, r, t, p);
  cp.data.ramp(t + 2.0 * p, lv.d_new, to_d);
  capture(cp, lv, r, t + 3.0 * p, p);
  cp.data.ramp(t + 5.0 * p, lv.d_old, to_stored);
  capture(cp, lv, r, t + 6.0 * p, p);
  cp.data.ramp(t + 8.0 * p, lv.d_new, to_d);
  if (en.old_level != en.capture) cp.enable->ramp(t + 8.0 * p, en.old_level, r.to_old);
  cp.t0 = t + 9.0 * p;
  bool setup = c.kind == ConstraintKind::Setup;
  double edge = cp.t0 + std::max(0.5 * r.open, (setup ? x : -x) + 0.5 * r.to_new);
  double moves = edge + (setup ? -x : x);  // the enable's 50 %
  cp.clock.ramp(edge - 0.5 * r.open, lv.active, r.open);
  cp.enable->ramp(moves - 0.5 * r.to_new, en.new_level, r.to_new);
  cp.tend = std::max(edge + 0.5 * r.open, moves + 0.5 * r.to_new) + kSettle;
  cp.q0_high = qHigh(st, !d_high);
  cp.by_outcome = true;
  cp.q_after_high = enableOutcome(st, c, d_high);
  cp.stop = cp.tend + kStagger;
  if (cp.q_after_high == cp.q0_high) return cp;
  cp.clock.ramp(cp.tend, lv.idle, r.close).ramp(cp.tend + p, lv.active, r.open);
  if (en.new_level != en.capture) cp.enable->ramp(cp.tend, en.capture, r.to_old);
  cp.stop = cp.tend + 2.0 * p;
  cp.delays = {{"ref", true, t + 3.0 * p, st.opens_high, cp.q_after_high},
               {"dq", true, cp.t0, st.opens_high, cp.q_after_high}};
  return cp;
}

// One copy of the cell for candidate x of a table's check of the data pin
// or the clock.
Copy dataOrClockCopy(const TableCheck &c, const Ramps &r, double x, bool rises, double t,
                     double p) {
  const StorageCell &st = *c.st;
  switch (c.kind) {
    case ConstraintKind::Setup: return st.flop ? flopSetup(st, r, x, rises, t, p)
                                               : latchSetup(st, r, x, rises, t, p);
    case ConstraintKind::Hold: return st.flop ? flopHold(st, r, x, rises, t, p)
                                              : latchHold(st, r, x, rises, t, p);
    case ConstraintKind::MinPulseWidth: break;
  }
  if (st.flop) return flopPulse(st, r, x, rises, c.rise == st.opens_high, t, p);
  return latchPulse(st, r, x, rises, t, p);
}

// One copy of the cell for candidate x of a table's check; an enable flop's
// enable holds its capturing level through the data pin's and the clock's
// checks.
Copy buildCopy(const TableCheck &c, const Ramps &r, double x, bool rises, double t, double p) {
  if (c.onEnable()) return enableCheck(c, r, x, rises, t, p);
  Copy copy = dataOrClockCopy(c, r, x, rises, t, p);
  if (c.st->enable) copy.enable = Wave(EnableLevels(*c.st->enable, true).capture);
  return copy;
}

// What a candidate tries: the table's value offset to its passing side
// (above: must pass) or failing side (below: must fail), or a width a
// search tries.
enum class Side { Above, Below, Probe };

const char *sideName(Side s) {
  switch (s) {
    case Side::Above: return "value + margin";
    case Side::Below: return "value - margin";
    case Side::Probe: return "searched";
  }
  return "";
}

struct Candidate {
  Side side;
  double x;
  bool rises;  // the data's tested edge rises (a pulse width: it stores a 1;
               // an enable's check: data is high)
};

// A grid point's candidates: the value + kConstraintMargin and the value -
// kConstraintMargin; a pulse width's each for both data values, an
// enable's each for both data levels (the table holds the larger over
// them, so each must pass above it).
std::vector<Candidate> candidates(const TableCheck &c, const GridPoint &g) {
  std::vector<std::pair<Side, double>> xs = {{Side::Above, g.value + kConstraintMargin},
                                             {Side::Below, g.value - kConstraintMargin}};
  std::vector<Candidate> out;
  if (c.onEnable()) {
    for (auto [side, x] : xs)
      for (bool d_high : {true, false}) out.push_back({side, x, d_high});
    return out;
  }
  if (c.kind != ConstraintKind::MinPulseWidth) {
    for (auto [side, x] : xs) out.push_back({side, x, c.rise});
    return out;
  }
  for (auto [side, x] : xs) {
    if (x < 0.0)
      throw Error(c.where() + " " + g.describe(c.kind) + ": the " + sideName(side) +
                  " candidate is a negative pulse width; check another grid point");
    for (bool rises : {true, false}) out.push_back({side, x, rises});
  }
  return out;
}

// One copy's node of a pin.
std::string node(const std::string &pin, size_t k) {
  return toLower(pin) + "_" + std::to_string(k);
}

// The deck's lists, copy by copy.
struct DeckLists {
  std::vector<DeckRecord> sources, duts, points, delays;
};

DeckRecord delayRecord(const StorageCell &st, const Conventions &cv, size_t k, const Delay &d) {
  double in_v = d.from_clock ? st.v_clock : st.v_in;
  return {{"k", std::to_string(k)}, {"name", d.name},
          {"in", node(d.from_clock ? st.clock : st.data, k)},
          {"in_th", spiceNumber((d.in_rises ? cv.in_rise : cv.in_fall) * in_v)},
          {"in_edge", d.in_rises ? "rise" : "fall"}, {"td", spiceNumber(d.td)},
          {"out", node(st.out, k)},
          {"out_th", spiceNumber((d.q_rises ? cv.out_rise : cv.out_fall) * st.v_out)},
          {"out_edge", d.q_rises ? "rise" : "fall"}};
}

// A copy's records: its sources (data, clock, an enable flop's enable),
// its instance, its levels and delays.
void addCopy(const StorageCell &st, const Conventions &cv, const CellNetlist &n, size_t k,
             const Copy &c, DeckLists &lists) {
  std::vector<std::pair<std::string, const Wave *>> waves = {{st.data, &c.data},
                                                             {st.clock, &c.clock}};
  if (c.enable) waves.emplace_back(st.enable->pin, &*c.enable);
  for (const auto &[pin, wave] : waves)
    lists.sources.push_back({{"name", node(pin, k)}, {"node", node(pin, k)},
                             {"pwl", wave->text()}});
  std::vector<std::pair<std::string, std::string>> map;
  for (const PgPin &p : st.cell->pg_pins) map.emplace_back(p.name, toLower(p.name));
  for (const Pin &p : st.cell->pins) map.emplace_back(p.name, node(p.name, k));
  lists.duts.push_back({{"k", std::to_string(k)}, {"ports", instancePorts(n, map)},
                        {"out", node(st.out, k)}});
  lists.points.push_back({{"k", std::to_string(k)}, {"out", node(st.out, k)},
                          {"t0", spiceNumber(c.t0)}, {"tend", spiceNumber(c.tend)}});
  for (const Delay &d : c.delays) lists.delays.push_back(delayRecord(st, cv, k, d));
}

std::vector<DeckRecord> rails(const StorageCell &st) {
  std::vector<DeckRecord> records;
  for (const PgPin &p : st.cell->pg_pins)
    records.push_back({{"name", p.name}, {"node", toLower(p.name)},
                       {"volts", spiceNumber(st.lib->voltage(p.voltage_name))}});
  return records;
}

// One deck: some of a table's grid point's candidates, a copy each.
struct PointDeck {
  const TableCheck *check = nullptr;
  GridPoint grid;
  size_t point = 0;  // the grid point's index among all checked (or searched)
  std::vector<Candidate> cands;
  std::vector<Copy> copies;
  SpiceJob job;
  double quiet_steps = 0.0;
};

// The deck's name: the table, the grid point, `tag` (what the candidates
// are, so that decks of different candidates never share a name) and the
// part.
std::string jobName(const TableCheck &c, const GridPoint &g, const std::string &tag,
                    size_t part) {
  std::string name = c.st->cell->name + "__" + c.arc + "_" + c.table + "_" +
                     std::to_string(g.i) + "_" + std::to_string(g.j) + "_" + tag + "_" +
                     std::to_string(part);
  for (char &ch : name)
    if (!std::isalnum(static_cast<unsigned char>(ch)) && ch != '_') ch = '_';
  return name;
}

// A value as a name's tag: in units of 10 fs, "m" for a minus sign.
std::string valueTag(double v) {
  long units = std::lround(v / 1e-14);
  return "v" + std::string(units < 0 ? "m" : "") + std::to_string(std::labs(units));
}

// The copies and lists of a deck's candidates; returns the transient's end.
double layCopies(PointDeck &d, const CellNetlist &n, DeckLists &lists) {
  const TableCheck &c = *d.check;
  const StorageCell &st = *c.st;
  Conventions cv = Conventions::read(*st.lib);
  double tstop = 0.0;
  for (size_t k = 0; k < d.cands.size(); ++k) {
    Ramps r = rampsAt(st, cv, d.grid, c.onEnable() ? c.rise : d.cands[k].rises);
    double phase = std::max({r.open, r.close, r.to_new, r.to_old}) + kSettle;
    d.copies.push_back(buildCopy(c, r, d.cands[k].x, d.cands[k].rises,
                                 kStart + double(k) * kStagger, phase));
    addCopy(st, cv, n, k, d.copies.back(), lists);
    tstop = std::max(tstop, d.copies.back().stop);
  }
  return tstop;
}

// One deck of a grid point's candidates.
PointDeck buildDeck(PointDeck d, const std::string &tag, size_t part, const DeckTemplate &tpl,
                    const ToolPaths &tools, const std::string &dir) {
  const StorageCell &st = *d.check->st;
  Corner corner = Corner::resolve(st.lib->default_operating_conditions, pdkRoot());
  CellNetlist n = readCellNetlist(KitPaths{pdkRoot()}.spice(), st.cell->name);
  std::string netlist = dir + "/cells/" + st.cell->name + ".sp";
  writeFileAtomic(netlist, n.text + "\n");
  DeckLists lists;
  double tstop = layCopies(d, n, lists);
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section)).set("netlist", netlist);
  v.set("temp", corner.temperature).set("cell", st.cell->name).set("load", st.load);
  v.setList("rails", rails(st)).setList("sources", lists.sources);
  v.setList("duts", lists.duts).setList("points", lists.points);
  v.setList("delays", lists.delays);
  v.set("tstep", kTstep).set("tstop", tstop).set("tmax", kTmax);
  d.quiet_steps = quietSteps(kTstep, tstop, kTmax);
  // The step cap of this deck kind (its budget in spice/StepCap.cc).
  StepCap(tpl.name(), double(d.copies.size())).addTran(kTstep, tstop, kTmax).set(v);
  d.job = {jobName(*d.check, d.grid, tag, part), tpl.fill(v)};
  return d;
}

// A grid point's candidates in decks of at most kCopiesPerDeck copies,
// appended to `decks`.
void addDecks(const TableCheck &c, const GridPoint &g, size_t point,
              const std::vector<Candidate> &cands, const std::string &tag,
              const std::string &dir, std::vector<PointDeck> &decks) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  for (size_t first = 0; first < cands.size(); first += kCopiesPerDeck) {
    size_t last = std::min(cands.size(), first + kCopiesPerDeck);
    PointDeck d;
    d.check = &c;
    d.grid = g;
    d.point = point;
    d.cands.assign(cands.begin() + long(first), cands.begin() + long(last));
    decks.push_back(buildDeck(d, tag, first / kCopiesPerDeck, tpl, tools, dir));
  }
}

// A copy's measures (ref and dq: NaN where the copy has none).
struct Measured {
  double q0 = 0.0, qend = 0.0, qmax = 0.0, qmin = 0.0;
  double ref = std::nan(""), dq = std::nan("");
};

std::string candidateText(const TableCheck &c, const Candidate &cand) {
  char text[96];
  std::snprintf(text, sizeof text, "%s candidate %.4f ps, %s", sideName(cand.side),
                cand.x / 1e-12,
                c.onEnable() ? (cand.rises ? "data high" : "data low")
                : c.kind == ConstraintKind::MinPulseWidth
                    ? (cand.rises ? "storing 1" : "storing 0")
                    : (cand.rises ? "data rising" : "data falling"));
  return text;
}

// Reads copy k; throws naming deck, cell, arc, point and candidate when a
// measure failed or the preparing sequence left Q elsewhere.
Measured readCopy(const PointDeck &d, const SpiceResult &r, const MeasureLog &log, size_t k) {
  const TableCheck &c = *d.check;
  const StorageCell &st = *c.st;
  MeasureContext ctx{r.deck_path, st.cell->name, c.arc + " " + c.table,
                     d.grid.describe(c.kind) + ", " + candidateText(c, d.cands[k])};
  int p = int(k);
  Measured m;
  m.q0 = requireMeasure(log, p, "q0", ctx);
  m.qend = requireMeasure(log, p, "qend", ctx);
  m.qmax = requireMeasure(log, p, "qmax", ctx);
  m.qmin = requireMeasure(log, p, "qmin", ctx);
  for (const Delay &dl : d.copies[k].delays)
    (dl.name == "ref" ? m.ref : m.dq) = requireMeasure(log, p, dl.name, ctx);
  double q0 = d.copies[k].q0_high ? st.v_out : 0.0;
  if (std::fabs(m.q0 - q0) > kLevelFraction * st.v_out)
    throw Error(ctx.describe() + ": Q is at " + std::to_string(m.q0) + " V before the tested "
                "edges, not " + std::to_string(q0) + " V: the preparing sequence did not set "
                "it; lengthen kSettle or check the sequence");
  return m;
}

// The criterion: setup passes when Q takes the new data no more than
// kDegrade slower than the reference; a latch's hold when Q keeps the old
// data, moving less than kLevelFraction of the supply towards the new; a
// flop's hold when Q takes the old data no more than kDegrade slower than
// the reference; a pulse width when Q takes the new data.
bool passes(const TableCheck &c, bool rises, const Measured &m) {
  const StorageCell &st = *c.st;
  double q_new = qHigh(st, rises) ? st.v_out : 0.0, q_old = st.v_out - q_new;
  double tol = kLevelFraction * st.v_out;
  bool slow = !(m.dq <= (1.0 + kDegrade) * m.ref);
  switch (c.kind) {
    case ConstraintKind::Setup: return std::fabs(m.qend - q_new) < tol && !slow;
    case ConstraintKind::Hold: {
      if (st.flop) return std::fabs(m.qend - q_old) < tol && !slow;
      double moved = q_new > q_old ? m.qmax - q_old : q_old - m.qmin;
      return moved < tol && std::fabs(m.qend - q_old) < tol;
    }
    case ConstraintKind::MinPulseWidth: return std::fabs(m.qend - q_new) < tol;
  }
  return false;
}

// An enable's check: where the edge must store the data, Q takes it no
// more than kDegrade slower than the reference; where it must keep the
// stored value, Q moves less than kLevelFraction of the supply towards the
// other value and ends where it was.
bool outcomePasses(const StorageCell &st, const Copy &cp, const Measured &m) {
  double before = cp.q0_high ? st.v_out : 0.0, after = cp.q_after_high ? st.v_out : 0.0;
  double tol = kLevelFraction * st.v_out;
  if (cp.q_after_high == cp.q0_high) {
    double moved = cp.q0_high ? before - m.qmin : m.qmax - before;
    return moved < tol && std::fabs(m.qend - before) < tol;
  }
  return std::fabs(m.qend - after) < tol && m.dq <= (1.0 + kDegrade) * m.ref;
}

std::string measuredText(const Measured &m) {
  char text[128];
  if (std::isnan(m.ref))
    std::snprintf(text, sizeof text, "Q end %.3f V, max %.3f V, min %.3f V", m.qend, m.qmax,
                  m.qmin);
  else
    std::snprintf(text, sizeof text, "Q end %.3f V, delay %.2f ps (reference %.2f ps, %+.1f %%)",
                  m.qend, m.dq / 1e-12, m.ref / 1e-12, 100.0 * (m.dq / m.ref - 1.0));
  return text;
}

// Copy k of a deck, measured and judged.
ConstraintCopy judgeCopy(const PointDeck &d, const SpiceResult &r, const MeasureLog &log,
                         size_t k) {
  const Candidate &cand = d.cands[k];
  Measured m = readCopy(d, r, log, k);
  ConstraintCopy c;
  c.data_rises = cand.rises;
  const Copy &cp = d.copies[k];
  c.passed = cp.by_outcome ? outcomePasses(*d.check->st, cp, m) : passes(*d.check, cand.rises, m);
  c.q_end = m.qend;
  c.q_max = m.qmax;
  c.q_min = m.qmin;
  c.delay = m.dq;
  c.reference = m.ref;
  c.measured = candidateText(*d.check, cand) + ": " + measuredText(m) +
               (c.passed ? " passes" : " fails");
  return c;
}

// Accepted time points of a run's transient ("No. of Data Rows"), or 0.
long acceptedPoints(const std::string &output) {
  const std::string key = "No. of Data Rows :";
  size_t at = output.find(key);
  return at == std::string::npos ? 0 : std::atol(output.c_str() + at + key.size());
}

// Runs the decks, `workers` at a time; each deck's figures go to `out`.
std::vector<SpiceResult> runDecks(const std::vector<PointDeck> &decks, const std::string &dir,
                                  int workers, bool resume, std::vector<ConstraintDeck> &out) {
  NgspiceRunner runner(dir, ToolPaths::locate().spiceinit(), workers);
  runner.setResume(resume);
  std::vector<SpiceJob> jobs;
  for (const PointDeck &d : decks) jobs.push_back(d.job);
  std::vector<SpiceResult> res = runner.run(jobs, "independent timing-check check");
  for (size_t i = 0; i < decks.size(); ++i) {
    double copies = double(decks[i].copies.size());
    out.push_back({res[i].name, res[i].deck_path, decks[i].copies.size(),
                   acceptedPoints(res[i].output) / (decks[i].quiet_steps * copies),
                   res[i].seconds, res[i].reused});
  }
  return res;
}

// The storage cells to check: `names`, or every latch and flop of `lib`
// with timing checks.
std::vector<StorageCell> storageCells(const Library &lib, const std::vector<std::string> &names) {
  std::vector<StorageCell> out;
  out.reserve(names.empty() ? lib.cells.size() : names.size());
  if (names.empty()) {
    for (const Cell &c : lib.cells)
      if (c.ff || c.latch) out.push_back(storageOf(lib, c));
    return out;
  }
  for (const std::string &n : names) {
    const Cell *c = lib.cell(n);
    if (!c) throw Error("the library has no cell " + n + "; the timing-check check cannot "
                        "check it, name a cell of the library");
    out.push_back(storageOf(lib, *c));
  }
  return out;
}

// The tables of `cells` to check; a named cell without one is an error.
std::vector<TableCheck> checksOf(const std::vector<StorageCell> &cells,
                                 const ConstraintCheckOptions &opt) {
  std::vector<TableCheck> checks;
  for (const StorageCell &st : cells) {
    std::vector<TableCheck> own = tableChecks(st, opt.kinds);
    if (own.empty() && !opt.cells.empty())
      throw Error(st.cell->name + " has no timing-check table of the kinds asked; "
                  "characterize its timing checks or ask for other kinds");
    checks.insert(checks.end(), own.begin(), own.end());
  }
  if (checks.empty())
    throw Error("the library has no latch or flop with timing-check tables of the kinds asked; "
                "characterize with timing checks");
  return checks;
}

// A value's description before its candidates ran.
ConstraintValue valueOf(const TableCheck &c, const GridPoint &g) {
  ConstraintValue v;
  v.cell = c.st->cell->name;
  v.pin = c.pin->name;
  v.related_pin = c.timing->related_pin;
  v.timing_type = c.timing->timing_type;
  v.table = c.table;
  v.kind = c.kind;
  v.i = g.i;
  v.j = g.j;
  v.clock_slew = g.clock_slew;
  v.data_slew = g.data_slew;
  v.value = g.value;
  v.above.x = g.value + kConstraintMargin;
  v.below.x = g.value - kConstraintMargin;
  v.above.passed = v.below.passed = true;
  return v;
}

// Judges a deck's copies into its value's candidates.
void judgeDeck(const PointDeck &d, const SpiceResult &r, ConstraintValue &v) {
  MeasureLog log = parseMeasureLog(r.output);
  for (size_t k = 0; k < d.cands.size(); ++k) {
    ConstraintCandidate &cand = d.cands[k].side == Side::Above ? v.above : v.below;
    cand.copies.push_back(judgeCopy(d, r, log, k));
    cand.passed = cand.passed && cand.copies.back().passed;
  }
  v.decks += (v.decks.empty() ? "" : ", ") + r.deck_path;
}

// A pulse-width search's resolution: the characterizer's (1 ps).
constexpr double kSearchResolution = 1e-12;
// Rounds of a search after its ends: each narrows the bracket to
// 1 / (kCopiesPerDeck + 1) of its width, so 8 bring 390 ns to 1 ps.
constexpr int kSearchRounds = 8;

// A searched width at a grid point: the widest failing and the narrowest
// passing width tried.
struct WidthBracket {
  GridPoint grid;
  double lo = 0.0, hi = 0.0;
};

// Pulses of widths `xs[p]` at grid point `points[p]` of `c`, each storing
// `store_one`; returns each copy's verdict, per point in the order of xs.
std::vector<std::vector<bool>> tryWidths(const TableCheck &c, const std::vector<GridPoint> &points,
                                         const std::vector<std::vector<double>> &xs,
                                         bool store_one, const std::string &tag,
                                         const std::string &dir, int workers) {
  std::vector<PointDeck> decks;
  for (size_t p = 0; p < points.size(); ++p) {
    std::vector<Candidate> cands;
    for (double x : xs[p]) cands.push_back({Side::Probe, x, store_one});
    addDecks(c, points[p], p, cands, tag, dir, decks);
  }
  std::vector<ConstraintDeck> figures;
  std::vector<SpiceResult> res = runDecks(decks, dir, workers, true, figures);
  std::vector<std::vector<bool>> out(points.size());
  for (size_t i = 0; i < decks.size(); ++i) {
    MeasureLog log = parseMeasureLog(res[i].output);
    for (size_t k = 0; k < decks[i].cands.size(); ++k)
      out[decks[i].point].push_back(judgeCopy(decks[i], res[i], log, k).passed);
  }
  return out;
}

// The bracket after widths `xs` gave `passed`: its passing end the
// narrowest passing width, its failing end the widest failing one below it.
void narrow(WidthBracket &b, const std::vector<double> &xs, const std::vector<bool> &passed) {
  for (size_t k = 0; k < xs.size(); ++k)
    if (passed[k] && xs[k] < b.hi) b.hi = xs[k];
  for (size_t k = 0; k < xs.size(); ++k)
    if (!passed[k] && xs[k] > b.lo && xs[k] < b.hi) b.lo = xs[k];
}

// Each bracket's ends tried: 0 must fail and the table's value + margin
// must pass, or there is nothing to search between them.
void requireEnds(const TableCheck &c, std::vector<WidthBracket> &b, bool store_one,
                 const std::string &dir, int workers) {
  std::vector<GridPoint> points;
  std::vector<std::vector<double>> xs;
  for (const WidthBracket &w : b) {
    points.push_back(w.grid);
    xs.push_back({w.lo, w.hi});
  }
  std::vector<std::vector<bool>> ends =
      tryWidths(c, points, xs, store_one, store_one ? "store1_ends" : "store0_ends", dir, workers);
  for (size_t p = 0; p < b.size(); ++p)
    if (ends[p][0] || !ends[p][1])
      throw Error(c.where() + " " + b[p].grid.describe(c.kind) + ": storing a " +
                  (store_one ? "1" : "0") + ", a pulse of 0 ps " + (ends[p][0] ? "stores" :
                  "does not store") + " and the value + margin " + (ends[p][1] ? "stores" :
                  "does not store") + " (decks in " + dir + "); the search needs a failing "
                  "and a passing end: check the table and the deck");
}

// The narrowest pulse width of `c` storing `store_one` at each of this
// check's grid points: searched with this check's deck between 0 and the
// table's value + margin until the bracket is kSearchResolution wide; the
// passing end, as the characterizer's search gives it. Decks in `dir`,
// resumed.
std::vector<WidthBracket> searchWidths(const TableCheck &c, bool store_one,
                                       const std::string &dir, int workers) {
  std::vector<WidthBracket> b;
  for (const GridPoint &g : gridPoints(c)) b.push_back({g, 0.0, g.value + kConstraintMargin});
  requireEnds(c, b, store_one, dir, workers);
  for (int round = 1;; ++round) {
    std::vector<size_t> open;
    for (size_t p = 0; p < b.size(); ++p)
      if (b[p].hi - b[p].lo > kSearchResolution) open.push_back(p);
    if (open.empty()) return b;
    if (round > kSearchRounds)
      throw Error(c.where() + ": the pulse-width search did not narrow to " +
                  std::to_string(kSearchResolution) + " s in " + std::to_string(kSearchRounds) +
                  " rounds (decks in " + dir + "); raise kSearchRounds");
    std::vector<GridPoint> points;
    std::vector<std::vector<double>> xs(open.size());
    for (size_t o = 0; o < open.size(); ++o) {
      const WidthBracket &w = b[open[o]];
      points.push_back(w.grid);
      for (size_t k = 1; k <= kCopiesPerDeck; ++k)
        xs[o].push_back(w.lo + (w.hi - w.lo) * double(k) / double(kCopiesPerDeck + 1));
    }
    std::string tag = std::string(store_one ? "store1" : "store0") + "_r" + std::to_string(round);
    std::vector<std::vector<bool>> passed = tryWidths(c, points, xs, store_one, tag, dir, workers);
    for (size_t o = 0; o < open.size(); ++o) narrow(b[open[o]], xs[o], passed[o]);
  }
}

}  // namespace

const char *constraintKindName(ConstraintKind kind) {
  switch (kind) {
    case ConstraintKind::Setup: return "setup";
    case ConstraintKind::Hold: return "hold";
    case ConstraintKind::MinPulseWidth: return "min_pulse_width";
  }
  return "";
}

std::string ConstraintCandidate::describe() const {
  std::string s;
  for (const ConstraintCopy &c : copies) s += (s.empty() ? "" : "; ") + c.measured;
  return s;
}

std::string ConstraintValue::where() const {
  GridPoint g{i, j, clock_slew, data_slew, value};
  return cell + " " + pin + " " + timing_type + " " + related_pin + " " + table + " " +
         g.describe(kind);
}

double ConstraintCheckRun::ngspiceSeconds() const {
  double s = 0.0;
  for (const ConstraintDeck &d : decks) s += d.seconds;
  return s;
}

ConstraintCheckRun checkConstraints(const Library &lib, const std::string &run_dir,
                                    const ConstraintCheckOptions &opt) {
  std::string dir = absolutePath(run_dir);
  std::vector<StorageCell> cells = storageCells(lib, opt.cells);
  std::vector<TableCheck> checks = checksOf(cells, opt);
  ConstraintCheckRun run;
  std::vector<PointDeck> decks;
  for (const TableCheck &c : checks)
    for (const GridPoint &g : gridPoints(c)) {
      addDecks(c, g, run.values.size(), candidates(c, g), valueTag(g.value), dir, decks);
      run.values.push_back(valueOf(c, g));
    }
  std::vector<SpiceResult> res = runDecks(decks, dir, opt.workers, opt.resume, run.decks);
  for (size_t i = 0; i < decks.size(); ++i)
    judgeDeck(decks[i], res[i], run.values[decks[i].point]);
  return run;
}

EntryVerdict constraintVerdict(const ConstraintCheckRun &run) {
  EntryVerdict v;
  const ConstraintValue *first = nullptr;
  for (const ConstraintValue &c : run.values)
    if (!c.brackets()) {
      v.figure += 1.0;
      if (!first) first = &c;
    }
  v.tolerance = 0.0;
  v.pass = v.figure <= v.tolerance;
  if (first)
    v.where = first->where() + ": " +
              (first->above.passed ? "" : "above fails (" + first->above.describe() + ")") +
              (!first->above.passed && first->below.passed ? "; " : "") +
              (first->below.passed ? "below passes (" + first->below.describe() + ")" : "");
  else
    v.where = std::to_string(run.values.size()) + " values, each bracketed";
  return v;
}

namespace {

const char *const kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const char *const kPulseArc = "SLEEP_B min_pulse_width SLEEP_B";
// How far a characterization report's larger pulse width may stand from
// the library's value and still be that library's (the writer's rounding
// is far below it).
constexpr double kReportAgreement = 0.01e-12;

// This check on the latch's tables of `kind` alone, resumed in the run
// folder so that the faulted copy reads back the clean copy's decks of
// the values the fault leaves.
EntryCheck latchCheck(ConstraintKind kind) {
  return [kind](const Library &lib, const std::string &dir) {
    ConstraintCheckOptions o;
    o.cells = {kLatch};
    o.kinds = {kind};
    o.workers = defaultWorkers();
    o.resume = true;
    return constraintVerdict(checkConstraints(lib, dir, o));
  };
}

FaultOutcome latchFault(const FaultOptions &opt, const std::string &name, ConstraintKind kind,
                        const EntryPlant &plant) {
  return entryFault(name, opt.lib_path, {kLatch}, plant, latchCheck(kind),
                    opt.work_dir + "/" + faultId(name));
}

// Every value the fault moved must move by more than two margins: this
// deck's boundary stands up to 3 ps from the library's value and the
// candidates 5 ps from it, so a smaller move can hide between them.
void requireBeyondMargin(const Table &before, const Table &after, const std::string &what) {
  size_t moved = 0;
  for (size_t k = 0; k < before.values.size(); ++k) {
    double d = std::fabs(after.values[k] - before.values[k]);
    if (d == 0.0) continue;
    ++moved;
    if (d <= 2.0 * kConstraintMargin)
      throw Error(std::string(kLatch) + " " + what + ": value " + std::to_string(k) +
                  " moves by " + std::to_string(d / 1e-12) + " ps, within two margins of this "
                  "check; plant the fault on another table");
  }
  if (moved == 0)
    throw Error(std::string(kLatch) + " " + what + ": the fault moves no value; plant it on "
                "another table");
}

// The data-falling setup table doubled: its values (37.8 to 572.4 ps, at
// the checked points 172.5 and 138.9 ps) are all positive and above two
// margins, so doubling moves each past the candidates. The data-rising
// table is not: 4.9 ps at (0,0), and doubling a negative value moves the
// other way.
void setupDoubled(Library &lib) {
  Table &t = findTable(findArc(lib, kLatch, "D", "SLEEP_B", "setup_falling"), "fall_constraint");
  Table before = t;
  scaleTable(t, 2.0);
  requireBeyondMargin(before, t, "D setup_falling SLEEP_B fall_constraint x2");
}

// The hold arc's rise and fall exchanged: they differ by 137 to 509 ps.
void holdSwapped(Library &lib) {
  TimingArc &arc = findArc(lib, kLatch, "D", "SLEEP_B", "hold_falling");
  Table before = findTable(arc, "rise_constraint");
  swapTables(arc, "rise_constraint", "fall_constraint");
  requireBeyondMargin(before, findTable(arc, "rise_constraint"),
                      "D hold_falling SLEEP_B rise and fall swapped");
}

void pulseDoubled(Library &lib) {
  Table &t = findTable(findArc(lib, kLatch, "SLEEP_B", "SLEEP_B", "min_pulse_width"),
                       "rise_constraint");
  Table before = t;
  scaleTable(t, 2.0);
  requireBeyondMargin(before, t, std::string(kPulseArc) + " rise_constraint x2");
}

// The store-1 widths of the latch's pulse-width table, at every first
// index, from the characterization report beside `lib_path`
// (characterize.json "pulse_widths", src/char/Characterizer.cc) when it is
// this library's report; empty when there is none. Throws when it names
// this library but its larger width is not the library's value.
std::vector<std::pair<size_t, double>> reportedStoreOne(const std::string &lib_path,
                                                        const Table &t, std::string *source) {
  namespace fs = std::filesystem;
  std::string report = (fs::path(lib_path).parent_path() / "characterize.json").string();
  if (!fileExists(report)) return {};
  Json j = readJsonFile(report);
  if (!j.has("liberty") || !j.has("pulse_widths") ||
      fs::path(j["liberty"].str()).filename() != fs::path(lib_path).filename())
    return {};
  std::vector<std::pair<size_t, double>> out;
  const Json &rows = j["pulse_widths"];
  for (size_t k = 0; k < rows.size(); ++k) {
    const Json &r = rows[k];
    if (r["cell"].str() != kLatch || r["arc"].str() != kPulseArc ||
        r["table"].str() != "rise_constraint")
      continue;
    size_t i = size_t(r["i"].number());
    double one = r["store_1_s"].number(), larger = std::max(one, r["store_0_s"].number());
    if (i >= t.rows() || std::fabs(larger - t.at(i, 0)) > kReportAgreement)
      throw Error(report + ": pulse_widths row " + std::to_string(k) + " (" + kLatch + " " +
                  kPulseArc + ", index " + std::to_string(i) + ", the wider " +
                  std::to_string(larger / 1e-12) + " ps) is not the library " + lib_path +
                  "'s pulse width there; regenerate both with characterize, or move the "
                  "report away so that the fault searches the width itself");
    out.emplace_back(i, one);
  }
  *source = "from " + report;
  return out;
}

// The store-1 widths at this check's grid points, searched with its deck
// on the clean `lib` (the other points keep their value).
std::vector<std::pair<size_t, double>> searchedStoreOne(const Library &lib,
                                                        const std::string &dir,
                                                        std::string *source) {
  const Cell *cell = lib.cell(kLatch);
  if (!cell) throw Error(std::string("the library has no cell ") + kLatch);
  StorageCell st = storageOf(lib, *cell);
  std::vector<std::pair<size_t, double>> out;
  for (const TableCheck &c : tableChecks(st, {ConstraintKind::MinPulseWidth}))
    if (c.arc == kPulseArc && c.table == "rise_constraint")
      for (const WidthBracket &b : searchWidths(c, true, absolutePath(dir), defaultWorkers()))
        out.emplace_back(b.grid.i, b.hi);
  if (out.empty()) throw Error(std::string(kLatch) + " has no " + kPulseArc + " rise_constraint");
  *source = "searched with " + std::string(kDeck) + " in " + dir;
  return out;
}

// SLEEP_B's pulse width written as the pulse that stores a 1, the narrower
// (the table holds the wider of storing a 1 and a 0).
FaultOutcome pulseOverOneValue(const FaultOptions &opt) {
  const std::string name = "pulse width over one data value";
  std::string source;
  EntryPlant plant = [&](Library &lib) {
    Table &t = findTable(findArc(lib, kLatch, "SLEEP_B", "SLEEP_B", "min_pulse_width"),
                         "rise_constraint");
    std::vector<std::pair<size_t, double>> w = reportedStoreOne(opt.lib_path, t, &source);
    if (w.empty())
      w = searchedStoreOne(lib, opt.work_dir + "/" + faultId(name) + "/search", &source);
    Table before = t;
    for (auto [i, width] : w) t.at(i, 0) = width;
    requireBeyondMargin(before, t, std::string(kPulseArc) + " rise_constraint, store-1 widths " +
                        source);
  };
  FaultOutcome f = latchFault(opt, name, ConstraintKind::MinPulseWidth, plant);
  f.arc += " (store-1 widths " + source + ")";
  return f;
}

}  // namespace

std::vector<PlantedFault> constraintFaults() {
  return {
      {"setup x2",
       [](const FaultOptions &o) {
         return latchFault(o, "setup x2", ConstraintKind::Setup, setupDoubled);
       }},
      {"hold rise and fall swapped",
       [](const FaultOptions &o) {
         return latchFault(o, "hold rise and fall swapped", ConstraintKind::Hold, holdSwapped);
       }},
      {"pulse width over one data value", pulseOverOneValue},
      {"pulse width x2",
       [](const FaultOptions &o) {
         return latchFault(o, "pulse width x2", ConstraintKind::MinPulseWidth, pulseDoubled);
       }},
  };
}

}  // namespace aproscal
