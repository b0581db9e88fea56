// The phase-accumulation run's JSON read back (every DUT of the set): for
// each DUT the beat, the fit over every sample and the fit on part of a turn
// agree with the period difference ngspice measured directly, and the
// in-ring load of the DUT's input is of the order of its Liberty pin
// capacitance. It runs no simulator. It reads the gate's out/beat.json when
// APROSCAL_GATE_OUT names the gate's output folder (scripts/test runs it
// after scripts/gate, label outputs), and otherwise a run of the same
// command kept in tests/cases/beat_tt.json.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <filesystem>

#include "util/Files.hh"
#include "util/Json.hh"

namespace aproscal {
namespace {

TEST(BeatGate, BeatFitAndDirectPeriodDifferenceAgreeForEveryDut) {
  std::string gate_out = envOr("APROSCAL_GATE_OUT", "");
  std::string path = gate_out.empty() ? kCases + "/beat_tt.json" : gate_out + "/beat.json";
  ASSERT_TRUE(std::filesystem::exists(path))
      << path << " is absent; run scripts/gate (or aproscal beat --json " << path << ") first";
  Json j = readJsonFile(path);
  const Json &rows = j["rows"];
  ASSERT_GE(rows.size(), 1u);
  for (size_t i = 0; i < rows.size(); ++i) {
    const Json &r = rows[i];
    SCOPED_TRACE(r["dut"].str());
    // The DUT's delay from the direct period difference of the two rings,
    // each DUT copy one half-period step of each edge.
    double direct = 0.5 * r["d_t_direct_s"].number() / r["dut_copies"].number();
    double beat = r["t_dut_beat_s"].number();
    EXPECT_GT(beat, 0.0);
    EXPECT_GE(r["crossings"].number(), 2.0);
    EXPECT_NEAR(beat, direct, 1e-3 * beat);
    EXPECT_NEAR(r["t_dut_fit_s"].number(), direct, 1e-3 * beat);
    if (r["partial_fitted"].boolean()) {
      EXPECT_NEAR(r["t_dut_fit_partial_s"].number(), direct, 1e-2 * beat);
    }
    EXPECT_GT(r["c_dut_in_ring_f"].number(), 0.5 * r["c_dut_in_lib_f"].number());
    EXPECT_LT(r["c_dut_in_ring_f"].number(), 2.0 * r["c_dut_in_lib_f"].number());
  }
}

}  // namespace
}  // namespace aproscal
