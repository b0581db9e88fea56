#include "char/ArcChar.hh"

#include <cctype>
#include <cmath>

#include "liberty/FuncExpr.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

constexpr double kStart = 50e-12;       // first edge starts here
constexpr double kSettleTol = 0.01;     // output within 1 % of its rail
constexpr double kDataRampSettle = 300e-12;
constexpr double kTail = 20e-12;        // run past the last measured instant

std::string lowerName(const std::string &s) { return Bench::railNode(s); }

std::string slug(const DerivedArc &arc) {
  std::string s = arc.related_pin + "_" + arc.pin + "_" + arc.timing_type;
  for (const auto &kv : arc.side) s += "_" + kv.first + (kv.second ? "1" : "0");
  return s;
}

bool isLatchEnableArc(const DerivedArc &arc) {
  return arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge";
}

// Ports: pin under test "in" (or "d"/"en" for a latch), output "out", side
// inputs "s_<pin>", pg pins their rail nodes.
std::vector<std::pair<std::string, std::string>> portMap(const Cell &cell,
                                                         const DerivedArc &arc) {
  std::vector<std::pair<std::string, std::string>> m;
  for (const PgPin &pg : cell.pg_pins) m.emplace_back(pg.name, Bench::railNode(pg.name));
  for (const Pin &p : cell.pins) {
    if (p.isOutput()) m.emplace_back(p.name, p.name == arc.pin ? "out" : "o_" + lowerName(p.name));
    else if (isLatchEnableArc(arc))
      m.emplace_back(p.name, p.name == arc.related_pin ? "en" : "d");
    else
      m.emplace_back(p.name, p.name == arc.related_pin ? "in" : "s_" + lowerName(p.name));
  }
  return m;
}

std::vector<DeckRecord> sideSources(Bench &bench, const Cell &cell, const DerivedArc &arc) {
  std::vector<DeckRecord> out;
  for (const auto &kv : arc.side) {
    const Pin *p = cell.pin(kv.first);
    if (!p) throw Error("cell " + cell.name + ": side input '" + kv.first + "' is not a pin");
    out.push_back({{"name", "s_" + lowerName(kv.first)},
                   {"node", "s_" + lowerName(kv.first)},
                   {"volts", spiceNumber(kv.second ? bench.pinVoltage(cell, *p) : 0.0)}});
  }
  return out;
}

struct Timeline {
  double t1, t3, t4, t5;
  double tin1 = 0.0, tin2 = 0.0;  // ends of the input ramps
  std::string pwl_in, pwl_d, pwl_en;
};

Timeline combTimeline(const Thresholds &thr, double slew, double load, double max_load,
                      double vin) {
  Timeline t;
  double tr = thr.rampTime(slew, true), tf = thr.rampTime(slew, false);
  t.t1 = kStart;
  t.t3 = t.t1 + settleWindow(tr, load, max_load);
  t.t4 = t.t3;
  t.t5 = t.t3 + settleWindow(tf, load, max_load);
  t.tin1 = t.t1 + tr;
  t.tin2 = t.t3 + tf;
  t.pwl_in = Pwl(0.0).rampAt(t.t1, vin, tr).rampAt(t.t3, 0.0, tf).holdUntil(t.t5).text();
  return t;
}

// Enable opens with data low (Q low), closes, data rises, enable opens at t1
// (Q rises), closes at t3, data falls, opens at t4 (Q falls), ends at t5.
Timeline latchTimeline(const Thresholds &thr, double slew, double data_slew, double load,
                       double max_load, double vin, bool active_high) {
  Timeline t;
  double on = active_high ? vin : 0.0, off = active_high ? 0.0 : vin;
  double t_open = thr.rampTime(slew, active_high), t_close = thr.rampTime(slew, !active_high);
  double td_r = thr.rampTime(data_slew, true), td_f = thr.rampTime(data_slew, false);
  double settle_close = 2 * t_close + kDataRampSettle;
  Pwl en(on), d(0.0);
  double ta = kStart;
  en.rampAt(ta, off, t_close);
  double tb = ta + settle_close;
  d.rampAt(tb, vin, td_r);
  t.t1 = tb + td_r + kDataRampSettle;
  en.rampAt(t.t1, on, t_open);
  t.t3 = t.t1 + settleWindow(t_open, load, max_load);
  en.rampAt(t.t3, off, t_close);
  double tc = t.t3 + settle_close;
  d.rampAt(tc, 0.0, td_f);
  t.t4 = tc + td_f + kDataRampSettle;
  en.rampAt(t.t4, on, t_open);
  t.t5 = t.t4 + settleWindow(t_open, load, max_load);
  t.pwl_en = en.holdUntil(t.t5).text();
  t.pwl_d = d.holdUntil(t.t5).text();
  return t;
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

}  // namespace

std::vector<SpiceJob> arcJobs(Bench &bench, const Cell &cell, const DerivedArc &arc,
                              const std::vector<double> &slews,
                              const std::vector<double> &loads, int rows_per_deck) {
  const Thresholds &thr = bench.thresholds();
  const Pin *in = cell.pin(arc.related_pin);
  const Pin *out = cell.pin(arc.pin);
  double vin = bench.pinVoltage(cell, *in), vout = bench.pinVoltage(cell, *out);
  bool latch = isLatchEnableArc(arc);
  DeckValues base = bench.commonValues(cell);
  base.set("vin", vin).set("vout", vout);
  base.set("ports", instancePorts(bench.netlist(cell.name), portMap(cell, arc)));
  if (latch) {
    bool high = arc.timing_type == "rising_edge";
    base.set("en_edge", high ? "rise" : "fall");
    base.set("en_th", (high ? thr.input_rise : thr.input_fall) * vin);
    base.set("q_th_rise", thr.output_rise * vout).set("q_th_fall", thr.output_fall * vout);
    base.set("rise_from", thr.slew_lower_rise * vout).set("rise_to", thr.slew_upper_rise * vout);
    base.set("fall_from", thr.slew_upper_fall * vout).set("fall_to", thr.slew_lower_fall * vout);
  } else {
    base.setList("sides", sideSources(bench, cell, arc));
    base.set("vin_th1", thr.input_rise * vin).set("vin_th2", thr.input_fall * vin);
    bool rise1 = firstOutputRises(cell, arc);
    setEdgeThresholds(base, thr, vout, 1, rise1);
    setEdgeThresholds(base, thr, vout, 2, !rise1);
  }
  DeckTemplate deck = bench.deck(latch ? "latch_enable_arc.sp" : "comb_arc.sp");
  std::vector<SpiceJob> jobs;
  for (size_t r0 = 0; r0 < slews.size(); r0 += static_cast<size_t>(rows_per_deck)) {
    std::vector<DeckRecord> points;
    for (size_t r = r0; r < std::min(slews.size(), r0 + rows_per_deck); ++r)
      for (size_t c = 0; c < loads.size(); ++c) {
        Timeline t = latch ? latchTimeline(thr, slews[r], slews.front(), loads[c],
                                           loads.back(), vin,
                                           arc.timing_type == "rising_edge")
                           : combTimeline(thr, slews[r], loads[c], loads.back(), vin);
        DeckRecord p{{"k", std::to_string(r * loads.size() + c)},
                     {"load", spiceNumber(loads[c])}, {"t1", spiceNumber(t.t1)},
                     {"t3", spiceNumber(t.t3)}, {"t5", spiceNumber(t.t5)},
                     {"tstop", spiceNumber(t.t5 + kTail)}};
        if (latch) {
          p["t4"] = spiceNumber(t.t4);
          p["pwl_d"] = t.pwl_d;
          p["pwl_en"] = t.pwl_en;
        } else {
          p["pwl"] = t.pwl_in;
          p["tin1"] = spiceNumber(t.tin1);
          p["tin2"] = spiceNumber(t.tin2);
        }
        points.push_back(p);
      }
    DeckValues v = base;
    v.setList("points", points);
    jobs.push_back({cell.name + "__" + slug(arc) + "__r" + std::to_string(r0),
                    deck.fill(v)});
  }
  return jobs;
}

ArcGridResult readArcResults(Bench &bench, const Cell &cell, const DerivedArc &arc,
                             const std::vector<double> &slews,
                             const std::vector<double> &loads,
                             const std::vector<SpiceResult> &results) {
  const Thresholds &thr = bench.thresholds();
  const Pin *in = cell.pin(arc.related_pin);
  const Pin *out = cell.pin(arc.pin);
  double vin = bench.pinVoltage(cell, *in), vout = bench.pinVoltage(cell, *out);
  bool latch = isLatchEnableArc(arc);
  ArcGridResult res;
  res.cell = cell.name;
  res.arc = arc;
  res.slews = slews;
  res.loads = loads;
  bool rise1 = latch ? true : firstOutputRises(cell, arc);
  res.input_rises_for_out_rise = latch ? (arc.timing_type == "rising_edge") : rise1;
  size_t n = slews.size() * loads.size();
  res.out_rise.resize(n);
  res.out_fall.resize(n);
  for (const SpiceResult &sr : results) {
    MeasureLog log = parseMeasureLog(sr.output);
    for (const PointMeasures &pm : log.points) {
      size_t k = static_cast<size_t>(pm.index);
      if (k >= n) throw Error("deck " + sr.deck_path + " reports unknown point " +
                              std::to_string(pm.index));
      size_t r = k / loads.size(), c = k % loads.size();
      MeasureContext ctx{sr.deck_path, cell.name, arc.id(),
                         "slew " + spiceNumber(slews[r]) + " s, load " +
                             spiceNumber(loads[c]) + " F"};
      auto get = [&](const std::string &name) {
        return requireMeasure(log, pm.index, name, ctx);
      };
      Timeline t = latch ? latchTimeline(thr, slews[r], slews.front(), loads[c],
                                         loads.back(), vin, arc.timing_type == "rising_edge")
                         : combTimeline(thr, slews[r], loads[c], loads.back(), vin);
      for (int e = 1; e <= 2; ++e) {
        std::string s = std::to_string(e);
        bool out_rises = (e == 1) == rise1;
        double v_end = get("v" + s);
        if (std::fabs(v_end - (out_rises ? vout : 0.0)) > kSettleTol * vout)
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
        for (const PgPin &pg : cell.pg_pins) {
          std::string rn = Bench::railNode(pg.name);
          double vr = bench.pgVoltage(cell, pg.name);
          m.rail_energy[pg.name] = -vr * get("q_" + rn + "_" + s);
        }
        (out_rises ? res.out_rise : res.out_fall)[k] = m;
      }
    }
  }
  for (size_t k = 0; k < n; ++k)
    if (res.out_rise[k].window == 0.0)
      throw Error("no result for cell " + cell.name + ", arc " + arc.id() + ", point " +
                  std::to_string(k) + "; a deck is missing from the run");
  return res;
}

}  // namespace aproscal
