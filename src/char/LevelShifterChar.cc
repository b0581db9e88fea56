// Level shifter signal levels: deck, reading and the Liberty groups.
#include "char/LevelShifterChar.hh"

#include <algorithm>
#include <cmath>

#include "char/ArcChar.hh"
#include "char/Arcs.hh"
#include "char/Stimulus.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"

namespace aproscal {

bool isLevelShifter(const Cell &cell) {
  for (const auto &f : cell.flags)
    if (f.first == "is_level_shifter") return f.second == "true";
  return false;
}

namespace {

constexpr double kLevelStart = 10e-9, kLevelRamp = 100e-9, kLevelHold = 20e-9;

// The data pin on "in", the first output on "out" (dutNode).
std::vector<std::pair<std::string, std::string>> levelPorts(const Cell &cell,
                                                            const std::string &data) {
  const std::string out = cell.outputs().front()->name;
  return Bench::portMap(cell, [&](const Pin &p) { return dutNode(p, out, data); });
}

}  // namespace

SpiceJob shifterLevelJob(Bench &bench, const Cell &cell, const std::vector<double> &vsups,
                         const std::string &job_name) {
  const Pin *data = cell.inputs().at(0);
  const Pin *out = cell.outputs().at(0);
  DerivedArc arc;
  for (const DerivedArc &a : deriveArcs(cell))
    if (a.isDelay() && a.related_pin == data->name) arc = a;
  if (arc.related_pin.empty())
    throw Error("level shifter " + cell.name + ": no delay arc from " + data->name);
  double vout = bench.pinVoltage(cell, *out);
  DeckValues v = bench.commonValues(cell);
  v.set("vout", vout).set("load", 1e-15);
  v.set("ports", instancePorts(bench.netlist(cell.name), levelPorts(cell, data->name)));
  std::vector<DeckRecord> sides;
  for (const auto &kv : arc.side)
    sides.push_back({{"name", "s_" + Bench::railNode(kv.first)},
                     {"node", "s_" + Bench::railNode(kv.first)},
                     {"volts", spiceNumber(kv.second ? bench.pinVoltage(cell, *cell.pin(kv.first))
                                                     : 0.0)}});
  v.setList("sides", sides);
  v.set("rail", Bench::railNode(data->related_power_pin));
  double t_high_end = kLevelStart + kLevelRamp + kLevelHold;
  double tstop = t_high_end + kLevelRamp + kLevelHold;
  v.set("t_start", kLevelStart).set("t_high_end", t_high_end).set("tstop", tstop);
  v.set("tramp", kLevelRamp).set("out_lo", 0.1 * vout).set("out_hi", 0.9 * vout);
  std::vector<DeckRecord> points;
  for (size_t k = 0; k < vsups.size(); ++k) {
    Pwl pwl(0.0);
    pwl.rampAt(kLevelStart, vsups[k], kLevelRamp).rampAt(t_high_end, 0.0, kLevelRamp);
    points.push_back({{"k", std::to_string(k)}, {"vsup", spiceNumber(vsups[k])},
                      {"pwl", pwl.holdUntil(tstop).text()}});
  }
  v.setList("points", points);
  StepCap("ls_levels.sp").addTran(bench.accuracy().tstep, tstop).set(v);
  return {job_name, bench.deck("ls_levels.sp").fill(v)};
}

std::vector<ShifterLevels> readShifterLevels(Bench &bench, const Cell &cell,
                                             const std::vector<double> &vsups,
                                             const SpiceResult &result, bool require) {
  double vout = bench.pinVoltage(cell, *cell.outputs().at(0));
  MeasureLog log = parseMeasureLog(result.output);
  std::vector<ShifterLevels> out;
  for (size_t k = 0; k < vsups.size(); ++k) {
    int idx = static_cast<int>(k);
    MeasureContext ctx{result.deck_path, cell.name, "signal levels",
                       "input supply " + spiceNumber(vsups[k]) + " V"};
    auto get = [&](const char *n) { return requireMeasure(log, idx, n, ctx); };
    ShifterLevels lv;
    lv.vsup = vsups[k];
    lv.vol0 = get("vol0");
    lv.voh = get("voh");
    lv.vol = get("vol");
    lv.works = lv.vol0 < 0.1 * vout && lv.voh > 0.9 * vout && lv.vol < 0.1 * vout;
    const PointMeasures *pm = log.point(idx);
    lv.thresholds = pm && pm->failed.empty();
    if (require && !lv.works)
      throw Error("level shifter does not shift at " + ctx.describe() + ": output " +
                  spiceNumber(lv.vol0) + " V, " + spiceNumber(lv.voh) + " V, " +
                  spiceNumber(lv.vol) + " V for input low, high, low; raise the input supply");
    if (require || lv.thresholds) {
      lv.vil_up = get("vil_up");
      lv.vih_up = get("vih_up");
      lv.vih_dn = get("vih_dn");
      lv.vil_dn = get("vil_dn");
    }
    out.push_back(lv);
  }
  return out;
}

void setShifterLevels(Library &lib, Cell &cell, const ShifterLevels &lv, double vout) {
  const Pin *data = cell.inputs().at(0);
  Pin *out = cell.pin(cell.outputs().at(0)->name);
  const PgPin *in_pg = cell.pgPin(data->related_power_pin);
  const PgPin *out_pg = cell.pgPin(out->related_power_pin);
  std::string in_name = "in_" + (in_pg ? in_pg->voltage_name : data->related_power_pin);
  std::string out_name = "out_" + (out_pg ? out_pg->voltage_name : out->related_power_pin);
  SignalLevels in{in_name, {{"vil", std::min(lv.vil_up, lv.vil_dn)},
                            {"vih", std::max(lv.vih_up, lv.vih_dn)},
                            {"vimin", 0.0}, {"vimax", lv.vsup}}};
  SignalLevels o{out_name, {{"vol", std::max(lv.vol0, lv.vol)}, {"voh", lv.voh},
                            {"vomin", 0.0}, {"vomax", vout}}};
  auto put = [](std::vector<SignalLevels> &v, const SignalLevels &s) {
    for (SignalLevels &x : v)
      if (x.name == s.name) {
        x = s;
        return;
      }
    v.push_back(s);
  };
  put(lib.input_voltages, in);
  put(lib.output_voltages, o);
  auto flag = [](Pin &p, const std::string &name, const std::string &value) {
    for (auto &f : p.flags)
      if (f.first == name) {
        f.second = value;
        return;
      }
    p.flags.emplace_back(name, value);
  };
  flag(*cell.pin(data->name), "input_voltage", in_name);
  flag(*out, "output_voltage", out_name);
}

}  // namespace aproscal
