// Independent check of the written delay tables: cell_rise, cell_fall,
// rise_transition and fall_transition of every delay arc of the kept
// libraries (the 8 lpflow cells, dfxtp_1 and edfxtp_1, tt_025C_1v80),
// measured at two on-grid points per arc by the check of
// src/validate/indep/DelayCheck.hh (decks/indep_delay.sp, a deck of its
// own), and the planted x2 and swapped-edge faults that must fail on every
// value. Then what the off-grid playback asks of the check: a settle time
// doubled until the output settles, one side state per arc, a level
// shifter's split supplies and the input edges a library's driver waveform
// states.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <optional>
#include <string>
#include <vector>

#include "TestPaths.hh"
#include "corners/Corners.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Units.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/indep/Common.hh"
#include "validate/indep/DelayCheck.hh"

namespace aproscal {
namespace {

// Prints each deck's accepted points per quiet step and copy (the step
// budget) and its seconds, and the sum over them.
void printDecks(const std::vector<DelayDeck> &decks) {
  double seconds = 0.0, densest = 0.0;
  for (const DelayDeck &d : decks) {
    std::printf("%-60s %5.2f points/quiet step/copy, %.2f s%s\n", d.name.c_str(), d.density,
                d.seconds, d.reused ? " (read back)" : "");
    seconds += d.seconds;
    densest = std::max(densest, d.density);
  }
  std::printf("ngspice: %.1f s over %zu decks; densest %.2f points per quiet step and copy\n",
              seconds, decks.size(), densest);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(seconds));
}

// The values of tables `a` and `b` of every delay arc of both kept
// libraries at the check's grid points, measured in one run folder;
// `resume` reads back the decks of the same text a finished run left there.
std::vector<DelayValue> measureKept(bool resume, const std::string &a, const std::string &b) {
  std::vector<DelayDeck> decks;
  std::vector<DelayValue> values;
  for (const char *lib : {"aproscal__tt_025C_1v80_lvf.lib", "aproscal__tt_025C_1v80_dfxtp_1.lib",
                          "aproscal__tt_025C_1v80_edfxtp_1.lib"}) {
    DelayRun run;
    run.run_dir = kOut + "/indep_delay";
    run.resume = resume;
    // Every arc of the lpflow cells and the flops has one sensitizing side
    // state (the isolation cells' two inputs leave one for each arc; the
    // enable flop's CLK->Q follows D with DE high alone).
    run.one_state = true;
    DelayMeasurement m = measureDelays(readLiberty(kCases + "/" + lib), run);
    decks.insert(decks.end(), m.decks.begin(), m.decks.end());
    for (const DelayValue &v : m.values)
      if (v.table == a || v.table == b) values.push_back(v);
  }
  printDecks(decks);
  // 4 one-input cells, 3 isolation cells x 2 arcs, the latch's D->Q and
  // SLEEP_B->Q, each flop's CLK->Q.
  EXPECT_EQ(decks.size(), 14u);
  return values;
}

// Every value within its tolerance of the library's; prints the worst
// residuals.
void expectWithinTolerance(const std::vector<DelayValue> &values) {
  double worst_rel = 0.0, worst_abs = 0.0, worst_share = 0.0;
  for (const DelayValue &v : values) {
    ASSERT_TRUE(v.lib) << v.where << ": a grid point without the library's value";
    double diff = std::fabs(v.measured - *v.lib);
    std::printf("%-96s %9.3f %9.3f ps %+7.3f %% (%.2f of the tolerance)\n", v.where.c_str(),
                v.measured / 1e-12, *v.lib / 1e-12, 100.0 * (v.measured / *v.lib - 1.0),
                diff / v.tolerance);
    EXPECT_LE(diff, v.tolerance)
        << v.where << ": measured " << v.measured / kNs << " ns, library " << *v.lib / kNs
        << " ns; the library's table is off at this point, or the tolerance (kRelTol, "
        << "kAbsTol in DelayCheck.cc) no longer covers the residual";
    worst_rel = std::max(worst_rel, diff / std::fabs(*v.lib));
    worst_abs = std::max(worst_abs, diff);
    worst_share = std::max(worst_share, diff / v.tolerance);
  }
  std::printf("%zu values: worst %.3f %%, worst %.3f ps, worst residual over tolerance %.2f\n",
              values.size(), 100.0 * worst_rel, worst_abs / 1e-12, worst_share);
  testing::Test::RecordProperty("worst_rel", std::to_string(worst_rel));
  EXPECT_EQ(delayVerdict(values).pass, true);
}

// The planted faults: every value x2 fails, and so does every value
// against the other edge's table wherever the two tables differ by more
// than the tolerance. Returns the count of swapped values caught.
size_t checkPlantedFaults(const std::vector<DelayValue> &values) {
  size_t doubled = 0, swapped = 0, differing = 0;
  for (const DelayValue &v : values) {
    doubled += !withinDelay(v.measured, 2.0 * *v.lib);
    if (withinDelay(*v.lib, *v.other_edge) && withinDelay(*v.other_edge, *v.lib)) {
      std::printf("rise and fall within the tolerance of each other: %s\n", v.where.c_str());
      continue;
    }
    ++differing;
    swapped += !withinDelay(v.measured, *v.other_edge);
    EXPECT_FALSE(withinDelay(v.measured, *v.other_edge))
        << v.where << ": passes against the other edge";
  }
  EXPECT_EQ(doubled, values.size()) << "values x2 that still pass: " << values.size() - doubled;
  std::printf("planted x2: %zu of %zu caught; swapped rise/fall: %zu of %zu differing caught\n",
              doubled, values.size(), swapped, differing);
  return swapped;
}

// The first of the suite runs every deck afresh.
TEST(IndependentDelay, CellRiseAndCellFallOfEveryArcMatchAnIndependentDeckAtTwoGridPoints) {
  std::vector<DelayValue> values = measureKept(false, "cell_rise", "cell_fall");
  ASSERT_EQ(values.size(), 56u);
  expectWithinTolerance(values);
  // Planted faults: every value x2 fails; cell_rise and cell_fall swapped
  // fail on all 56 values.
  EXPECT_EQ(checkPlantedFaults(values), 56u);
}

// Reads back the decks the test above ran (the same decks measure all four
// tables).
TEST(IndependentDelay, RiseAndFallTransitionOfEveryArcMatchAnIndependentDeckAtTwoGridPoints) {
  std::vector<DelayValue> values = measureKept(true, "rise_transition", "fall_transition");
  ASSERT_EQ(values.size(), 56u);
  expectWithinTolerance(values);
  // Planted faults: every value x2 fails; the transitions swapped fail on
  // the 54 values whose two tables differ by more than the tolerance (all
  // but clkinvkapwr_1's at (1,1): 13.214 and 13.456 ps).
  EXPECT_EQ(checkPlantedFaults(values), 54u);
}

// --- What the off-grid playback asks of the check -------------------------

// One off-grid point of `cell`'s first delay arc of `lib`.
DelayPoints onePoint(double slew, double load) {
  return [slew, load](const Library &, const Cell &, const Pin &, const TimingArc &) {
    return std::vector<DelayPoint>{{slew, load, std::nullopt}};
  };
}

// The values of `cell`'s arcs at one off-grid point, measured in `dir`.
DelayMeasurement measureOne(const Library &lib, const std::string &cell, DelayRun run,
                            const std::string &dir, double slew, double load) {
  run.run_dir = kOut + "/" + dir;
  run.cells = {cell};
  run.points = onePoint(slew, load);
  return measureDelays(lib, run);
}

// The measured value of `table` in `m`.
double valueOf(const DelayMeasurement &m, const std::string &table) {
  for (const DelayValue &v : m.values)
    if (v.table == table) return v.measured;
  ADD_FAILURE() << "no " << table << " measured";
  return 0.0;
}

// With the settle time cut to 50 ps, clkinvkapwr_1 at 0.13 pF has not
// settled at the end of its windows: without a stretch the check throws,
// naming the deck, cell, arc and point; with stretches it doubles the
// settle time deck by deck until the output settles, and measures what a
// settled run measures.
TEST(IndependentDelay, AnUnsettledOutputRunsAgainWithItsSettleTimeDoubled) {
  Library lib = readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib");
  DelayRun run;
  run.window_scale = 0.02;
  run.stretch_rounds = 0;
  try {
    measureOne(lib, kInv, run, "indep_delay_unsettled", 0.1e-9, 0.13e-12);
    ADD_FAILURE() << "an output that has not settled was measured";
  } catch (const Error &e) {
    std::string what = e.what();
    for (const char *part : {".sp", "lpflow_clkinvkapwr_1", "A->Y", "slew 0.1 ns, load 0.13 pF",
                             "settle time x0.02", "stretch_rounds"})
      EXPECT_NE(what.find(part), std::string::npos) << "'" << part << "' missing from: " << what;
  }
  run.stretch_rounds = 8;
  DelayMeasurement stretched = measureOne(lib, kInv, run, "indep_delay_stretched", 0.1e-9,
                                          0.13e-12);
  ASSERT_GT(stretched.decks.size(), 1u);
  EXPECT_GT(stretched.decks.back().window_scale, run.window_scale);
  std::printf("settled after %zu runs, settle time x%g\n", stretched.decks.size(),
              stretched.decks.back().window_scale);
  DelayMeasurement settled = measureOne(lib, kInv, DelayRun(), "indep_delay_settled", 0.1e-9,
                                        0.13e-12);
  for (const char *table : kDelayTables)
    EXPECT_NEAR(valueOf(stretched, table), valueOf(settled, table),
                delayTolerance(valueOf(settled, table)))
        << table;
}

// maj3_1's A->X follows A in two side states (B=1 C=0 and B=0 C=1) and the
// kit writes one arc for both: the playback's one_state refuses it, naming
// the arc and its states, before any deck runs.
TEST(IndependentDelay, OneStateRefusesAnArcThatTwoSideStatesSensitize) {
  const std::string maj = "sky130_fd_sc_hd__maj3_1";
  Library lib = readLiberty(kitTtLib(), {maj});
  DelayRun run;
  run.one_state = true;
  try {
    measureOne(lib, maj, run, "indep_delay_states", 0.1e-9, 0.01e-12);
    ADD_FAILURE() << "an arc of two side states was measured under one_state";
  } catch (const Error &e) {
    std::string what = e.what();
    for (const char *part : {"maj3_1 A->X", "2 side states", "when"})
      EXPECT_NE(what.find(part), std::string::npos) << "'" << part << "' missing from: " << what;
  }
}

// The level shifter with its input side at 1.2 V (DelayRun::supplies over
// the corner's voltage_map), on its Magic-extracted netlist
// (DelayRun::netlist; the kit's schematic SPICE of this cell leaves its
// pull-down sources floating): the deck holds LOWLVPWR at 1.2 V and swings
// A to it, and the shifter is slower than with both sides at 1.8 V.
TEST(IndependentDelay, ALevelShifterSwingsItsInputOnItsOwnSupply) {
  ASSERT_EQ(std::system("command -v magic >/dev/null 2>&1"), 0)
      << "magic not on PATH; install Magic 8.3";
  const std::string ls = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4";
  Library lib = readLiberty(kitTtLib(), {ls});
  DelayRun split;
  split.netlist = extractCell(ls, kOut + "/indep_delay_extract");
  split.supplies = {{"LOWLVPWR", 1.2}};
  DelayMeasurement low = measureOne(lib, ls, split, "indep_delay_split", 0.1e-9, 0.01e-12);
  DelayRun same = split;
  same.supplies.clear();
  DelayMeasurement equal = measureOne(lib, ls, same, "indep_delay_equal", 0.1e-9, 0.01e-12);
  ASSERT_EQ(low.decks.size(), 1u);
  std::string deck = readFile(kOut + "/indep_delay_split/" + low.decks[0].name + ".sp");
  EXPECT_NE(deck.find("lowlvpwr 0 1.2\n"), std::string::npos)
      << "LOWLVPWR is not at 1.2 V in the deck";
  EXPECT_NE(deck.find("a_0 0 PULSE(0 1.2 "), std::string::npos) << "A does not swing to 1.2 V";
  for (const char *table : {"cell_rise", "cell_fall"}) {
    std::printf("%s: %.2f ps at LOWLVPWR 1.2 V, %.2f ps at 1.8 V\n", table,
                valueOf(low, table) / 1e-12, valueOf(equal, table) / 1e-12);
    EXPECT_GT(valueOf(low, table), valueOf(equal, table) + delayTolerance(valueOf(equal, table)))
        << table;
  }
}

// A driver waveform states what a slew means: one that is the linear ramp
// itself measures the ramp's values, and one that covers 90 % of the swing
// in 75 % of the ramp's time and creeps over the rest measures others.
TEST(IndependentDelay, InputsFollowTheDriverWaveformTheLibraryStates) {
  Library lib = readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib", {kInv});
  const double slew = 0.1e-9, load = 0.005e-12;
  // `lib` with its inputs driven by a waveform reaching fractions[k] of the
  // swing at shares[k] of the linear ramp's time.
  auto withWaveform = [&](const std::vector<double> &fractions,
                          const std::vector<double> &shares) {
    Library w = lib;
    DriverWaveform dw;
    dw.name = "test_edge";
    dw.table.index_1 = {0.05e-9, 0.2e-9};
    dw.table.index_2 = fractions;
    for (double s : dw.table.index_1)
      for (double share : shares) dw.table.values.push_back(share * rampTime(lib, s, true));
    w.driver_waveforms = {dw};
    for (Pin &p : w.cells[0].pins)
      if (p.isInput())
        p.flags = {{"driver_waveform_rise", "test_edge"}, {"driver_waveform_fall", "test_edge"}};
    return w;
  };
  std::vector<double> linear = {0.0, 0.25, 0.5, 0.75, 1.0};
  DelayMeasurement ramp = measureOne(lib, kInv, DelayRun(), "indep_delay_ramp", slew, load);
  DelayMeasurement same = measureOne(withWaveform(linear, linear), kInv, DelayRun(),
                                     "indep_delay_linear", slew, load);
  for (const char *table : kDelayTables)
    EXPECT_NEAR(valueOf(same, table), valueOf(ramp, table), 0.001 * valueOf(ramp, table))
        << table;
  DelayMeasurement creep = measureOne(withWaveform({0.0, 0.9, 1.0}, {0.0, 0.75, 1.0}), kInv,
                                      DelayRun(), "indep_delay_creep", slew, load);
  std::printf("cell_rise: ramp %.3f ps, creeping waveform %.3f ps\n",
              valueOf(ramp, "cell_rise") / 1e-12, valueOf(creep, "cell_rise") / 1e-12);
  EXPECT_GT(std::fabs(valueOf(creep, "cell_rise") - valueOf(ramp, "cell_rise")),
            delayTolerance(valueOf(ramp, "cell_rise")));
}

}  // namespace
}  // namespace aproscal
