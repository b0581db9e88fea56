// Independent check of the written input-pin capacitances (capacitance,
// rise_capacitance, fall_capacitance) of the kept tt libraries: every input
// pin of the 8 lpflow cells and of dfxtp_1, simulated by a deck of its own
// (decks/indep_pin_cap.sp) that shares no deck, stimulus or measure with
// the characterization. The pin is driven by ideal linear ramps at the
// slew the library used, toggled once before the measured edges, with the
// other inputs in the state the library's value was taken in and the
// output loaded as then; the charge into the pin over each settled window
// divided by the pin's supply is its rise or fall capacitance.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "validate/indep/Common.hh"
#include "TestPaths.hh"

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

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

struct CheckedCell {
  std::string lib_file;  // in kCases
  std::string cell;
};

const std::vector<CheckedCell> &checkedCells() {
  static const std::vector<CheckedCell> cells = {
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_inputiso0p_1"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_inputiso1n_1"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_isobufsrc_4"},
      {"aproscal__tt_025C_1v80_lvf.lib", "sky130_fd_sc_hd__lpflow_inputisolatch_1"},
      {"aproscal__tt_025C_1v80_dfxtp_1.lib", "sky130_fd_sc_hd__dfxtp_1"},
  };
  return cells;
}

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
  double seconds = 0.0;  // the deck's ngspice run
};

std::string where(const Cell &cell, const std::string &pin) {
  return "cell " + cell.name + " pin " + pin;
}

double pinVolts(const Library &lib, const Cell &cell, const Pin &pin) {
  const PgPin *pg = cell.pgPin(pin.related_power_pin);
  if (!pg)
    throw Error(where(cell, pin.name) + ": related_power_pin '" + pin.related_power_pin +
                "' is no pg_pin of the cell; fix the library before checking its capacitance");
  return lib.voltage(pg->voltage_name);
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

// A storage pin with no combinational arc, toggled with the output still:
// a flop's clock with data low; a flop's data with the clock held active
// after capturing the pin's high; a latch's enable with data low.
void setupQuiet(PinSetup &s) {
  const Cell &c = *s.cell;
  const TimingArc &arc = lastDelayArc(c, *s.out);
  const Table *t = arc.table("cell_rise");
  s.slew = t->index_1[t->index_1.size() / 2];
  s.load = t->index_2.front();
  s.basis = "no combinational arc: middle slew, first load of " + arc.id(s.out->name);
  std::string clock, data;
  if (c.ff) {
    clock = FuncExpr::parse(c.ff->clocked_on, where(c, "clocked_on")).variables().front();
    data = c.ff->next_state;
  } else if (c.latch) {
    clock = FuncExpr::parse(c.latch->enable, where(c, "enable")).variables().front();
    data = c.latch->data_in;
  } else {
    throw Error(where(c, s.pin->name) + ": a combinational cell's pin without a combinational "
                "arc; the check has no state for it");
  }
  if (s.pin->name == clock) {
    for (const std::string &d : FuncExpr::parse(data, where(c, "data")).variables())
      s.side[d] = false;
    s.out_low = s.out_high = false;
  } else if (c.ff) {
    s.side[clock] = FuncExpr::parse(c.ff->clocked_on, where(c, "clocked_on")).eval({{clock, true}});
    s.capture = clock;
    s.out_low = s.out_high = true;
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
                "; the side state or the window is wrong for this pin (lengthen kSettle)");
}

void requireSettled(double q, double q_tail, const MeasureContext &ctx, const std::string &edge) {
  if (std::fabs(q_tail) > kTailShare * std::fabs(q))
    throw Error("the pin still draws " + spiceNumber(q_tail) + " C in the last " +
                spiceNumber(kTail) + " s of its " + edge + " window (" + spiceNumber(q) +
                " C in all) at " + ctx.describe() + "; lengthen kSettle");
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
  double vin = pinVolts(*s.lib, *s.cell, *s.pin);
  PinResult p;
  p.setup = s;
  p.rise = -q_r / vin;
  p.fall = q_f / vin;
  p.rest_excess = get("q_rest") / get("q_r_early") - 1.0;
  p.seconds = r.seconds;
  return p;
}

// Every input pin of the checked cells, simulated.
std::vector<PinResult> simulateAll(const std::vector<Library> &libs) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate deck(tools.decks_dir, kDeck);
  std::string dir = kOut + "/independent_pin_cap";
  makeDirs(dir);
  std::vector<PinSetup> setups;
  std::vector<SpiceJob> jobs;
  for (const CheckedCell &cc : checkedCells()) {
    auto lib = std::find_if(libs.begin(), libs.end(),
                            [&](const Library &l) { return l.cell(cc.cell) != nullptr; });
    if (lib == libs.end())
      throw Error("no kept library in " + kCases + " holds cell " + cc.cell +
                  "; restore tests/cases/" + cc.lib_file);
    Corner corner = Corner::resolve(lib->default_operating_conditions, pdkRoot());
    CellNetlist net = readCellNetlist(KitPaths{pdkRoot()}.spice(), cc.cell);
    std::string netlist_file = dir + "/" + cc.cell + ".sp";
    writeFileAtomic(netlist_file, net.text + "\n");
    const Cell &cell = *lib->cell(cc.cell);
    for (const Pin *p : cell.inputs()) {
      setups.push_back(pinSetup(*lib, cell, *p));
      jobs.push_back(pinJob(setups.back(), deck, tools, corner, netlist_file, net));
    }
  }
  NgspiceRunner runner(dir, tools.spiceinit(), 2);
  std::vector<SpiceResult> res = runner.run(jobs, "independent pin capacitance");
  std::vector<PinResult> out;
  for (size_t k = 0; k < setups.size(); ++k) out.push_back(readPin(setups[k], res[k]));
  return out;
}

std::vector<Library> keptLibraries() {
  std::vector<Library> libs;
  for (const CheckedCell &cc : checkedCells())
    if (std::none_of(libs.begin(), libs.end(),
                     [&](const Library &l) { return l.cell(cc.cell) != nullptr; }))
      libs.push_back(readLiberty(kCases + "/" + cc.lib_file));
  return libs;
}

// The library's three values of a pin.
struct LibCaps {
  double rise = 0.0, fall = 0.0, mean = 0.0;
};

double libValue(const std::optional<double> &v, const PinSetup &s, const char *attr) {
  if (!v)
    throw Error(where(*s.cell, s.pin->name) + " has no " + attr + " in tests/cases; the "
                "characterization writes one for every input pin, so the kept library is stale");
  return *v;
}

LibCaps libCaps(const PinSetup &s) {
  return {libValue(s.pin->rise_capacitance, s, "rise_capacitance"),
          libValue(s.pin->fall_capacitance, s, "fall_capacitance"),
          libValue(s.pin->capacitance, s, "capacitance")};
}

// Tolerance, as a share of the simulated value. Measured residual: the
// worst |library / simulated - 1| over the 14 pins and their three values,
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

bool within(double lib, double sim, double tol) {
  return std::fabs(lib - sim) <= tol * std::fabs(sim);
}

// Whether all three values of `lib` pass against the simulated ones.
bool agrees(const LibCaps &lib, const PinResult &p, const Tolerance &tol) {
  return within(lib.rise, p.rise, tol.rise) && within(lib.fall, p.fall, tol.fall) &&
         within(lib.mean, 0.5 * (p.rise + p.fall), tol.mean);
}

double relErr(double lib, double sim) { return lib / sim - 1.0; }

void printPin(const PinResult &p, const LibCaps &lib, const Tolerance &tol) {
  std::printf("%-40s %-8s rise %.5f/%.5f fF %+.3f%% (tol %.2f%%)  fall %.5f/%.5f fF %+.3f%% "
              "(tol %.2f%%)  mean %+.3f%%  library rise-fall %+.3f%%  rest excess %+.3f%%\n",
              p.setup.cell->name.c_str(), p.setup.pin->name.c_str(), lib.rise * 1e15,
              p.rise * 1e15, 100 * relErr(lib.rise, p.rise), 100 * tol.rise, lib.fall * 1e15,
              p.fall * 1e15, 100 * relErr(lib.fall, p.fall), 100 * tol.fall,
              100 * relErr(lib.mean, 0.5 * (p.rise + p.fall)), 100 * relErr(lib.rise, lib.fall),
              100 * p.rest_excess);
}

// Library / simulated over every pin and value; the worst, and the ngspice
// seconds of all decks.
void comparePins(const std::vector<PinResult> &pins) {
  double worst = 0.0, seconds = 0.0;
  std::string worst_at;
  for (const PinResult &p : pins) {
    LibCaps lib = libCaps(p.setup);
    Tolerance tol = toleranceOf(p);
    printPin(p, lib, tol);
    std::string at = where(*p.setup.cell, p.setup.pin->name) + " (" + p.setup.basis + ")";
    EXPECT_TRUE(within(lib.rise, p.rise, tol.rise)) << at << ": rise_capacitance";
    EXPECT_TRUE(within(lib.fall, p.fall, tol.fall)) << at << ": fall_capacitance";
    EXPECT_TRUE(within(lib.mean, 0.5 * (p.rise + p.fall), tol.mean)) << at << ": capacitance";
    for (double e : {relErr(lib.rise, p.rise), relErr(lib.fall, p.fall),
                     relErr(lib.mean, 0.5 * (p.rise + p.fall))})
      if (std::fabs(e) > std::fabs(worst)) {
        worst = e;
        worst_at = at;
      }
    seconds += p.seconds;
  }
  std::printf("worst library/simulated - 1: %+.3f%% at %s; ngspice %.2f s over %zu decks\n",
              100 * worst, worst_at.c_str(), seconds, pins.size());
  ::testing::Test::RecordProperty("worst_rel_error", std::to_string(worst));
  ::testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
}

// Planted faults: every library value doubled must fail; rise and fall
// swapped must fail on every pin whose two differ by more than the fall
// tolerance (the mean is the same either way).
void plantedFaultsFail(const std::vector<PinResult> &pins) {
  int doubled = 0, doubled_caught = 0, swap_caught = 0, swap_due = 0;
  for (const PinResult &p : pins) {
    LibCaps lib = libCaps(p.setup);
    Tolerance tol = toleranceOf(p);
    std::string at = where(*p.setup.cell, p.setup.pin->name);
    for (const LibCaps &twice : {LibCaps{2 * lib.rise, lib.fall, lib.mean},
                                 LibCaps{lib.rise, 2 * lib.fall, lib.mean},
                                 LibCaps{lib.rise, lib.fall, 2 * lib.mean}}) {
      bool caught = !agrees(twice, p, tol);
      EXPECT_TRUE(caught) << at << ": a library value doubled passed";
      doubled += 1;
      doubled_caught += caught;
    }
    bool caught = !agrees({lib.fall, lib.rise, lib.mean}, p, tol);
    bool due = std::fabs(lib.rise - lib.fall) > tol.fall * lib.fall;
    swap_caught += caught;
    swap_due += due;
    if (due) {
      EXPECT_TRUE(caught) << at << ": rise and fall swapped passed";
    } else {
      std::printf("%s: library rise and fall %.3f %% apart, inside the tolerance: a swap "
                  "cannot show\n", at.c_str(), 100 * std::fabs(relErr(lib.rise, lib.fall)));
    }
  }
  std::printf("planted faults: %d of %d doubled values caught; rise and fall swapped caught "
              "on %d pins (%d differ by more than the tolerance)\n",
              doubled_caught, doubled, swap_caught, swap_due);
}

TEST(IndependentPinCap, EveryInputPinAgreesAndPlantedFaultsFail) {
  std::vector<Library> libs = keptLibraries();
  std::vector<PinResult> pins = simulateAll(libs);
  ASSERT_EQ(pins.size(), 14u) << "the 9 cells have 14 input pins";
  comparePins(pins);
  ASSERT_FALSE(HasFailure()) << "the real comparison failed; the planted faults mean nothing";
  plantedFaultsFail(pins);
}

}  // namespace
}  // namespace aproscal
