// Input-pin internal power and pin charge with the output quiet: the decks
// of one pin toggling in a state where no output moves, and their reading.
#include "char/InputChar.hh"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/ArcChar.hh"
#include "char/Arcs.hh"
#include "char/Timeline.hh"
#include "liberty/FuncExpr.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

constexpr double kLatchCloseRamp = 100e-12;  // a latch enable closing at the start
constexpr double kLatchStart = 1e-9;     // a latch's data pin first moves here
constexpr double kQuietSwing = 0.1;  // the output may move 10 % of its supply

struct QuietTimeline {
  double t1, t3, t5;
  std::string pwl;
};

// The pin starts high, falls at `start` (so a latch enable starts open and
// the state is set), then rises at t1 and falls at t3; measured windows
// [t1,t3], [t3,t5]. With `prep_rise` (a flop's clock) it starts low and
// first rises at kFirstEdgeTime, capturing the data pin's level. The
// windows allow for a load of the grid's largest size, or for none where
// `load` is zero (a cell without an output).
QuietTimeline quietTimeline(const EdgeShape &shape, double slew, double load,
                            double v, double start, bool prep_rise) {
  QuietTimeline t;
  double tr = shape.duration(slew, true), tf = shape.duration(slew, false);
  double loaded = load > 0.0 ? 1.0 : 0.0;
  double w_r = settleWindow(tr, loaded, 1.0), w_f = settleWindow(tf, loaded, 1.0);
  Pwl p(prep_rise ? 0.0 : v);
  if (prep_rise) p.rampAt(kFirstEdgeTime, v, kLatchCloseRamp);
  shape.edgeAt(p, start, 0.0, slew, false);
  t.t1 = start + w_f;
  shape.edgeAt(p, t.t1, v, slew, true);
  t.t3 = t.t1 + w_r;
  shape.edgeAt(p, t.t3, 0.0, slew, false);
  t.t5 = t.t3 + w_f;
  t.pwl = p.holdUntil(t.t5).text();
  return t;
}

// The storage's clock (latch enable) pin and whether it is active high;
// "" for a combinational cell. A flop clocked on a falling edge is not
// driven yet.
std::string storageClock(const Cell &cell, bool *active_high, bool *flop) {
  *active_high = true;
  *flop = false;
  std::optional<Storage> st = storageOf(cell);
  if (!st) return "";
  *active_high = st->active_high;
  *flop = st->flop;
  if (st->flop && !st->active_high)
    throw Error("cell " + cell.name + ": a flop clocked on the falling edge; the input-power "
                "bench prepares rising-edge flops only (extend InputChar)");
  return st->clock;
}

// Whether the toggling pin is a flop's clock (it first captures the data
// pin's level with a preparing rising edge).
bool prepRise(const Cell &cell, const std::string &pin) {
  bool high = true, flop = false;
  return storageClock(cell, &high, &flop) == pin && flop;
}

// When the toggling pin first falls: later on a storage cell's data pin,
// after the enable has closed (the clock captured) on the stored value, and
// on a flop's clock, after its preparing edge.
double quietStart(const Cell &cell, const std::string &pin) {
  bool high = true, flop = false;
  std::string clock = storageClock(cell, &high, &flop);
  if (clock.empty()) return kFirstEdgeTime;
  return pin != clock || flop ? kLatchStart : kFirstEdgeTime;
}

// An enable flop's enable, when it is the toggling pin, starts high at the
// clock's preparing capture (quietTimeline): the capture stores data only
// where high is the enable's capturing level.
void requireCapturingStart(const Cell &cell, const std::string &pin) {
  std::optional<Storage> st = storageOf(cell);
  if (st && pin == st->enable && !st->enable_high)
    throw Error("cell " + cell.name + ": enable " + pin + " captures data when low; the "
                "input-power bench starts the toggling pin high at the clock's preparing "
                "capture, which would hold an unknown state (extend InputChar)");
}

// The output the deck watches (its first), or null for a cell without one
// (a diode): nothing can move, and the deck's out node, which the cell
// does not drive, is held at 0 V by a source of its own (a node with a
// capacitor alone is singular at the operating point).
const Pin *quietOutput(const Cell &cell) {
  std::vector<const Pin *> outs = cell.outputs();
  return outs.empty() ? nullptr : outs.front();
}

// DC sources of the side inputs at their quiet levels; a latch enable opens
// first, then closes on its level.
std::vector<DeckRecord> inputDeckSides(Bench &bench, const Cell &cell, const std::string &pin,
                                       const std::map<std::string, bool> &side) {
  bool enable_high = true, flop = false;
  std::string enable = storageClock(cell, &enable_high, &flop);
  std::vector<DeckRecord> sides;
  for (const Pin &p : cell.pins) {
    if (p.isOutput() || p.name == pin) continue;
    bool high = side.count(p.name) && side.at(p.name);
    double vp = bench.pinVoltage(cell, p), level = high ? vp : 0.0;
    std::string spec = "DC " + spiceNumber(level);
    if (p.name == enable && flop) {
      // A flop's clock captures the data pin's starting level, then holds.
      double on = enable_high ? vp : 0.0, off = vp - on;
      spec = "PWL(0 " + spiceNumber(off) + " " + spiceNumber(kFirstEdgeTime) + " " +
             spiceNumber(off) + " " + spiceNumber(kFirstEdgeTime + kLatchCloseRamp) + " " +
             spiceNumber(on) + ")";
      if (level != on)
        throw Error("cell " + cell.name + ": the quiet state holds the clock inactive; the "
                    "bench holds it at its active level after a capture");
    } else if (p.name == enable) {
      // A closed latch is bistable at the operating point: the solver may
      // settle on the metastable level (measured: Q at 0.634 V of 1.44 V
      // at ss -40 C). The enable starts open, so Q takes the data pin's
      // starting high, and closes before the data pin first moves.
      double open = enable_high ? vp : 0.0;
      spec = "PWL(0 " + spiceNumber(open) + " " + spiceNumber(kFirstEdgeTime) + " " +
             spiceNumber(open) + " " + spiceNumber(kFirstEdgeTime + kLatchCloseRamp) + " " +
             spiceNumber(level) + ")";
    }
    sides.push_back({{"name", "s_" + toLower(p.name)}, {"node", "s_" + toLower(p.name)},
                     {"spec", spec}});
  }
  if (!quietOutput(cell)) sides.push_back({{"name", "out"}, {"node", "out"}, {"spec", "DC 0"}});
  return sides;
}

}  // namespace

std::vector<SpiceJob> inputJobs(Bench &bench, const Cell &cell, const std::string &pin,
                                const std::vector<double> &slews, double load) {
  std::map<std::string, bool> side;
  if (!quietState(cell, pin, &side)) return {};
  requireCapturingStart(cell, pin);
  const Pin *in = cell.pin(pin);
  double vin = bench.pinVoltage(cell, *in);
  const Pin *out = quietOutput(cell);
  DeckValues v = bench.commonValues(cell);
  v.set("vin", vin).set("vout", out ? bench.pinVoltage(cell, *out) : 0.0).set("load", load);
  auto node_of = [&](const Pin &p) { return dutNode(p, out ? out->name : "", pin); };
  v.set("ports", instancePorts(bench.netlist(cell.name), Bench::portMap(cell, node_of)));
  v.setList("sides", inputDeckSides(bench, cell, pin, side));
  std::vector<DeckRecord> points;
  for (size_t k = 0; k < slews.size(); ++k) {
    QuietTimeline t = quietTimeline(bench.edgeShape(), slews[k], load, vin, quietStart(cell, pin),
                                    prepRise(cell, pin));
    points.push_back({{"k", std::to_string(k)}, {"pwl", t.pwl}, {"t1", spiceNumber(t.t1)},
                      {"t3", spiceNumber(t.t3)}, {"t5", spiceNumber(t.t5)},
                      {"tstop", spiceNumber(t.t5 + 20e-12)}});
  }
  v.setList("points", points);
  StepCap("quiet_input.sp").addRecords(points, bench.accuracy().tstep).set(v);
  return {{cell.name + "__quiet_" + pin, bench.deck("quiet_input.sp").fill(v)}};
}

InputPinResult readInputResults(Bench &bench, const Cell &cell, const std::string &pin,
                                const std::vector<double> &slews, double load,
                                const SpiceResult &result) {
  InputPinResult res;
  res.cell = cell.name;
  res.pin = pin;
  res.slews = slews;
  res.load = load;
  quietState(cell, pin, &res.side);
  double vin = bench.pinVoltage(cell, *cell.pin(pin));
  const Pin *out = quietOutput(cell);
  double vout = out ? bench.pinVoltage(cell, *out) : 0.0;
  MeasureLog log = parseMeasureLog(result.output);
  for (size_t k = 0; k < slews.size(); ++k) {
    MeasureContext ctx{result.deck_path, cell.name, "input " + pin + " quiet",
                       "slew " + spiceNumber(slews[k]) + " s"};
    int idx = static_cast<int>(k);
    auto get = [&](const std::string &n) { return requireMeasure(log, idx, n, ctx); };
    // A wrong quiet state leaves the output at another level after an edge;
    // a coupling glitch during the edge (up to ~10 % of a low supply on a
    // large output stage with a 10 ps edge) returns and is no error.
    double v0 = get("v0");
    double moved = std::max(std::fabs(get("v1") - v0), std::fabs(get("v2") - v0));
    if (out && moved > kQuietSwing * vout)
      throw Error("output settled " + spiceNumber(moved) + " V away from its level while only " +
                  pin + " toggled (peak-to-peak " + spiceNumber(get("vmax") - get("vmin")) +
                  " V) at " + ctx.describe() + "; the quiet state is wrong for this cell");
    QuietTimeline t = quietTimeline(bench.edgeShape(), slews[k], load, vin, quietStart(cell, pin),
                                    prepRise(cell, pin));
    InputEdgeMeasure rise, fall;
    rise.input_charge = -get("qin1");
    fall.input_charge = get("qin2");
    for (const PgPin &pg : cell.pg_pins) {
      std::string rn = Bench::railNode(pg.name);
      double vr = bench.pgVoltage(cell, pg.name);
      rise.rail_energy[pg.name] = -vr * get("q_" + rn + "_1");
      fall.rail_energy[pg.name] = -vr * get("q_" + rn + "_2");
    }
    res.rise.push_back(rise);
    res.fall.push_back(fall);
  }
  return res;
}

}  // namespace aproscal
