#include "char/InputChar.hh"

#include <cmath>

#include "char/Arcs.hh"
#include "spice/MeasureParser.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

constexpr double kStart = 50e-12;
constexpr double kQuietSwing = 0.1;  // the output may move 10 % of its supply

struct QuietTimeline {
  double t1, t3, t5;
  std::string pwl;
};

// The pin starts high, falls (so a latch enable starts open and the state is
// set), then rises at t1 and falls at t3; measured windows [t1,t3], [t3,t5].
QuietTimeline quietTimeline(const Thresholds &thr, double slew, double load,
                            double v) {
  QuietTimeline t;
  double tr = thr.rampTime(slew, true), tf = thr.rampTime(slew, false);
  double w_r = settleWindow(tr, load, load), w_f = settleWindow(tf, load, load);
  Pwl p(v);
  p.rampAt(kStart, 0.0, tf);
  t.t1 = kStart + w_f;
  p.rampAt(t.t1, v, tr);
  t.t3 = t.t1 + w_r;
  p.rampAt(t.t3, 0.0, tf);
  t.t5 = t.t3 + w_f;
  t.pwl = p.holdUntil(t.t5).text();
  return t;
}

std::string nodeOf(const std::string &pin) { return Bench::railNode(pin); }

}  // namespace

std::vector<SpiceJob> inputJobs(Bench &bench, const Cell &cell, const std::string &pin,
                                const std::vector<double> &slews, double load) {
  std::map<std::string, bool> side;
  if (!quietState(cell, pin, &side)) return {};
  const Pin *in = cell.pin(pin);
  double vin = bench.pinVoltage(cell, *in);
  const Pin *out = cell.outputs().at(0);
  DeckValues v = bench.commonValues(cell);
  v.set("vin", vin).set("vout", bench.pinVoltage(cell, *out)).set("load", load);
  std::vector<std::pair<std::string, std::string>> ports;
  for (const PgPin &pg : cell.pg_pins) ports.emplace_back(pg.name, Bench::railNode(pg.name));
  std::vector<DeckRecord> sides;
  for (const Pin &p : cell.pins) {
    if (p.isOutput()) ports.emplace_back(p.name, p.name == out->name ? "out" : "o_" + nodeOf(p.name));
    else if (p.name == pin) ports.emplace_back(p.name, "in");
    else {
      ports.emplace_back(p.name, "s_" + nodeOf(p.name));
      bool high = side.count(p.name) && side.at(p.name);
      sides.push_back({{"name", "s_" + nodeOf(p.name)}, {"node", "s_" + nodeOf(p.name)},
                       {"volts", spiceNumber(high ? bench.pinVoltage(cell, p) : 0.0)}});
    }
  }
  v.set("ports", instancePorts(bench.netlist(cell.name), ports));
  v.setList("sides", sides);
  std::vector<DeckRecord> points;
  for (size_t k = 0; k < slews.size(); ++k) {
    QuietTimeline t = quietTimeline(bench.thresholds(), slews[k], load, vin);
    points.push_back({{"k", std::to_string(k)}, {"pwl", t.pwl}, {"t1", spiceNumber(t.t1)},
                      {"t3", spiceNumber(t.t3)}, {"t5", spiceNumber(t.t5)},
                      {"tstop", spiceNumber(t.t5 + 20e-12)}});
  }
  v.setList("points", points);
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
  double vout = bench.pinVoltage(cell, *cell.outputs().at(0));
  MeasureLog log = parseMeasureLog(result.output);
  for (size_t k = 0; k < slews.size(); ++k) {
    MeasureContext ctx{result.deck_path, cell.name, "input " + pin + " quiet",
                       "slew " + spiceNumber(slews[k]) + " s"};
    int idx = static_cast<int>(k);
    auto get = [&](const std::string &n) { return requireMeasure(log, idx, n, ctx); };
    double swing = get("vmax") - get("vmin");
    if (swing > kQuietSwing * vout)
      throw Error("output moved " + spiceNumber(swing) + " V while only " + pin +
                  " toggled at " + ctx.describe() +
                  "; the quiet state is wrong for this cell");
    QuietTimeline t = quietTimeline(bench.thresholds(), slews[k], load, vin);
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
