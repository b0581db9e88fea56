// The independent check of the LVF sigmas: decks/indep_sigma.sp, one copy
// of the cell per sample in each deck, run at the middle point of each
// delay arc's grid; the samples' sigmas against the library's; and the
// sigma faults planted into the Monte Carlo's LVF library.
#include "validate/indep/LvfSigmaCheck.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <utility>
#include <vector>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "fit/Distributions.hh"
#include "liberty/Library.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Json.hh"
#include "util/Text.hh"
#include "validate/indep/Common.hh"

namespace aproscal {

namespace {

const char *const kDeck = "indep_sigma.sp";
// The arcs whose decks' seeds are fixed, cell and output pin: arc a of this
// list is seeded from kSeed + 1000 a, the Monte Carlo library's two cells
// in the order their figures were measured. Any other arc measured takes
// the next index in the library's order (its seeds then depend on what
// else is measured; list it here to fix them).
const std::vector<std::pair<std::string, std::string>> kSeededArcs = {
    {"sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "Y"},
    {"sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "X"}};
// The grid point checked on each arc: the middle of the 7x7 grid.
constexpr size_t kSlewIndex = 3, kLoadIndex = 3;
// Samples per arc, as decks of kCopies copies; deck d of arc a is seeded
// kSeed + 1000 a + d. A copy costs more the more copies share its deck
// (clkbufkapwr_2: 0.11 s of CPU a sample at 20 copies, 0.33 s at 100), so
// the samples are split; 240 take about 40 s of CPU for both arcs. The
// deck's reltol 1e-5 moves a sigma by at most 1.8 % from its value at
// 1e-6 (clkinvkapwr_1 rise_transition, 20 samples), a tenth of an
// interval's half-width.
constexpr int kSamples = 240, kCopies = 20;
constexpr long kSeed = 4217;
// The samples behind each value of the library's sigma tables.
constexpr int kTableSamples = 100;
// The confidence that every value of one measurement passes on a correct
// library.
constexpr double kFamilyConfidence = 0.99;
// The input rises at kStart, falls a phase later and rises again a phase
// after that; a phase is the slower ramp plus kSettle.
constexpr double kStart = 0.2e-9, kSettle = 1.5e-9, kTstep = 10e-12, kTmax = 50e-12;
// The output must sit within this fraction of its swing of the rail where a
// measured window starts and at its end.
constexpr double kSettledFraction = 0.01;
// The samples' mean against the nominal table: the deck measures the
// table's point (measured: within 0.45 %, clkinvkapwr_1 fall_transition;
// mismatch may move a mean by a few percent).
constexpr double kMeanRelTol = 0.05;
// The figure of a library sigma that is not positive: outside any interval.
constexpr double kNoSigmaFigure = 1e9;

const char *const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char *const kMeasures[] = {"dr", "df", "tr", "tf"};
constexpr size_t kTableCount = 4;

// A library sigma table: its values' key in TimingArc::tables and its
// value at the checked point.
struct LibrarySigma {
  std::string sigma_type;
  double value = 0.0;
};

// One arc at its checked grid point.
struct SigmaArc {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  const Pin *in = nullptr, *out = nullptr;
  const TimingArc *arc = nullptr;
  bool positive = true;  // the output follows the input
  bool slew_first = true;
  double slew = 0.0, load = 0.0;
  long seed_index = 0;   // its decks are seeded kSeed + 1000 seed_index + d

  std::string point() const {
    char text[96];
    std::snprintf(text, sizeof text, "grid (%zu,%zu): slew %.6g ns, load %.6g pF", kSlewIndex,
                  kLoadIndex, slew / kNs, load / kPf);
    return text;
  }
  std::string arcId() const { return arc->id(out->name); }
  std::string where() const { return cell->name + " " + arcId() + " " + point(); }

  // A table's value at the point; its grid must be cell_rise's.
  double at(const std::string &name, const Table &t) const {
    const Table &ref = *arc->table("cell_rise");
    if (t.index_1 != ref.index_1 || t.index_2 != ref.index_2)
      throw Error(where() + ": " + name + " is not on cell_rise's grid; fix the library (this "
                  "check reads every table at cell_rise's grid point)");
    return slew_first ? t.at(kSlewIndex, kLoadIndex) : t.at(kLoadIndex, kSlewIndex);
  }
  double nominal(size_t t) const {
    const Table *table = arc->table(kTables[t]);
    if (!table) throw Error(where() + ": no " + kTables[t] + " table; fix the library");
    return at(kTables[t], *table);
  }
  // The library's sigma of table t at `side`: its own early or late table,
  // else the early_and_late one.
  LibrarySigma sigma(size_t t, SigmaSide side) const {
    std::string base = std::string("ocv_sigma_") + kTables[t];
    const std::string types[] = {sigmaSideName(side), "early_and_late"};
    for (const std::string &type : types)
      if (const Table *table = arc->table(base + ":" + type))
        return {type, at(base + ":" + type, *table)};
    throw Error(where() + ": no " + base + " table of sigma_type " + sigmaSideName(side) +
                " or early_and_late; write the library's LVF tables for this arc, or leave the "
                "arc out of the check");
  }
  // Whether the library writes table t's early and late sigmas apart.
  bool split(size_t t) const { return sigma(t, SigmaSide::early).sigma_type != "early_and_late"; }
};

// Whether a delay arc holds any ocv_sigma table of kTables.
bool hasSigmas(const TimingArc &arc) {
  if (arc.isConstraint()) return false;
  for (const auto &[key, table] : arc.tables)
    for (const char *t : kTables)
      if (key.rfind(std::string("ocv_sigma_") + t + ":", 0) == 0) return true;
  return false;
}

SigmaArc planArc(const Library &lib, const Cell &cell, const Pin &out, const TimingArc &arc) {
  SigmaArc a;
  a.lib = &lib;
  a.cell = &cell;
  a.out = &out;
  a.arc = &arc;
  std::string where = cell.name + " " + arc.id(out.name);
  if (cell.inputs().size() != 1 || !arc.table("cell_rise"))
    throw Error(where + ": this check drives one-input cells with a cell_rise table; extend "
                "planArc for this cell or leave it out of the check");
  a.in = cell.pin(arc.related_pin);
  const std::string &sense = arc.timing_sense;
  if (!a.in || (sense != "positive_unate" && sense != "negative_unate"))
    throw Error(where + ": related pin '" + arc.related_pin + "' missing or arc not unate (" +
                sense + "); fix the library");
  a.positive = sense == "positive_unate";
  const Table &t = *arc.table("cell_rise");
  a.slew_first = slewFirst(lib, t, where);
  const std::vector<double> &slews = a.slew_first ? t.index_1 : t.index_2;
  const std::vector<double> &loads = a.slew_first ? t.index_2 : t.index_1;
  if (slews.size() <= kSlewIndex || loads.size() <= kLoadIndex)
    throw Error(where + ": cell_rise has no grid point (" + std::to_string(kSlewIndex) + "," +
                std::to_string(kLoadIndex) + "); the check needs a 7x7 table");
  a.slew = slews[kSlewIndex];
  a.load = loads[kLoadIndex];
  return a;
}

// Whether `only` selects the arc (an empty selection selects every arc).
bool selected(const SigmaSelection &only, const std::string &cell, const std::string &arc_id,
              std::vector<bool> *used) {
  if (only.empty()) return true;
  bool any = false;
  for (size_t k = 0; k < only.size(); ++k)
    if (only[k] == cell || only[k] == cell + " " + arc_id) any = (*used)[k] = true;
  return any;
}

// The seed index of each planned arc (kSeededArcs first, the rest after).
void assignSeeds(std::vector<SigmaArc> &arcs) {
  long next = static_cast<long>(kSeededArcs.size());
  for (SigmaArc &a : arcs) {
    auto listed = std::find(kSeededArcs.begin(), kSeededArcs.end(),
                            std::pair{a.cell->name, a.out->name});
    a.seed_index = listed != kSeededArcs.end() ? listed - kSeededArcs.begin() : next++;
  }
}

// Every selected delay arc of `lib` that holds ocv_sigma tables.
std::vector<SigmaArc> planArcs(const Library &lib, const SigmaSelection &only) {
  std::vector<SigmaArc> arcs;
  std::vector<bool> used(only.size(), false);
  for (const Cell &cell : lib.cells)
    for (const Pin &out : cell.pins)
      for (const TimingArc &arc : out.timing)
        if (hasSigmas(arc) && selected(only, cell.name, arc.id(out.name), &used))
          arcs.push_back(planArc(lib, cell, out, arc));
  for (size_t k = 0; k < only.size(); ++k)
    if (!used[k])
      throw Error(lib.name + ": '" + only[k] + "' names no delay arc with ocv_sigma tables; "
                  "select a cell (or \"cell arc\", e.g. \"" + kSeededArcs[0].first +
                  " A->Y\") whose arcs carry LVF tables");
  if (arcs.empty())
    throw Error(lib.name + " holds no ocv_sigma tables of a delay arc; give the Monte Carlo's "
                "LVF library (aproscal mc)");
  assignSeeds(arcs);
  return arcs;
}

// One measured window: where the input edge that moves the output starts.
struct Window {
  double td;
  bool in_rises;
};

// The deck's timing: the input rises at kStart, falls at `falls`, rises
// again at `rises`; the run stops a phase after that.
struct Timing {
  double ramp_r, ramp_f, phase, falls, rises, tstop;

  static Timing of(const SigmaArc &a, const Conventions &cv) {
    double up = cv.ramp(a.slew, true), down = cv.ramp(a.slew, false);
    double phase = std::max(up, down) + kSettle;
    return {up, down, phase, kStart + phase, kStart + 2.0 * phase, kStart + 3.0 * phase};
  }
  Window outRise(const SigmaArc &a) const { return a.positive ? Window{rises, true}
                                                              : Window{falls, false}; }
  Window outFall(const SigmaArc &a) const { return a.positive ? Window{falls, false}
                                                              : Window{rises, true}; }
};

// The input source, the thresholds and the measured windows.
void setStimulus(const SigmaArc &a, const Conventions &cv, const Timing &tm, DeckValues &v) {
  auto [in_lo, in_hi] = pinLevels(*a.lib, *a.cell, *a.in);
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  auto out_at = [&](double fraction) { return spiceNumber(lo + fraction * (hi - lo)); };
  v.set("v_lo", in_lo).set("v_hi", in_hi).set("td", kStart);
  v.set("ramp_r", tm.ramp_r).set("ramp_f", tm.ramp_f);
  v.set("width", tm.phase - tm.ramp_r).set("period", 2.0 * tm.phase);
  auto window = [&](const Window &w, const std::string &s) {
    v.set("td_" + s, w.td).set("end_" + s, w.td + 0.99 * tm.phase);
    v.set("edge_" + s, w.in_rises ? "rise" : "fall");
    v.set("in_th_" + s, in_lo + (w.in_rises ? cv.in_rise : cv.in_fall) * (in_hi - in_lo));
  };
  window(tm.outRise(a), "r");
  window(tm.outFall(a), "f");
  v.set("out_th_r", out_at(cv.out_rise)).set("out_th_f", out_at(cv.out_fall));
  v.set("lo_r", out_at(cv.lo_rise)).set("hi_r", out_at(cv.hi_rise));
  v.set("lo_f", out_at(cv.lo_fall)).set("hi_f", out_at(cv.hi_fall));
}

std::vector<DeckRecord> rails(const SigmaArc &a) {
  std::vector<DeckRecord> records;
  for (const PgPin &p : a.cell->pg_pins)
    records.push_back({{"name", p.name}, {"node", toLower(p.name)},
                       {"volts", spiceNumber(a.lib->voltage(p.voltage_name))}});
  return records;
}

// The copies: pg pins on the shared rails, the input on the shared source,
// the output on the copy's own node.
std::vector<DeckRecord> samples(const SigmaArc &a, const CellNetlist &n) {
  std::vector<DeckRecord> records;
  for (int k = 0; k < kCopies; ++k) {
    std::string out = toLower(a.out->name) + "_" + std::to_string(k);
    std::vector<std::pair<std::string, std::string>> map;
    for (const PgPin &p : a.cell->pg_pins) map.emplace_back(p.name, toLower(p.name));
    map.emplace_back(a.in->name, "in");
    map.emplace_back(a.out->name, out);
    records.push_back({{"k", std::to_string(k)}, {"ports", instancePorts(n, map)},
                       {"out", out}});
  }
  return records;
}

// One deck: kCopies samples of an arc under one seed.
struct SigmaDeck {
  size_t arc = 0;  // of the planned arcs
  int index = 0;   // of the arc's decks
  long seed = 0;
  double quiet_steps = 0.0;
  SpiceJob job;
};

std::string jobName(const SigmaArc &a, int d) {
  std::string name = a.cell->name + "__" + a.arcId() + "__" + std::to_string(d);
  for (char &c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') c = '_';
  return name;
}

// The decks of one arc, all alike but for their seeds.
std::vector<SigmaDeck> buildDecks(const SigmaArc &a, size_t index, const DeckTemplate &tpl,
                                  const ToolPaths &tools, const std::string &dir) {
  Conventions cv = Conventions::read(*a.lib);
  Corner corner = Corner::resolve(a.lib->default_operating_conditions, pdkRoot());
  CellNetlist n = readCellNetlist(KitPaths{pdkRoot()}.spice(), a.cell->name);
  std::string netlist = dir + "/cells/" + a.cell->name + ".sp";
  writeFileAtomic(netlist, n.text + "\n");
  Timing tm = Timing::of(a, cv);
  DeckValues v;
  v.set("models", tools.modelInclude(corner.section + "_mm")).set("netlist", netlist);
  v.set("temp", corner.temperature).set("cell", a.cell->name).set("load", a.load);
  v.setList("rails", rails(a)).setList("samples", samples(a, n));
  setStimulus(a, cv, tm, v);
  v.set("tstep", kTstep).set("tstop", tm.tstop).set("tmax", kTmax);
  StepCap(tpl.name()).addTran(kTstep, tm.tstop, kTmax).set(v);  // its budget: StepCap.cc
  std::vector<SigmaDeck> decks;
  for (int d = 0; d < kSamples / kCopies; ++d) {
    long seed = kSeed + 1000L * a.seed_index + d;
    v.set("seed", std::to_string(seed));
    decks.push_back({index, d, seed, quietSteps(kTstep, tm.tstop, kTmax),
                     {jobName(a, d), tpl.fill(v)}});
  }
  return decks;
}

// The four values of one copy in kTables order, as the library states them
// (transitions divided by the derate). Throws naming deck, cell, arc, point
// and sample when a measure failed or the output had not settled.
std::vector<double> readCopy(const SigmaArc &a, const SigmaDeck &d, const SpiceResult &r,
                             const MeasureLog &log, int k) {
  MeasureContext ctx{r.deck_path, a.cell->name, a.arcId(),
                     a.point() + ", sample " + std::to_string(k) + " (seed " +
                         std::to_string(d.seed) + ")"};
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  for (auto [name, level] : {std::pair{"r0", lo}, {"r1", hi}, {"f0", hi}, {"f1", lo}}) {
    double got = requireMeasure(log, k, name, ctx);
    if (std::fabs(got - level) > kSettledFraction * (hi - lo))
      throw Error(ctx.describe() + ": the output is at " + std::to_string(got) + " V, not " +
                  std::to_string(level) + " V, at measure " + name + " (where a measured " +
                  "window starts or ends); lengthen kSettle in "
                  "src/validate/indep/LvfSigmaCheck.cc");
  }
  double derate = Conventions::read(*a.lib).derate;
  std::vector<double> values;
  for (size_t t = 0; t < kTableCount; ++t)
    values.push_back(requireMeasure(log, k, kMeasures[t], ctx) / (t < 2 ? 1.0 : derate));
  return values;
}

// Accepted time points of a run's transient ("No. of Data Rows"), or 0.
long acceptedPoints(const std::string &output) {
  const std::string key = "No. of Data Rows :";
  size_t at = output.find(key);
  return at == std::string::npos ? 0 : std::atol(output.c_str() + at + key.size());
}

// values[arc][table][sample].
using Samples = std::vector<std::vector<std::vector<double>>>;

// Runs every deck (resuming in `dir`) and reads its copies; each deck's
// seconds and accepted points per quiet step go to `runs`.
Samples runAll(const std::vector<SigmaArc> &arcs, const std::vector<SigmaDeck> &decks,
               const std::string &dir, int workers, std::vector<SigmaDeckRun> *runs) {
  NgspiceRunner runner(dir, ToolPaths::locate().spiceinit(), workers);
  runner.setResume(true);
  std::vector<SpiceJob> jobs;
  for (const SigmaDeck &d : decks) jobs.push_back(d.job);
  std::vector<SpiceResult> res = runner.run(jobs, "independent sigma");
  Samples values(arcs.size(), std::vector<std::vector<double>>(kTableCount));
  for (size_t i = 0; i < decks.size(); ++i) {
    runs->push_back({res[i].name, res[i].seconds,
                     acceptedPoints(res[i].output) / decks[i].quiet_steps, res[i].reused});
    MeasureLog log = parseMeasureLog(res[i].output);
    for (int k = 0; k < kCopies; ++k) {
      std::vector<double> v = readCopy(arcs[decks[i].arc], decks[i], res[i], log, k);
      for (size_t t = 0; t < kTableCount; ++t) values[decks[i].arc][t].push_back(v[t]);
    }
  }
  return values;
}

double mean(const std::vector<double> &x) {
  double sum = 0.0;
  for (double v : x) sum += v;
  return sum / static_cast<double>(x.size());
}

// The sample standard deviation (n - 1).
double sampleSigma(const std::vector<double> &x) {
  double m = mean(x), sum = 0.0;
  for (double v : x) sum += (v - m) * (v - m);
  return std::sqrt(sum / static_cast<double>(x.size() - 1));
}

// One side's sigma, as LVF writes early and late apart:
// sqrt(2/n * sum over the side's values of (x - mean)^2), equal to the
// sigma on both sides of a symmetric distribution; `count` gets the
// side's number of values.
double oneSidedSigma(const std::vector<double> &x, SigmaSide side, int *count) {
  double m = mean(x), sum = 0.0;
  *count = 0;
  for (double v : x)
    if (side == SigmaSide::early ? v < m : v > m) sum += (v - m) * (v - m), ++*count;
  return std::sqrt(2.0 * sum / static_cast<double>(x.size()));
}

// The interval a correct table sigma lies in: the population sigma lies in
// the chi-square interval of the samples' sigma `s` (N - 1 degrees of
// freedom), and the table's sigma, itself from `table_n` samples, lies
// within its own chi-square spread of the population sigma; each at
// `confidence` and independent, so a correct table lies inside with
// probability at least confidence squared. The samples' interval alone
// would not do: at N = 240 its half-width (about 15 %) is only twice the
// standard deviation of a 100-sample sigma (7 %), so a correct table would
// often fall outside it.
SigmaInterval tableInterval(double s, int n, int table_n, double confidence) {
  SigmaInterval mine = sigmaConfidenceInterval(s, n, confidence);
  SigmaInterval spread = sigmaConfidenceInterval(1.0, table_n, confidence);
  return {mine.low / spread.high, mine.high / spread.low};
}

// Table t of arc `a` at `side` against the samples `x`. An early_and_late
// table is held to the whole sample's sigma; an early or a late one to
// this side's one-sided sigma, whose sum runs over the side's m values
// (about N/2): its chi-square on m degrees of freedom, and the table's on
// half of kTableSamples (an approximation: the mean is estimated and m
// varies).
SigmaValue compareSide(const SigmaArc &a, size_t t, SigmaSide side, const std::vector<double> &x,
                       double confidence) {
  SigmaValue v;
  v.cell = a.cell->name;
  v.arc = a.arcId();
  v.point = a.point();
  v.table = kTables[t];
  v.side = side;
  LibrarySigma mine = a.sigma(t, side);
  v.sigma_type = mine.sigma_type;
  v.library = mine.value;
  v.other_edge = a.sigma(t ^ 1, side).value;
  v.other_side = a.sigma(t, side == SigmaSide::early ? SigmaSide::late : SigmaSide::early).value;
  int side_count = 0;
  v.one_sided = oneSidedSigma(x, side, &side_count);
  bool whole = mine.sigma_type == "early_and_late";
  v.independent = whole ? sampleSigma(x) : v.one_sided;
  v.samples = whole ? static_cast<int>(x.size()) : side_count;
  int dof_n = whole ? v.samples : side_count + 1;
  int table_n = whole ? kTableSamples : kTableSamples / 2 + 1;
  v.interval = tableInterval(v.independent, dof_n, table_n, confidence);
  v.samples_interval = sigmaConfidenceInterval(v.independent, dof_n, confidence);
  v.mean = mean(x);
  v.nominal = a.nominal(t);
  return v;
}

// Throws when the samples' mean is far from the nominal table: the deck
// does not measure the table's point.
void requireNominalMean(const SigmaArc &a, size_t t, const std::vector<double> &x) {
  double m = mean(x), nominal = a.nominal(t);
  if (std::fabs(m - nominal) <= kMeanRelTol * std::fabs(nominal)) return;
  throw Error(a.where() + " " + kTables[t] + ": the independent samples' mean " +
              std::to_string(m / kNs) + " ns is " + std::to_string(kMeanRelTol * 100.0) +
              " % or more from the nominal table's " + std::to_string(nominal / kNs) +
              " ns; the deck (decks/" + kDeck + ") does not measure the table's point "
              "(stimulus, load, thresholds) or the nominal table is off: fix it before "
              "reading the sigmas");
}

}  // namespace

const char *sigmaSideName(SigmaSide side) { return side == SigmaSide::early ? "early" : "late"; }

std::string SigmaValue::where() const {
  return cell + " " + arc + " " + point + " ocv_sigma_" + table + " (" + sigmaSideName(side) +
         ")";
}

double SigmaValue::outside() const {
  if (library <= 0.0) return kNoSigmaFigure;
  return std::max(library / interval.high, interval.low / library);
}

double SigmaMeasurement::ngspiceSeconds() const {
  double s = 0.0;
  for (const SigmaDeckRun &d : decks) s += d.seconds;
  return s;
}

SigmaMeasurement measureLvfSigmas(const Library &lib, const std::string &run_dir, int workers,
                                  const SigmaSelection &only) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  std::vector<SigmaArc> arcs = planArcs(lib, only);
  std::vector<SigmaDeck> decks;
  SigmaMeasurement m;
  for (size_t a = 0; a < arcs.size(); ++a) {
    for (SigmaDeck &d : buildDecks(arcs[a], a, tpl, tools, run_dir)) decks.push_back(d);
    for (size_t t = 0; t < kTableCount; ++t) m.checks += arcs[a].split(t) ? 2 : 1;
  }
  Samples values = runAll(arcs, decks, run_dir, workers, &m.decks);
  // Sidak over the distinct tables, then the two intervals of each alike.
  m.samples_per_arc = kSamples;
  m.family_confidence = kFamilyConfidence;
  m.per_check = std::pow(kFamilyConfidence, 1.0 / double(m.checks));
  m.per_interval = std::sqrt(m.per_check);
  for (size_t a = 0; a < arcs.size(); ++a)
    for (size_t t = 0; t < kTableCount; ++t) {
      requireNominalMean(arcs[a], t, values[a][t]);
      for (SigmaSide side : {SigmaSide::early, SigmaSide::late})
        m.values.push_back(compareSide(arcs[a], t, side, values[a][t], m.per_interval));
    }
  return m;
}

EntryVerdict lvfSigmaVerdict(const std::vector<SigmaValue> &values) {
  if (values.empty())
    throw Error("the LVF sigma check measured no value; select arcs that carry ocv_sigma tables");
  const SigmaValue *worst = &values.front();
  bool pass = true;
  for (const SigmaValue &v : values) {
    pass = pass && v.inside();
    if (v.outside() > worst->outside()) worst = &v;
  }
  EntryVerdict out;
  out.where = worst->where();
  out.figure = worst->outside();
  out.tolerance = 1.0;
  out.pass = pass;
  return out;
}

namespace {

// The cell the faults plant into: the cheaper of the Monte Carlo's two.
const char *const kFaultCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

// The Monte Carlo's LVF library, as FaultOptions::mc_report names it.
std::string lvfLibrary(const FaultOptions &opt) {
  if (opt.mc_report.empty())
    throw Error("the LVF sigma faults plant into the Monte Carlo's LVF library, and no Monte "
                "Carlo report was given: pass --mc out/mc.json (its \"lvf_library\" names the "
                "library)");
  return readJsonFile(opt.mc_report)["lvf_library"].str();
}

// The suffixes (":early_and_late", ":early", ":late") of the ocv_sigma
// tables of `table` in `arc`; throws when there is none.
std::vector<std::string> sigmaTypes(const TimingArc &arc, const std::string &table) {
  std::string base = "ocv_sigma_" + table;
  std::vector<std::string> types;
  for (const auto &[key, t] : arc.tables)
    if (key.rfind(base + ":", 0) == 0) types.push_back(key.substr(base.size()));
  if (types.empty())
    throw Error(std::string(kFaultCell) + " A->Y has no " + base + " table in the LVF library; "
                "cannot plant the fault (give the Monte Carlo's LVF library with --mc)");
  return types;
}

// The fault planted on kFaultCell alone and checked by measureLvfSigmas,
// the clean and the faulted copy in one run folder.
FaultOutcome sigmaFault(const FaultOptions &opt, const std::string &name,
                        const EntryPlant &plant) {
  EntryCheck check = [](const Library &lib, const std::string &run_dir) {
    return lvfSigmaVerdict(measureLvfSigmas(lib, run_dir, 0).values);
  };
  return entryFault(name, lvfLibrary(opt), {kFaultCell}, plant, check,
                    opt.work_dir + "/" + faultId(name));
}

// ocv_sigma_cell_rise doubled (its first table, early_and_late or early).
// Measured with this cell alone: 2.33 ps against the interval's top
// 1.79 ps (figure 1.30; the clean copy's worst value 0.72).
void doubleCellRise(Library &lib) {
  TimingArc &arc = findArc(lib, kFaultCell, "Y", "A");
  scaleTable(findTable(arc, "ocv_sigma_cell_rise" + sigmaTypes(arc, "cell_rise").front()), 2.0);
}

// ocv_sigma_cell_rise and ocv_sigma_cell_fall swapped, each sigma_type:
// at the middle point they differ beyond either interval (1.17 against
// 7.50 ps; cell_fall's interval [4.99, 11.15] ps with both cells
// measured), and cell_rise's sigma in cell_fall is caught at figure 4.38.
void swapCellRiseFall(Library &lib) {
  TimingArc &arc = findArc(lib, kFaultCell, "Y", "A");
  for (const std::string &type : sigmaTypes(arc, "cell_rise"))
    swapTables(arc, "ocv_sigma_cell_rise" + type, "ocv_sigma_cell_fall" + type);
}

}  // namespace

// No early and late swapped is planted: the Monte Carlo's LVF library
// writes clkinvkapwr_1's and clkbufkapwr_2's sigmas as early_and_late
// tables, one table for both sides, so its early and late differ nowhere
// and the swap changes nothing. The independent samples' one-sided sigmas
// lie at most 0.92 ps apart (clkinvkapwr_1 fall_transition: early 3.01,
// late 3.93 ps), 0.32 of that interval's width (2.86 ps): a library
// writing them apart would not differ beyond the interval either.
std::vector<PlantedFault> lvfSigmaFaults() {
  return {
      {"sigma x2", [](const FaultOptions &o) { return sigmaFault(o, "sigma x2", doubleCellRise); }},
      {"sigma rise and fall swapped",
       [](const FaultOptions &o) {
         return sigmaFault(o, "sigma rise and fall swapped", swapCellRiseFall);
       }},
  };
}

}  // namespace aproscal
