// The beat decks end to end (ngspice, OpenSTA): the beat, the fit and the
// direct period difference agree.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>
#include <cstdio>

#include "char/Characterizer.hh"
#include "methods/beat/Beat.hh"

namespace aproscal {
namespace {

// One DUT (the buffer) through the whole method, with the kit's Liberty as
// the STA side so that the test needs no characterization run: the beat,
// the fit over every sample and the fit on half a turn agree with the
// period difference measured directly, and the in-ring load of the DUT's
// input is positive and of the order of its Liberty pin capacitance.
TEST(BeatSpice, BeatFitAndDirectPeriodDifferenceAgree) {
  Corner corner = Corner::resolve("tt_025C_1v80", pdkRoot());
  ASSERT_FALSE(corner.kit_lib.empty()) << "the kit's tt Liberty is needed";
  BeatOptions opt;
  opt.duts = {"sky130_fd_sc_hd__lpflow_clkbufkapwr_2"};
  opt.lib_path = corner.kit_lib;
  opt.work_dir = kOut + "/beat";
  BeatResult r = runBeat(opt);
  ASSERT_EQ(r.rows.size(), 1u);
  const BeatRow &row = r.rows[0];
  std::printf("clkbufkapwr_2: beat %.4g s, fit %.4g s, half-turn fit %.4g s, direct %.4g s\n",
              row.t_dut_beat, row.t_dut_fit, row.t_dut_fit_partial, 0.5 * row.d_t_direct);
  EXPECT_GT(row.t_dut_beat, 0.0);
  EXPECT_GE(row.beat.crossings, 2);
  EXPECT_NEAR(row.t_dut_beat, 0.5 * row.d_t_direct, 1e-3 * row.t_dut_beat);
  EXPECT_NEAR(row.t_dut_fit, 0.5 * row.d_t_direct, 1e-3 * row.t_dut_beat);
  EXPECT_NEAR(row.t_dut_fit_partial, 0.5 * row.d_t_direct, 1e-2 * row.t_dut_beat);
  EXPECT_GT(row.c_dut_in, 0.5 * row.c_dut_in_lib);
  EXPECT_LT(row.c_dut_in, 2.0 * row.c_dut_in_lib);
}

}  // namespace
}  // namespace aproscal
