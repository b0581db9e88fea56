// Delay arcs over grids of (slew, load) points: their decks, with the step
// cap of their longest window, and the reading of their logs.
#include "char/ArcChar.hh"

#include <algorithm>
#include <cmath>
#include <functional>

#include "char/Timeline.hh"
#include "liberty/FuncExpr.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

std::string slug(const DerivedArc &arc) {
  std::string s = arc.related_pin + "_" + arc.pin + "_" + arc.timing_type;
  for (const auto &kv : arc.side) s += "_" + kv.first + (kv.second ? "1" : "0");
  return s;
}

bool isLatchEnableArc(const DerivedArc &arc) {
  return arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge";
}

// Ports: pin under test "in" (or "d"/"en" for a latch or a flop, whose
// side inputs, an enable flop's enable, are "s_<pin>"), output "out", side
// inputs "s_<pin>", pg pins their rail nodes.
std::vector<std::pair<std::string, std::string>> portMap(const Cell &cell,
                                                         const DerivedArc &arc) {
  return Bench::portMap(cell, [&](const Pin &p) -> std::string {
    if (!p.isOutput() && isLatchEnableArc(arc) && !arc.side.count(p.name))
      return p.name == arc.related_pin ? "en" : "d";
    return dutNode(p, arc.pin, arc.related_pin);
  });
}

std::vector<DeckRecord> sideSources(Bench &bench, const Cell &cell, const DerivedArc &arc) {
  std::vector<DeckRecord> out;
  for (const auto &kv : arc.side) {
    const Pin *p = cell.pin(kv.first);
    if (!p) throw Error("cell " + cell.name + ": side input '" + kv.first + "' is not a pin");
    out.push_back({{"name", "s_" + toLower(kv.first)},
                   {"node", "s_" + toLower(kv.first)},
                   {"volts", spiceNumber(kv.second ? bench.pinVoltage(cell, *p) : 0.0)}});
  }
  return out;
}

// `complement`: the arc's output is Q_N (isComplementOutput, once per arc).
Timeline timeline(const EdgeShape &shape, const Cell &cell, const DerivedArc &arc,
                  const ArcPoint &p, const ArcPointSet &set, double vin, bool complement) {
  Windows w = gridWindows(shape, p.slew, p.load / set.max_load, true);
  w.after_rise *= set.window_scale;
  w.after_fall *= set.window_scale;
  if (isLatchEnableArc(arc))
    return latchTimeline(shape, p.slew, set.data_slew, w, vin,
                         arc.timing_type == "rising_edge", cell.ff.has_value(), complement);
  return combTimeline(shape, p.slew, w, vin);
}

// Output edge after the first (rising) input edge, for a combinational arc.
bool firstOutputRises(const Cell &cell, const DerivedArc &arc) {
  return arcOutput(cell, arc, true);
}

void setEdgeThresholds(DeckValues &v, const Thresholds &thr, double vout, int k, bool rise) {
  std::string n = std::to_string(k);
  v.set("out" + n, rise ? "rise" : "fall");
  v.set("vout_th" + n, (rise ? thr.output_rise : thr.output_fall) * vout);
  double lo = rise ? thr.slew_lower_rise : thr.slew_upper_fall;
  double hi = rise ? thr.slew_upper_rise : thr.slew_lower_fall;
  v.set("s" + n + "_from", lo * vout);
  v.set("s" + n + "_to", hi * vout);
}

// Whether the related pin rises on measured edge e (1 or 2).
bool inputRises(const DerivedArc &arc, int e) {
  if (isLatchEnableArc(arc)) return arc.timing_type == "rising_edge";
  return e == 1;
}

// The related pin's delay threshold and far slew threshold on an edge, V.
std::pair<double, double> inputLevels(const Thresholds &thr, bool rising, double vin) {
  if (rising) return {thr.input_rise * vin, thr.slew_upper_rise * vin};
  return {thr.input_fall * vin, thr.slew_lower_fall * vin};
}

// The deck's ccs and levels lists: empty without CCS.
void setCcsLists(DeckValues &v, const Thresholds &thr, bool ccs, bool latch,
                 const DerivedArc &arc, double vin, double vout, bool rise1) {
  std::vector<DeckRecord> c, levels;
  if (ccs) {
    c.push_back({{"in_end1", spiceNumber(inputLevels(thr, inputRises(arc, 1), vin).second)},
                 {"in_end2", spiceNumber(inputLevels(thr, inputRises(arc, 2), vin).second)}});
    std::vector<double> f = ccsFractions(thr);
    bool out1 = latch ? true : rise1;
    for (size_t j = 0; j < f.size(); ++j)
      levels.push_back({{"j", std::to_string(j)},
                        {"v1", spiceNumber((out1 ? f[j] : 1.0 - f[j]) * vout)},
                        {"v2", spiceNumber((out1 ? 1.0 - f[j] : f[j]) * vout)}});
  }
  std::vector<DeckRecord> plain;
  if (!ccs) plain.push_back({});
  v.setList("ccs", c).setList("levels", levels).setList("plain_load", plain);
}

// Receiver capacitances and the CCS vector of edge e of a point.
void readCcs(EdgeMeasure &m, const std::function<double(const std::string &)> &get,
             const Thresholds &thr, const DerivedArc &arc, int e, double vin, double vout,
             double t_start, double load, bool out_rises, const std::string &where) {
  std::string s = std::to_string(e);
  bool in_rises = inputRises(arc, e);
  std::pair<double, double> lv = inputLevels(thr, in_rises, vin);
  double v0 = in_rises ? 0.0 : vin;
  m.receiver_c1 = -get("qr" + s + "a") / (lv.first - v0);
  m.receiver_c2 = -get("qr" + s + "b") / (lv.second - lv.first);
  std::vector<double> f = ccsFractions(thr), times, currents;
  for (size_t j = 0; j < f.size(); ++j) {
    times.push_back(get("ct" + s + "_" + std::to_string(j)));
    currents.push_back(get("ci" + s + "_" + std::to_string(j)));
  }
  m.current = ccsVector(f, times, currents, load, out_rises ? vout : -vout, t_start,
                        get("ti" + s), where);
}

}  // namespace

std::vector<double> ccsFractions(const Thresholds &thr) {
  return sortedFractions({0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5,
                          0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.93, 0.96, 0.98, 0.99},
                         {thr.slew_lower_rise, thr.slew_upper_rise, 1.0 - thr.slew_upper_fall,
                          1.0 - thr.slew_lower_fall, thr.output_rise, 1.0 - thr.output_fall});
}

CurrentVector ccsVector(const std::vector<double> &fractions, const std::vector<double> &times,
                        const std::vector<double> &currents, double load, double swing,
                        double t_start, double t_reference, const std::string &where) {
  size_t n = fractions.size();
  if (times.size() != n || currents.size() != n || n < 2)
    throw Error(where + ": CCS vector needs one time and one current per fraction");
  for (size_t j = 0; j < n; ++j) {
    if (!(currents[j] * swing > 0.0))
      throw Error(where + ": the load current " + spiceNumber(currents[j]) +
                  " A at fraction " + spiceNumber(fractions[j]) +
                  " flows against the output edge; the edge is not monotonic there");
    if (j > 0 && !(times[j] > times[j - 1]))
      throw Error(where + ": the output crosses fraction " + spiceNumber(fractions[j]) +
                  " before fraction " + spiceNumber(fractions[j - 1]));
  }
  CurrentVector v;
  v.load = load;
  v.reference_time = t_reference - t_start;
  double head = 2.0 * fractions.front() * load * swing / currents.front();
  double tail = 2.0 * (1.0 - fractions.back()) * load * swing / currents.back();
  v.times.push_back(times.front() - head - t_start);
  v.currents.push_back(0.0);
  for (size_t j = 0; j < n; ++j) {
    v.times.push_back(times[j] - t_start);
    v.currents.push_back(currents[j]);
  }
  v.times.push_back(times.back() + tail - t_start);
  v.currents.push_back(0.0);
  return v;
}

std::string dutNode(const Pin &p, const std::string &out_pin, const std::string &in_pin) {
  if (p.isOutput()) return p.name == out_pin ? "out" : "o_" + toLower(p.name);
  return p.name == in_pin ? "in" : "s_" + toLower(p.name);
}

std::vector<SpiceJob> arcPointJobs(Bench &bench, const Cell &cell, const DerivedArc &arc,
                                   const ArcPointSet &set, size_t points_per_deck) {
  const Thresholds &thr = bench.thresholds();
  const Pin *in = cell.pin(arc.related_pin);
  const Pin *out = cell.pin(arc.pin);
  double vin = bench.pinVoltage(cell, *in), vout = bench.pinVoltage(cell, *out);
  bool latch = isLatchEnableArc(arc);
  DeckValues base = bench.commonValues(cell);
  base.set("vin", vin).set("vout", vout);
  base.set("ports", instancePorts(bench.netlist(cell.name), portMap(cell, arc)));
  base.setList("sides", sideSources(bench, cell, arc));
  if (latch) {
    bool high = arc.timing_type == "rising_edge";
    base.set("en_edge", high ? "rise" : "fall");
    base.set("en_th", (high ? thr.input_rise : thr.input_fall) * vin);
    base.set("q_th_rise", thr.output_rise * vout).set("q_th_fall", thr.output_fall * vout);
    base.set("rise_from", thr.slew_lower_rise * vout).set("rise_to", thr.slew_upper_rise * vout);
    base.set("fall_from", thr.slew_upper_fall * vout).set("fall_to", thr.slew_lower_fall * vout);
  } else {
    base.set("vin_th1", thr.input_rise * vin).set("vin_th2", thr.input_fall * vin);
    bool rise1 = firstOutputRises(cell, arc);
    setEdgeThresholds(base, thr, vout, 1, rise1);
    setEdgeThresholds(base, thr, vout, 2, !rise1);
  }
  setCcsLists(base, thr, set.ccs, latch, arc, vin, vout,
              latch ? true : firstOutputRises(cell, arc));
  std::string deck_name = latch ? "latch_enable_arc.sp" : "comb_arc.sp";
  DeckTemplate deck = bench.deck(deck_name);
  std::vector<SpiceJob> jobs;
  const std::vector<ArcPoint> &pts = set.points;
  bool complement = isComplementOutput(cell, arc);
  for (size_t k0 = 0; k0 < pts.size(); k0 += points_per_deck) {
    std::vector<DeckRecord> records;
    StepCap cap(deck_name);
    for (size_t k = k0; k < std::min(pts.size(), k0 + points_per_deck); ++k) {
      Timeline t = timeline(bench.edgeShape(), cell, arc, pts[k], set, vin, complement);
      cap.addTran(bench.accuracy().tstep, t.t5 + kRunTail);
      DeckRecord p{{"k", std::to_string(k)},
                   {"load", spiceNumber(pts[k].load)}, {"t1", spiceNumber(t.t1)},
                   {"t3", spiceNumber(t.t3)}, {"t5", spiceNumber(t.t5)},
                   {"tstop", spiceNumber(t.t5 + kRunTail)}};
      if (latch) {
        p["t4"] = spiceNumber(t.t4);
        p["pwl_d"] = t.pwl_d;
        p["pwl_en"] = t.pwl_en;
      } else {
        p["pwl"] = t.pwl_in;
      }
      records.push_back(p);
    }
    DeckValues v = base;
    v.setList("points", records);
    cap.set(v);
    jobs.push_back({cell.name + "__" + slug(arc) + "__" + set.tag + std::to_string(k0),
                    deck.fill(v)});
  }
  return jobs;
}

std::vector<ArcPointResult> readArcPoints(Bench &bench, const Cell &cell,
                                          const DerivedArc &arc, const ArcPointSet &set,
                                          const std::vector<SpiceResult> &results) {
  const Thresholds &thr = bench.thresholds();
  double vin = bench.pinVoltage(cell, *cell.pin(arc.related_pin));
  double vout = bench.pinVoltage(cell, *cell.pin(arc.pin));
  bool latch = isLatchEnableArc(arc);
  bool rise1 = latch ? true : firstOutputRises(cell, arc);
  bool complement = isComplementOutput(cell, arc);
  const std::vector<ArcPoint> &pts = set.points;
  std::vector<ArcPointResult> res(pts.size());
  std::vector<bool> seen(pts.size(), false);
  for (const SpiceResult &sr : results) {
    MeasureLog log = parseMeasureLog(sr.output);
    for (const PointMeasures &pm : log.points) {
      size_t k = static_cast<size_t>(pm.index);
      if (pm.index < 0 || k >= pts.size())
        throw Error("deck " + sr.deck_path + " reports unknown point " + std::to_string(pm.index));
      MeasureContext ctx{sr.deck_path, cell.name, arc.id(),
                         "slew " + spiceNumber(pts[k].slew) + " s, load " +
                             spiceNumber(pts[k].load) + " F"};
      auto get = [&](const std::string &name) { return requireMeasure(log, pm.index, name, ctx); };
      Timeline t = timeline(bench.edgeShape(), cell, arc, pts[k], set, vin, complement);
      for (int e = 1; e <= 2; ++e) {
        std::string s = std::to_string(e);
        bool out_rises = (e == 1) == rise1;
        double v_end = get("v" + s);
        if (std::fabs(v_end - (out_rises ? vout : 0.0)) > kSettleTolerance * vout)
          throw Error("output did not settle (" + spiceNumber(v_end) + " V) at " +
                      ctx.describe() + "; lengthen settleWindow");
        EdgeMeasure m;
        m.delay = get("d" + s);
        m.transition = thr.libraryTransition(get("s" + s), out_rises);
        if (!latch) {
          double q_in = get("qin" + s);
          m.input_charge = e == 1 ? -q_in : q_in;
        }
        m.window = e == 1 ? t.t3 - t.t1 : t.t5 - t.t4;
        if (set.ccs) {
          double t_start = e == 1 ? t.t1 : (latch ? t.t4 : t.t3);
          readCcs(m, get, thr, arc, e, vin, vout, t_start, pts[k].load, out_rises,
                  ctx.describe());
          m.current.slew = pts[k].slew;
        }
        for (const PgPin &pg : cell.pg_pins)
          m.rail_energy[pg.name] =
              -bench.pgVoltage(cell, pg.name) * get("q_" + Bench::railNode(pg.name) + "_" + s);
        (out_rises ? res[k].out_rise : res[k].out_fall) = m;
      }
      seen[k] = true;
    }
  }
  for (size_t k = 0; k < pts.size(); ++k)
    if (!seen[k])
      throw Error("no result for cell " + cell.name + ", arc " + arc.id() + ", point " +
                  std::to_string(k) + "; a deck is missing from the run");
  return res;
}

ArcPointSet gridPointSet(const std::vector<double> &slews, const std::vector<double> &loads) {
  ArcPointSet set;
  for (double s : slews)
    for (double c : loads) set.points.push_back({s, c});
  set.max_load = loads.back();
  set.data_slew = slews.front();
  set.tag = "g";
  return set;
}

std::vector<SpiceJob> arcJobs(Bench &bench, const Cell &cell, const DerivedArc &arc,
                              const std::vector<double> &slews,
                              const std::vector<double> &loads, int rows_per_deck) {
  return arcPointJobs(bench, cell, arc, gridPointSet(slews, loads),
                      static_cast<size_t>(rows_per_deck) * loads.size());
}

ArcGridResult readArcResults(Bench &bench, const Cell &cell, const DerivedArc &arc,
                             const std::vector<double> &slews,
                             const std::vector<double> &loads,
                             const std::vector<SpiceResult> &results) {
  ArcGridResult res;
  res.cell = cell.name;
  res.arc = arc;
  res.slews = slews;
  res.loads = loads;
  res.input_rises_for_out_rise =
      isLatchEnableArc(arc) ? arc.timing_type == "rising_edge" : firstOutputRises(cell, arc);
  for (const ArcPointResult &p :
       readArcPoints(bench, cell, arc, gridPointSet(slews, loads), results)) {
    res.out_rise.push_back(p.out_rise);
    res.out_fall.push_back(p.out_fall);
  }
  return res;
}

}  // namespace aproscal
