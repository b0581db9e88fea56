// Independent check of the written LVF sigma tables: ocv_sigma_cell_rise,
// ocv_sigma_cell_fall, ocv_sigma_rise_transition and
// ocv_sigma_fall_transition of clkinvkapwr_1 A->Y and clkbufkapwr_2 A->X in
// the Monte Carlo library (tt_025C_1v80, 100 samples a point), at the middle
// point of each arc's grid, against a Monte Carlo of its own:
// decks/indep_sigma.sp, with its own stimulus and measures, one copy of the
// cell per sample in each deck. Nothing of the characterizer's benches or
// Monte Carlo is used, only the Liberty reader, the kit's netlists and
// paths, the mismatch model section and the runner.
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <utility>
#include <vector>

#include "validate/indep/Common.hh"
#include "util/Text.hh"
#include "TestPaths.hh"

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "char/Characterizer.hh"
#include "fit/Distributions.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {

const char *const kDeck = "indep_sigma.sp";
// The arcs checked: cell and output pin (each cell has one input).
const std::vector<std::pair<std::string, std::string>> kArcs = {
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
// The confidence that every check of the file passes on a correct library.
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

const char *const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char *const kMeasures[] = {"dr", "df", "tr", "tf"};

// One arc at its checked grid point.
struct SigmaArc {
  const Library *lib = nullptr;
  const Cell *cell = nullptr;
  const Pin *in = nullptr, *out = nullptr;
  const TimingArc *arc = nullptr;
  bool positive = true;  // the output follows the input
  bool slew_first = true;
  double slew = 0.0, load = 0.0;

  std::string point() const {
    char text[96];
    std::snprintf(text, sizeof text, "grid (%zu,%zu): slew %.6g ns, load %.6g pF", kSlewIndex,
                  kLoadIndex, slew / kNs, load / kPf);
    return text;
  }
  std::string where() const { return cell->name + " " + arc->id(out->name) + " " + point(); }

  // A table's value at the point; its grid must be cell_rise's.
  double at(const std::string &name) const {
    const Table *t = arc->table(name), &ref = *arc->table("cell_rise");
    if (!t || t->index_1 != ref.index_1 || t->index_2 != ref.index_2)
      throw Error(where() + ": " + name + " is missing or not on cell_rise's grid; fix the "
                  "library (an early and a late sigma table apart need a check of their own)");
    return slew_first ? t->at(kSlewIndex, kLoadIndex) : t->at(kLoadIndex, kSlewIndex);
  }
  double nominal(size_t t) const { return at(kTables[t]); }
  double sigma(size_t t) const {
    return at(std::string("ocv_sigma_") + kTables[t] + ":early_and_late");
  }
};

// The single timing arc of `out`, from the cell's single input.
const TimingArc &delayArc(const Cell &cell, const Pin &out) {
  std::vector<const Pin *> in = cell.inputs();
  if (in.size() != 1 || out.timing.size() != 1 || !out.timing[0].table("cell_rise"))
    throw Error(cell.name + " " + out.name + ": this check drives one-input cells with one "
                "delay arc; extend planArc for this cell");
  return out.timing[0];
}

// Whether a delay table's template puts the input slew first.
bool slewFirst(const Library &lib, const std::string &where, const Table &t) {
  const TableTemplate *tt = lib.tableTemplate(t.template_name);
  if (tt && tt->variables.size() == 2) {
    if (tt->variables[0] == "input_net_transition") return true;
    if (tt->variables[0] == "total_output_net_capacitance") return false;
  }
  throw Error(where + ": template '" + t.template_name + "' is not a slew-by-load table; "
              "this check reads two-variable delay tables only");
}

SigmaArc planArc(const Library &lib, const std::string &cell_name, const std::string &out_name) {
  const Cell *cell = lib.cell(cell_name);
  const Pin *out = cell ? cell->pin(out_name) : nullptr;
  if (!out)
    throw Error(lib.name + ": no cell " + cell_name + " with pin " + out_name + "; check the "
                "library the test reads (tests/cases/README.md)");
  SigmaArc a;
  a.lib = &lib;
  a.cell = cell;
  a.out = out;
  a.arc = &delayArc(*cell, *out);
  a.in = cell->pin(a.arc->related_pin);
  const std::string &sense = a.arc->timing_sense;
  if (!a.in || (sense != "positive_unate" && sense != "negative_unate"))
    throw Error(cell_name + " " + out_name + ": related pin '" + a.arc->related_pin +
                "' missing or arc not unate (" + sense + "); fix the library");
  a.positive = sense == "positive_unate";
  const Table &t = *a.arc->table("cell_rise");
  a.slew_first = slewFirst(lib, cell_name, t);
  const std::vector<double> &slews = a.slew_first ? t.index_1 : t.index_2;
  const std::vector<double> &loads = a.slew_first ? t.index_2 : t.index_1;
  if (slews.size() <= kSlewIndex || loads.size() <= kLoadIndex)
    throw Error(cell_name + ": cell_rise has no grid point (" + std::to_string(kSlewIndex) +
                "," + std::to_string(kLoadIndex) + "); the check needs a 7x7 table");
  a.slew = slews[kSlewIndex];
  a.load = loads[kLoadIndex];
  return a;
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
  size_t arc = 0;
  int index = 0;  // of the arc's decks
  long seed = 0;
  double quiet_steps = 0.0;
  SpiceJob job;
};

std::string jobName(const SigmaArc &a, int d) {
  std::string name = a.cell->name + "__" + a.arc->id(a.out->name) + "__" + std::to_string(d);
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
    long seed = kSeed + 1000L * static_cast<long>(index) + d;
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
  MeasureContext ctx{r.deck_path, a.cell->name, a.arc->id(a.out->name),
                     a.point() + ", sample " + std::to_string(k) + " (seed " +
                         std::to_string(d.seed) + ")"};
  auto [lo, hi] = pinLevels(*a.lib, *a.cell, *a.out);
  for (auto [name, level] : {std::pair{"r0", lo}, {"r1", hi}, {"f0", hi}, {"f1", lo}}) {
    double got = requireMeasure(log, k, name, ctx);
    if (std::fabs(got - level) > kSettledFraction * (hi - lo))
      throw Error(ctx.describe() + ": the output is at " + std::to_string(got) + " V, not " +
                  std::to_string(level) + " V, at measure " + name + " (where a measured " +
                  "window starts or ends); lengthen kSettle");
  }
  double derate = Conventions::read(*a.lib).derate;
  std::vector<double> values;
  for (size_t t = 0; t < 4; ++t)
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

// Runs every deck (2 at a time) and reads its copies; prints each deck's
// accepted points per quiet step (the step budget) and its seconds.
Samples runAll(const std::vector<SigmaArc> &arcs, const std::vector<SigmaDeck> &decks,
               const std::string &dir) {
  NgspiceRunner runner(dir, ToolPaths::locate().spiceinit(), 2);
  std::vector<SpiceJob> jobs;
  for (const SigmaDeck &d : decks) jobs.push_back(d.job);
  std::vector<SpiceResult> res = runner.run(jobs, "independent sigma");
  Samples values(arcs.size(), std::vector<std::vector<double>>(4));
  double seconds = 0.0, densest = 0.0;
  for (size_t i = 0; i < decks.size(); ++i) {
    double density = acceptedPoints(res[i].output) / decks[i].quiet_steps;
    std::printf("%-62s %5.2f points/quiet step, %.2f s\n", res[i].name.c_str(), density,
                res[i].seconds);
    seconds += res[i].seconds;
    densest = std::max(densest, density);
    MeasureLog log = parseMeasureLog(res[i].output);
    for (int k = 0; k < kCopies; ++k) {
      std::vector<double> v = readCopy(arcs[decks[i].arc], decks[i], res[i], log, k);
      for (size_t t = 0; t < 4; ++t) values[decks[i].arc][t].push_back(v[t]);
    }
  }
  std::printf("ngspice: %.1f s over %zu decks; densest %.2f points per quiet step\n", seconds,
              decks.size(), densest);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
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

// The interval a correct table sigma lies in: the population sigma lies in
// the chi-square interval of the samples' sigma `s` (N - 1 degrees of
// freedom), and the table's sigma, itself from kTableSamples samples, lies
// within its own chi-square spread of the population sigma; each at
// `confidence` and independent, so a correct table lies inside with
// probability at least confidence squared. The samples' interval alone
// would not do: at N = 240 its half-width (about 15 %) is only twice the
// standard deviation of a 100-sample sigma (7 %), so a correct table would
// often fall outside it.
SigmaInterval tableInterval(double s, int n, double confidence) {
  SigmaInterval mine = sigmaConfidenceInterval(s, n, confidence);
  SigmaInterval spread = sigmaConfidenceInterval(1.0, kTableSamples, confidence);
  return {mine.low / spread.high, mine.high / spread.low};
}

bool inside(double x, const SigmaInterval &i) { return x >= i.low && x <= i.high; }

// One table's check.
struct SigmaCompared {
  std::string where;
  double table, swapped;  // the table's sigma, the other edge's
  SigmaInterval interval;
};

// Prints one table's numbers and checks its mean against the nominal.
SigmaCompared compareTable(const SigmaArc &a, size_t t, const std::vector<double> &x,
                           double confidence) {
  double m = mean(x), s = sampleSigma(x), nominal = a.nominal(t);
  SigmaInterval only_n = sigmaConfidenceInterval(s, int(x.size()), confidence);
  SigmaCompared c{a.where() + " " + kTables[t], a.sigma(t), a.sigma(t ^ 1),
                  tableInterval(s, int(x.size()), confidence)};
  std::printf("%s %-15s nominal %8.3f ps, mean %8.3f ps, sigma %7.4f ps; table %7.4f ps in "
              "[%7.4f, %7.4f] (width %.4f; N alone [%7.4f, %7.4f]); other edge %7.4f ps\n",
              a.cell->name.c_str(), kTables[t], nominal / 1e-12, m / 1e-12, s / 1e-12,
              c.table / 1e-12, c.interval.low / 1e-12, c.interval.high / 1e-12,
              (c.interval.high - c.interval.low) / 1e-12, only_n.low / 1e-12,
              only_n.high / 1e-12, c.swapped / 1e-12);
  EXPECT_LE(std::fabs(m - nominal), kMeanRelTol * nominal)
      << c.where << ": the samples' mean " << m / kNs << " ns is far from the nominal table's "
      << nominal / kNs << " ns; the deck does not measure the table's point (stimulus, load, "
      << "thresholds) or the nominal table is off";
  return c;
}

// The planted faults: every table sigma x2 falls outside its interval, and
// so does the other edge's sigma wherever the two differ by more than the
// interval's width. Returns the count of swapped sigmas caught, those that
// differ by less included.
size_t checkPlantedFaults(const std::vector<SigmaCompared> &checks) {
  size_t doubled = 0, swapped = 0, differing = 0;
  for (const SigmaCompared &c : checks) {
    doubled += !inside(2.0 * c.table, c.interval);
    swapped += !inside(c.swapped, c.interval);
    if (std::fabs(c.swapped - c.table) <= c.interval.high - c.interval.low) {
      std::printf("rise and fall sigmas within the interval's width (swap %s): %s\n",
                  inside(c.swapped, c.interval) ? "passes" : "caught", c.where.c_str());
      continue;
    }
    ++differing;
    EXPECT_FALSE(inside(c.swapped, c.interval)) << c.where << ": passes with the other edge's "
                                                << "sigma";
  }
  EXPECT_EQ(doubled, checks.size()) << "sigmas x2 that still pass: " << checks.size() - doubled;
  std::printf("planted x2: %zu of %zu caught; swapped rise/fall: %zu of %zu caught (%zu differ "
              "by more than the width)\n", doubled, checks.size(), swapped, checks.size(),
              differing);
  return swapped;
}

TEST(IndependentSigma, TableSigmasMatchAnIndependentMonteCarloAtTheMiddlePoint) {
  Library lib = readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib");
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate tpl(tools.decks_dir, kDeck);
  std::string dir = kOut + "/indep_sigma";
  std::vector<SigmaArc> arcs;
  std::vector<SigmaDeck> decks;
  for (const auto &[cell, out] : kArcs) {
    arcs.push_back(planArc(lib, cell, out));
    for (SigmaDeck &d : buildDecks(arcs.back(), arcs.size() - 1, tpl, tools, dir))
      decks.push_back(std::move(d));
  }
  Samples values = runAll(arcs, decks, dir);
  // Sidak over the checks, then the two intervals of each check alike.
  size_t count = 4 * arcs.size();
  double per_check = std::pow(kFamilyConfidence, 1.0 / double(count));
  double confidence = std::sqrt(per_check);
  std::printf("N = %d per arc; family %.3f, per check %.6f, per interval %.6f\n", kSamples,
              kFamilyConfidence, per_check, confidence);
  std::vector<SigmaCompared> checks;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (size_t t = 0; t < 4; ++t) {
      ASSERT_EQ(values[a][t].size(), size_t(kSamples));
      checks.push_back(compareTable(arcs[a], t, values[a][t], confidence));
      const SigmaCompared &c = checks.back();
      EXPECT_TRUE(inside(c.table, c.interval))
          << c.where << ": the table's sigma " << c.table / kNs << " ns lies outside ["
          << c.interval.low / kNs << ", " << c.interval.high / kNs << "] ns, the interval of "
          << kSamples << " independent samples; the library's sigma is off at this point";
    }
  // Planted faults: every sigma x2 fails; so does every swapped one. Six
  // differ from the other edge's by more than the interval's width; the two
  // that do not (clkbufkapwr_2 cell_rise: 8.26 against 3.15 ps, width
  // 5.90 ps; fall_transition: 2.15 against 1.07 ps, width 1.72 ps) fail too.
  EXPECT_EQ(checkPlantedFaults(checks), count);
}

}  // namespace
}  // namespace aproscal
