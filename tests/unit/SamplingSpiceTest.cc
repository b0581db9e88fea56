#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>
#include <filesystem>

#include "methods/sampling/SamplingRun.hh"

namespace aproscal {
namespace {


// A small run: one cell, a 2-cell chain, few samples. The waveform read
// from ngspice's binary raw file gives the same Trr as its .measure, the
// calibration keeps a period, and the sampled Trr lies within a few
// predicted rms of the exact one.
TEST(SamplingSpice, SmallChainAgreesWithMeasureAndReference) {
  // The reference: the tt library as the gate writes it (its nominal tables;
  // the LVF library of tests/cases carries them unchanged beside its sigmas).
  std::string ref = kCases + "/aproscal__tt_025C_1v80_lvf.lib";
  ASSERT_TRUE(std::filesystem::exists(ref)) << "reference Liberty " << ref << " is absent";
  SamplingOptions opt;
  opt.stages = std::vector<int>(1, 2);
  opt.n_samples = {1000, 100000};
  opt.repeats = 20;
  opt.reference_lib = ref;
  opt.work_dir = kOut + "/sampling";
  SamplingResult r = runSampling(opt);
  const Json &c = r.json["configs"][0];
  EXPECT_LT(std::fabs(c["raw_minus_measure_trr_s"].number()), 1e-15);
  EXPECT_GT(c["period_s"].number(), 0.0);
  EXPECT_LT(c["period_s"].number(), c["calibration"]["longest_period_s"].number());
  const Json &row = c["rows"][1];
  EXPECT_LT(row["max_abs_err_s"].number(), 5 * row["predicted_rms_s"].number());
  EXPECT_LT(r.json["err_vs_reference"].number(), 0.10);
  // The acceptance figures are top-level keys.
  for (const char *k : {"worst_rms_ratio", "exceed_3x_p_value", "slope",
                        "worst_ratio_to_predicted", "exceed_3x_total",
                        "exceed_3x_expected_total"})
    EXPECT_TRUE(r.json.has(k)) << k;
  EXPECT_GT(r.json["rows"][1]["rms_ratio"].number(), 0.0);
  EXPECT_GT(r.json["rows"][1]["exceed_3x_expected"].number(), 0.0);
}

}  // namespace
}  // namespace aproscal
