// The independent check of input pin capacitance (capacitance,
// rise_capacitance, fall_capacitance) and its planted faults. The pin is
// driven by ideal linear ramps at the slew the library used, toggled once
// before the measured edges, with the other inputs in the state the
// library's value was taken in and the output loaded as then; the charge
// into the pin over each settled window divided by the pin's supply is its
// rise or fall capacitance.
#include "validate/indep/PinCapCheck.hh"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "util/Text.hh"
#include "validate/Faults.hh"
#include "validate/indep/Common.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

namespace {

const char *const kDeck = "indep_pin_cap.sp";

// The stimulus: the prep rise starts at kPrepStart; every window lasts its
// ramp plus kSettle; a flop's capturing clock starts its kCaptureRamp edge
// kCaptureDelay after the pin's prep rise ended.
constexpr double kPrepStart = 100e-12;
constexpr double kSettle = 3e-9;
constexpr double kCaptureDelay = 500e-12;
constexpr double kCaptureRamp = 100e-12;
// The last part of each window whose charge shows the pin settled.
constexpr double kTail = 500e-12;
// The early window of a rise (after its ramp) over which a rise out of
// rest and a switched rise are compared; it ends before a capturing clock
// moves.
constexpr double kEarly = kCaptureDelay;

// Simulator settings of this check (not the characterization's).
constexpr double kReltol = 1e-5;
constexpr double kChgtol = 1e-17;
constexpr double kTstep = 10e-12;
constexpr double kTmax = 10e-12;

// Settled: the output within this share of its supply of its rail at each
// window's end, and the window's last kTail carrying at most this share of
// the window's charge (measured: 0.034 % at most, inputiso0p_1 A's fall,
// whose stack node creeps on; 0.02 % or less elsewhere).
constexpr double kRailShare = 0.01;
constexpr double kTailShare = 0.001;

using Levels = std::map<std::string, bool>;

// How one pin is driven: the library's point and the state around it.
struct PinSetup {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  const Pin *pin = nullptr;
  const Pin *out = nullptr;
  Levels side;          // the other inputs' levels
  std::string capture;  // a flop clock that captures the pin's high level first
  bool out_low = false, out_high = false;  // output with the pin low, high
  double slew = 0.0, load = 0.0;           // s, F
  std::string basis;                       // where slew and load come from
};

struct PinResult {
  PinSetup setup;
  double rise = 0.0, fall = 0.0;  // F, after a toggle
  // How much more a rise out of rest (the operating point) draws than a
  // switched rise over the same early window, as a share of the latter.
  double rest_excess = 0.0;
};

std::string where(const Cell &cell, const std::string &pin) {
  return "cell " + cell.name + " pin " + pin;
}

// A pin's supply: its related power pin's voltage.
double pinVolts(const Library &lib, const Cell &cell, const Pin &pin) {
  return pinLevels(lib, cell, pin).second;
}

// The first combinational arc a pin drives, or nullptr.
const TimingArc *firstCombArc(const Cell &cell, const std::string &pin, const Pin **out) {
  for (const Pin *o : cell.outputs())
    for (const TimingArc &t : o->timing)
      if (t.related_pin == pin && t.timing_type == "combinational") {
        *out = o;
        return &t;
      }
  return nullptr;
}

// The last delay arc of the cell's first output (its grid is the slews and
// loads of the cell's input decks).
const TimingArc &lastDelayArc(const Cell &cell, const Pin &out) {
  const TimingArc *last = nullptr;
  for (const TimingArc &t : out.timing)
    if (!t.isConstraint() && t.table("cell_rise")) last = &t;
  if (!last)
    throw Error("cell " + cell.name + " output " + out.name + " has no delay arc, so no "
                "slew and load for its input pins' capacitance; the check needs one");
  return *last;
}

std::vector<std::string> otherInputs(const Cell &cell, const std::string &pin) {
  std::vector<std::string> names;
  for (const Pin *p : cell.inputs())
    if (p->name != pin) names.push_back(p->name);
  return names;
}

// The one state of the other inputs in which `function` follows the pin
// and `when` holds. Throws when there is none or more than one.
Levels sensitizingState(const Cell &cell, const std::string &pin, const std::string &function,
                        const std::string &when) {
  FuncExpr f = FuncExpr::parse(function, where(cell, pin) + " function");
  std::vector<std::string> others = otherInputs(cell, pin);
  std::vector<Levels> found;
  for (size_t bits = 0; bits < (size_t{1} << others.size()); ++bits) {
    Levels s;
    for (size_t k = 0; k < others.size(); ++k) s[others[k]] = (bits >> k) & 1;
    if (!when.empty() && !FuncExpr::parse(when, where(cell, pin) + " when").eval(s)) continue;
    Levels lo = s, hi = s;
    lo[pin] = false;
    hi[pin] = true;
    if (f.eval(lo) != f.eval(hi)) found.push_back(s);
  }
  if (found.size() != 1)
    throw Error(where(cell, pin) + ": " + std::to_string(found.size()) + " states of the other "
                "inputs pass the pin to the output; the check knows which one the library's "
                "capacitance was taken in only when there is one (give the arc a when)");
  return found.front();
}

// A pin with a combinational arc: the arc's state at the arc's middle
// (slew, load) point. A latch's data pin passes through the open latch.
void setupFromArc(PinSetup &s, const TimingArc &arc) {
  const Table *t = arc.table("cell_rise");
  if (!t || t->index_1.empty() || t->index_2.empty())
    throw Error(where(*s.cell, s.pin->name) + ": arc " + arc.id(s.out->name) + " has no "
                "cell_rise table, so no slew and load for the pin's capacitance");
  s.slew = t->index_1[t->index_1.size() / 2];
  s.load = t->index_2[t->index_2.size() / 2];
  s.basis = "arc " + arc.id(s.out->name) + ", middle slew and load";
  if (s.cell->latch) {
    FuncExpr enable = FuncExpr::parse(s.cell->latch->enable, where(*s.cell, "enable"));
    std::string en = enable.variables().front();
    s.side[en] = enable.eval({{en, true}});  // open
    s.out_low = false;
    s.out_high = true;
    return;
  }
  s.side = sensitizingState(*s.cell, s.pin->name, s.out->function, arc.when);
  FuncExpr f = FuncExpr::parse(s.out->function, where(*s.cell, s.out->name));
  Levels lo = s.side, hi = s.side;
  lo[s.pin->name] = false;
  hi[s.pin->name] = true;
  s.out_low = f.eval(lo);
  s.out_high = f.eval(hi);
}

// The inputs next_state reads other than `pin` (the stored value's
// variables are not inputs).
std::vector<std::string> nextStatePins(const Cell &c, const FuncExpr &next,
                                       const std::string &pin) {
  std::vector<std::string> pins;
  for (const std::string &v : next.variables())
    if (v != pin && v != c.ff->state && v != c.ff->state_n) pins.push_back(v);
  return pins;
}

// next_state under `levels`, the same whatever the flop stores; empty when
// the stored value decides it.
std::optional<bool> nextWhateverStored(const Cell &c, const FuncExpr &next, Levels levels) {
  std::optional<bool> out;
  for (bool stored : {false, true}) {
    levels[c.ff->state] = stored;
    if (!c.ff->state_n.empty()) levels[c.ff->state_n] = !stored;
    bool v = next.eval(levels);
    if (out && *out != v) return std::nullopt;
    out = v;
  }
  return out;
}

// Every assignment of `pins` that `keep` accepts.
std::vector<Levels> assignmentsWhere(const std::vector<std::string> &pins,
                                     const std::function<bool(const Levels &)> &keep) {
  std::vector<Levels> out;
  for (size_t bits = 0; bits < (size_t{1} << pins.size()); ++bits) {
    Levels l;
    for (size_t k = 0; k < pins.size(); ++k) l[pins[k]] = (bits >> k) & 1;
    if (keep(l)) out.push_back(l);
  }
  return out;
}

// A flop's other next_state inputs while `pin` toggles. The clock: the one
// state in which next_state is low whatever the flop stores (data low; an
// enable flop's enable at its capturing level too). Another input: the
// one state in which next_state follows it whatever the flop stores (an
// enable flop's data: the enable capturing), or, where none does (the
// enable itself), every other input low.
Levels flopSides(const Cell &c, const FuncExpr &next, const std::string &pin, bool is_clock) {
  std::vector<std::string> others = nextStatePins(c, next, pin);
  std::vector<Levels> found = assignmentsWhere(others, [&](const Levels &l) {
    if (is_clock) return nextWhateverStored(c, next, l) == std::optional<bool>(false);
    Levels lo = l, hi = l;
    lo[pin] = false;
    hi[pin] = true;
    std::optional<bool> at_lo = nextWhateverStored(c, next, lo);
    std::optional<bool> at_hi = nextWhateverStored(c, next, hi);
    return at_lo && at_hi && *at_lo != *at_hi;
  });
  if (found.empty() && !is_clock) {
    Levels low;
    for (const std::string &o : others) low[o] = false;
    return low;
  }
  if (found.size() != 1)
    throw Error(where(c, pin) + ": " + std::to_string(found.size()) + " states of the other "
                "next_state inputs " + (is_clock ? "make it low whatever the flop stores" :
                "make it follow the pin") + " (next_state '" + c.ff->next_state + "'); the check "
                "knows the library's state only when there is one, extend flopSides");
  return found.front();
}

// The output's level once the flop stores `stored`.
bool outputStoring(const Cell &c, const Pin &out, bool stored) {
  Levels l{{c.ff->state, stored}};
  if (!c.ff->state_n.empty()) l[c.ff->state_n] = !stored;
  return FuncExpr::parse(out.function, where(c, out.name) + " function").eval(l);
}

// A flop's input without a combinational arc: the clock toggles in the
// state flopSides gives, having captured low; another input toggles with
// the clock held active after capturing in that state with the pin high.
void setupFlopQuiet(PinSetup &s, const std::string &clock) {
  const Cell &c = *s.cell;
  FuncExpr next = FuncExpr::parse(c.ff->next_state, where(c, "next_state"));
  bool is_clock = s.pin->name == clock;
  s.side = flopSides(c, next, s.pin->name, is_clock);
  if (is_clock) {
    s.out_low = s.out_high = outputStoring(c, *s.out, false);
    return;
  }
  Levels at_capture = s.side;
  at_capture[s.pin->name] = true;
  std::optional<bool> stored = nextWhateverStored(c, next, at_capture);
  if (!stored)
    throw Error(where(c, s.pin->name) + ": the capture with the pin high stores what the flop "
                "held before (next_state '" + c.ff->next_state + "'), which the check does "
                "not know; extend setupFlopQuiet");
  s.side[clock] = FuncExpr::parse(c.ff->clocked_on, where(c, "clocked_on")).eval({{clock, true}});
  s.capture = clock;
  s.out_low = s.out_high = outputStoring(c, *s.out, *stored);
}

// A storage pin with no combinational arc, toggled with the output still:
// a flop's pins as setupFlopQuiet drives them; a latch's enable with data
// low.
void setupQuiet(PinSetup &s) {
  const Cell &c = *s.cell;
  const TimingArc &arc = lastDelayArc(c, *s.out);
  const Table *t = arc.table("cell_rise");
  s.slew = t->index_1[t->index_1.size() / 2];
  s.load = t->index_2.front();
  s.basis = "no combinational arc: middle slew, first load of " + arc.id(s.out->name);
  if (c.ff) {
    FuncExpr clocked = FuncExpr::parse(c.ff->clocked_on, where(c, "clocked_on"));
    setupFlopQuiet(s, clocked.variables().front());
    return;
  }
  if (!c.latch)
    throw Error(where(c, s.pin->name) + ": a combinational cell's pin without a combinational "
                "arc; the check has no state for it");
  std::string clock = FuncExpr::parse(c.latch->enable, where(c, "enable")).variables().front();
  if (s.pin->name == clock) {
    for (const std::string &d : FuncExpr::parse(c.latch->data_in, where(c, "data")).variables())
      s.side[d] = false;
    s.out_low = s.out_high = false;
  } else {
    throw Error(where(c, s.pin->name) + ": a latch pin that is neither enable nor a data pin "
                "with an arc; the check has no state for it");
  }
}

PinSetup pinSetup(const Library &lib, const Cell &cell, const Pin &pin) {
  PinSetup s;
  s.lib = &lib;
  s.cell = &cell;
  s.pin = &pin;
  if (const TimingArc *arc = firstCombArc(cell, pin.name, &s.out)) {
    setupFromArc(s, *arc);
    return s;
  }
  if (cell.outputs().empty())
    throw Error("cell " + cell.name + " has no output; the check loads the first output");
  s.out = cell.outputs().front();
  setupQuiet(s);
  return s;
}

std::string node(const std::string &pin_name) { return "s_" + toLower(pin_name); }

std::string captureSpec(const PinSetup &s, double vin, double t_prep_end) {
  double active = s.side.at(s.capture) ? vin : 0.0, idle = vin - active;
  double t0 = t_prep_end + kCaptureDelay;
  return "PWL(0 " + spiceNumber(idle) + " " + spiceNumber(t0) + " " + spiceNumber(idle) + " " +
         spiceNumber(t0 + kCaptureRamp) + " " + spiceNumber(active) + ")";
}

struct PinTimes {
  double t_prep, t1, t3, t5, tstop;
  std::string pwl;
};

// Prep rise at kPrepStart, prep fall, measured rise at t1, measured fall
// at t3, end at t5; every window its ramp plus kSettle.
PinTimes pinTimes(const PinSetup &s, double vin) {
  double up = rampTime(*s.lib, s.slew, true), down = rampTime(*s.lib, s.slew, false);
  double w = std::max(up, down) + kSettle;
  PinTimes t;
  t.t_prep = kPrepStart;
  double t_prep_fall = t.t_prep + w;
  t.t1 = t_prep_fall + w;
  t.t3 = t.t1 + w;
  t.t5 = t.t3 + w;
  t.tstop = t.t5 + kTail;
  auto at = [](double time, double v) { return spiceNumber(time) + " " + spiceNumber(v) + " "; };
  t.pwl = at(0, 0) + at(t.t_prep, 0) + at(t.t_prep + up, vin) + at(t_prep_fall, vin) +
          at(t_prep_fall + down, 0) + at(t.t1, 0) + at(t.t1 + up, vin) + at(t.t3, vin) +
          at(t.t3 + down, 0) + at(t.tstop, 0);
  t.pwl.pop_back();
  return t;
}

std::vector<DeckRecord> sideSources(const PinSetup &s, double t_prep_end) {
  std::vector<DeckRecord> sides;
  for (const std::string &name : otherInputs(*s.cell, s.pin->name)) {
    if (!s.side.count(name))
      throw Error(where(*s.cell, s.pin->name) + ": no level for the other input " + name +
                  "; the state the check chose leaves it open");
    double v = pinVolts(*s.lib, *s.cell, *s.cell->pin(name));
    std::string spec = name == s.capture ? captureSpec(s, v, t_prep_end)
                                         : "DC " + spiceNumber(s.side.at(name) ? v : 0.0);
    sides.push_back({{"name", node(name)}, {"node", node(name)}, {"spec", spec}});
  }
  return sides;
}

std::string instanceOf(const PinSetup &s, const CellNetlist &net) {
  std::vector<std::pair<std::string, std::string>> map;
  for (const Pin &p : s.cell->pins)
    map.push_back({p.name, p.name == s.pin->name ? "pin" : p.isOutput() ? "out" : node(p.name)});
  for (const PgPin &pg : s.cell->pg_pins) map.push_back({pg.name, toLower(pg.name)});
  return instancePorts(net, map);
}

std::string deckName(const PinSetup &s) { return s.cell->name + "__" + s.pin->name; }

SpiceJob pinJob(const PinSetup &s, const DeckTemplate &deck, const ToolPaths &tools,
                const Corner &corner, const std::string &netlist_file, const CellNetlist &net) {
  double vin = pinVolts(*s.lib, *s.cell, *s.pin);
  PinTimes t = pinTimes(s, vin);
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section)).set("netlist", netlist_file);
  v.set("reltol", kReltol).set("chgtol", kChgtol).set("temp", corner.temperature);
  std::vector<DeckRecord> rails;
  for (const PgPin &pg : s.cell->pg_pins)
    rails.push_back({{"name", toLower(pg.name)}, {"node", toLower(pg.name)},
                     {"volts", spiceNumber(s.lib->voltage(pg.voltage_name))}});
  v.setList("rails", rails);
  v.setList("sides", sideSources(s, t.t_prep + rampTime(*s.lib, s.slew, true)));
  v.set("pwl", t.pwl).set("ports", instanceOf(s, net)).set("cell", s.cell->name);
  v.set("load", s.load).set("tstep", kTstep).set("tstop", t.tstop).set("tmax", kTmax);
  v.set("t1", t.t1).set("t3", t.t3).set("t5", t.t5).set("tail", kTail);
  v.set("t3_tail", t.t3 - kTail).set("t5_tail", t.t5 - kTail);
  double early = rampTime(*s.lib, s.slew, true) + kEarly;
  v.set("early", early).set("t_prep", t.t_prep).set("t_prep_early", t.t_prep + early);
  v.set("t1_early", t.t1 + early);
  StepCap(deck.name()).addTran(kTstep, t.tstop, kTmax).set(v);  // its budget in StepCap.cc
  return {deckName(s), deck.fill(v)};
}

// The output at `at` must sit within kRailShare of its supply of the rail
// `high` names.
void requireRail(const PinSetup &s, double volts, bool high, const MeasureContext &ctx,
                 const std::string &at) {
  double vout = pinVolts(*s.lib, *s.cell, *s.out);
  double rail = high ? vout : 0.0;
  if (std::fabs(volts - rail) > kRailShare * vout)
    throw Error("output " + s.out->name + " at " + spiceNumber(volts) + " V " + at + ", not at " +
                spiceNumber(rail) + " V, at " + ctx.describe() +
                "; the side state or the window is wrong for this pin (lengthen kSettle in "
                "src/validate/indep/PinCapCheck.cc)");
}

void requireSettled(double q, double q_tail, const MeasureContext &ctx, const std::string &edge) {
  if (std::fabs(q_tail) > kTailShare * std::fabs(q))
    throw Error("the pin still draws " + spiceNumber(q_tail) + " C in the last " +
                spiceNumber(kTail) + " s of its " + edge + " window (" + spiceNumber(q) +
                " C in all) at " + ctx.describe() +
                "; lengthen kSettle in src/validate/indep/PinCapCheck.cc");
}

PinResult readPin(const PinSetup &s, const SpiceResult &r) {
  MeasureContext ctx{r.deck_path, s.cell->name, "pin " + s.pin->name,
                     "slew " + spiceNumber(s.slew) + " s, load " + spiceNumber(s.load) + " F"};
  MeasureLog log = parseMeasureLog(r.output);
  auto get = [&](const std::string &name) { return requireMeasure(log, 0, name, ctx); };
  requireRail(s, get("v_t1"), s.out_low, ctx, "before the measured rise");
  requireRail(s, get("v_t3"), s.out_high, ctx, "after the measured rise");
  requireRail(s, get("v_t5"), s.out_low, ctx, "after the measured fall");
  double q_r = get("q_r"), q_f = get("q_f");
  requireSettled(q_r, get("q_r_tail"), ctx, "rise");
  requireSettled(q_f, get("q_f_tail"), ctx, "fall");
  if (q_r >= 0.0 || q_f <= 0.0)
    throw Error("the pin takes " + spiceNumber(-q_r) + " C on its rise and gives back " +
                spiceNumber(q_f) + " C on its fall at " + ctx.describe() +
                "; a pin's capacitance takes charge on both: the deck drives no pin, check "
                "the instance's ports");
  double vin = pinVolts(*s.lib, *s.cell, *s.pin);
  PinResult p;
  p.setup = s;
  p.rise = -q_r / vin;
  p.fall = q_f / vin;
  p.rest_excess = get("q_rest") / get("q_r_early") - 1.0;
  return p;
}

// The library's three values of a pin.
struct LibCaps {
  double rise = 0.0, fall = 0.0, mean = 0.0;
};

double libValue(const std::optional<double> &v, const PinSetup &s, const char *attr) {
  if (!v)
    throw Error(where(*s.cell, s.pin->name) + " has no " + attr + "; the characterization "
                "writes one for every input pin, so the library is stale or not written by "
                "aproscal: characterize the cell again");
  return *v;
}

LibCaps libCaps(const PinSetup &s) {
  return {libValue(s.pin->rise_capacitance, s, "rise_capacitance"),
          libValue(s.pin->fall_capacitance, s, "fall_capacitance"),
          libValue(s.pin->capacitance, s, "capacitance")};
}

// Tolerance, as a share of the simulated value. Measured residual: the
// worst |library / simulated - 1| over the 14 input pins of the kept tt
// libraries (the 8 lpflow cells and dfxtp_1) and their three values,
// the rise out of rest (below) taken off, is 0.15 % (inputiso0p_1 A's rise
// 1.30 % less its 1.15 % rest excess; inputisolatch_1 D's fall 0.14 %);
// every other value 0.1 % or less. This check's own numerical spread
// (against reltol 1e-6 with a 1 ps step) is 0.04 % at most, and the window
// length moves inputiso0p_1 A's fall by 0.07 % per ns (its creeping node).
constexpr double kTol = 0.0025;

// The characterization's rise of a pin starts from the operating point
// (the pin at rest since time 0); this check's rise follows a toggle. Where
// a pin's stack holds an internal node that the operating point leaves at
// another level than switching does (inputiso0p_1 A: the node between its
// two n-channel devices; inputisolatch_1 D likewise), a rise out of rest
// draws more (measured by this deck: 1.15 % and 0.93 %; 0.02 % or less on
// the other pins). The rise tolerance adds that excess, measured per pin;
// the fall starts from a switched state in both and takes kTol alone.
struct Tolerance {
  double rise, fall, mean;
};

Tolerance toleranceOf(const PinResult &p) {
  double rest = std::max(0.0, p.rest_excess);
  return {kTol + rest, kTol, kTol + 0.5 * rest};
}

// The three values of one simulated pin.
std::vector<PinCapValue> valuesOf(const PinResult &p) {
  LibCaps lib = libCaps(p.setup);
  Tolerance tol = toleranceOf(p);
  auto value = [&p](const char *table, double measured, double lib_value, double other,
                    double share) {
    PinCapValue v;
    v.cell = p.setup.cell->name;
    v.pin = p.setup.pin->name;
    v.table = table;
    v.basis = p.setup.basis;
    v.measured = measured;
    v.lib = lib_value;
    v.lib_other = other;
    v.tolerance = share * std::fabs(measured);
    v.rest_excess = p.rest_excess;
    return v;
  };
  return {value("rise_capacitance", p.rise, lib.rise, lib.fall, tol.rise),
          value("fall_capacitance", p.fall, lib.fall, lib.rise, tol.fall),
          value("capacitance", 0.5 * (p.rise + p.fall), lib.mean, lib.mean, tol.mean)};
}

// The cells of `lib` that `names` lists, every cell when it is empty.
std::vector<const Cell *> cellsToCheck(const Library &lib, const std::vector<std::string> &names) {
  std::vector<const Cell *> cells;
  if (names.empty()) {
    for (const Cell &c : lib.cells) cells.push_back(&c);
    return cells;
  }
  for (const std::string &n : names) {
    const Cell *c = lib.cell(n);
    if (!c)
      throw Error("library " + lib.name + " has no cell " + n + "; the pin-capacitance check "
                  "can only check the cells it holds: name one of them");
    cells.push_back(c);
  }
  return cells;
}

// Every input pin's setup and deck; the cells' netlists written to `dir`.
struct PinDecks {
  std::vector<PinSetup> setups;
  std::vector<SpiceJob> jobs;
};

PinDecks pinDecks(const Library &lib, const std::vector<const Cell *> &cells,
                  const ToolPaths &tools, const std::string &dir) {
  DeckTemplate deck(tools.decks_dir, kDeck);
  Corner corner = Corner::resolve(lib.default_operating_conditions, pdkRoot());
  PinDecks out;
  for (const Cell *cell : cells) {
    CellNetlist net = readCellNetlist(KitPaths{pdkRoot()}.spice(), cell->name);
    std::string netlist_file = dir + "/" + cell->name + ".sp";
    writeFileAtomic(netlist_file, net.text + "\n");
    for (const Pin *p : cell->inputs()) {
      out.setups.push_back(pinSetup(lib, *cell, *p));
      out.jobs.push_back(pinJob(out.setups.back(), deck, tools, corner, netlist_file, net));
    }
  }
  if (out.jobs.empty())
    throw Error("library " + lib.name + ": the checked cells have no input pin; the "
                "pin-capacitance check needs a cell with inputs");
  return out;
}

// The faulted cell and pin of "capacitance x2": clkinvkapwr_1's one
// input, one deck.
constexpr const char *kDoubledCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
constexpr const char *kDoubledPin = "A";
constexpr const char *kDoubledName = "capacitance x2";
constexpr const char *kSwapName = "pin capacitance rise and fall swapped";

EntryCheck pinCapCheck() {
  return [](const Library &lib, const std::string &run_dir) {
    return pinCapVerdict(measurePinCaps(lib, run_dir, defaultWorkers()).values);
  };
}

Pin &plantPin(Library &lib, const std::string &cell, const std::string &pin) {
  Cell *c = lib.cell(cell);
  Pin *p = c ? c->pin(pin) : nullptr;
  if (!p)
    throw Error("the library has no pin " + pin + " on cell " + cell +
                "; cannot plant the fault into it: give a library of the lpflow cells");
  return *p;
}

FaultOutcome capacitanceDoubled(const FaultOptions &opt) {
  EntryPlant plant = [](Library &lib) {
    Pin &a = plantPin(lib, kDoubledCell, kDoubledPin);
    if (!a.capacitance)
      throw Error(std::string(kDoubledCell) + " pin " + kDoubledPin + " has no capacitance; "
                  "cannot plant the fault into it: characterize the cell again");
    *a.capacitance *= 2.0;
  };
  return entryFault(kDoubledName, opt.lib_path, {kDoubledCell}, plant, pinCapCheck(),
                    opt.work_dir + "/" + faultId(kDoubledName));
}

// An input pin and how far apart its library rise and fall are, as a share
// of its fall.
struct RiseFallGap {
  std::string cell, pin;
  double share = -1.0;
};

RiseFallGap widestRiseFall(const Library &lib) {
  RiseFallGap widest;
  for (const Cell &c : lib.cells)
    for (const Pin *p : c.inputs())
      if (p->rise_capacitance && p->fall_capacitance) {
        double share = std::fabs(*p->rise_capacitance / *p->fall_capacitance - 1.0);
        if (share > widest.share) widest = {c.name, p->name, share};
      }
  return widest;
}

// rise_capacitance and fall_capacitance swapped on the input pin whose two
// differ most, caught through its fall value: the fall's tolerance is kTol,
// the rise's adds the pin's rest excess. A full transition draws the same
// charge up as down, so only a pin whose rise starts from rest in the
// characterization differs by more than kTol; in the kept tt library
// (tests/cases/aproscal__tt_025C_1v80_lvf.lib) that is inputiso0p_1 A,
// its rise 1.37 % above its fall against kTol's 0.25 % (inputisolatch_1 D
// next, 1.03 %; every other pin 0.1 % or less).
FaultOutcome riseFallSwapped(const FaultOptions &opt) {
  RiseFallGap g = widestRiseFall(readLiberty(opt.lib_path));
  if (g.share <= kTol)
    throw Error("no input pin of " + opt.lib_path + " has rise_capacitance and "
                "fall_capacitance more than the check's " + formatPercent(kTol) + " apart (widest: " +
                g.cell + " pin " + g.pin + ", " + formatPercent(g.share) + "): a swap cannot "
                "show; plant it into a library whose rise and fall differ");
  EntryPlant plant = [g](Library &lib) {
    Pin &p = plantPin(lib, g.cell, g.pin);
    std::swap(p.rise_capacitance, p.fall_capacitance);
  };
  return entryFault(kSwapName, opt.lib_path, {g.cell}, plant, pinCapCheck(),
                    opt.work_dir + "/" + faultId(kSwapName));
}

}  // namespace

std::string PinCapValue::where() const {
  return "cell " + cell + " pin " + pin + " " + table + " (" + basis + ")";
}

double PinCapValue::figure() const { return std::fabs(measured - lib) / tolerance; }

bool PinCapValue::pass() const { return std::fabs(measured - lib) <= tolerance; }

PinCapMeasurement measurePinCaps(const Library &lib, const std::string &run_dir, int workers,
                                 const std::vector<std::string> &cells) {
  ToolPaths tools = ToolPaths::locate();
  makeDirs(run_dir);
  std::string dir = absolutePath(run_dir);
  PinDecks d = pinDecks(lib, cellsToCheck(lib, cells), tools, dir);
  NgspiceRunner runner(dir, tools.spiceinit(), workers);
  runner.setResume(true);
  std::vector<SpiceResult> res = runner.run(d.jobs, "independent pin capacitance");
  PinCapMeasurement m;
  for (size_t k = 0; k < d.setups.size(); ++k) {
    for (const PinCapValue &v : valuesOf(readPin(d.setups[k], res[k]))) m.values.push_back(v);
    m.decks += 1;
    m.reused += res[k].reused ? 1 : 0;
    m.ngspice_seconds += res[k].seconds;
  }
  return m;
}

EntryVerdict pinCapVerdict(const std::vector<PinCapValue> &values) {
  if (values.empty())
    throw Error("no pin-capacitance value to judge: the measurement checked no input pin; "
                "measure a library with input pins first");
  const PinCapValue *worst = &values.front();
  bool pass = true;
  for (const PinCapValue &v : values) {
    pass = pass && v.pass();
    if (v.figure() > worst->figure()) worst = &v;
  }
  EntryVerdict out;
  out.where = worst->where();
  out.figure = worst->figure();
  out.tolerance = 1.0;
  out.pass = pass;
  return out;
}

std::vector<PlantedFault> pinCapFaults() {
  return {{kDoubledName, capacitanceDoubled}, {kSwapName, riseFallSwapped}};
}

}  // namespace aproscal
