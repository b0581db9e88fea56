// The driver waveform: the deck of a driver chain swept over its net load,
// and the reduction of the sweep to one normalized row per slew.
#include "char/DriverWaveform.hh"

#include <algorithm>
#include <cmath>

#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

// The slowest pull-up or pull-down a driver of the sweep is assumed to
// have: each edge gets 1 ns plus six time constants of it at its load
// (the deck's measures fail, naming the point, if that is too short).
constexpr double kDriverSlowestOhms = 50e3;
// The driver's own output and its receiver, added to the swept load for
// the windows.
constexpr double kDriverSelfLoad = 5e-15;
constexpr double kDriverFirstEdge = 0.1e-9;
constexpr int kSweepPoints = 40;
constexpr double kSweepMaxCap = 1e-12;
// A single-input, single-output driver: its pins.
struct DriverPins {
  std::string in, out;
};

DriverPins driverPins(const Cell &cell) {
  if (cell.inputs().size() != 1 || cell.outputs().size() != 1)
    throw Error("driver cell " + cell.name +
                " must have one input and one output (an inverter or a buffer); "
                "choose another --driver-cell");
  return {cell.inputs().front()->name, cell.outputs().front()->name};
}

std::string stagePorts(Bench &bench, const Cell &cell, const DriverPins &p,
                       const std::string &in, const std::string &out) {
  return instancePorts(bench.netlist(cell.name), Bench::portMap(cell, [&](const Pin &pin) {
                         return pin.name == p.in ? in : out;
                       }));
}

double edgeWindow(double cap) { return 1e-9 + 6.0 * kDriverSlowestOhms * (cap + kDriverSelfLoad); }

// Fractions at which an edge crosses its lower and upper slew thresholds.
std::pair<double, double> slewFractions(const Thresholds &thr, bool rising) {
  if (rising) return {thr.slew_lower_rise, thr.slew_upper_rise};
  return {1.0 - thr.slew_upper_fall, 1.0 - thr.slew_lower_fall};
}

double at(const std::vector<double> &fractions, const std::vector<double> &row, double f) {
  for (size_t j = 0; j < fractions.size(); ++j)
    if (std::fabs(fractions[j] - f) < 1e-12) return row[j];
  throw Error("driver waveform: fraction " + spiceNumber(f) +
              " is not measured; add it to driverWaveformFractions");
}

// A measured row as a shape: 0 at the lower slew threshold, 1 at the upper.
std::vector<double> shapeOf(const Thresholds &thr, const std::vector<double> &fractions,
                            const std::vector<double> &row, bool rising, double *slew) {
  std::pair<double, double> f = slewFractions(thr, rising);
  double lo = at(fractions, row, f.first), hi = at(fractions, row, f.second);
  *slew = (hi - lo) / thr.slew_derate;
  std::vector<double> s;
  for (double t : row) s.push_back((t - lo) / (hi - lo));
  return s;
}

// Adds fraction 0 and 1 by extending the first and last segments, and
// shifts the row to start at 0.
std::vector<double> closeRow(const std::vector<double> &fractions, const std::vector<double> &t) {
  size_t n = fractions.size();
  double t0 = t[0] - (t[1] - t[0]) * fractions[0] / (fractions[1] - fractions[0]);
  double t1 = t[n - 1] + (t[n - 1] - t[n - 2]) * (1.0 - fractions[n - 1]) /
                             (fractions[n - 1] - fractions[n - 2]);
  std::vector<double> out{0.0};
  for (double x : t) out.push_back(x - t0);
  out.push_back(t1 - t0);
  return out;
}

}  // namespace

std::vector<double> driverWaveformFractions(const Thresholds &thr) {
  return sortedFractions({0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85,
                          0.9, 0.94, 0.97, 0.99},
                         {thr.slew_lower_rise, thr.slew_upper_rise, 1.0 - thr.slew_upper_fall,
                          1.0 - thr.slew_lower_fall, thr.input_rise, 1.0 - thr.input_fall});
}

std::vector<double> driverLoadSweep(double max_cap, int n) {
  std::vector<double> caps{0.0};
  double lo = max_cap * 1e-4;
  for (int k = 0; k < n - 1; ++k)
    caps.push_back(lo * std::pow(max_cap / lo, static_cast<double>(k) / (n - 2)));
  return caps;
}

SpiceJob driverWaveformJob(Bench &bench, const Cell &driver, const std::vector<double> &caps,
                           const std::vector<double> &fractions, const std::string &name) {
  DriverPins p = driverPins(driver);
  double vdd = bench.pinVoltage(driver, *driver.pin(p.out));
  double vin = bench.pinVoltage(driver, *driver.pin(p.in));
  DeckValues v = bench.commonValues(driver);
  v.set("vdd", vdd);
  v.set("ports_a", stagePorts(bench, driver, p, "in", "na"));
  v.set("ports_b", stagePorts(bench, driver, p, "na", "x"));
  v.set("ports_c", stagePorts(bench, driver, p, "x", "y"));
  v.set("ports_d", stagePorts(bench, driver, p, "y", "z"));
  std::vector<DeckRecord> levels;
  for (size_t j = 0; j < fractions.size(); ++j)
    levels.push_back({{"j", std::to_string(j)},
                      {"v_rise", spiceNumber(fractions[j] * vdd)},
                      {"v_fall", spiceNumber((1.0 - fractions[j]) * vdd)}});
  v.setList("levels", levels);
  const Thresholds &thr = bench.thresholds();
  double ramp = thr.rampTime(10e-12, true);
  std::vector<DeckRecord> points;
  for (size_t k = 0; k < caps.size(); ++k) {
    double t1 = kDriverFirstEdge, tstop = t1 + edgeWindow(caps[k]);
    Pwl up(0.0), down(vin);
    up.rampAt(t1, vin, ramp).holdUntil(tstop);
    down.rampAt(t1, 0.0, ramp).holdUntil(tstop);
    points.push_back({{"k", std::to_string(k)}, {"cx", spiceNumber(caps[k])},
                      {"pwl_rise", up.text()}, {"pwl_fall", down.text()},
                      {"tstop", spiceNumber(tstop)}});
  }
  v.setList("points", points);
  StepCap("driver_waveform.sp").addRecords(points, bench.accuracy().tstep).set(v);
  return {name, bench.deck("driver_waveform.sp").fill(v)};
}

SweptEdges readDriverWaveform(const Cell &driver, const std::vector<double> &caps,
                              const std::vector<double> &fractions, const SpiceResult &result) {
  MeasureLog log = parseMeasureLog(result.output);
  SweptEdges e;
  e.caps = caps;
  for (size_t k = 0; k < caps.size(); ++k) {
    MeasureContext ctx{result.deck_path, driver.name, "driver waveform",
                       "net load " + spiceNumber(caps[k]) + " F"};
    std::vector<double> r, f;
    for (size_t j = 0; j < fractions.size(); ++j) {
      r.push_back(requireMeasure(log, static_cast<int>(k), "tr_" + std::to_string(j), ctx));
      f.push_back(requireMeasure(log, static_cast<int>(k), "tf_" + std::to_string(j), ctx));
    }
    e.rise.push_back(r);
    e.fall.push_back(f);
  }
  return e;
}

WaveformRows normalizeWaveform(const Thresholds &thr, const std::vector<double> &fractions,
                               const std::vector<double> &caps,
                               const std::vector<std::vector<double>> &times, bool rising,
                               const std::vector<double> &target_slews) {
  std::vector<double> slews;
  std::vector<std::vector<double>> shapes;
  for (const std::vector<double> &row : times) {
    double s = 0.0;
    shapes.push_back(shapeOf(thr, fractions, row, rising, &s));
    if (!slews.empty() && !(s > slews.back()))
      throw Error("driver waveform: the slew does not grow with the driver's load (" +
                  spiceNumber(s) + " s after " + spiceNumber(slews.back()) +
                  " s); check the sweep in decks/driver_waveform.sp");
    slews.push_back(s);
  }
  WaveformRows out;
  out.fractions = fractions;
  out.fractions.insert(out.fractions.begin(), 0.0);
  out.fractions.push_back(1.0);
  for (double s : target_slews) {
    if (s > slews.back())
      throw Error("driver waveform: slew " + spiceNumber(s) + " s is above the slowest edge " +
                  spiceNumber(slews.back()) + " s of the load sweep; raise kSweepMaxCap");
    std::vector<double> shape = shapes.front();
    double load = 0.0;
    if (s > slews.front()) {
      size_t i = 1;
      while (slews[i] < s) ++i;
      double w = std::log(s / slews[i - 1]) / std::log(slews[i] / slews[i - 1]);
      for (size_t j = 0; j < shape.size(); ++j)
        shape[j] = (1.0 - w) * shapes[i - 1][j] + w * shapes[i][j];
      load = (1.0 - w) * caps[i - 1] + w * caps[i];
    }
    for (double &x : shape) x *= s * thr.slew_derate;
    std::vector<double> row = closeRow(fractions, shape);
    out.slews.push_back(s);
    out.loads.push_back(load);
    out.times.insert(out.times.end(), row.begin(), row.end());
  }
  return out;
}

EdgeShape MeasuredDriverWaveform::shape(const Thresholds &thr) const {
  return EdgeShape::waveform(thr, rise_rows.slews, rise_rows.fractions, rise_rows.times,
                             fall_rows.times, "driver waveform " + rise.name);
}

MeasuredDriverWaveform measureDriverWaveform(Bench &bench, const Cell &driver,
                                             const std::vector<double> &slews,
                                             const std::string &template_name) {
  const Thresholds &thr = bench.thresholds();
  std::vector<double> fractions = driverWaveformFractions(thr);
  std::vector<double> caps = driverLoadSweep(kSweepMaxCap, kSweepPoints);
  std::string name = driver.name + "__driver_waveform";
  std::vector<SpiceResult> rs =
      bench.runner("driver_waveform").run({driverWaveformJob(bench, driver, caps, fractions, name)},
                                          "driver waveform of " + driver.name);
  SweptEdges e = readDriverWaveform(driver, caps, fractions, rs.at(0));
  MeasuredDriverWaveform m;
  m.rise_rows = normalizeWaveform(thr, fractions, caps, e.rise, true, slews);
  m.fall_rows = normalizeWaveform(thr, fractions, caps, e.fall, false, slews);
  std::string base = driver.name;
  const std::string prefix = "sky130_fd_sc_hd__";
  if (base.rfind(prefix, 0) == 0) base = base.substr(prefix.size());
  for (int e2 = 0; e2 < 2; ++e2) {
    const WaveformRows &rows = e2 == 0 ? m.rise_rows : m.fall_rows;
    DriverWaveform &w = e2 == 0 ? m.rise : m.fall;
    w.name = base + (e2 == 0 ? "_rise" : "_fall");
    w.table.template_name = template_name;
    w.table.index_1 = rows.slews;
    w.table.index_2 = rows.fractions;
    w.table.values = rows.times;
  }
  return m;
}

}  // namespace aproscal
