// The threshold-counting bench end to end on a small circuit (4 chains x 4
// stages): the sweep brackets both edges, the counts rise from 0 to M, the
// decks of one seed measure the same chains, and the fit lands on the
// chains' own path delays plus a flop setup offset.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>

#include "methods/threshold/Threshold.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {


TEST(ThresholdSpice, SmallBenchBracketsBothEdges) {
  ThresholdOptions o;
  o.chains = 4;
  o.stages = 4;
  o.pass_points = 6;
  o.min_inside = 3;
  o.work_dir = kOut + "/threshold";
  // The Monte Carlo LVF of `aproscal mc` as the gate runs it, kept in
  // tests/cases (tests/cases/README.md says how it was written).
  o.lvf_lib = envOr("APROSCAL_LVF", kCases + "/aproscal__tt_025C_1v80_lvf.lib");
  ASSERT_TRUE(fileExists(o.lvf_lib)) << "no LVF Liberty at " << o.lvf_lib;
  ThresholdResult r = runThreshold(o);
  const Json &j = r.json;
  EXPECT_EQ(j["chains"].number(), 4);
  for (size_t e = 0; e < 2; ++e) {
    const Json &edge = j["edges"][e];
    const Json &pts = edge["points"];
    EXPECT_EQ(pts[0]["count"].number(), 0);
    EXPECT_EQ(pts[pts.size() - 1]["count"].number(), 4);
    EXPECT_GT(edge["sigma_true_s"].number(), 0.0);
    EXPECT_EQ(edge["flop_offsets_read"].number(), 4);
    // mu = mean path + mean flop offset, within the sweep's step.
    double mu = edge["mu_fit_s"].number();
    double expect = edge["mean_path_s"].number() + edge["flop_offset_mean_s"].number();
    EXPECT_NEAR(mu, expect, 2 * edge["final_step_s"].number() + 0.5 * edge["sigma_fit_s"].number());
  }
  // Same seed in every deck: one chain's delay differs only numerically
  // (measured ~1 ps at reltol 1e-3, trtol 7); another realization would move
  // it by sqrt(2) sigma_true rms, over five times this bound.
  EXPECT_LT(j["numerics"]["max_cross_deck_delay_diff_s"].number(),
            0.25 * j["edges"][0]["sigma_true_s"].number());
}

}  // namespace
}  // namespace aproscal
