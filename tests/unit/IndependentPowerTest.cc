// Independent check of the written internal energies (internal_power
// rise_power and fall_power) of the kept libraries (the 8 lpflow cells,
// dfxtp_1 and edfxtp_1, tt_025C_1v80) by the engine in
// src/validate/indep/PowerCheck.cc: every output arc's groups at two grid
// points and every input pin's groups at two slews, each against the library
// and against two planted faults (the value x2, rise and fall swapped); the
// values it finds off, each traced to the characterization
// (kLibraryMisses), must keep failing. Both tests measure every cell in one
// run folder; the later one reads back the earlier one's finished decks.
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
#include "validate/indep/PowerCheck.hh"

namespace aproscal {
namespace {

// Measures both kept libraries in the suite's run folder (2 ngspice
// processes); prints each deck's accepted points per quiet step and copy
// (the step budget) and its seconds. Keeps the output arcs' values
// (input_pins false) or the input pins'.
std::vector<PowerValue> measureKept(bool input_pins) {
  std::string dir = kOut + "/indep_power";
  std::vector<PowerMeasurement> runs;
  for (const char *lib : {"aproscal__tt_025C_1v80_lvf.lib", "aproscal__tt_025C_1v80_dfxtp_1.lib",
                          "aproscal__tt_025C_1v80_edfxtp_1.lib"})
    runs.push_back(measureInternalPower(readLiberty(kCases + "/" + lib), dir, 2));
  std::vector<PowerValue> out;
  double seconds = 0.0, densest = 0.0;
  size_t decks = 0;
  for (const PowerMeasurement &m : runs) {
    for (const PowerDeckRun &d : m.decks) {
      std::printf("%-44s %2zu copies %5.2f points/quiet step/copy, %.2f s%s\n", d.name.c_str(),
                  d.copies, d.points_per_quiet_step, d.seconds, d.reused ? " (read back)" : "");
      densest = std::max(densest, d.points_per_quiet_step);
    }
    seconds += m.seconds();
    decks += m.decks.size();
    for (const PowerValue &v : m.values)
      if (v.input_pin == input_pins) out.push_back(v);
  }
  EXPECT_EQ(decks, 10u);
  std::printf("ngspice: %.1f s over %zu decks; densest %.2f points per quiet step and copy\n",
              seconds, decks, densest);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
  return out;
}

// Values of a kept library this check finds off by more than its
// tolerance, traced to the characterization that wrote them: every value
// whose `where` starts with `owner` (cell and arc) and ends with `table`.
// They must keep failing: once the characterization is fixed and the
// library regenerated, they pass, the test fails, and the entry goes.
struct LibraryMiss {
  const char *owner, *table, *cause;
};
const LibraryMiss kLibraryMisses[] = {
    {"sky130_fd_sc_hd__edfxtp_1 CLK->Q ", "fall_power",
     "the characterization's clock-arc deck moves D 0.32 ns before the measured clock edge, "
     "while edfxtp_1's D still settles through its enable mux (D's own fall setup at (0,0): "
     "0.17 ns), so the clock's window takes in part of D's energy: that deck with D moved "
     "0.3 ns earlier gives 7.4e-16 J (3.6 %) less at (0,0); this check's data moves a "
     "phase (2.5 ns) before the edge"},
};

const LibraryMiss *libraryMiss(const PowerValue &v) {
  for (const LibraryMiss &m : kLibraryMisses) {
    std::string table = m.table;
    if (v.where.rfind(m.owner, 0) == 0 && v.where.size() >= table.size() &&
        v.where.compare(v.where.size() - table.size(), table.size(), table) == 0)
      return &m;
  }
  return nullptr;
}

// The values but the library's misses, which must fail.
std::vector<PowerValue> withoutLibraryMisses(const std::vector<PowerValue> &all) {
  std::vector<PowerValue> out;
  for (const PowerValue &c : all) {
    const LibraryMiss *miss = libraryMiss(c);
    if (!miss) {
      out.push_back(c);
      continue;
    }
    EXPECT_FALSE(powerWithin(c, c.lib)) << c.where << ": a listed library miss now passes "
                                        << "(measured " << c.measured << " J, library " << c.lib
                                        << " J); take it out of kLibraryMisses";
    std::printf("library miss caught: %s: measured %.4e J, library %.4e J (%+.3f %%, %.2f of "
                "the tolerance); %s\n", c.where.c_str(), c.measured, c.lib,
                100.0 * (c.measured / c.lib - 1.0),
                std::fabs(c.measured - c.lib) / powerTolerance(c.lib, c.unsettled), miss->cause);
  }
  return out;
}

// Compares every value with the library's; prints each (measured and
// library J, difference, unsettled J) and the worst.
void compareAll(const std::vector<PowerValue> &values) {
  double worst_rel = 0.0, worst_abs = 0.0;
  for (const PowerValue &c : values) {
    double diff = std::fabs(c.measured - c.lib);
    std::printf("%-96s %11.4e %11.4e %+8.3f%% %9.2e %9.2e\n", c.where.c_str(), c.measured,
                c.lib, 100.0 * (c.measured / c.lib - 1.0), diff, c.unsettled);
    EXPECT_TRUE(powerWithin(c, c.lib))
        << c.where << ": measured " << c.measured << " J, library " << c.lib << " J (window "
        << "unsettled by " << c.unsettled << " J); the library's table is off at this point, "
        << "or the tolerance (kRelTol, kAbsTol in src/validate/indep/PowerCheck.cc) no longer "
        << "covers the residual";
    worst_rel = std::max(worst_rel, diff / std::fabs(c.lib));
    worst_abs = std::max(worst_abs, diff);
  }
  EntryVerdict v = powerVerdict(values);
  std::printf("%zu values: worst %.3f %%, worst %.3g J, worst residual over tolerance %.2f "
              "(%s)\n", values.size(), 100.0 * worst_rel, worst_abs, v.figure, v.where.c_str());
  EXPECT_TRUE(v.pass) << v.where << ": " << v.figure << " of the tolerance";
  testing::Test::RecordProperty("worst_share", std::to_string(v.figure));
}

// How many planted faults failed.
struct FaultCounts {
  size_t doubled = 0, swapped = 0, differing = 0;
};

// The planted faults: every value x2 fails, and so does every value
// against the other edge's table wherever the two tables differ by more
// than the tolerance.
FaultCounts checkPlantedFaults(const std::vector<PowerValue> &values) {
  FaultCounts f;
  for (const PowerValue &c : values) {
    f.doubled += !powerWithin(c, 2.0 * c.lib);
    EXPECT_FALSE(powerWithin(c, 2.0 * c.lib)) << c.where << ": passes with the value x2";
    if (std::fabs(c.lib - c.other_edge) <= powerTolerance(c.other_edge, c.unsettled)) {
      std::printf("rise and fall within the tolerance of each other: %s\n", c.where.c_str());
      continue;
    }
    ++f.differing;
    f.swapped += !powerWithin(c, c.other_edge);
    EXPECT_FALSE(powerWithin(c, c.other_edge)) << c.where << ": passes against the other edge";
  }
  std::printf("planted x2: %zu of %zu caught; swapped rise/fall: %zu of %zu differing caught\n",
              f.doubled, values.size(), f.swapped, f.differing);
  return f;
}

// 4 kapwr cells x 2 rails x 2 points x 2 edges, 3 isolation cells x 2
// arcs, the latch's 2 arcs and each flop's arc, each x 2 points x 2 edges.
// The enable flop's fall_power at both points is a library miss (it must
// fail, kLibraryMisses); the other 70 values are compared.
TEST(IndependentPower, OutputArcInternalPowerMatchesAnIndependentDeckAtTwoGridPoints) {
  std::vector<PowerValue> all = measureKept(false);
  ASSERT_EQ(all.size(), 72u);
  std::vector<PowerValue> values = withoutLibraryMisses(all);
  ASSERT_EQ(values.size(), 70u);
  compareAll(values);
  ASSERT_FALSE(HasFailure()) << "the real comparison failed; the planted faults mean nothing";
  // Planted faults: every value x2 fails; swapped rise and fall fail on
  // every value (no arc's two tables lie within the tolerance of each
  // other at the checked points).
  FaultCounts f = checkPlantedFaults(values);
  EXPECT_EQ(f.doubled, values.size());
  EXPECT_EQ(f.differing, values.size());
  EXPECT_EQ(f.swapped, f.differing);
}

// 3 isolation cells x 2 pins, the latch's 2 pins, the flop's 2 and the
// enable flop's 3, each x 2 slews x 2 edges.
TEST(IndependentPower, InputPinInternalPowerMatchesAnIndependentDeckAtTwoSlews) {
  std::vector<PowerValue> values = withoutLibraryMisses(measureKept(true));
  ASSERT_EQ(values.size(), 52u);
  compareAll(values);
  ASSERT_FALSE(HasFailure()) << "the real comparison failed; the planted faults mean nothing";
  // Planted faults: every value x2 fails; swapped rise and fall fail on
  // every value (no pin's two tables lie within the tolerance of each
  // other at the checked slews).
  FaultCounts f = checkPlantedFaults(values);
  EXPECT_EQ(f.doubled, values.size());
  EXPECT_EQ(f.differing, values.size());
  EXPECT_EQ(f.swapped, f.differing);
}

}  // namespace
}  // namespace aproscal
