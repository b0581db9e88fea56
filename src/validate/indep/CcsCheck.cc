// The independent check of CCS output currents, receiver capacitances and
// the driver waveform: the decks decks/indep_ccs_current.sp and
// decks/indep_ccs_receiver.sp, their stimulus and reading, the driver
// waveform's slews, the comparison with the written library under stated
// tolerances, and the planted faults of these entry types.
#include "validate/indep/CcsCheck.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/Library.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"
#include "validate/Fault.hh"
#include "validate/Faults.hh"
#include "validate/indep/Common.hh"
#include "validate/indep/InputEdge.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

namespace {

const char *const kCurrentDeck = "indep_ccs_current.sp";
const char *const kReceiverDeck = "indep_ccs_receiver.sp";

// The grid points checked on every arc, (input slew index, load index): a
// fast edge into a small load and a slow edge into a middle load.
const std::pair<size_t, size_t> kPoints[] = {{1, 1}, {5, 4}};

// The stimulus: the toggle's rise starts at kStart; every window lasts the
// deck's slower input edge plus kSettle plus kSettleOhms times the load.
constexpr double kStart = 100e-12;
constexpr double kSettle = 2e-9;
constexpr double kSettleOhms = 40e3;
// The run goes on this long after the last window, so its end is a time
// point the measures can read.
constexpr double kRunTail = 50e-12;
// Simulator settings of this check (not the characterization's). The
// current deck's largest step is the resolution of its peak's time.
constexpr double kReltol = 1e-5, kChgtol = 1e-17, kTstep = 10e-12;
constexpr double kCurrentTmax = 1e-12, kReceiverTmax = 10e-12;
// The output has settled when it is within this share of its swing of the
// rail at the start and at the end of each measured window.
constexpr double kSettledShare = 0.01;


// Tolerances, each with the residual measured over the 11 combinational
// arcs of the gate's 8 CCS cells at tt (inputisolatch_1's D->Q through its
// open latch among them), at both points, on both edges.
// Charge and peak current, shares of the measured value: worst 0.64 %
// (isobufsrc_4 SLEEP->X fall at (1,1)) and 0.76 % (clkinvkapwr_4 rise at
// (1,1)), the vectors' sampling; the three fall vectors at (1,1) whose
// output first dips through its 99 % level (inputiso0p_1 SLEEP->X,
// inputiso1n_1 SLEEP_B->X, isobufsrc_4 A->X) hold 35 % to 48 % more charge
// than the load took, a defect of those vectors that this check fails.
constexpr double kChargeTol = 0.02;
constexpr double kPeakCurrentTol = 0.02;
// Peak time: kPeakTimeRel of the measured one plus kPeakTimeAbs (this
// deck's 1 ps step and the vector's sampling) plus the span over which the
// current stays at kPeakShare of its peak or more, in this deck or in the
// vector (where the current is flat its peak has no sharper time). Worst
// 0.44 of the tolerance (clkinvkapwr_1 rise at (1,1): 3.9 ps off on a
// 6.2 ps plateau); else at most 0.12 (inputiso1n_1 A->X rise at (5,4):
// 4.3 ps, 2.5 %).
constexpr double kPeakTimeRel = 0.02, kPeakTimeAbs = 2e-12, kPeakShare = 0.99;
// Receiver capacitance, a share of the measured value plus the measured
// differences that readReceiver adds. The library is within 0.20 % of this
// deck's part 2 of a rise out of rest and of a fall after a toggle
// (inputisolatch_1 D->Q fall at (5,4)), and within 0.17 % of its part 1 of
// a fall from the edge's start (clkinvkapwr_4 at (1,1)): the library's
// part 1 starts at the edge's start, and reads up to 8.2 % less than the
// window from the slew threshold. Against the tolerances: part 1 at most
// 0.89 of its own (inputiso0p_1 SLEEP->X rise at (5,4)), part 2 at most
// 0.79 (inputiso0p_1 A->X rise at (1,1), 3.65 % off a switched rise).
constexpr double kReceiverTol = 0.01;
// Driver waveform slew, a share of the index slew: the tables' 10 written
// digits leave 6e-10.
constexpr double kWaveformTol = 1e-6;

// One delay arc checked, and the state of the other inputs that passes its
// related pin to its output.
struct CcsArc {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  const Pin *out = nullptr;
  const Pin *in = nullptr;
  const TimingArc *arc = nullptr;
  std::map<std::string, bool> side;
  bool positive = true;  // the output follows the input

  std::string id() const { return arc->id(out->name); }
  std::string where() const { return cell->name + " " + id(); }
};

std::vector<std::string> otherInputs(const Cell &cell, const std::string &pin) {
  std::vector<std::string> names;
  for (const Pin *p : cell.inputs())
    if (p->name != pin) names.push_back(p->name);
  return names;
}

bool holds(const std::string &cond, const std::map<std::string, bool> &v,
           const std::string &where) {
  return cond.empty() || FuncExpr::parse(cond, where).eval(v);
}

// The one state of the other inputs (meeting the arc's `when`, and a
// latch's open enable) in which the output follows the related pin.
void sensitize(CcsArc &a) {
  const Cell &c = *a.cell;
  std::string fn = a.out->function, open;
  if (c.latch && fn == c.latch->state) {
    fn = c.latch->data_in;
    open = c.latch->enable;
  }
  if (fn.empty())
    throw Error(a.where() + ": the output has no function, so no state of the other inputs "
                "is known to pass the related pin; this check drives combinational arcs only");
  FuncExpr f = FuncExpr::parse(fn, a.where() + " function");
  std::vector<std::string> sides = otherInputs(c, a.arc->related_pin);
  int found = 0;
  for (unsigned mask = 0; mask < (1u << sides.size()); ++mask) {
    std::map<std::string, bool> v;
    for (size_t k = 0; k < sides.size(); ++k) v[sides[k]] = (mask >> k) & 1u;
    v[a.arc->related_pin] = false;
    if (!holds(a.arc->when, v, a.where() + " when") || !holds(open, v, a.where() + " enable"))
      continue;
    bool low = f.eval(v);
    v[a.arc->related_pin] = true;
    bool high = f.eval(v);
    if (low == high) continue;
    if (++found > 1) continue;
    a.positive = high;
    v.erase(a.arc->related_pin);
    a.side = v;
  }
  if (found != 1)
    throw Error(a.where() + ": " + std::to_string(found) + " states of the other inputs pass "
                "the related pin to the output; the check knows the state the library's "
                "vectors were taken in only when there is one (give the arc a when)");
}

bool hasEntry(const TimingArc &t, CcsEntry entry) {
  if (entry == CcsEntry::OutputCurrent)
    return !t.output_current_rise.empty() && !t.output_current_fall.empty();
  for (const char *n : {"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                        "receiver_capacitance2_rise", "receiver_capacitance2_fall"})
    if (!t.table(n)) return false;
  return true;
}

// The cells of `opt` (every cell when it names none).
std::vector<const Cell *> checkedCells(const Library &lib, const CcsOptions &opt) {
  std::vector<const Cell *> cells;
  if (opt.cells.empty())
    for (const Cell &c : lib.cells) cells.push_back(&c);
  for (const std::string &name : opt.cells) {
    const Cell *c = lib.cell(name);
    if (!c)
      throw Error("library '" + lib.name + "' has no cell " + name +
                  "; name a cell it holds in the check's cells");
    cells.push_back(c);
  }
  return cells;
}

bool listed(const std::vector<std::string> &names, const std::string &name) {
  return names.empty() || std::find(names.begin(), names.end(), name) != names.end();
}

// Every delay arc of the checked cells (those `opt` names), each required
// to carry `entry`.
std::vector<CcsArc> ccsArcs(const Library &lib, const CcsOptions &opt, CcsEntry entry) {
  std::vector<CcsArc> arcs;
  for (const Cell *c : checkedCells(lib, opt))
    for (const Pin *out : c->outputs())
      for (const TimingArc &t : out->timing) {
        if (!t.table("cell_rise") || !listed(opt.arcs, t.id(out->name))) continue;
        CcsArc a{&lib, c, out, c->pin(t.related_pin), &t, {}, true};
        if (!hasEntry(t, entry))
          throw Error(a.where() + " has no complete " + ccsEntryName(entry) + " entry (rise "
                      "and fall); characterize the library with --ccs, or leave the cell out");
        if (t.timing_type != "combinational")
          throw Error(a.where() + ": a " + t.timing_type + " arc; this check drives "
                      "combinational arcs only, so leave cell " + c->name + " out of its "
                      "cells or name the cell's combinational arcs (CcsOptions::arcs)");
        if (!a.in)
          throw Error(a.where() + ": related pin " + t.related_pin + " is no pin of the cell; "
                      "fix the library");
        sensitize(a);
        arcs.push_back(a);
      }
  if (arcs.empty())
    throw Error("library '" + lib.name + "' has no delay arc in the cells and arcs checked; "
                "the " + ccsEntryName(entry) + " check has nothing to compare");
  return arcs;
}

// A grid point of an arc.
struct CcsPoint {
  size_t i = 0, j = 0;
  double slew = 0.0, load = 0.0;  // s, F

  std::string describe() const {
    char text[112];
    std::snprintf(text, sizeof text, "grid (%zu,%zu): slew %.6g ns, load %.6g pF", i, j,
                  slew / kNs, load / kPf);
    return text;
  }
};

std::vector<CcsPoint> arcPoints(const CcsArc &a) {
  const Table &t = *a.arc->table("cell_rise");
  bool first = slewFirst(*a.lib, t, a.where());
  const std::vector<double> &slews = first ? t.index_1 : t.index_2;
  const std::vector<double> &loads = first ? t.index_2 : t.index_1;
  std::vector<CcsPoint> points;
  for (auto [i, j] : kPoints) {
    if (i >= slews.size() || j >= loads.size())
      throw Error(a.where() + ": cell_rise has no grid point (" + std::to_string(i) + "," +
                  std::to_string(j) + "); the check needs at least 6 slews and 5 loads");
    points.push_back({i, j, slews[i], loads[j]});
  }
  return points;
}

// A named table's value at a point; its indices must be cell_rise's.
double tableAt(const CcsArc &a, const std::string &name, const CcsPoint &p) {
  const Table *t = a.arc->table(name);
  const Table &ref = *a.arc->table("cell_rise");
  if (!t || t->index_1 != ref.index_1 || t->index_2 != ref.index_2)
    throw Error(a.where() + ": " + name + " is missing or not on cell_rise's grid; fix the "
                "library");
  return slewFirst(*a.lib, *t, a.where()) ? t->at(p.i, p.j) : t->at(p.j, p.i);
}

// An input edge of the arc's related pin (src/validate/indep/InputEdge.hh).
InputEdge inputEdge(const CcsArc &a, bool rising, double slew) {
  return inputEdge(*a.lib, *a.cell, *a.in, rising, slew,
                   a.where() + " input " + (rising ? "rise" : "fall"));
}

// The input source and the windows: the toggle's rise at kStart and fall a
// window later, the measured rise at t1 and fall at t3, the end at tstop.
struct Stimulus {
  std::string pwl;
  double t0 = kStart, t1 = 0.0, t3 = 0.0, window = 0.0, tstop = 0.0;
};

Stimulus stimulus(const InputEdge &up, const InputEdge &down, double lo, double hi,
                  double load) {
  Stimulus s;
  s.window = std::max(up.t.back(), down.t.back()) + kSettle + kSettleOhms * load;
  std::vector<std::pair<double, double>> pts{{0.0, lo}};
  auto edge = [&](double t0, const InputEdge &e, bool rising) {
    for (size_t k = 0; k < e.t.size(); ++k)
      pts.push_back({t0 + e.t[k], rising ? lo + e.f[k] * (hi - lo) : hi - e.f[k] * (hi - lo)});
  };
  edge(kStart, up, true);
  edge(kStart + s.window, down, false);
  s.t1 = kStart + 2.0 * s.window;
  s.t3 = s.t1 + s.window;
  s.tstop = s.t3 + s.window + kRunTail;
  edge(s.t1, up, true);
  edge(s.t3, down, false);
  pts.push_back({s.tstop, lo});
  for (const auto &[t, v] : pts) s.pwl += spiceNumber(t) + " " + spiceNumber(v) + " ";
  s.pwl.pop_back();
  return s;
}

std::vector<DeckRecord> railRecords(const CcsArc &a) {
  std::vector<DeckRecord> r;
  for (const PgPin &pg : a.cell->pg_pins)
    r.push_back({{"name", toLower(pg.name)}, {"node", toLower(pg.name)},
                 {"volts", spiceNumber(a.lib->voltage(pg.voltage_name))}});
  return r;
}

std::string sideNode(const std::string &pin) { return "s_" + toLower(pin); }

std::vector<DeckRecord> sideRecords(const CcsArc &a) {
  std::vector<DeckRecord> r;
  for (const auto &[name, high] : a.side) {
    auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.cell->pin(name));
    r.push_back({{"name", sideNode(name)}, {"node", sideNode(name)},
                 {"volts", spiceNumber(high ? hi : lo)}});
  }
  return r;
}

std::string portsOf(const CcsArc &a, const CellNetlist &n) {
  std::vector<std::pair<std::string, std::string>> map;
  for (const PgPin &pg : a.cell->pg_pins) map.emplace_back(pg.name, toLower(pg.name));
  for (const Pin &p : a.cell->pins) {
    std::string node = p.name == a.in->name    ? "pin"
                       : p.name == a.out->name ? "out"
                       : p.isOutput()          ? "o_" + toLower(p.name)
                                               : sideNode(p.name);
    map.emplace_back(p.name, node);
  }
  return instancePorts(n, map);
}

// One deck: an arc at a point, both measured edges.
struct PointDeck {
  const CcsArc *arc = nullptr;
  CcsPoint point;
  Stimulus stim;
  SpiceJob job;
};

std::string jobName(const CcsArc &a, const CcsPoint &p) {
  std::string name = a.cell->name + "__" + a.id() + "__" + std::to_string(p.i) + "_" +
                     std::to_string(p.j);
  for (char &c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return name;
}

// A pin's threshold voltages on one edge: the slew threshold it crosses
// first, the delay threshold, the slew threshold it crosses last.
struct EdgeLevels {
  double a, m, b;
};

EdgeLevels inputLevels(const CcsArc &a, bool rising) {
  Conventions cv = Conventions::read(*a.lib);
  std::pair<double, double> levels = pinLevels(*a.lib, *a.cell, *a.in);
  auto v = [&](double share) { return levels.first + share * (levels.second - levels.first); };
  if (rising) return {v(cv.lo_rise), v(cv.in_rise), v(cv.hi_rise)};
  return {v(cv.hi_fall), v(cv.in_fall), v(cv.lo_fall)};
}

// The input's edges by number: 0 the toggle's rise (out of the operating
// point), 1 the measured rise, 2 the measured fall.
bool inputRises(int e) { return e != 2; }
double edgeStart(const Stimulus &s, int e) { return e == 0 ? s.t0 : e == 1 ? s.t1 : s.t3; }
bool outputRises(const CcsArc &a, int e) { return inputRises(e) == a.positive; }

// The records of the edges from `first` to 2.
std::vector<DeckRecord> edgeRecords(const CcsArc &a, const Stimulus &s, int first) {
  std::vector<DeckRecord> r;
  for (int e = first; e <= 2; ++e) {
    double from = edgeStart(s, e);
    EdgeLevels lv = inputLevels(a, inputRises(e));
    r.push_back({{"n", std::to_string(e)}, {"from", spiceNumber(from)},
                 {"to", spiceNumber(from + s.window)}, {"dir", inputRises(e) ? "rise" : "fall"},
                 {"v_a", spiceNumber(lv.a)}, {"v_m", spiceNumber(lv.m)},
                 {"v_b", spiceNumber(lv.b)}, {"sign", outputRises(a, e) ? "1" : "-1"}});
  }
  return r;
}

// A cell's netlist from the kit, read once per run and written to
// <dir>/<cell>.sp for the decks to include.
struct Netlists {
  std::string dir;
  std::map<std::string, CellNetlist> read;

  const CellNetlist &of(const Cell &cell) {
    auto it = read.find(cell.name);
    if (it != read.end()) return it->second;
    CellNetlist n = readCellNetlist(KitPaths{pdkRoot()}.spice(), cell.name);
    writeFileAtomic(file(cell), n.text + "\n");
    return read.emplace(cell.name, n).first->second;
  }
  std::string file(const Cell &cell) const { return dir + "/" + cell.name + ".sp"; }
};

// The deck of kind `tpl` (current or receiver) for an arc at a point.
PointDeck pointDeck(const CcsArc &a, const CcsPoint &p, const DeckTemplate &tpl,
                    const ToolPaths &tools, Netlists &netlists) {
  Corner corner = Corner::resolve(a.lib->default_operating_conditions, pdkRoot());
  const CellNetlist &n = netlists.of(*a.cell);
  std::string netlist = netlists.file(*a.cell);
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.in);
  PointDeck d{&a, p, stimulus(inputEdge(a, true, p.slew), inputEdge(a, false, p.slew), lo, hi,
                              p.load), {}};
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section)).set("netlist", netlist);
  v.set("reltol", kReltol).set("chgtol", kChgtol).set("temp", corner.temperature);
  v.setList("rails", railRecords(a)).setList("sides", sideRecords(a));
  v.set("pwl", d.stim.pwl).set("ports", portsOf(a, n)).set("cell", a.cell->name);
  bool current = tpl.name() == kCurrentDeck;
  double tmax = current ? kCurrentTmax : kReceiverTmax;
  v.set("load", p.load).set("tstep", kTstep).set("tstop", d.stim.tstop).set("tmax", tmax);
  StepCap(tpl.name()).addTran(kTstep, d.stim.tstop, tmax).set(v);
  std::vector<DeckRecord> edges = edgeRecords(a, d.stim, current ? 1 : 0);
  if (current) {
    v.set("peak_share", kPeakShare);
    for (DeckRecord &r : edges) r.erase("v_a"), r.erase("v_b");
  } else {
    for (DeckRecord &r : edges) r.erase("sign");
  }
  v.setList("edges", edges);
  d.job = {jobName(a, p), tpl.fill(v)};
  return d;
}

// The output must sit at the rail it left before the edge and at the rail
// it reached after it.
void requireSettled(const PointDeck &d, const MeasureLog &log, int e, const MeasureContext &ctx) {
  const CcsArc &a = *d.arc;
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  bool up = outputRises(a, e);
  std::string n = std::to_string(e);
  for (auto [name, level] : {std::pair{"v0" + n, up ? lo : hi}, {"v1" + n, up ? hi : lo}}) {
    double got = requireMeasure(log, 0, name, ctx);
    if (std::fabs(got - level) > kSettledShare * (hi - lo))
      throw Error(ctx.describe() + ": the output is at " + spiceNumber(got) + " V, not " +
                  spiceNumber(level) + " V, at measure " + name + " (a measured window's " +
                  "start or end); lengthen kSettle in CcsCheck.cc or check the side state");
  }
}

// What a vector says: its charge, its peak current (signed) and the time
// of its peak after its reference_time (a parabola through the largest
// sample and its neighbours).
struct VectorFigures {
  double charge = 0.0, peak = 0.0, peak_time = 0.0;
  double span = 0.0;  // first to last sample at kPeakShare of the peak or more
};

VectorFigures vectorFigures(const CurrentVector &v, const std::string &where) {
  size_t n = v.times.size();
  if (n < 3 || v.currents.size() != n)
    throw Error(where + ": a CCS vector needs at least 3 times and one current per time; fix "
                "the library");
  VectorFigures f;
  size_t k = 0;
  for (size_t j = 0; j < n; ++j) {
    if (j > 0)
      f.charge += 0.5 * (v.currents[j] + v.currents[j - 1]) * (v.times[j] - v.times[j - 1]);
    if (std::fabs(v.currents[j]) > std::fabs(v.currents[k])) k = j;
  }
  double s = v.currents[k] < 0 ? -1.0 : 1.0, t = v.times[k], y = std::fabs(v.currents[k]);
  if (k > 0 && k + 1 < n) {
    double x0 = v.times[k - 1], x1 = v.times[k], x2 = v.times[k + 1];
    double y0 = s * v.currents[k - 1], y1 = y, y2 = s * v.currents[k + 1];
    double d01 = (y1 - y0) / (x1 - x0), d12 = (y2 - y1) / (x2 - x1);
    double c = (d12 - d01) / (x2 - x0);
    if (c < 0.0) {
      t = std::clamp(0.5 * (x0 + x1) - d01 / (2.0 * c), x0, x2);
      y = y0 + d01 * (t - x0) + c * (t - x0) * (t - x1);
    }
  }
  f.peak = s * y;
  f.peak_time = t - v.reference_time;
  double first = t, last = t;
  for (size_t j = 0; j < n; ++j)
    if (s * v.currents[j] >= kPeakShare * y) {
      first = std::min(first, v.times[j]);
      last = std::max(last, v.times[j]);
    }
  f.span = last - first;
  return f;
}

// The vector of a table at a point (its slew and load).
const CurrentVector &vectorAt(const CurrentTable &t, const CcsPoint &p, const std::string &where) {
  auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-6 * std::fabs(b); };
  for (const CurrentVector &v : t.vectors)
    if (near(v.slew, p.slew) && near(v.load, p.load)) return v;
  throw Error(where + ": no vector at " + p.describe() + "; the library's vectors must cover "
              "the delay tables' grid");
}

// A value of `table` of an arc at a point (`point` empty: none).
CcsValue value(const std::string &cell, const std::string &arc, const std::string &point,
               const std::string &table, const std::string &figure, double measured,
               double library, double tolerance, double other) {
  CcsValue v;
  v.cell = cell;
  v.arc = arc;
  v.table = table;
  v.figure = figure;
  v.where = (cell.empty() ? "" : cell + " ") + arc + " " + (point.empty() ? "" : point + " ") +
            table + " " + figure;
  v.measured = measured;
  v.library = library;
  v.tolerance = tolerance;
  v.other = other;
  return v;
}

// The output current values of one deck: per measured edge, the vector's
// charge, peak current and peak time.
void readCurrent(const PointDeck &d, const SpiceResult &r, std::vector<CcsValue> &out) {
  const CcsArc &a = *d.arc;
  MeasureContext ctx{r.deck_path, a.cell->name, a.id(), d.point.describe()};
  MeasureLog log = parseMeasureLog(r.output);
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  for (int e = 1; e <= 2; ++e) {
    std::string n = std::to_string(e);
    requireSettled(d, log, e, ctx);
    double from = edgeStart(d.stim, e);
    double tm = requireMeasure(log, 0, "tm" + n, ctx), ipk = requireMeasure(log, 0, "ipk" + n, ctx);
    double tpk = requireMeasure(log, 0, "tpk" + n, ctx);
    double span = requireMeasure(log, 0, "thi" + n, ctx) - requireMeasure(log, 0, "tlo" + n, ctx);
    if (!(ipk > 0.0) || tpk < from || tpk > from + d.stim.window)
      throw Error(ctx.describe() + ": no load current in the direction of the output's edge " +
                  n + " within its window (peak " + spiceNumber(ipk) + " A at " +
                  spiceNumber(tpk) + " s); check the side state and the arc's sense");
    bool up = outputRises(a, e);
    std::string table = up ? "output_current_rise" : "output_current_fall";
    std::string where = a.where() + " " + d.point.describe() + " " + table;
    const CurrentTable &mine = up ? a.arc->output_current_rise : a.arc->output_current_fall;
    const CurrentTable &theirs = up ? a.arc->output_current_fall : a.arc->output_current_rise;
    VectorFigures lib = vectorFigures(vectorAt(mine, d.point, where), where);
    VectorFigures oth = vectorFigures(vectorAt(theirs, d.point, where), where);
    double q = (up ? 1.0 : -1.0) * d.point.load * (hi - lo), i = (up ? 1.0 : -1.0) * ipk;
    auto add = [&](const char *figure, double measured, double library, double tol, double other) {
      out.push_back(value(a.cell->name, a.id(), d.point.describe(), table, figure, measured,
                          library, tol, other));
    };
    add("charge", q, lib.charge, kChargeTol * std::fabs(q), oth.charge);
    add("peak current", i, lib.peak, kPeakCurrentTol * ipk, oth.peak);
    add("peak time", tpk - tm, lib.peak_time,
        kPeakTimeRel * std::fabs(tpk - tm) + kPeakTimeAbs + std::max(span, lib.span),
        oth.peak_time);
    CcsValue &pt = out.back();
    pt.note = "at " + spiceNumber(100 * kPeakShare) + " % of the peak or more for " +
              spiceNumber(span / 1e-12) + " ps (vector: " + spiceNumber(lib.span / 1e-12) + " ps)";
  }
}

// A pin's charge over one input edge, as capacitances: from the slew
// threshold it crosses first to the delay threshold (c1), from there to
// the other slew threshold (c2), and from the edge's start to the delay
// threshold (c0).
struct PinCaps {
  double c0 = 0.0, c1 = 0.0, c2 = 0.0;
};

PinCaps pinCaps(const CcsArc &a, const MeasureLog &log, int e, const MeasureContext &ctx) {
  std::string n = std::to_string(e);
  EdgeLevels lv = inputLevels(a, inputRises(e));
  std::pair<double, double> levels = pinLevels(*a.lib, *a.cell, *a.in);
  double start = inputRises(e) ? levels.first : levels.second;
  return {-requireMeasure(log, 0, "q0" + n, ctx) / (lv.m - start),
          -requireMeasure(log, 0, "q1" + n, ctx) / (lv.m - lv.a),
          -requireMeasure(log, 0, "q2" + n, ctx) / (lv.b - lv.m)};
}

// The receiver capacitance values of one deck: per measured input edge,
// each part's charge over the voltage it moved. The tolerance is
// kReceiverTol, plus for part 1 the difference between this window and
// one from the edge's start, plus on a rise the difference between a rise
// out of the operating point and one after a toggle (a stack node that the
// operating point leaves elsewhere than switching does).
void readReceiver(const PointDeck &d, const SpiceResult &r, std::vector<CcsValue> &out) {
  const CcsArc &a = *d.arc;
  MeasureContext ctx{r.deck_path, a.cell->name, a.id(), d.point.describe()};
  MeasureLog log = parseMeasureLog(r.output);
  for (int e = 0; e <= 2; ++e) requireSettled(d, log, e, ctx);
  PinCaps rest = pinCaps(a, log, 0, ctx);
  for (int e = 1; e <= 2; ++e) {
    std::string edge = inputRises(e) ? "rise" : "fall", other = inputRises(e) ? "fall" : "rise";
    PinCaps c = pinCaps(a, log, e, ctx);
    for (int part = 1; part <= 2; ++part) {
      std::string name = "receiver_capacitance" + std::to_string(part) + "_";
      double mine = part == 1 ? c.c1 : c.c2, rested = part == 1 ? rest.c1 : rest.c2;
      double window = part == 1 ? std::fabs(c.c1 - c.c0) : 0.0;
      double memory = e == 1 ? std::fabs(rested - mine) : 0.0;
      CcsValue v = value(a.cell->name, a.id(), d.point.describe(), name + edge, "capacitance",
                         mine, tableAt(a, name + edge, d.point),
                         kReceiverTol * mine + window + memory, tableAt(a, name + other, d.point));
      if (part == 1) v.note = "from the edge's start " + spiceNumber(c.c0 / kPf) + " pF";
      if (e == 1)
        v.note += std::string(v.note.empty() ? "" : "; ") + "out of rest " +
                  spiceNumber(rested / kPf) + " pF";
      out.push_back(v);
    }
  }
}

// Runs the decks of one kind over every arc and point, and reads them.
CcsCheckResult simulate(CcsEntry entry, const Library &lib, const std::string &run_dir,
                        const CcsOptions &opt) {
  std::vector<CcsArc> arcs = ccsArcs(lib, opt, entry);
  bool current = entry == CcsEntry::OutputCurrent;
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, current ? kCurrentDeck : kReceiverDeck);
  std::string dir =
      absolutePath(run_dir) + (current ? "/indep_ccs_current" : "/indep_ccs_receiver");
  Netlists netlists{dir + "/cells", {}};
  makeDirs(netlists.dir);
  std::vector<PointDeck> decks;
  for (const CcsArc &a : arcs)
    for (const CcsPoint &p : arcPoints(a)) decks.push_back(pointDeck(a, p, tpl, tools, netlists));
  std::vector<SpiceJob> jobs;
  for (const PointDeck &d : decks) jobs.push_back(d.job);
  NgspiceRunner runner(dir, tools.spiceinit(), opt.workers);
  runner.setResume(true);
  std::vector<SpiceResult> res = runner.run(jobs, "independent " + ccsEntryName(entry));
  CcsCheckResult out;
  for (size_t k = 0; k < decks.size(); ++k) {
    if (current) readCurrent(decks[k], res[k], out.values);
    else readReceiver(decks[k], res[k], out.values);
    out.ngspice_seconds += res[k].seconds;
  }
  out.decks = decks.size();
  return out;
}

// The time at which a waveform row reaches `fraction` (linear between its
// points).
double rowTime(const std::vector<double> &fractions, const std::vector<double> &row,
               double fraction, const std::string &where) {
  for (size_t k = 1; k < fractions.size(); ++k)
    if (fraction <= fractions[k] && fraction >= fractions[k - 1])
      return row[k - 1] + (row[k] - row[k - 1]) * (fraction - fractions[k - 1]) /
                              (fractions[k] - fractions[k - 1]);
  throw Error(where + ": fraction " + spiceNumber(fraction) + " is outside the waveform's "
              "normalized voltages; they must run from 0 to 1");
}

// The edges a waveform serves: the rise when some checked pin names it as
// driver_waveform_rise, the fall likewise; both for the library's unnamed
// default when some checked pin names none.
std::vector<std::pair<const DriverWaveform *, bool>> servedEdges(const Library &lib,
                                                                 const CcsOptions &opt) {
  std::vector<std::pair<const DriverWaveform *, bool>> served;
  auto add = [&](const DriverWaveform *w, bool rising) {
    if (w && std::find(served.begin(), served.end(), std::pair{w, rising}) == served.end())
      served.push_back({w, rising});
  };
  for (const Cell *c : checkedCells(lib, opt))
    for (const Pin *p : c->inputs())
      for (bool rising : {true, false}) add(statedWaveform(lib, *c, *p, rising), rising);
  if (served.empty())
    throw Error("library '" + lib.name + "': the checked cells' inputs name no driver waveform "
                "and the library has no unnamed normalized_driver_waveform; the driver "
                "waveform check has nothing to compare");
  return served;
}

// Every row of every waveform the checked cells' inputs are driven with:
// its slew between the library's slew thresholds over the derate, against
// the index_1 slew. A falling edge's normalized voltage counts the share of
// the fall done (V = high - fraction x swing), so it crosses the upper
// slew threshold at fraction 1 - upper.
CcsCheckResult waveformCheck(const Library &lib, const CcsOptions &opt) {
  Conventions cv = Conventions::read(lib);
  CcsCheckResult out;
  for (auto [w, rising] : servedEdges(lib, opt)) {
    const Table &t = w->table;
    double f_lo = rising ? cv.lo_rise : 1.0 - cv.hi_fall;
    double f_hi = rising ? cv.hi_rise : 1.0 - cv.lo_fall;
    for (size_t k = 0; k < t.index_1.size(); ++k) {
      char at[96];
      std::snprintf(at, sizeof at, "(%s edges) index_1 %zu: slew %.6g ns",
                    rising ? "rising" : "falling", k, t.index_1[k] / kNs);
      std::string where = "normalized_driver_waveform '" + w->name + "' " + at;
      std::vector<double> row(t.values.begin() + k * t.cols(),
                              t.values.begin() + (k + 1) * t.cols());
      double slew = (rowTime(t.index_2, row, f_hi, where) - rowTime(t.index_2, row, f_lo, where)) /
                    cv.derate;
      out.values.push_back(value("", w->name, at, "normalized_driver_waveform", "slew",
                                 t.index_1[k], slew, kWaveformTol * t.index_1[k],
                                 std::numeric_limits<double>::quiet_NaN()));
    }
  }
  return out;
}

// The planted faults' cell in FaultOptions::ccs_lib, one of the set held
// by the gate's CCS library and by the kept one in tests/cases, and the arc
// the factors of 2 are planted on (its other arc's fall vector at (1,1) is
// a defect of the characterization the output current check finds).
const char *const kFaultCell = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
const char *const kFaultArc = "A->X";

TimingArc &faultArc(Library &lib, const std::string &arc) {
  Cell *c = lib.cell(kFaultCell);
  if (!c)
    throw Error("the CCS library has no cell " + std::string(kFaultCell) + "; cannot plant a "
                "fault into it (give --ccs a library of the lpflow cells)");
  for (Pin &p : c->pins)
    for (TimingArc &t : p.timing)
      if (t.id(p.name) == arc) return t;
  throw Error(std::string(kFaultCell) + " has no arc " + arc + "; cannot plant a fault into it");
}

// Every current of kFaultArc's output_current_rise doubled.
void doubleCurrents(Library &lib) {
  TimingArc &t = faultArc(lib, kFaultArc);
  if (t.output_current_rise.empty())
    throw Error(std::string(kFaultCell) + " " + kFaultArc + " has no output_current_rise; "
                "cannot plant the fault");
  for (CurrentVector &v : t.output_current_rise.vectors)
    for (double &i : v.currents) i *= 2.0;
}

// kFaultArc's receiver_capacitance1_rise doubled.
void doubleReceiver(Library &lib) {
  scaleTable(findTable(faultArc(lib, kFaultArc), "receiver_capacitance1_rise"), 2.0);
}

// The receiver capacitance (arc and part) of kFaultCell on which a rise
// and fall swap shows: at every checked point and on both edges the other
// edge's value misses this check's measured value by more than its
// tolerance. The largest smallest miss over tolerance decides; throws,
// saying so, when no pair misses by more than its tolerance.
std::pair<std::string, std::string> swapTarget(const std::vector<CcsValue> &values) {
  std::map<std::pair<std::string, std::string>, double> worst;  // (arc, part) -> least miss
  for (const CcsValue &v : values) {
    std::pair<std::string, std::string> key{v.arc, v.table.substr(0, v.table.rfind('_'))};
    double miss = std::fabs(v.other - v.measured) / v.tolerance;
    auto it = worst.find(key);
    worst[key] = it == worst.end() ? miss : std::min(it->second, miss);
  }
  auto best = std::max_element(worst.begin(), worst.end(),
                               [](const auto &a, const auto &b) { return a.second < b.second; });
  if (best == worst.end() || best->second <= 1.0)
    throw Error(std::string(kFaultCell) + ": on no arc do the receiver capacitances of rise "
                "and fall differ by more than this check's tolerance at every checked point "
                "(best: " + (best == worst.end() ? "none" : spiceNumber(best->second)) +
                " tolerances), so a swap could not show; none is planted");
  return best->first;
}

FaultOutcome ccsFault(const FaultOptions &opt, const std::string &name, CcsEntry entry,
                      const EntryPlant &plant, const std::shared_ptr<std::string> &arc) {
  if (opt.ccs_lib.empty())
    throw Error("no CCS library given (--ccs CCS.lib): the fault '" + name + "' is planted "
                "into cell " + kFaultCell + " of it");
  EntryCheck check = [entry, arc](const Library &lib, const std::string &dir) {
    CcsOptions o;
    o.cells = {kFaultCell};
    if (!arc->empty()) o.arcs = {*arc};
    return ccsVerdict(checkCcs(entry, lib, dir, o).values);
  };
  return entryFault(name, opt.ccs_lib, {kFaultCell}, plant, check,
                    opt.work_dir + "/" + faultId(name));
}

// The planted fault `name` on kFaultArc (`arc_only`) or on the whole cell.
FaultOutcome factorFault(const FaultOptions &opt, const std::string &name, CcsEntry entry,
                         void (*plant)(Library &), bool arc_only) {
  return ccsFault(opt, name, entry, plant,
                  std::make_shared<std::string>(arc_only ? kFaultArc : ""));
}

// Rise and fall swapped on the receiver capacitance swapTarget picks: the
// plant checks the clean cell first, in the run folder entryFault then
// reads the same decks back from.
FaultOutcome swapFault(const FaultOptions &opt) {
  const std::string name = "receiver capacitance rise and fall swapped";
  auto arc = std::make_shared<std::string>();
  std::string runs = absolutePath(opt.work_dir + "/" + faultId(name)) + "/runs";
  EntryPlant plant = [arc, runs](Library &lib) {
    CcsOptions o;
    o.cells = {kFaultCell};
    auto [target, part] = swapTarget(checkCcs(CcsEntry::ReceiverCapacitance, lib, runs, o).values);
    swapTables(faultArc(lib, target), part + "_rise", part + "_fall");
    *arc = target;
  };
  return ccsFault(opt, name, CcsEntry::ReceiverCapacitance, plant, arc);
}

// The time axis of the waveform kFaultCell's first input rises with
// stretched by 2 (every row's slew doubled).
void stretchWaveform(Library &lib) {
  Cell *c = lib.cell(kFaultCell);
  if (!c || c->inputs().empty())
    throw Error("the CCS library has no cell " + std::string(kFaultCell) + " with an input; "
                "cannot plant the fault");
  const DriverWaveform *w = statedWaveform(lib, *c, *c->inputs().front(), true);
  if (!w)
    throw Error(std::string(kFaultCell) + "'s input names no driver waveform and the library "
                "has none; cannot plant the fault");
  for (DriverWaveform &d : lib.driver_waveforms)
    if (&d == w)
      for (double &t : d.table.values) t *= 2.0;
}

}  // namespace

std::vector<PlantedFault> ccsFaults() {
  return {
      {"output current x2",
       [](const FaultOptions &o) {
         return factorFault(o, "output current x2", CcsEntry::OutputCurrent, doubleCurrents,
                            true);
       }},
      {"receiver capacitance x2",
       [](const FaultOptions &o) {
         return factorFault(o, "receiver capacitance x2", CcsEntry::ReceiverCapacitance,
                            doubleReceiver, true);
       }},
      {"receiver capacitance rise and fall swapped", swapFault},
      {"driver waveform slew x2",
       [](const FaultOptions &o) {
         return factorFault(o, "driver waveform slew x2", CcsEntry::DriverWaveform,
                            stretchWaveform, false);
       }},
  };
}

std::string ccsEntryName(CcsEntry entry) {
  switch (entry) {
    case CcsEntry::OutputCurrent: return "output current";
    case CcsEntry::ReceiverCapacitance: return "receiver capacitance";
    case CcsEntry::DriverWaveform: return "driver waveform";
  }
  return "unknown";
}

bool CcsValue::pass() const { return std::fabs(library - measured) <= tolerance; }

CcsCheckResult checkCcs(CcsEntry entry, const Library &lib, const std::string &run_dir,
                        const CcsOptions &opt) {
  if (entry == CcsEntry::DriverWaveform) return waveformCheck(lib, opt);
  return simulate(entry, lib, run_dir, opt);
}

EntryVerdict ccsVerdict(const std::vector<CcsValue> &values) {
  if (values.empty())
    throw Error("the CCS check compared no value; check a library with CCS entries");
  for (const CcsValue &v : values)
    if (!(v.tolerance > 0.0) || v.measured == 0.0)
      throw Error(v.where + ": measured " + spiceNumber(v.measured) + " with tolerance " +
                  spiceNumber(v.tolerance) + "; a check needs a measured value and a positive "
                  "tolerance, so look at the deck's log for a value that did not move");
  const CcsValue *worst = &values.front();
  auto share = [](const CcsValue &v) { return std::fabs(v.library - v.measured) / v.tolerance; };
  for (const CcsValue &v : values)
    if (share(v) > share(*worst)) worst = &v;
  EntryVerdict out;
  out.where = worst->where;
  out.figure = std::fabs(worst->library / worst->measured - 1.0);
  out.tolerance = worst->tolerance / std::fabs(worst->measured);
  out.pass = worst->pass();
  return out;
}

}  // namespace aproscal
