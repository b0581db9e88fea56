#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <random>
#include <string>
#include <utility>
#include <vector>

#include "fit/Distributions.hh"
#include "mc/Lvf.hh"
#include "mc/McChecks.hh"
#include "mc/MonteCarlo.hh"

namespace aproscal {
namespace {

TEST(Distributions, NormalAndChiSquare) {
  EXPECT_NEAR(normalCdf(1.959963985), 0.975, 1e-9);
  EXPECT_NEAR(normalQuantile(0.975), 1.959963985, 1e-8);
  EXPECT_NEAR(normalQuantile(0.001), -3.090232306, 1e-8);
  // Tabulated chi-square quantiles.
  EXPECT_NEAR(chiSquareQuantile(0.975, 15), 27.488, 1e-3);
  EXPECT_NEAR(chiSquareQuantile(0.025, 15), 6.262, 1e-3);
  EXPECT_NEAR(chiSquareQuantile(0.975, 99), 128.422, 1e-2);
  EXPECT_NEAR(chiSquareQuantile(0.025, 99), 73.361, 1e-2);
  SigmaInterval ci = sigmaConfidenceInterval(1.0, 100, 0.95);
  EXPECT_NEAR(ci.low, std::sqrt(99 / 128.422), 1e-4);
  EXPECT_NEAR(ci.high, std::sqrt(99 / 73.361), 1e-4);
}

TEST(Lvf, PointStatsOfASymmetricAndASkewedSample) {
  std::mt19937_64 rng(7);
  std::normal_distribution<double> n(10.0, 2.0);
  std::vector<double> x;
  for (int i = 0; i < 20000; ++i) x.push_back(n(rng));
  PointStats s = pointStats(x, 10.0);
  EXPECT_NEAR(s.sigma, 2.0, 0.05);
  EXPECT_NEAR(s.sigma_early, 2.0, 0.06);
  EXPECT_NEAR(s.sigma_late, 2.0, 0.06);
  EXPECT_NEAR(s.shift, 0.0, 0.05);
  EXPECT_FALSE(skewedTable({s}, 20000));
  std::lognormal_distribution<double> ln(0.0, 0.5);
  std::vector<double> y;
  for (int i = 0; i < 20000; ++i) y.push_back(ln(rng));
  PointStats k = pointStats(y, 1.0);
  EXPECT_GT(k.sigma_late, k.sigma_early);
  EXPECT_TRUE(skewedTable({k}, 20000));
}

TEST(Lvf, SigmaTablesTakeTheGridAndTheType) {
  TimingArc arc;
  arc.related_pin = "A";
  Table g;
  g.template_name = "t";
  g.index_1 = {1, 2};
  g.index_2 = {3};
  g.values = {5, 6};
  arc.setTable("cell_rise", g);
  PointStats a, b;
  a.sigma = 0.1;
  b.sigma = 0.2;
  addSigmaTables(arc, "cell_rise", {a, b}, false);
  const Table *s = arc.table("ocv_sigma_cell_rise:early_and_late");
  ASSERT_NE(s, nullptr);
  EXPECT_EQ(s->values, (std::vector<double>{0.1, 0.2}));
  EXPECT_EQ(sigmaTableName("rise_constraint"), "ocv_sigma_rise_constraint");
}

TEST(Lvf, PlaybackCheckCatchesASigmaScaledByAThousand) {
  EXPECT_TRUE(checkSigma(1.0e-12, 100, 1.05e-12, 0.95).within);
  EXPECT_FALSE(checkSigma(1.0e-9, 100, 1.05e-12, 0.95).within);
}

// A synthetic check: passes for x >= 3.2 ps, margin x - 3.2 ps where it is
// defined (|x - 3.2| < 20 ps), undefined beyond.
TEST(CheckRootFinder, InterpolatesTheMarginOrBisects) {
  auto run = [](double nominal, bool margins) {
    CheckRootFinder f(nominal, 10e-12, 1e-12);
    for (int round = 0; round < 20 && !f.done(); ++round)
      for (double x : f.next()) {
        std::string why;
        double m = margins && std::fabs(x - 3.2e-12) < 20e-12 ? x - 3.2e-12
                                                               : std::nan("");
        EXPECT_TRUE(f.record(x, x >= 3.2e-12, m, &why)) << why;
      }
    EXPECT_TRUE(f.done());
    return f;
  };
  EXPECT_NEAR(run(0.0, true).threshold(), 3.2e-12, 1e-18);      // one round
  EXPECT_NEAR(run(50e-12, true).threshold(), 3.2e-12, 1e-18);   // expands down first
  CheckRootFinder b = run(0.0, false);                          // bisection
  EXPECT_GE(b.threshold(), 3.2e-12);
  EXPECT_LE(b.threshold() - 3.2e-12, 1e-12);
  CheckRootFinder f(0.0, 10e-12, 1e-12);
  std::string why;
  EXPECT_TRUE(f.record(5e-12, true, std::nan(""), &why));
  EXPECT_FALSE(f.record(8e-12, false, std::nan(""), &why));  // fails above a pass
}

// A pulse width per sample is the larger over its two data values (as the
// nominal table: storing a 0 167 ps, a 1 56.5 ps). Both searches start from
// the table's value; the one that passes at or below a candidate where the
// other fails stops there. The larger threshold is the one that searching
// both to the end gives, in fewer runs.
TEST(CheckRootFinder, PulseWidthTakesTheLargerDataValue) {
  auto search = [](double one, double zero, bool stop_below) {
    std::vector<CheckRootFinder> f(2, CheckRootFinder(167e-12, 10e-12, 1e-12));
    const double thr[2] = {one, zero};
    bool dropped[2] = {false, false};
    for (int round = 0; round < 20; ++round) {
      for (int d = 0; d < 2; ++d)
        for (double x : dropped[d] ? std::vector<double>{} : f[d].next()) {
          std::string why;
          EXPECT_TRUE(f[d].record(x, x >= thr[d], std::nan(""), &why)) << why;
        }
      for (int d = 0; d < 2 && stop_below; ++d)
        dropped[d] = dropped[d] || (!dropped[1 - d] && belowOther(f[d], f[1 - d]));
    }
    for (int d = 0; d < 2; ++d) EXPECT_TRUE(dropped[d] || f[d].done());
    double width = dropped[0]   ? f[1].threshold()
                   : dropped[1] ? f[0].threshold()
                                : std::max(f[0].threshold(), f[1].threshold());
    return std::make_pair(width, f[0].runs() + f[1].runs());
  };
  auto stopped = search(56.5e-12, 167.3e-12, true);
  auto full = search(56.5e-12, 167.3e-12, false);
  EXPECT_EQ(stopped.first, full.first);
  EXPECT_NEAR(stopped.first, 167.3e-12, 1e-12);
  EXPECT_LT(stopped.second, full.second);
  // Close data values: both searched on, the larger kept (here a 1).
  auto close_stopped = search(131.2e-12, 130.6e-12, true);
  EXPECT_EQ(close_stopped.first, search(131.2e-12, 130.6e-12, false).first);
  EXPECT_NEAR(close_stopped.first, 131.2e-12, 1e-12);

  CheckRootFinder a(0.0, 10e-12, 1e-12), b(0.0, 10e-12, 1e-12);
  std::string why;
  EXPECT_FALSE(belowOther(a, b));
  EXPECT_TRUE(a.record(5e-12, true, std::nan(""), &why));
  EXPECT_FALSE(belowOther(a, b));  // b has no fail yet
  EXPECT_TRUE(b.record(5e-12, false, std::nan(""), &why));
  EXPECT_TRUE(belowOther(a, b));   // a passes where b fails
  EXPECT_FALSE(belowOther(b, a));
}

}  // namespace
}  // namespace aproscal
