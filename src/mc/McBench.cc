// The Monte Carlo benches: one deck per sample and cell (every delay arc and
// grid point under one draw), one deck of many samples at one point, and
// their reading.
#include "mc/McBench.hh"

#include <algorithm>
#include <cmath>

#include "char/Timeline.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

const TimingArc *libArc(const Cell &cell, const DerivedArc &a) {
  const Pin *p = cell.pin(a.pin);
  if (p)
    for (const TimingArc &t : p->timing)
      if (t.id(a.pin) == a.id()) return &t;
  return nullptr;
}

// The cell's input pins on p0, p1 (at most two inputs: the set's cells).
std::vector<std::string> inputOrder(const Cell &cell) {
  std::vector<std::string> in;
  for (const Pin *p : cell.inputs()) in.push_back(p->name);
  if (in.size() > 2)
    throw Error("cell " + cell.name + " has " + std::to_string(in.size()) +
                " inputs; the Monte Carlo decks drive two (p0, p1)");
  return in;
}

std::string orderedPinNode(const std::vector<std::string> &order, const std::string &pin) {
  return "p" + std::to_string(std::find(order.begin(), order.end(), pin) - order.begin());
}

// Windows from the nominal delay and transition of the output edge each
// input edge makes: the ramp, then half again of the delay plus three
// transitions (50 % to within 1 % of the rail is about 2.8 transitions),
// plus 150 ps. Mismatch moves these by a few percent.
Windows nominalWindows(const EdgeShape &shape, const McArc &a, size_t i, size_t j,
                       bool rise1) {
  auto need = [&](bool out_rise, double ramp) {
    size_t d = out_rise ? 0 : 2;
    double delay = std::max(0.0, a.nominal[d].at(i, j)), trans = a.nominal[d + 1].at(i, j);
    return ramp + 1.5 * (delay + 3.0 * trans) + 150e-12;
  };
  double tr = shape.duration(a.slews[i], true), tf = shape.duration(a.slews[i], false);
  if (a.latch) {
    double w = std::max(need(true, tr), need(false, tr));
    return {w, w};
  }
  return {need(rise1, tr), need(!rise1, tf)};
}

// Per point: the two input waveforms, the windows and every measure's edges
// and thresholds.
DeckRecord mcPointRecord(Bench &bench, const Cell &cell, const McArc &a, size_t i, size_t j) {
  const Thresholds &thr = bench.thresholds();
  std::vector<std::string> order = inputOrder(cell);
  const Pin &in = *cell.pin(a.arc.related_pin);
  const Pin &out = *cell.pin(a.arc.pin);
  double vin = bench.pinVoltage(cell, in), vout = bench.pinVoltage(cell, out);
  bool rise1 = a.latch ? true : arcOutput(cell, a.arc, true);
  const EdgeShape &shape = bench.edgeShape();
  Windows w = nominalWindows(shape, a, i, j, rise1);
  Timeline t = a.latch ? latchTimeline(shape, a.slews[i], a.slews.front(), w, vin, true,
                                       cell.ff.has_value(), a.complement)
                       : combTimeline(shape, a.slews[i], w, vin);
  double tstop = t.t5 + kRunTail;
  DeckRecord r{{"load", spiceNumber(a.loads[j])}, {"tstop", spiceNumber(tstop)},
               {"t1", spiceNumber(t.t1)}, {"t3", spiceNumber(t.t3)},
               {"t4", spiceNumber(t.t4)}, {"t5", spiceNumber(t.t5)},
               {"in", orderedPinNode(order, a.arc.related_pin)},
               {"in_edge1", "rise"}, {"in_edge2", a.latch ? "rise" : "fall"},
               {"in_th1", spiceNumber(thr.input_rise * vin)},
               {"in_th2", spiceNumber((a.latch ? thr.input_rise : thr.input_fall) * vin)}};
  for (size_t k = 0; k < 2; ++k) {
    std::string key = "pwl" + std::to_string(k);
    if (k >= order.size()) {
      r[key] = Pwl(0.0).holdUntil(tstop).text();
    } else if (order[k] == a.arc.related_pin) {
      r[key] = a.latch ? t.pwl_en : t.pwl_in;
    } else if (a.latch) {
      r[key] = t.pwl_d;
    } else {
      const Pin &side = *cell.pin(order[k]);
      bool high = a.arc.side.count(order[k]) && a.arc.side.at(order[k]);
      r[key] = Pwl(high ? bench.pinVoltage(cell, side) : 0.0).holdUntil(tstop).text();
    }
  }
  for (int e = 1; e <= 2; ++e) {
    bool rise = (e == 1) == rise1;
    std::string n = std::to_string(e);
    r["out" + n] = rise ? "rise" : "fall";
    r["out_th" + n] = spiceNumber((rise ? thr.output_rise : thr.output_fall) * vout);
    r["s" + n + "_from"] = spiceNumber((rise ? thr.slew_lower_rise : thr.slew_upper_fall) * vout);
    r["s" + n + "_to"] = spiceNumber((rise ? thr.slew_upper_rise : thr.slew_lower_fall) * vout);
  }
  return r;
}

DeckValues cellValues(Bench &bench, const Cell &cell, const std::string &section, long seed) {
  DeckValues v = bench.commonValues(cell);
  v.set("models", bench.tools().modelInclude(section));
  v.set("seed", std::to_string(seed));
  std::vector<std::string> order = inputOrder(cell);
  if (cell.outputs().size() != 1)
    throw Error("cell " + cell.name + " has " + std::to_string(cell.outputs().size()) +
                " outputs; the Monte Carlo decks load one (out)");
  auto node_of = [&](const Pin &p) {
    return p.isOutput() ? "out" : orderedPinNode(order, p.name);
  };
  v.set("ports", instancePorts(bench.netlist(cell.name), Bench::portMap(cell, node_of)));
  return v;
}

// Delay and transition of both output edges of one point.
std::array<double, 4> readMcSample(Bench &bench, const Cell &cell, const McArc &a,
                                   const MeasureLog &log, int k, const MeasureContext &ctx) {
  const Thresholds &thr = bench.thresholds();
  double vout = bench.pinVoltage(cell, *cell.pin(a.arc.pin));
  bool rise1 = a.latch ? true : arcOutput(cell, a.arc, true);
  std::array<double, 4> x{};
  for (int e = 1; e <= 2; ++e) {
    std::string s = std::to_string(e);
    bool rise = (e == 1) == rise1;
    double v_end = requireMeasure(log, k, "v" + s, ctx);
    if (std::fabs(v_end - (rise ? vout : 0.0)) > kSettleTolerance * vout)
      throw Error("output did not settle (" + spiceNumber(v_end) + " V) at " + ctx.describe() +
                  "; lengthen settleWindow");
    size_t d = rise ? 0 : 2;
    x[d] = requireMeasure(log, k, "d" + s, ctx);
    x[d + 1] = thr.libraryTransition(requireMeasure(log, k, "s" + s, ctx), rise);
  }
  return x;
}

}  // namespace

std::vector<McArc> mcArcs(const Library &lib) {
  std::vector<McArc> out;
  for (const Cell &c : lib.cells)
    for (const DerivedArc &a : deriveArcs(c)) {
      if (!a.isDelay()) continue;
      const TimingArc *t = libArc(c, a);
      if (!t || !t->table("cell_rise"))
        throw Error("library " + lib.name + " has no tables for " + c.name + " " + a.id() +
                    "; characterize it first");
      if (a.timing_type == "falling_edge")
        throw Error("cell " + c.name + ": the Monte Carlo decks drive active-high latch "
                    "enables and rising-edge clocks only");
      McArc m;
      m.cell = c.name;
      m.arc = a;
      m.slews = t->table("cell_rise")->index_1;
      m.loads = t->table("cell_rise")->index_2;
      m.latch = a.timing_type == "rising_edge";
      m.complement = isComplementOutput(c, a);
      for (size_t k = 0; k < 4; ++k) {
        const Table *nt = t->table(kDelayTables[k]);
        if (!nt) throw Error("library " + lib.name + " lacks " + kDelayTables[k] + " of " +
                             c.name + " " + a.id());
        m.nominal[k] = *nt;
      }
      out.push_back(m);
    }
  return out;
}

SpiceJob mcCellJob(Bench &bench, const Library &lib, const std::vector<McArc> &arcs,
                   const std::string &section, long seed, const std::string &name) {
  const Cell &cell = *lib.cell(arcs.front().cell);
  DeckValues v = cellValues(bench, cell, section, seed);
  std::vector<DeckRecord> points;
  for (const McArc &a : arcs)
    for (size_t i = 0; i < a.slews.size(); ++i)
      for (size_t j = 0; j < a.loads.size(); ++j) {
        DeckRecord r = mcPointRecord(bench, cell, a, i, j);
        r["k"] = std::to_string(points.size());
        points.push_back(r);
      }
  v.setList("points", points);
  StepCap("mc_cell.sp").addRecords(points, bench.accuracy().tstep).set(v);
  return {name, bench.deck("mc_cell.sp").fill(v)};
}

std::vector<McArcValues> readMcCell(Bench &bench, const Library &lib,
                                    const std::vector<McArc> &arcs, const SpiceResult &result) {
  const Cell &cell = *lib.cell(arcs.front().cell);
  MeasureLog log = parseMeasureLog(result.output);
  std::vector<McArcValues> out;
  int k = 0;
  for (const McArc &a : arcs) {
    McArcValues v;
    for (size_t i = 0; i < a.slews.size(); ++i)
      for (size_t j = 0; j < a.loads.size(); ++j, ++k) {
        MeasureContext ctx{result.deck_path, a.cell, a.arc.id(),
                           "slew " + spiceNumber(a.slews[i]) + " s, load " +
                               spiceNumber(a.loads[j]) + " F"};
        v.push_back(readMcSample(bench, cell, a, log, k, ctx));
      }
    out.push_back(v);
  }
  return out;
}

SpiceJob mcPointJob(Bench &bench, const Library &lib, const McArc &a, size_t i, size_t j,
                    long seed, int samples, const std::string &name) {
  const Cell &cell = *lib.cell(a.cell);
  DeckValues v = cellValues(bench, cell, bench.corner().section + "_mm", seed);
  DeckRecord r = mcPointRecord(bench, cell, a, i, j);
  for (const auto &f : r) v.set(f.first, f.second);
  std::vector<DeckRecord> s;
  for (int k = 0; k < samples; ++k) s.push_back({{"k", std::to_string(k)}});
  v.setList("samples", s);
  StepCap("mc_point.sp").addRecords({r}, bench.accuracy().tstep).set(v);
  return {name, bench.deck("mc_point.sp").fill(v)};
}

McArcValues readMcPoint(Bench &bench, const Library &lib, const McArc &a,
                        const SpiceResult &result, int samples) {
  const Cell &cell = *lib.cell(a.cell);
  MeasureLog log = parseMeasureLog(result.output);
  McArcValues out;
  for (int k = 0; k < samples; ++k) {
    MeasureContext ctx{result.deck_path, a.cell, a.arc.id(), "sample " + std::to_string(k)};
    out.push_back(readMcSample(bench, cell, a, log, k, ctx));
  }
  return out;
}

}  // namespace aproscal
