// The die study's process statistics, draws and variance components.
#include <gtest/gtest.h>

#include <cmath>

#include "mc/ProcessDraw.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {

std::string caseText() { return readFile(std::string(APROSCAL_CASES) + "/process_statistics.spice"); }

TEST(ProcessDraw, ParsesTheCommentedVaryBlock) {
  std::vector<ProcessVary> v = parseProcessStatistics(caseText(), "case");
  ASSERT_EQ(v.size(), 4u);
  EXPECT_EQ(v[0].name, "sw_tox_lv_mc");
  EXPECT_EQ(v[0].dist, ProcessVary::Dist::Gauss);
  EXPECT_DOUBLE_EQ(v[0].std, 0.375e-10);
  EXPECT_FALSE(v[0].percent);
  EXPECT_EQ(v[1].dist, ProcessVary::Dist::Lnorm);
  EXPECT_DOUBLE_EQ(v[1].std, 0.1);
  EXPECT_TRUE(v[2].percent);
  EXPECT_DOUBLE_EQ(v[2].std, 2.5);
  EXPECT_EQ(v[3].name, "sw_vth0_demo_mc");
}

TEST(ProcessDraw, NoBlockIsAnErrorNamingTheFile) {
  try {
    parseProcessStatistics(".param a = 1\n", "models_x.spice");
    FAIL() << "no error";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("models_x.spice"), std::string::npos);
  }
  EXPECT_THROW(parseProcessStatistics("* process{\n* vary a dist=gauss\n* }\n", "x"), Error);
}

TEST(ProcessDraw, GlobalParamNamesSkipSubcircuitParams) {
  std::set<std::string> n = globalParamNames(caseText());
  EXPECT_EQ(n.count("sw_tox_lv_mc"), 1u);
  EXPECT_EQ(n.count("sw_vth0_demo_mc"), 1u);
  EXPECT_EQ(n.count("sw_polycd"), 1u);
  EXPECT_EQ(n.count("l"), 0u);
  EXPECT_EQ(n.count("swx_local"), 0u);
}

TEST(ProcessDraw, ValuesOfTheThreeForms) {
  ProcessVary g{"a", ProcessVary::Dist::Gauss, 0.006, false};
  EXPECT_DOUBLE_EQ(processValue(g, 0.0, 2.0), 0.012);
  ProcessVary p{"b", ProcessVary::Dist::Gauss, 2.5, true};
  EXPECT_DOUBLE_EQ(processValue(p, 0.00135, -1.0), 0.00135 * 0.975);
  ProcessVary l{"c", ProcessVary::Dist::Lnorm, 0.1, false};
  EXPECT_DOUBLE_EQ(processValue(l, 2.0, 1.0), 2.0 * std::exp(0.1));
}

TEST(ProcessDraw, DieNormalsAreReproducibleAndStandard) {
  EXPECT_EQ(dieNormals(7, 3, 5), dieNormals(7, 3, 5));
  EXPECT_NE(dieNormals(7, 3, 5), dieNormals(7, 4, 5));
  EXPECT_NE(dieNormals(7, 3, 5), dieNormals(8, 3, 5));
  std::vector<double> z = dieNormals(1, 0, 40000);
  double m = 0.0, s2 = 0.0;
  for (double v : z) m += v;
  m /= z.size();
  for (double v : z) s2 += (v - m) * (v - m);
  EXPECT_NEAR(m, 0.0, 0.02);
  EXPECT_NEAR(std::sqrt(s2 / (z.size() - 1)), 1.0, 0.02);
}

TEST(ProcessDraw, VarianceComponentsOfAWorkedLayout) {
  // Die means 2, 6, 10 (grand 6): SSB = 2 (16 + 0 + 16) = 64, MSB = 32;
  // SSW = 3 x 2 = 6, MSW = 2; between (32 - 2) / 2 = 15.
  VarianceComponents c = varianceComponents({1, 3, 5, 7, 9, 11}, 3, 2, 0.95);
  EXPECT_DOUBLE_EQ(c.grand_mean, 6.0);
  EXPECT_DOUBLE_EQ(c.ms_between, 32.0);
  EXPECT_DOUBLE_EQ(c.ms_within, 2.0);
  EXPECT_DOUBLE_EQ(c.var_between, 15.0);
  EXPECT_DOUBLE_EQ(c.var_within, 2.0);
  EXPECT_LT(c.within_low, 2.0);
  EXPECT_GT(c.within_high, 2.0);
  EXPECT_LT(c.between_low, 15.0);
  EXPECT_GT(c.between_high, 15.0);
  EXPECT_THROW(varianceComponents({1, 2, 3}, 3, 2, 0.95), Error);
}

TEST(ProcessDraw, VarianceComponentsRecoverDrawnComponents) {
  // 40 dies of 30: die sigma 2, within sigma 1.
  int d_n = 40, s_n = 30;
  std::vector<double> v;
  for (int d = 0; d < d_n; ++d) {
    double b = 2.0 * dieNormals(11, d, 1)[0];
    std::vector<double> e = dieNormals(12, d, s_n);
    for (int s = 0; s < s_n; ++s) v.push_back(5.0 + b + e[s]);
  }
  VarianceComponents c = varianceComponents(v, d_n, s_n, 0.95);
  EXPECT_LT(c.within_low, 1.0);
  EXPECT_GT(c.within_high, 1.0);
  EXPECT_LT(c.between_low, 4.0);
  EXPECT_GT(c.between_high, 4.0);
}

}  // namespace
}  // namespace aproscal
