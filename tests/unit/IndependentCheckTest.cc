// Independent check of the written timing checks: setup_*, hold_* and
// min_pulse_width of the latch (lpflow_inputisolatch_1, D against SLEEP_B)
// and the flop (dfxtp_1, D against CLK), tt_025C_1v80. At two grid points of
// every rise_constraint and fall_constraint, decks/indep_check.sp tries the
// table's value offset by kMargin on its passing side (it must pass) and on
// its failing side (it must fail), with a stimulus, measures and judgement
// of its own: nothing of the characterizer's benches, stimuli or searches is
// used, only the Liberty reader, the kit's netlists and paths, the models
// and the runner. It also tries two planted faults: every value doubled, and
// each pulse width written for one data value only (the smaller).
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

const char *const kDeck = "indep_check.sp";
const char *const kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const char *const kFlop = "sky130_fd_sc_hd__dfxtp_1";
// The grid points checked: (related pin slew index, constrained pin slew
// index) of setup and hold; the first index alone of a pulse width.
const std::vector<std::pair<size_t, size_t>> kGrid = {{0, 0}, {2, 1}};
// The criterion's degradation: the kit's violation_delay_degrade_pct (10 %)
// of a delay to Q; and how far, as a fraction of the supply, Q may stand
// from a level it is said to hold or take.
constexpr double kDegrade = 0.10, kLevelFraction = 0.10;
// Offset of each candidate from the table's value, on either side. The
// table's value is the passing end of the characterizer's search to 1 ps.
// This deck's own boundary, swept from -8 to +8 ps around every value
// checked, lies from 3 ps below it (the latch's setup, falling data, at
// (0,0); the flop's hold, rising data, at (0,0)) to 2 ps above it (the
// latch's hold at (2,1)): the two benches' cells saw different edges before
// the tested one, and a cell remembers them (1 ns of settling instead of 2
// moves the latch's hold boundary by 1 ps). 5 ps leaves 2 ps beyond the
// worst on either side. The criterion is steep there: at the point whose
// delay to Q varies least, the latch's setup (falling data) at (2,1), the
// two candidates are 8.8 % and 10.8 % slower than the reference.
constexpr double kMargin = 5e-12;
// Timeline of a copy: the preparing edges a phase apart (its slowest ramp
// plus kSettle), the output's window kSettle after the tested edges end;
// copy k starts at kStart + k x kStagger, so no two copies' breakpoints meet.
constexpr double kStart = 0.2e-9, kSettle = 2e-9, kStagger = 0.1e-9;
constexpr double kTstep = 10e-12, kTmax = 50e-12;
// Copies per deck: a transient's cost grows with its copies times the
// edges of all of them, so a grid point's candidates run in small decks.
constexpr size_t kCopiesPerDeck = 4;

enum class Kind { Setup, Hold, Pulse };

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

// The latch or flop as the check drives it.
struct Storage {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  bool flop = false;
  std::string data, clock, out;
  bool opens_high = true;  // a latch open high, a flop capturing on a rising edge
  bool q_follows = true;   // Q high when the stored data is high
  double v_in = 0.0, v_clock = 0.0, v_out = 0.0;
  double load = 0.0;       // the smallest load of Q's delay tables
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

Storage storageOf(const Library &lib, const Cell &cell) {
  Storage s;
  s.lib = &lib;
  s.cell = &cell;
  s.flop = cell.ff.has_value();
  if (!s.flop && !cell.latch)
    throw Error(cell.name + " is neither a latch nor a flop: it has no timing checks to check");
  std::string where = cell.name + (s.flop ? " ff" : " latch");
  std::string state = s.flop ? cell.ff->state : cell.latch->state;
  auto [data, data_true] = onePin(s.flop ? cell.ff->next_state : cell.latch->data_in, where);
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
  const Table *delay = outs[0]->timing[0].table("cell_rise");
  const TableTemplate *tt = delay ? lib.tableTemplate(delay->template_name) : nullptr;
  if (!tt || tt->variables.size() != 2)
    throw Error(where + ": Q's first arc has no two-variable cell_rise; the check's load is "
                "its smallest load, fix the library");
  bool load_first = tt->variables[0] == "total_output_net_capacitance";
  s.load = (load_first ? delay->index_1 : delay->index_2).front();
  return s;
}

// One constraint table to check.
struct TableCheck {
  const Storage *st = nullptr;
  Kind kind = Kind::Setup;
  std::string arc;           // "D setup_falling SLEEP_B"
  std::string table;         // rise_constraint or fall_constraint
  const Table *values = nullptr;  // index_1 the related (clock) pin's slew
  bool rise = true;               // the table's edge: data rising, or a high pulse

  std::string where() const { return st->cell->name + " " + arc + " " + table; }
};

Kind kindOf(const std::string &timing_type, const std::string &where) {
  if (timing_type.rfind("setup_", 0) == 0) return Kind::Setup;
  if (timing_type.rfind("hold_", 0) == 0) return Kind::Hold;
  if (timing_type == "min_pulse_width") return Kind::Pulse;
  throw Error(where + ": timing_type '" + timing_type + "' is not a check this test drives");
}

// Every rise_constraint and fall_constraint of the cell's timing checks.
std::vector<TableCheck> tableChecks(const Storage &st) {
  std::vector<TableCheck> out;
  for (const Pin &p : st.cell->pins)
    for (const TimingArc &t : p.timing) {
      if (!t.isConstraint()) continue;
      for (const char *name : {"rise_constraint", "fall_constraint"}) {
        const Table *v = t.table(name);
        if (!v) continue;
        TableCheck c{&st, Kind::Setup, t.id(p.name), name, v, name[0] == 'r'};
        c.kind = kindOf(t.timing_type, c.where());
        const TableTemplate *tt = st.lib->tableTemplate(v->template_name);
        if (!tt || tt->variables.empty() || tt->variables[0] != "related_pin_transition")
          throw Error(c.where() + ": template '" + v->template_name + "' does not index the "
                      "related pin's slew first; this check reads such tables only");
        if (c.kind == Kind::Pulse && !st.flop && c.rise != st.opens_high)
          throw Error(c.where() + ": a latch's pulse width at its closed level; this check "
                      "pulses a latch open only");
        out.push_back(c);
      }
    }
  return out;
}

// A grid point of a table: its indices, slews and value (s).
struct GridPoint {
  size_t i = 0, j = 0;
  double clock_slew = 0.0, data_slew = 0.0, value = 0.0;

  std::string describe(Kind kind) const {
    char text[128];
    if (kind == Kind::Pulse)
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
  bool pulse = c.kind == Kind::Pulse;
  if (pulse) j = 0;
  if (i >= t.rows() || j >= t.cols() || (!pulse && t.index_2.empty()))
    throw Error(c.where() + ": no grid point (" + std::to_string(i) + "," + std::to_string(j) +
                "); the check needs a 3x3 table (3 slews for a pulse width)");
  return {i, j, t.index_1[i], pulse ? t.index_1.front() : t.index_2[j], t.at(i, j)};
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
                  "as a bug of the test");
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
                  "report this as a bug of the test");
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
                  "last point; report this as a bug of the test");
  }

  std::vector<std::pair<double, double>> pts_;
};

// The full ramps of a grid point's edges.
struct Ramps {
  double open = 0.0, close = 0.0;   // clock: the active (capturing) edge, the other
  double to_new = 0.0, to_old = 0.0;  // data: to the tested value and back
};

Ramps rampsAt(const Storage &st, const Conventions &cv, const GridPoint &g, bool data_rises) {
  return {cv.ramp(g.clock_slew, st.opens_high), cv.ramp(g.clock_slew, !st.opens_high),
          cv.ramp(g.data_slew, data_rises), cv.ramp(g.data_slew, !data_rises)};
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
  double t0 = 0.0, tend = 0.0, stop = 0.0;
  bool q0_high = false;
  std::vector<Delay> delays;
};

// Whether Q is high when the stored data is (high).
bool qHigh(const Storage &st, bool high) { return st.q_follows == high; }

// A copy's levels: data before and after its tested edge, the clock's idle
// (closed) and active (open, capturing) levels.
struct Levels {
  double d_old, d_new, idle, active;

  Levels(const Storage &st, bool rises)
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
Copy latchSetup(const Storage &st, const Ramps &r, double x, bool rises, double t, double p) {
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
Copy latchHold(const Storage &st, const Ramps &r, double x, bool rises, double t, double p) {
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
Copy latchPulse(const Storage &st, const Ramps &r, double x, bool rises, double t, double p) {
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
Copy flopSetup(const Storage &st, const Ramps &r, double x, bool rises, double t, double p) {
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
Copy flopHold(const Storage &st, const Ramps &r, double x, bool rises, double t, double p) {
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
Copy flopPulse(const Storage &st, const Ramps &r, double x, bool rises, bool active_pulse,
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

// One copy of the cell for candidate x of a table's check.
Copy buildCopy(const TableCheck &c, const Ramps &r, double x, bool rises, double t, double p) {
  const Storage &st = *c.st;
  switch (c.kind) {
    case Kind::Setup: return st.flop ? flopSetup(st, r, x, rises, t, p)
                                     : latchSetup(st, r, x, rises, t, p);
    case Kind::Hold: return st.flop ? flopHold(st, r, x, rises, t, p)
                                    : latchHold(st, r, x, rises, t, p);
    case Kind::Pulse: break;
  }
  if (st.flop) return flopPulse(st, r, x, rises, c.rise == st.opens_high, t, p);
  return latchPulse(st, r, x, rises, t, p);
}

// What a candidate tries: the table's value offset to its passing side
// (must pass) or failing side (must fail), or a planted fault's value
// offset to the side where the fault shows: the value doubled, or a pulse
// width written for one data value only.
enum class Role { Pass, Fail, Doubled, OneValue };

const char *roleName(Role r) {
  switch (r) {
    case Role::Pass: return "value + margin";
    case Role::Fail: return "value - margin";
    case Role::Doubled: return "planted x2";
    case Role::OneValue: return "planted one-value";
  }
  return "";
}

// The planted one-value fault: each pulse width checked, written for the
// data value that needs the narrower pulse (stores_one: a 1), as the
// characterizer's searches of both values found it (characterize.json
// `pulse_widths` of `characterize --cells` of each cell;
// reports/reference_tt.md and reports/flop_tt.md). It is tried on the
// other value only: the fault shows when that one fails.
struct OneValueWidth {
  const char *cell, *table;
  size_t i;
  bool stores_one;
  double width;  // s
};
const OneValueWidth kOneValue[] = {
    {kLatch, "rise_constraint", 0, true, 56.51041667e-12},
    {kLatch, "rise_constraint", 2, true, 16.11328125e-12},
    {kFlop, "rise_constraint", 0, false, 49.44661458e-12},
    {kFlop, "rise_constraint", 2, false, 72.50976562e-12},
    {kFlop, "fall_constraint", 0, true, 89.30664063e-12},
    {kFlop, "fall_constraint", 2, false, 647.4609375e-12},
};

const OneValueWidth &oneValue(const TableCheck &c, const GridPoint &g) {
  for (const OneValueWidth &o : kOneValue)
    if (c.st->cell->name == o.cell && c.table == o.table && g.i == o.i) return o;
  throw Error(c.where() + " " + g.describe(c.kind) + ": no planted one-value width; add the "
              "point's narrower width to kOneValue");
}

struct Candidate {
  Role role;
  double x;
  bool rises;  // the data's tested edge rises (a pulse width: it stores a 1)
};

// A grid point's candidates: the value + kMargin, the value - kMargin and
// the doubled value offset by kMargin towards the value; a pulse width's
// each for both data values, and its one-value width + kMargin.
std::vector<Candidate> candidates(const TableCheck &c, const GridPoint &g) {
  double v = g.value;
  std::vector<std::pair<Role, double>> xs = {
      {Role::Pass, v + kMargin}, {Role::Fail, v - kMargin},
      {Role::Doubled, v >= 0.0 ? 2.0 * v - kMargin : 2.0 * v + kMargin}};
  std::vector<Candidate> out;
  if (c.kind != Kind::Pulse) {
    for (auto [role, x] : xs) out.push_back({role, x, c.rise});
    return out;
  }
  for (auto [role, x] : xs) {
    if (x < 0.0)
      throw Error(c.where() + " " + g.describe(c.kind) + ": the " + roleName(role) +
                  " candidate is a negative pulse width; check another grid point");
    for (bool rises : {true, false}) out.push_back({role, x, rises});
  }
  const OneValueWidth &one = oneValue(c, g);
  out.push_back({Role::OneValue, one.width + kMargin, !one.stores_one});
  return out;
}

// One copy's node of a pin.
std::string node(const std::string &pin, size_t k) { return toLower(pin) + "_" + std::to_string(k); }

// The deck's lists, copy by copy.
struct DeckLists {
  std::vector<DeckRecord> sources, duts, points, delays;
};

// A copy's records: its two sources, its instance, its levels and delays.
void addCopy(const Storage &st, const Conventions &cv, const CellNetlist &n, size_t k,
             const Copy &c, DeckLists &lists) {
  for (const auto &[pin, wave] : {std::pair{st.data, &c.data}, {st.clock, &c.clock}})
    lists.sources.push_back({{"name", node(pin, k)}, {"node", node(pin, k)},
                             {"pwl", wave->text()}});
  std::vector<std::pair<std::string, std::string>> map;
  for (const PgPin &p : st.cell->pg_pins) map.emplace_back(p.name, toLower(p.name));
  for (const Pin &p : st.cell->pins) map.emplace_back(p.name, node(p.name, k));
  lists.duts.push_back({{"k", std::to_string(k)}, {"ports", instancePorts(n, map)},
                        {"out", node(st.out, k)}});
  lists.points.push_back({{"k", std::to_string(k)}, {"out", node(st.out, k)},
                          {"t0", spiceNumber(c.t0)}, {"tend", spiceNumber(c.tend)}});
  for (const Delay &d : c.delays) {
    double in_v = d.from_clock ? st.v_clock : st.v_in;
    lists.delays.push_back(
        {{"k", std::to_string(k)}, {"name", d.name},
         {"in", node(d.from_clock ? st.clock : st.data, k)},
         {"in_th", spiceNumber((d.in_rises ? cv.in_rise : cv.in_fall) * in_v)},
         {"in_edge", d.in_rises ? "rise" : "fall"}, {"td", spiceNumber(d.td)},
         {"out", node(st.out, k)},
         {"out_th", spiceNumber((d.q_rises ? cv.out_rise : cv.out_fall) * st.v_out)},
         {"out_edge", d.q_rises ? "rise" : "fall"}});
  }
}

std::vector<DeckRecord> rails(const Storage &st) {
  std::vector<DeckRecord> records;
  for (const PgPin &p : st.cell->pg_pins)
    records.push_back({{"name", p.name}, {"node", toLower(p.name)},
                       {"volts", spiceNumber(st.lib->voltage(p.voltage_name))}});
  return records;
}

// One deck: a part of a table's grid point's candidates, a copy each.
struct PointDeck {
  const TableCheck *check = nullptr;
  GridPoint grid;
  size_t point = 0;  // the grid point's index among all checked
  std::vector<Candidate> cands;
  std::vector<Copy> copies;
  SpiceJob job;
  double quiet_steps = 0.0;
};

std::string jobName(const TableCheck &c, const GridPoint &g, size_t part) {
  std::string name = c.st->cell->name + "__" + c.arc + "_" + c.table + "_" +
                     std::to_string(g.i) + "_" + std::to_string(g.j) + "_" +
                     std::to_string(part);
  for (char &ch : name)
    if (!std::isalnum(static_cast<unsigned char>(ch)) && ch != '_') ch = '_';
  return name;
}

// One deck of a grid point's candidates.
PointDeck buildDeck(PointDeck d, size_t part, const DeckTemplate &tpl, const ToolPaths &tools,
                    const std::string &dir) {
  const TableCheck &c = *d.check;
  const GridPoint &g = d.grid;
  const Storage &st = *c.st;
  Conventions cv = Conventions::read(*st.lib);
  Corner corner = Corner::resolve(st.lib->default_operating_conditions, pdkRoot());
  CellNetlist n = readCellNetlist(KitPaths{pdkRoot()}.spice(), st.cell->name);
  std::string netlist = dir + "/cells/" + st.cell->name + ".sp";
  writeFileAtomic(netlist, n.text + "\n");
  DeckLists lists;
  double tstop = 0.0;
  for (size_t k = 0; k < d.cands.size(); ++k) {
    Ramps r = rampsAt(st, cv, g, d.cands[k].rises);
    double phase = std::max({r.open, r.close, r.to_new, r.to_old}) + kSettle;
    d.copies.push_back(buildCopy(c, r, d.cands[k].x, d.cands[k].rises,
                                 kStart + double(k) * kStagger, phase));
    addCopy(st, cv, n, k, d.copies.back(), lists);
    tstop = std::max(tstop, d.copies.back().stop);
  }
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
  d.job = {jobName(c, g, part), tpl.fill(v)};
  return d;
}

// A copy's measures (ref and dq: NaN where the copy has none).
struct Measured {
  double q0 = 0.0, qend = 0.0, qmax = 0.0, qmin = 0.0;
  double ref = std::nan(""), dq = std::nan("");
};

std::string candidateText(const TableCheck &c, const Candidate &cand) {
  char text[96];
  std::snprintf(text, sizeof text, "%s candidate %.4f ps, %s", roleName(cand.role),
                cand.x / 1e-12,
                c.kind == Kind::Pulse ? (cand.rises ? "storing 1" : "storing 0")
                                      : (cand.rises ? "data rising" : "data falling"));
  return text;
}

// Reads copy k; throws naming deck, cell, arc, point and candidate when a
// measure failed or the preparing sequence left Q elsewhere.
Measured readCopy(const PointDeck &d, const SpiceResult &r, const MeasureLog &log, size_t k) {
  const TableCheck &c = *d.check;
  const Storage &st = *c.st;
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
  const Storage &st = *c.st;
  double q_new = qHigh(st, rises) ? st.v_out : 0.0, q_old = st.v_out - q_new;
  double tol = kLevelFraction * st.v_out;
  bool slow = !(m.dq <= (1.0 + kDegrade) * m.ref);
  switch (c.kind) {
    case Kind::Setup: return std::fabs(m.qend - q_new) < tol && !slow;
    case Kind::Hold: {
      if (st.flop) return std::fabs(m.qend - q_old) < tol && !slow;
      double moved = q_new > q_old ? m.qmax - q_old : q_old - m.qmin;
      return moved < tol && std::fabs(m.qend - q_old) < tol;
    }
    case Kind::Pulse: return std::fabs(m.qend - q_new) < tol;
  }
  return false;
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

// A role's verdict at a grid point: it passes when each of its copies does.
struct Verdict {
  bool ran = false, passed = true;
  double x = 0.0;
  std::string detail;
};

// Judges a deck's copies into their grid point's verdicts by role.
void judgeDeck(const PointDeck &d, const SpiceResult &r, std::map<Role, Verdict> &out) {
  MeasureLog log = parseMeasureLog(r.output);
  for (size_t k = 0; k < d.cands.size(); ++k) {
    const Candidate &cand = d.cands[k];
    Measured m = readCopy(d, r, log, k);
    bool ok = passes(*d.check, cand.rises, m);
    Verdict &v = out[cand.role];
    v.ran = true;
    v.passed = v.passed && ok;
    v.x = cand.x;
    v.detail += std::string(v.detail.empty() ? "" : "; ") + candidateText(*d.check, cand) +
                ": " + measuredText(m) + (ok ? " passes" : " fails");
  }
}

// Accepted time points of a run's transient ("No. of Data Rows"), or 0.
long acceptedPoints(const std::string &output) {
  const std::string key = "No. of Data Rows :";
  size_t at = output.find(key);
  return at == std::string::npos ? 0 : std::atol(output.c_str() + at + key.size());
}

// Points checked and planted faults caught.
struct Tally {
  size_t points = 0, doubled_caught = 0, one_value = 0, one_value_caught = 0;
};

// The verdicts of a grid point and the decks they come from.
struct PointResult {
  std::map<Role, Verdict> roles;
  std::string decks;
};

void printPoint(const std::string &where, std::map<Role, Verdict> &v, bool doubled,
                bool one_value) {
  std::printf("%s\n  %+.0f ps: %s; %+.0f ps: %s; x2 (%.1f ps) %s", where.c_str(),
              kMargin / 1e-12, v[Role::Pass].passed ? "passes" : "FAILS", -kMargin / 1e-12,
              v[Role::Fail].passed ? "PASSES" : "fails", v[Role::Doubled].x / 1e-12,
              doubled ? "caught" : "not caught");
  if (v[Role::OneValue].ran)
    std::printf("; one-value (%.1f ps) %s", v[Role::OneValue].x / 1e-12,
                one_value ? "caught" : "not caught");
  std::printf("\n");
  for (Role r : {Role::Pass, Role::Fail, Role::Doubled, Role::OneValue})
    if (v[r].ran) std::printf("    %s\n", v[r].detail.c_str());
}

// A grid point's verdicts: the table's value passes kMargin above it and
// fails kMargin below it. The planted faults: the doubled value is caught
// when its candidate (on the doubled value's failing side for a positive
// value, its passing side for a negative one) gets the other verdict; it
// lies |value| - kMargin beyond the value, past this deck's boundary
// wherever |value| exceeds 2 kMargin. The one-value width is caught when
// it fails kMargin above.
void checkPoint(const PointDeck &d, PointResult &r, Tally &t) {
  const TableCheck &c = *d.check;
  std::map<Role, Verdict> &v = r.roles;
  std::string where = c.where() + " " + d.grid.describe(c.kind);
  std::string decks = " (decks " + r.decks + ")";
  std::string hint = c.kind == Kind::Pulse ? " (a pulse width must store a 1 and a 0: the table "
                                             "holds the larger width)" : "";
  EXPECT_TRUE(v[Role::Pass].passed)
      << where << decks << ": " << v[Role::Pass].detail << "; the library's value is too small"
      << hint << ", or this deck's boundary moved by more than kMargin: rerun the cell's "
      << "characterization and compare";
  EXPECT_FALSE(v[Role::Fail].passed)
      << where << decks << ": " << v[Role::Fail].detail << "; the library's value is larger "
      << "than the cell needs by more than kMargin (pessimistic), or this deck's boundary moved";
  bool doubled = d.grid.value >= 0.0 ? v[Role::Doubled].passed : !v[Role::Doubled].passed;
  bool one_value = v[Role::OneValue].ran && !v[Role::OneValue].passed;
  EXPECT_TRUE(doubled || std::fabs(d.grid.value) <= 2.0 * kMargin)
      << where << decks << ": the value doubled passes the check: " << v[Role::Doubled].detail;
  EXPECT_TRUE(one_value || !v[Role::OneValue].ran)
      << where << decks << ": the one-value width passes the check: "
      << v[Role::OneValue].detail;
  ++t.points;
  t.doubled_caught += doubled;
  t.one_value += v[Role::OneValue].ran;
  t.one_value_caught += one_value;
  printPoint(where, v, doubled, one_value);
}

// The decks of every table at kGrid (a pulse width's at each distinct first
// index), each grid point's candidates in parts of at most kCopiesPerDeck.
std::vector<PointDeck> allDecks(const std::vector<TableCheck> &checks, const std::string &dir,
                                size_t *points) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  std::vector<PointDeck> decks;
  *points = 0;
  for (const TableCheck &c : checks) {
    std::vector<size_t> done;
    for (auto [i, j] : kGrid) {
      if (c.kind == Kind::Pulse && std::find(done.begin(), done.end(), i) != done.end()) continue;
      done.push_back(i);
      GridPoint g = gridPoint(c, i, j);
      std::vector<Candidate> cands = candidates(c, g);
      for (size_t first = 0; first < cands.size(); first += kCopiesPerDeck) {
        size_t last = std::min(cands.size(), first + kCopiesPerDeck);
        PointDeck d;
        d.check = &c;
        d.grid = g;
        d.point = *points;
        d.cands.assign(cands.begin() + long(first), cands.begin() + long(last));
        decks.push_back(buildDeck(d, first / kCopiesPerDeck, tpl, tools, dir));
      }
      ++*points;
    }
  }
  return decks;
}

// Runs the decks (2 at a time), checks every grid point and prints each
// deck's accepted points per quiet step and copy (the step budget) and its
// seconds.
Tally runAll(const std::vector<PointDeck> &decks, size_t points, const std::string &dir) {
  NgspiceRunner runner(dir, ToolPaths::locate().spiceinit(), 2);
  std::vector<SpiceJob> jobs;
  for (const PointDeck &d : decks) jobs.push_back(d.job);
  std::vector<SpiceResult> res = runner.run(jobs, "independent check");
  std::vector<PointResult> results(points);
  double seconds = 0.0, densest = 0.0;
  for (size_t i = 0; i < decks.size(); ++i) {
    double copies = double(decks[i].copies.size());
    double density = acceptedPoints(res[i].output) / (decks[i].quiet_steps * copies);
    std::printf("%-72s %5.2f points/quiet step/copy, %.2f s\n", res[i].name.c_str(), density,
                res[i].seconds);
    seconds += res[i].seconds;
    densest = std::max(densest, density);
    PointResult &r = results[decks[i].point];
    judgeDeck(decks[i], res[i], r.roles);
    r.decks += (r.decks.empty() ? "" : ", ") + res[i].deck_path;
  }
  std::printf("ngspice: %.1f s over %zu decks; densest %.2f points per quiet step and copy\n",
              seconds, decks.size(), densest);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
  Tally t;
  for (size_t i = 0; i < decks.size(); ++i)
    if (i == 0 || decks[i].point != decks[i - 1].point)
      checkPoint(decks[i], results[decks[i].point], t);
  return t;
}

// 11 tables, 22 grid points, 28 decks, about 43 s of ngspice. The doubled
// value is caught at every point whose value exceeds 2 kMargin; of the two
// below (the latch's setup and hold, rising data, at (0,0): 4.9 and 4.5 ps)
// the hold's doubled value passes. The one-value width is caught at all 6
// pulse-width points.
TEST(IndependentCheck, EveryCheckTableHoldsAtTwoGridPointsOfAnIndependentDeck) {
  Library latch_lib = readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib");
  Library flop_lib = readLiberty(kCases + "/aproscal__tt_025C_1v80_dfxtp_1.lib");
  const Cell *latch = latch_lib.cell(kLatch), *flop = flop_lib.cell(kFlop);
  ASSERT_TRUE(latch && flop) << "the test libraries lack " << kLatch << " or " << kFlop;
  std::vector<Storage> cells = {storageOf(latch_lib, *latch), storageOf(flop_lib, *flop)};
  std::vector<TableCheck> checks;
  for (const Storage &st : cells)
    for (const TableCheck &c : tableChecks(st)) checks.push_back(c);
  // The latch: setup and hold, rise and fall, and its one pulse width; the
  // flop: the same and its pulse widths at both levels.
  ASSERT_EQ(checks.size(), 11u);
  size_t points = 0;
  std::vector<PointDeck> decks = allDecks(checks, kOut + "/indep_check", &points);
  Tally t = runAll(decks, points, kOut + "/indep_check");
  std::printf("%zu points; planted x2 caught at %zu; planted one-value caught at %zu of %zu\n",
              t.points, t.doubled_caught, t.one_value_caught, t.one_value);
  EXPECT_EQ(t.points, 22u);
}

}  // namespace
}  // namespace aproscal
