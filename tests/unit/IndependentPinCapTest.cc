// Independent check of the written input-pin capacitances (capacitance,
// rise_capacitance, fall_capacitance) of the kept tt libraries: every input
// pin of the 8 lpflow cells, dfxtp_1 and edfxtp_1, measured by the check's
// engine (src/validate/indep/PinCapCheck.cc, its own deck
// decks/indep_pin_cap.sp) and held to its tolerances, but for the values it
// finds off, each traced to the characterization (kLibraryMisses), which
// must keep failing; and the planted faults of each value, which must fail.
// The tests share one run folder: the first simulates, a later one reads
// the finished decks back.
#include <gtest/gtest.h>

#include <cmath>
#include <cstddef>
#include <cstdio>
#include <set>
#include <string>
#include <vector>

#include "TestPaths.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "validate/indep/EntryFault.hh"
#include "validate/indep/PinCapCheck.hh"

namespace aproscal {
namespace {

const char *const kLpflowLib = "aproscal__tt_025C_1v80_lvf.lib";
// The flops' libraries and cells.
const char *const kFlops[][2] = {
    {"aproscal__tt_025C_1v80_dfxtp_1.lib", "sky130_fd_sc_hd__dfxtp_1"},
    {"aproscal__tt_025C_1v80_edfxtp_1.lib", "sky130_fd_sc_hd__edfxtp_1"},
};
// The 10 cells have 17 input pins, three values each.
constexpr size_t kValues = 51;

// Every input pin of the 8 lpflow cells, dfxtp_1 and edfxtp_1, measured
// by 2 ngspice processes in the suite's run folder.
PinCapMeasurement measureKept() {
  std::string run_dir = kOut + "/independent_pin_cap";
  PinCapMeasurement m = measurePinCaps(readLiberty(kCases + "/" + kLpflowLib), run_dir, 2);
  for (const auto &[lib, cell] : kFlops) {
    PinCapMeasurement f =
        measurePinCaps(readLiberty(kCases + "/" + lib, {cell}), run_dir, 2, {cell});
    m.values.insert(m.values.end(), f.values.begin(), f.values.end());
    m.decks += f.decks;
    m.reused += f.reused;
    m.ngspice_seconds += f.ngspice_seconds;
  }
  return m;
}

// A value of a kept library this check finds off by more than its
// tolerance, traced to the characterization that wrote it. It must keep
// failing: once the characterization is fixed and the library regenerated,
// it passes, the test fails, and the entry goes.
struct LibraryMiss {
  const char *cell, *pin, *table, *cause;
};
const LibraryMiss kLibraryMisses[] = {
    {"sky130_fd_sc_hd__edfxtp_1", "D", "rise_capacitance",
     "the characterization's quiet-input deck (decks/quiet_input.sp: 0.1 ns time steps, `meas "
     "integ` of the pin's current) gives the 1.3258 fF written at the middle slew, 0.40 % below "
     "the slews beside it (1.3309-1.3312 fF) and below the same deck at 1 ps steps (1.3312 fF); "
     "this check: 1.3311 fF"},
};

const LibraryMiss *libraryMiss(const PinCapValue &v) {
  for (const LibraryMiss &m : kLibraryMisses)
    if (v.cell == m.cell && v.pin == m.pin && v.table == m.table) return &m;
  return nullptr;
}

double relErr(const PinCapValue &v) { return v.lib / v.measured - 1.0; }
double tolShare(const PinCapValue &v) { return v.tolerance / std::fabs(v.measured); }

// One pin's three values (rise, fall, capacitance, in the engine's order).
void printPin(const PinCapValue &rise, const PinCapValue &fall, const PinCapValue &mean) {
  std::printf("%-40s %-8s rise %.5f/%.5f fF %+.3f%% (tol %.2f%%)  fall %.5f/%.5f fF %+.3f%% "
              "(tol %.2f%%)  mean %+.3f%% (tol %.2f%%)  library rise-fall %+.3f%%  "
              "rest excess %+.3f%%\n",
              rise.cell.c_str(), rise.pin.c_str(), rise.lib * 1e15, rise.measured * 1e15,
              100 * relErr(rise), 100 * tolShare(rise), fall.lib * 1e15, fall.measured * 1e15,
              100 * relErr(fall), 100 * tolShare(fall), 100 * relErr(mean),
              100 * tolShare(mean), 100 * (rise.lib / rise.lib_other - 1.0),
              100 * rise.rest_excess);
}

void printPins(const PinCapMeasurement &m) {
  for (size_t k = 0; k + 2 < m.values.size(); k += 3)
    printPin(m.values[k], m.values[k + 1], m.values[k + 2]);
}

// The values of `m` whose table `tables` names.
std::vector<PinCapValue> tablesOf(const PinCapMeasurement &m, const std::set<std::string> &tables) {
  std::vector<PinCapValue> out;
  for (const PinCapValue &v : m.values)
    if (tables.count(v.table)) out.push_back(v);
  return out;
}

// Each value within its tolerance but the library's misses, which must
// fail; the worst library/simulated - 1 of the others and the ngspice
// seconds printed and recorded.
void expectAgree(const std::vector<PinCapValue> &all, const PinCapMeasurement &m) {
  std::vector<PinCapValue> values;
  for (const PinCapValue &v : all) {
    const LibraryMiss *miss = libraryMiss(v);
    if (!miss) {
      values.push_back(v);
      continue;
    }
    EXPECT_FALSE(v.pass()) << v.where() << ": a listed library miss now passes (library "
                           << v.lib << " F, simulated " << v.measured << " F); take it out of "
                           << "kLibraryMisses";
    std::printf("library miss caught: %s: library %.5f fF, simulated %.5f fF, %+.3f%%, %.2f of "
                "the tolerance; %s\n", v.where().c_str(), v.lib * 1e15, v.measured * 1e15,
                100 * relErr(v), v.figure(), miss->cause);
  }
  const PinCapValue *worst = &values.front();
  for (const PinCapValue &v : values) {
    EXPECT_TRUE(v.pass()) << v.where() << ": library " << v.lib << " F, simulated "
                          << v.measured << " F, tolerance " << v.tolerance << " F";
    if (std::fabs(relErr(v)) > std::fabs(relErr(*worst))) worst = &v;
  }
  EntryVerdict verdict = pinCapVerdict(values);
  EXPECT_TRUE(verdict.pass) << verdict.where << ": figure " << verdict.figure;
  std::printf("worst library/simulated - 1: %+.3f%% at %s; worst figure %.3f (tolerance 1) at "
              "%s; ngspice %.2f s over %d decks (%d read back)\n",
              100 * relErr(*worst), worst->where().c_str(), verdict.figure,
              verdict.where.c_str(), m.ngspice_seconds, m.decks, m.reused);
  ::testing::Test::RecordProperty("worst_rel_error", std::to_string(relErr(*worst)));
  ::testing::Test::RecordProperty("ngspice_seconds", std::to_string(m.ngspice_seconds));
}

// Every value of `values` doubled in the library must fail.
void expectDoubledFail(const std::vector<PinCapValue> &values) {
  int caught = 0;
  for (const PinCapValue &v : values) {
    PinCapValue twice = v;
    twice.lib *= 2.0;
    bool fails = !pinCapVerdict({twice}).pass;
    EXPECT_TRUE(fails) << v.where() << ": the library value doubled passed";
    caught += fails;
  }
  std::printf("planted faults: %d of %zu doubled values caught\n", caught, values.size());
}

// Rise and fall swapped in the library must fail on every pin whose two
// differ by more than the fall tolerance (the mean is the same either way).
void expectSwapFails(const std::vector<PinCapValue> &values) {
  int caught = 0, due = 0;
  for (size_t k = 0; k + 1 < values.size(); k += 2) {
    PinCapValue rise = values[k], fall = values[k + 1];
    ASSERT_EQ(rise.table, "rise_capacitance");
    ASSERT_EQ(fall.table, "fall_capacitance");
    double apart = std::fabs(rise.lib / fall.lib - 1.0);
    bool is_due = std::fabs(rise.lib - fall.lib) > tolShare(fall) * fall.lib;
    rise.lib = values[k].lib_other;
    fall.lib = values[k + 1].lib_other;
    bool fails = !pinCapVerdict({rise, fall}).pass;
    caught += fails;
    due += is_due;
    if (is_due) {
      EXPECT_TRUE(fails) << rise.where() << ": rise and fall swapped passed";
    } else {
      std::printf("cell %s pin %s: library rise and fall %.3f %% apart, inside the tolerance: "
                  "a swap cannot show\n", rise.cell.c_str(), rise.pin.c_str(), 100 * apart);
    }
  }
  std::printf("planted faults: rise and fall swapped caught on %d pins (%d differ by more than "
              "the tolerance)\n", caught, due);
}

TEST(IndependentPinCap, CapacitanceAgreesOnEveryInputPinAndDoubledFails) {
  PinCapMeasurement m = measureKept();
  ASSERT_EQ(m.values.size(), kValues) << "the 10 cells have 17 input pins";
  printPins(m);
  std::vector<PinCapValue> caps = tablesOf(m, {"capacitance"});
  expectAgree(caps, m);
  ASSERT_FALSE(HasFailure()) << "the real comparison failed; the planted faults mean nothing";
  expectDoubledFail(caps);
}

TEST(IndependentPinCap, RiseAndFallCapacitanceAgreeOnEveryInputPinAndDoubledOrSwappedFail) {
  PinCapMeasurement m = measureKept();
  ASSERT_EQ(m.values.size(), kValues) << "the 10 cells have 17 input pins";
  printPins(m);
  std::vector<PinCapValue> edges = tablesOf(m, {"rise_capacitance", "fall_capacitance"});
  expectAgree(edges, m);
  ASSERT_FALSE(HasFailure()) << "the real comparison failed; the planted faults mean nothing";
  expectDoubledFail(edges);
  expectSwapFails(edges);
}

}  // namespace
}  // namespace aproscal
