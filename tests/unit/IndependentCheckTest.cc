// Independent check of the written timing checks: setup_*, hold_* and
// min_pulse_width of the latch (lpflow_inputisolatch_1, D against SLEEP_B)
// and the flop (dfxtp_1, D against CLK) of the kept tt_025C_1v80
// libraries, one test per kind, by the check's engine
// (src/validate/indep/ConstraintCheck.hh): at two grid points of every
// rise_constraint and fall_constraint, the value + margin must pass and the
// value - margin must fail. Each test also plants faults into a copy of
// the libraries and checks them the same way: every value doubled, and each
// pulse width written for one data value only (the narrower).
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

// The planted one-value fault: each pulse width checked, written for the
// data value that needs the narrower pulse (stores_one: a 1), as the
// characterizer's searches of both values found it (characterize.json
// `pulse_widths` of `characterize --cells` of each cell;
// reports/reference_tt.md and reports/flop_tt.md). It is caught when the
// other value fails just above it.
struct OneValueWidth {
  const char *cell, *table;
  size_t i;
  bool stores_one;
  double width;  // s
};
const OneValueWidth kOneValue[] = {
    {kLatch, "rise_constraint", 0, true, 56.51041667e-12},
    {kLatch, "rise_constraint", 2, true, 16.11328125e-12},
    {kFlop, "rise_constraint", 0, false, 49.44661458e-12},
    {kFlop, "rise_constraint", 2, false, 72.50976562e-12},
    {kFlop, "fall_constraint", 0, true, 89.30664063e-12},
    {kFlop, "fall_constraint", 2, false, 647.4609375e-12},
};

// A kept library and the storage cell of it the test checks.
struct Kept {
  Library lib;
  std::string cell;
};

std::vector<Kept> keptLibraries() {
  return {{readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib"), kLatch},
          {readLiberty(kCases + "/aproscal__tt_025C_1v80_dfxtp_1.lib"), kFlop}};
}

// The check of `kind` on every kept library's cell, in one run folder.
ConstraintCheckRun checkKind(const std::vector<Kept> &libs, ConstraintKind kind) {
  ConstraintCheckRun all;
  for (const Kept &k : libs) {
    ConstraintCheckOptions o;
    o.cells = {k.cell};
    o.kinds = {kind};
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
        bool ours = kind == ConstraintKind::Setup   ? t.timing_type.rfind("setup_", 0) == 0
                    : kind == ConstraintKind::Hold  ? t.timing_type.rfind("hold_", 0) == 0
                                                    : t.timing_type == "min_pulse_width";
        if (!ours) continue;
        for (const char *name : {"rise_constraint", "fall_constraint"})
          if (t.table(name)) scaleTable(findTable(t, name), 2.0);
      }
  return libs;
}

// Each pulse width of kOneValue written for its one data value.
std::vector<Kept> oneValue(std::vector<Kept> libs) {
  for (Kept &k : libs)
    for (const OneValueWidth &o : kOneValue)
      if (k.cell == o.cell)
        findTable(findArc(k.lib, o.cell, "", "", "min_pulse_width"), o.table).at(o.i, 0) =
            o.width;
  return libs;
}

// Each deck's accepted points per quiet step and copy (the step budget)
// and its seconds; returns the run's ngspice seconds.
double printDecks(const ConstraintCheckRun &run) {
  double densest = 0.0;
  for (const ConstraintDeck &d : run.decks) {
    std::printf("%-72s %5.2f points/quiet step/copy, %.2f s\n", d.name.c_str(),
                d.points_per_quiet_step, d.seconds);
    densest = std::max(densest, d.points_per_quiet_step);
  }
  std::printf("ngspice: %.1f s over %zu decks; densest %.2f points per quiet step and copy\n",
              run.ngspiceSeconds(), run.decks.size(), densest);
  return run.ngspiceSeconds();
}

// A planted fault is caught at a value when its candidates do not bracket
// the cell's boundary.
const char *caughtText(const ConstraintValue &planted) {
  return planted.brackets() ? "not caught" : "caught";
}

void printValue(const ConstraintValue &v, const ConstraintValue &x2,
                const ConstraintValue *one) {
  std::printf("%s\n  %+.0f ps: %s; %+.0f ps: %s; x2 (%.1f ps) %s", v.where().c_str(),
              kConstraintMargin / 1e-12, v.above.passed ? "passes" : "FAILS",
              -kConstraintMargin / 1e-12, v.below.passed ? "PASSES" : "fails",
              x2.value / 1e-12, caughtText(x2));
  if (one) std::printf("; one-value (%.1f ps) %s", one->value / 1e-12, caughtText(*one));
  std::printf("\n");
  for (const ConstraintValue *p : {&v, &x2, one})
    if (p)
      for (const ConstraintCandidate *c : {&p->above, &p->below})
        std::printf("    %s\n", c->describe().c_str());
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

// The doubled value is caught wherever |value| exceeds two margins: it
// lies |value| - margin beyond the value, past this deck's boundary.
void expectDoubledCaught(const ConstraintValue &v, const ConstraintValue &x2) {
  EXPECT_TRUE(!x2.brackets() || std::fabs(v.value) <= 2.0 * kConstraintMargin)
      << x2.where() << " (decks " << x2.decks << "): the value doubled passes the check: "
      << x2.above.describe() << "; " << x2.below.describe();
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

// The check of one kind: the clean libraries, every value doubled and, of
// the pulse widths, each written for one data value; each value printed.
// Returns how many values of each planted run were caught.
struct KindTally {
  size_t values = 0, doubled_caught = 0, one_value = 0, one_value_caught = 0;
};

KindTally checkOneKind(ConstraintKind kind) {
  std::vector<Kept> libs = keptLibraries();
  ConstraintCheckRun clean = checkKind(libs, kind);
  ConstraintCheckRun x2 = checkKind(doubled(libs, kind), kind);
  bool pulse = kind == ConstraintKind::MinPulseWidth;
  ConstraintCheckRun one = pulse ? checkKind(oneValue(libs), kind) : ConstraintCheckRun{};
  double seconds = printDecks(clean) + printDecks(x2) + (pulse ? printDecks(one) : 0.0);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
  expectAligned(clean, x2);
  if (pulse) expectAligned(clean, one);
  KindTally t;
  for (size_t k = 0; k < clean.values.size() && k < x2.values.size(); ++k) {
    const ConstraintValue *ov = pulse && k < one.values.size() ? &one.values[k] : nullptr;
    printValue(clean.values[k], x2.values[k], ov);
    expectBracketed(clean.values[k]);
    expectDoubledCaught(clean.values[k], x2.values[k]);
    if (ov) {
      EXPECT_FALSE(ov->brackets()) << ov->where() << " (decks " << ov->decks << "): the "
                                   << "one-value width passes the check: "
                                   << ov->above.describe();
    }
    ++t.values;
    t.doubled_caught += !x2.values[k].brackets();
    t.one_value += ov != nullptr;
    t.one_value_caught += ov && !ov->brackets();
  }
  EntryVerdict verdict = constraintVerdict(clean);
  std::printf("%zu values; verdict %s (figure %g, tolerance %g); planted x2 caught at %zu; "
              "planted one-value caught at %zu of %zu; %.1f s of ngspice\n",
              t.values, verdict.pass ? "pass" : "FAIL", verdict.figure, verdict.tolerance,
              t.doubled_caught, t.one_value_caught, t.one_value, seconds);
  EXPECT_TRUE(verdict.pass) << verdict.where;
  return t;
}

// Setup of the latch and the flop, data rising and falling: 4 tables, 8
// values. The doubled value is caught at all 8; of the latch's rising data
// at (0,0) (4.9 ps, doubling moves it less than the margin) it is not
// asserted.
TEST(IndependentCheck, SetupTablesHoldAtTwoGridPointsAndCatchTheirValuesDoubled) {
  EXPECT_EQ(checkOneKind(ConstraintKind::Setup).values, 8u);
}

// Hold of the latch and the flop: 4 tables, 8 values. Of the latch's rising
// data at (0,0) (4.5 ps) the doubled value passes, as it may.
TEST(IndependentCheck, HoldTablesHoldAtTwoGridPointsAndCatchTheirValuesDoubled) {
  EXPECT_EQ(checkOneKind(ConstraintKind::Hold).values, 8u);
}

// The latch's one pulse width and the flop's at both levels: 3 tables, 6
// values; the doubled value and the one-value width caught at each.
TEST(IndependentCheck, MinPulseWidthTablesHoldAtTheirGridPointsAndCatchOneValueWidths) {
  KindTally t = checkOneKind(ConstraintKind::MinPulseWidth);
  EXPECT_EQ(t.values, 6u);
  EXPECT_EQ(t.one_value, 6u);
}

}  // namespace
}  // namespace aproscal
