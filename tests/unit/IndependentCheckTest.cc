// Independent check of the written timing checks: setup_*, hold_* and
// min_pulse_width of the latch (lpflow_inputisolatch_1, D against SLEEP_B),
// the flop (dfxtp_1, D against CLK) and the enable flop (edfxtp_1, D and DE
// against CLK) of the kept tt_025C_1v80 libraries, one test per kind, by
// the check's engine (src/validate/indep/ConstraintCheck.hh): at two grid
// points of every rise_constraint and fall_constraint, the value + margin
// must pass and the value - margin must fail. Each test also plants faults
// into a copy of the libraries and checks them the same way: every value
// doubled; each pulse width and each of the enable's own tables written for
// one data value only (the narrower); and the enable flop's rise and fall
// tables swapped. The values the check finds off in a kept library, each
// traced to the characterization (kLibraryMisses), must keep failing.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <cstdio>
#include <string>
#include <vector>

#include "TestPaths.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "validate/indep/ConstraintCheck.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {
namespace {

const char *const kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const char *const kFlop = "sky130_fd_sc_hd__dfxtp_1";
const char *const kEnableFlop = "sky130_fd_sc_hd__edfxtp_1";

// The planted one-value fault: a value the table holds as the larger over
// two data values (a pulse width: the pulse stores a 1 and a 0; the enable
// flop's DE: D high over a stored 0 and D low over a stored 1), written
// for the one that needs less, as the characterizer's searches of both
// found it (characterize.json `pulse_widths` and `enable_checks` of
// `characterize --cells` of each cell; reports/reference_tt.md,
// reports/flop_tt.md, tests/cases/README.md). It is caught when the other
// value fails just above it.
struct OneValue {
  const char *cell, *pin, *timing_type, *table;
  size_t i, j;
  const char *narrower;  // the data value that needs less
  double value;          // s
};
const OneValue kOneValue[] = {
    {kLatch, "SLEEP_B", "min_pulse_width", "rise_constraint", 0, 0, "storing 1", 56.51041667e-12},
    {kLatch, "SLEEP_B", "min_pulse_width", "rise_constraint", 2, 0, "storing 1", 16.11328125e-12},
    {kFlop, "CLK", "min_pulse_width", "rise_constraint", 0, 0, "storing 0", 49.44661458e-12},
    {kFlop, "CLK", "min_pulse_width", "rise_constraint", 2, 0, "storing 0", 72.50976562e-12},
    {kFlop, "CLK", "min_pulse_width", "fall_constraint", 0, 0, "storing 1", 89.30664063e-12},
    {kFlop, "CLK", "min_pulse_width", "fall_constraint", 2, 0, "storing 0", 647.4609375e-12},
    {kEnableFlop, "CLK", "min_pulse_width", "rise_constraint", 0, 0, "storing 1",
     64.58333333e-12},
    {kEnableFlop, "CLK", "min_pulse_width", "rise_constraint", 2, 0, "storing 1",
     82.39746094e-12},
    {kEnableFlop, "CLK", "min_pulse_width", "fall_constraint", 0, 0, "storing 1",
     99.90234375e-12},
    {kEnableFlop, "CLK", "min_pulse_width", "fall_constraint", 2, 0, "storing 0",
     632.8125e-12},
    {kEnableFlop, "DE", "setup_rising", "rise_constraint", 0, 0, "D high", 74.13736979e-12},
    {kEnableFlop, "DE", "setup_rising", "rise_constraint", 2, 1, "D low", 172.4802653e-12},
    {kEnableFlop, "DE", "setup_rising", "fall_constraint", 0, 0, "D low", 90.00651042e-12},
    {kEnableFlop, "DE", "setup_rising", "fall_constraint", 2, 1, "D high", 243.4336344e-12},
    {kEnableFlop, "DE", "hold_rising", "rise_constraint", 0, 0, "D low", -157.421875e-12},
    {kEnableFlop, "DE", "hold_rising", "rise_constraint", 2, 1, "D high", -184.3465169e-12},
    {kEnableFlop, "DE", "hold_rising", "fall_constraint", 0, 0, "D high", -126.6438802e-12},
    {kEnableFlop, "DE", "hold_rising", "fall_constraint", 2, 1, "D low", -264.4856771e-12},
};

// A value of a kept library whose candidates this check finds on one side
// of the cell's boundary, traced to the characterization that wrote it. It
// must keep failing to bracket: once the characterization is fixed and the
// library regenerated, it brackets, the test fails, and the entry goes.
struct LibraryMiss {
  const char *cell, *pin, *timing_type, *table;
  size_t i, j;
  const char *cause;
};
// Both are hold values the library writes pessimistic by 12 to 16 ps: the
// characterization's hold bench moves data to the level the edge captures
// 0.27-0.31 ns before the capturing edge, while it still settles through
// edfxtp_1's enable mux into the master. Measured: the characterization's
// own deck of D's rising hold at (0,0) with the old data 1 ns longer in
// place passes down to -52.5 ps (its search wrote -38.85 ps); this check's
// boundary lies between -55 and -53 ps (DE's falling hold: between -100 and
// -97 ps for data low, against -85.27 ps written). Every other value of
// the enable flop has this check's boundary within 3 ps of it.
const LibraryMiss kLibraryMisses[] = {
    {kEnableFlop, "D", "hold_rising", "rise_constraint", 0, 0,
     "pessimistic: the characterization settles the old data 0.27 ns before the edge"},
    {kEnableFlop, "DE", "hold_rising", "fall_constraint", 0, 0,
     "pessimistic: the characterization settles data 0.31 ns before the edge"},
};

const LibraryMiss *libraryMiss(const ConstraintValue &v) {
  for (const LibraryMiss &m : kLibraryMisses)
    if (v.cell == m.cell && v.pin == m.pin && v.timing_type == m.timing_type &&
        v.table == m.table && v.i == m.i && v.j == m.j)
      return &m;
  return nullptr;
}

// Whether a timing_type is of `kind`.
bool ofKind(const std::string &timing_type, ConstraintKind kind) {
  switch (kind) {
    case ConstraintKind::Setup: return timing_type.rfind("setup_", 0) == 0;
    case ConstraintKind::Hold: return timing_type.rfind("hold_", 0) == 0;
    case ConstraintKind::MinPulseWidth: return timing_type == "min_pulse_width";
  }
  return false;
}

// The kOneValue entry planted at `v`, or null.
const OneValue *oneValueAt(const ConstraintValue &v) {
  for (const OneValue &o : kOneValue)
    if (v.cell == o.cell && v.pin == o.pin && v.timing_type == o.timing_type &&
        v.table == o.table && v.i == o.i && v.j == o.j)
      return &o;
  return nullptr;
}

// A kept library and the storage cell of it the test checks.
struct Kept {
  Library lib;
  std::string cell;
};

std::vector<Kept> keptLibraries() {
  return {{readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib"), kLatch},
          {readLiberty(kCases + "/aproscal__tt_025C_1v80_dfxtp_1.lib"), kFlop},
          {readLiberty(kCases + "/aproscal__tt_025C_1v80_edfxtp_1.lib"), kEnableFlop}};
}

// The check of `kind` on every kept library's cell, in one run folder; a
// planted run (`resume`) reads back the decks of the values it leaves.
ConstraintCheckRun checkKind(const std::vector<Kept> &libs, ConstraintKind kind,
                             bool resume = false) {
  ConstraintCheckRun all;
  for (const Kept &k : libs) {
    ConstraintCheckOptions o;
    o.cells = {k.cell};
    o.kinds = {kind};
    o.resume = resume;
    ConstraintCheckRun r = checkConstraints(k.lib, kOut + "/indep_check", o);
    all.values.insert(all.values.end(), r.values.begin(), r.values.end());
    all.decks.insert(all.decks.end(), r.decks.begin(), r.decks.end());
  }
  return all;
}

// Every timing-check table of `kind` of each cell doubled.
std::vector<Kept> doubled(std::vector<Kept> libs, ConstraintKind kind) {
  for (Kept &k : libs)
    for (Pin &p : k.lib.cell(k.cell)->pins)
      for (TimingArc &t : p.timing) {
        if (!ofKind(t.timing_type, kind)) continue;
        for (const char *name : {"rise_constraint", "fall_constraint"})
          if (t.table(name)) scaleTable(findTable(t, name), 2.0);
      }
  return libs;
}

// Each value of kOneValue of `kind` written for its one data value; false
// when no entry is of `kind`.
bool oneValue(std::vector<Kept> &libs, ConstraintKind kind) {
  bool any = false;
  for (Kept &k : libs)
    for (const OneValue &o : kOneValue)
      if (k.cell == o.cell && ofKind(o.timing_type, kind)) {
        findTable(findArc(k.lib, o.cell, o.pin, "", o.timing_type), o.table).at(o.i, o.j) =
            o.value;
        any = true;
      }
  return any;
}

// The enable flop's tables of `kind` with rise_constraint and
// fall_constraint swapped.
std::vector<Kept> enableFlopSwapped(std::vector<Kept> libs, ConstraintKind kind) {
  for (Kept &k : libs)
    if (k.cell == kEnableFlop)
      for (Pin &p : k.lib.cell(k.cell)->pins)
        for (TimingArc &t : p.timing)
          if (ofKind(t.timing_type, kind)) swapTables(t, "rise_constraint", "fall_constraint");
  return libs;
}

// Each deck's accepted points per quiet step and copy (the step budget)
// and its seconds; returns the seconds of the decks this run simulated (a
// deck read back counts in the run that simulated it).
double printDecks(const ConstraintCheckRun &run) {
  double densest = 0.0, simulated = 0.0;
  for (const ConstraintDeck &d : run.decks) {
    std::printf("%-72s %5.2f points/quiet step/copy, %.2f s%s\n", d.name.c_str(),
                d.points_per_quiet_step, d.seconds, d.reused ? " (read back)" : "");
    densest = std::max(densest, d.points_per_quiet_step);
    simulated += d.reused ? 0.0 : d.seconds;
  }
  std::printf("ngspice: %.1f s over %zu decks (%.1f s simulated here); densest %.2f points per "
              "quiet step and copy\n", run.ngspiceSeconds(), run.decks.size(), simulated,
              densest);
  return simulated;
}

// A planted fault is caught at a value when its candidates do not bracket
// the cell's boundary.
const char *caughtText(const ConstraintValue &planted) {
  return planted.brackets() ? "not caught" : "caught";
}

// A clean value and its planted counterparts (null where a plant leaves it
// or does not run).
struct Planted {
  const ConstraintValue *x2 = nullptr, *one = nullptr, *swapped = nullptr;
};

void printValue(const ConstraintValue &v, const Planted &p) {
  std::printf("%s\n  %+.0f ps: %s; %+.0f ps: %s; x2 (%.1f ps) %s", v.where().c_str(),
              kConstraintMargin / 1e-12, v.above.passed ? "passes" : "FAILS",
              -kConstraintMargin / 1e-12, v.below.passed ? "PASSES" : "fails",
              p.x2->value / 1e-12, caughtText(*p.x2));
  if (p.one) std::printf("; one-value (%.1f ps) %s", p.one->value / 1e-12, caughtText(*p.one));
  if (p.swapped)
    std::printf("; swapped (%.1f ps) %s", p.swapped->value / 1e-12, caughtText(*p.swapped));
  std::printf("\n");
  for (const ConstraintValue *c : {&v, p.x2, p.one, p.swapped})
    if (c)
      for (const ConstraintCandidate *cand : {&c->above, &c->below})
        std::printf("    %s\n", cand->describe().c_str());
}

// The library's value passes kConstraintMargin above it and fails
// kConstraintMargin below it.
void expectBracketed(const ConstraintValue &v) {
  std::string where = v.where() + " (decks " + v.decks + ")";
  std::string hint = v.kind == ConstraintKind::MinPulseWidth
                         ? " (a pulse width must store a 1 and a 0: the table holds the larger "
                           "width)"
                         : "";
  EXPECT_TRUE(v.above.passed)
      << where << ": " << v.above.describe() << "; the library's value is too small" << hint
      << ", or this deck's boundary moved by more than the margin: rerun the cell's "
      << "characterization and compare";
  EXPECT_FALSE(v.below.passed)
      << where << ": " << v.below.describe() << "; the library's value is larger than the "
      << "cell needs by more than the margin (pessimistic), or this deck's boundary moved";
}

// A planted value is caught wherever it moved by more than two margins: it
// then lies beyond one candidate, past this deck's boundary.
void expectCaught(const ConstraintValue &v, const ConstraintValue &planted, const char *what) {
  EXPECT_TRUE(!planted.brackets() || std::fabs(planted.value - v.value) <= 2.0 * kConstraintMargin)
      << planted.where() << " (decks " << planted.decks << "): the value " << what
      << " passes the check: " << planted.above.describe() << "; "
      << planted.below.describe();
}

// The planted runs line up with the clean one value by value.
void expectAligned(const ConstraintCheckRun &clean, const ConstraintCheckRun &planted) {
  ASSERT_EQ(clean.values.size(), planted.values.size());
  for (size_t k = 0; k < clean.values.size(); ++k) {
    const ConstraintValue &a = clean.values[k], &b = planted.values[k];
    ASSERT_TRUE(a.cell == b.cell && a.table == b.table && a.timing_type == b.timing_type &&
                a.i == b.i && a.j == b.j)
        << a.where() << " against " << b.where();
  }
}

// The check of one kind: the clean libraries, every value doubled, the
// one-value entries of the kind written, and the enable flop's tables
// swapped; each value printed. Returns how many values of each planted run
// were caught.
struct KindTally {
  size_t values = 0, doubled_caught = 0, one_value = 0, one_value_caught = 0;
  size_t swapped = 0, swapped_caught = 0, misses = 0;
};

// The planted runs of one kind.
struct PlantedRuns {
  ConstraintCheckRun x2, one, swapped;
  bool has_one = false;
};

PlantedRuns plantedRuns(const std::vector<Kept> &libs, ConstraintKind kind) {
  PlantedRuns p;
  p.x2 = checkKind(doubled(libs, kind), kind, true);
  std::vector<Kept> one = libs;
  p.has_one = oneValue(one, kind);
  if (p.has_one) p.one = checkKind(one, kind, true);
  p.swapped = checkKind(enableFlopSwapped(libs, kind), kind, true);
  return p;
}

// Tallies and asserts value k of the clean run against the planted runs;
// a library miss must not bracket, and its planted values count for
// nothing.
void judgeValue(const ConstraintCheckRun &clean, const PlantedRuns &p, size_t k, KindTally &t) {
  const ConstraintValue &v = clean.values[k];
  if (const LibraryMiss *miss = libraryMiss(v)) {
    EXPECT_FALSE(v.brackets()) << v.where() << " (decks " << v.decks << "): a listed library "
                               << "miss now brackets; take it out of kLibraryMisses";
    std::printf("library miss caught: %s: %s; %s; %s\n", v.where().c_str(), miss->cause,
                v.above.describe().c_str(), v.below.describe().c_str());
    ++t.misses;
    return;
  }
  Planted pl;
  pl.x2 = &p.x2.values[k];
  if (p.has_one && oneValueAt(v)) pl.one = &p.one.values[k];
  if (v.cell == kEnableFlop) pl.swapped = &p.swapped.values[k];
  printValue(v, pl);
  expectBracketed(v);
  expectCaught(v, *pl.x2, "doubled");
  if (pl.one) {
    EXPECT_FALSE(pl.one->brackets()) << pl.one->where() << " (decks " << pl.one->decks
                                     << "): the one-value (" << oneValueAt(v)->narrower
                                     << ") value passes the check: " << pl.one->above.describe();
  }
  if (pl.swapped) expectCaught(v, *pl.swapped, "swapped with the other edge's");
  ++t.values;
  t.doubled_caught += !pl.x2->brackets();
  t.one_value += pl.one != nullptr;
  t.one_value_caught += pl.one && !pl.one->brackets();
  t.swapped += pl.swapped != nullptr;
  t.swapped_caught += pl.swapped && !pl.swapped->brackets();
}

KindTally checkOneKind(ConstraintKind kind) {
  std::vector<Kept> libs = keptLibraries();
  ConstraintCheckRun clean = checkKind(libs, kind);
  PlantedRuns p = plantedRuns(libs, kind);
  double seconds = printDecks(clean) + printDecks(p.x2) + (p.has_one ? printDecks(p.one) : 0.0) +
                   printDecks(p.swapped);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
  expectAligned(clean, p.x2);
  if (p.has_one) expectAligned(clean, p.one);
  expectAligned(clean, p.swapped);
  KindTally t;
  if (testing::Test::HasFatalFailure()) return t;
  for (size_t k = 0; k < clean.values.size(); ++k) judgeValue(clean, p, k, t);
  EntryVerdict verdict = constraintVerdict(clean);
  std::printf("%zu values and %zu library misses; verdict figure %g (tolerance %g); planted "
              "x2 caught at %zu; planted one-value caught at %zu of %zu; the enable flop's "
              "tables swapped caught at %zu of %zu; %.1f s of ngspice\n",
              t.values, t.misses, verdict.figure, verdict.tolerance, t.doubled_caught,
              t.one_value_caught, t.one_value, t.swapped_caught, t.swapped, seconds);
  // The verdict counts the values that do not bracket: the misses alone.
  EXPECT_EQ(verdict.figure, double(t.misses)) << verdict.where;
  return t;
}

// Setup of the latch, the flop and the enable flop's D and DE, rising and
// falling: 8 tables, 16 values. The doubled value is caught at all 16; of
// the latch's rising data at (0,0) (4.9 ps, doubling moves it less than two
// margins) it is not asserted. DE's 4 values written for one data level,
// and the enable flop's 8 values swapped with the other edge's, are caught
// at each.
TEST(IndependentCheck, SetupTablesHoldAtTwoGridPointsAndCatchTheirValuesDoubled) {
  KindTally t = checkOneKind(ConstraintKind::Setup);
  EXPECT_EQ(t.values, 16u);
  EXPECT_EQ(t.one_value, 4u);
  EXPECT_EQ(t.swapped, 8u);
}

// Hold of the latch, the flop and the enable flop's D and DE: 8 tables, 16
// values, 2 of them the enable flop's library misses (kLibraryMisses).
// Of the latch's rising data at (0,0) (4.5 ps) the doubled value passes,
// as it may. DE's other 3 values written for one data level, and the
// enable flop's other 6 values swapped, are caught at each.
TEST(IndependentCheck, HoldTablesHoldAtTwoGridPointsAndCatchTheirValuesDoubled) {
  KindTally t = checkOneKind(ConstraintKind::Hold);
  EXPECT_EQ(t.values, 14u);
  EXPECT_EQ(t.misses, 2u);
  EXPECT_EQ(t.one_value, 3u);
  EXPECT_EQ(t.swapped, 6u);
}

// The latch's one pulse width and each flop's at both levels: 5 tables, 10
// values; the doubled value and the one-value width caught at each, and
// the enable flop's high and low pulse widths swapped at its 4.
TEST(IndependentCheck, MinPulseWidthTablesHoldAtTheirGridPointsAndCatchOneValueWidths) {
  KindTally t = checkOneKind(ConstraintKind::MinPulseWidth);
  EXPECT_EQ(t.values, 10u);
  EXPECT_EQ(t.one_value, 10u);
  EXPECT_EQ(t.swapped, 4u);
}

}  // namespace
}  // namespace aproscal
