// Threshold counting without ngspice: counting, the sweep, the CDF fits on
// synthetic thresholds of known mu and sigma, and the chain prediction.
#include <gtest/gtest.h>

#include <algorithm>

#include <cmath>
#include <random>

#include "fit/Distributions.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "methods/threshold/ThresholdReport.hh"
#include "report/Stats.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

std::vector<double> draws(int n, double mu, double sigma, unsigned seed) {
  std::mt19937 rng(seed);
  std::normal_distribution<double> d(mu, sigma);
  std::vector<double> v;
  for (int i = 0; i < n; ++i) v.push_back(d(rng));
  return v;
}

// The bench's count at each period: thresholds at or below it.
std::vector<CountPoint> countsOf(const std::vector<double> &t, double lo, double hi, double step) {
  std::vector<CountPoint> pts;
  for (double p = lo; p <= hi + 1e-18; p += step) {
    int n = 0;
    for (double x : t) n += x <= p;
    pts.push_back({p, static_cast<double>(n)});
  }
  return pts;
}

TEST(ThresholdCount, CountsTheLaunchedValue) {
  std::vector<double> q = {1.8, 0.0, 1.79, 0.01, 1.8};
  EXPECT_EQ(countArrivals(q, 1.8, true).count, 3);
  EXPECT_EQ(countArrivals(q, 1.8, false).count, 2);
  ArrivalCount m = countArrivals({1.8, 0.9, 0.0}, 1.8, true);
  EXPECT_EQ(m.count, 1);
  ASSERT_EQ(m.unresolved.size(), 1u);
  EXPECT_EQ(m.unresolved[0], 1);
}

TEST(ThresholdCount, SortsAndPoolsAFallingCount) {
  MonotoneStats st;
  std::vector<CountPoint> s =
      monotoneCounts({{3e-10, 5}, {1e-10, 0}, {2e-10, 2}, {2e-10, 2}}, 8, &st);
  ASSERT_EQ(s.size(), 3u);
  EXPECT_EQ(s[0].count, 0);
  EXPECT_EQ(s[1].count, 2);
  EXPECT_EQ(s[2].count, 5);
  EXPECT_EQ(st.falls, 0);
  // 0, 3, 2, 8: the fall 3 -> 2 pools to 2.5, 2.5.
  s = monotoneCounts({{1e-10, 0}, {2e-10, 3}, {3e-10, 2}, {4e-10, 8}}, 8, &st);
  ASSERT_EQ(s.size(), 4u);
  EXPECT_DOUBLE_EQ(s[1].count, 2.5);
  EXPECT_DOUBLE_EQ(s[2].count, 2.5);
  EXPECT_EQ(st.falls, 1);
  EXPECT_DOUBLE_EQ(st.largest_fall, 1.0);
  // Equal periods average: 3 and 4 -> 3.5.
  s = monotoneCounts({{1e-10, 3}, {1e-10, 4}}, 8);
  ASSERT_EQ(s.size(), 1u);
  EXPECT_DOUBLE_EQ(s[0].count, 3.5);
  EXPECT_THROW(monotoneCounts({{1e-10, 9}}, 8), Error);
}

TEST(ThresholdSweep, BracketsThenZooms) {
  const int m = 16;
  std::vector<double> first = nextSweep({}, m, 8, 8, 600e-12);
  ASSERT_EQ(first.size(), 8u);
  EXPECT_NEAR(first.front(), 570e-12, 1e-18);
  EXPECT_NEAR(first.back(), 780e-12, 1e-18);
  EXPECT_NEAR(first[1] - first[0], 30e-12, 1e-18);
  // No count-M period yet: extend above the highest.
  std::vector<double> up = nextSweep({{500e-12, 0}, {600e-12, 3}}, m, 4, 8, 600e-12);
  ASSERT_EQ(up.size(), 4u);
  EXPECT_GT(up.front(), 600e-12);
  EXPECT_NEAR(up.back(), 1200e-12, 1e-18);
  // No count-0 period: extend below the lowest.
  std::vector<double> down = nextSweep({{600e-12, 3}, {700e-12, 16}}, m, 4, 8, 600e-12);
  EXPECT_NEAR(down.front(), 300e-12, 1e-18);
  EXPECT_LT(down.back(), 600e-12);
  // Bracketed with one inside: n points strictly inside [500, 700].
  std::vector<CountPoint> b = {{500e-12, 0}, {600e-12, 7}, {700e-12, 16}};
  std::vector<double> in = nextSweep(b, m, 3, 8, 600e-12);
  ASSERT_EQ(in.size(), 3u);
  EXPECT_NEAR(in[0], 550e-12, 1e-18);
  EXPECT_NEAR(in[2], 650e-12, 1e-18);
  EXPECT_TRUE(nextSweep(b, m, 3, 1, 600e-12).empty());
  CountBracket br = bracketOf(b, m);
  EXPECT_EQ(br.inside, 1);
  EXPECT_NEAR(br.low, 500e-12, 1e-18);
  EXPECT_NEAR(br.high, 700e-12, 1e-18);
}

// Known thresholds, fine sweep: the ML fit recovers their sample mean and
// sample sd (what the chi-square interval speaks of).
TEST(ThresholdFit, MaximumLikelihoodRecoversSampleMoments) {
  std::vector<double> t = draws(64, 600e-12, 8e-12, 7);
  std::vector<CountPoint> pts = monotoneCounts(countsOf(t, 560e-12, 640e-12, 1e-12), 64);
  CdfFit f = fitCountsMl(pts, 64);
  ASSERT_TRUE(f.ok) << f.status;
  EXPECT_NEAR(f.mu, mean(t), 0.3e-12);
  EXPECT_NEAR(f.sigma / stddev(t), 1.0, 0.03);
  EXPECT_NEAR(f.sigma / f.sigma_ml, std::sqrt(64.0 / 63.0), 1e-12);
}

// A coarse sweep (step = sigma / 2) and many chains: the population sigma.
TEST(ThresholdFit, CoarseStepLargeSample) {
  std::vector<double> t = draws(4000, 600e-12, 8e-12, 11);
  std::vector<CountPoint> pts = monotoneCounts(countsOf(t, 560e-12, 640e-12, 4e-12), 4000);
  CdfFit f = fitCountsMl(pts, 4000);
  ASSERT_TRUE(f.ok) << f.status;
  EXPECT_NEAR(f.sigma / 8e-12, 1.0, 0.04);
  EXPECT_NEAR(f.mu, 600e-12, 0.5e-12);
  CdfFit p = fitCountsProbit(pts, 4000);
  ASSERT_TRUE(p.ok) << p.status;
  EXPECT_NEAR(p.sigma / 8e-12, 1.0, 0.06);
}

// The flop's setup offset: a common offset shifts mu and leaves sigma.
TEST(ThresholdFit, SetupOffsetShiftsMuNotSigma) {
  std::vector<double> t = draws(32, 600e-12, 8e-12, 3), shifted;
  for (double x : t) shifted.push_back(x + 45e-12);
  CdfFit a = fitCountsMl(monotoneCounts(countsOf(t, 560e-12, 640e-12, 2e-12), 32), 32);
  CdfFit b = fitCountsMl(monotoneCounts(countsOf(shifted, 605e-12, 685e-12, 2e-12), 32), 32);
  ASSERT_TRUE(a.ok && b.ok);
  EXPECT_NEAR(b.mu - a.mu, 45e-12, 1e-14);
  EXPECT_NEAR(b.sigma / a.sigma, 1.0, 1e-6);
}

TEST(ThresholdFit, TailsOnlyAndOneIntervalAreNotFits) {
  EXPECT_FALSE(fitCountsMl({{1e-10, 0}, {2e-10, 16}}, 16).ok);  // one interval
  EXPECT_FALSE(fitCountsMl({{1e-10, 0}, {2e-10, 0}}, 16).ok);   // nothing bracketed
  EXPECT_FALSE(fitCountsProbit({{1e-10, 0}, {2e-10, 16}}, 16).ok);
}

TEST(ThresholdPrediction, AlternatingEdgesAddInQuadrature) {
  ChainPrediction p = predictChainSigma(0.4e-12, 2.5e-12, 20, true);
  EXPECT_EQ(p.n_rise, 10);
  EXPECT_EQ(p.n_fall, 10);
  EXPECT_NEAR(p.sigma, std::sqrt(20.0) * std::sqrt((0.16 + 6.25) / 2) * 1e-12, 1e-18);
  ChainPrediction odd = predictChainSigma(1e-12, 2e-12, 3, true);
  EXPECT_EQ(odd.n_fall, 2);  // stages 1 and 3 fall after a rising input
  EXPECT_EQ(odd.n_rise, 1);
  EXPECT_NEAR(odd.sigma, std::sqrt(2 * 4.0 + 1.0) * 1e-12, 1e-18);
  ChainPrediction oddf = predictChainSigma(1e-12, 2e-12, 3, false);
  EXPECT_EQ(oddf.n_rise, 2);
  EXPECT_NEAR(oddf.sigma, std::sqrt(2 * 1.0 + 4.0) * 1e-12, 1e-18);
}

// «Research on a Measurement Circuit for UDSM CMOS Process Parameter
// Variation», section 3 (the threshold-counting circuit of Fig. 3): one
// stage in 200 is 0.5 %, in 500 is 0.2 %.
TEST(ThresholdPrediction, PaperResolution) {
  EXPECT_DOUBLE_EQ(stageResolution(200), 0.005);
  EXPECT_DOUBLE_EQ(stageResolution(500), 0.002);
  EXPECT_DOUBLE_EQ(stageResolution(20), 0.05);
}

// The interval M = 16 sets: chi-square on 15 degrees of freedom.
TEST(ThresholdPrediction, ChiSquareIntervalOfSixteenChains) {
  SigmaInterval ci = sigmaConfidenceInterval(1.0, 16, 0.95);
  EXPECT_NEAR(ci.low, 0.7387, 1e-3);
  EXPECT_NEAR(ci.high, 1.5477, 1e-3);
}

TEST(ThresholdPrediction, PerFlopThreshold) {
  EXPECT_NEAR(chainThreshold({3e-10, 1e-10, 2e-10}, {true, false, true}), 1.5e-10, 1e-22);
  EXPECT_TRUE(std::isnan(chainThreshold({1e-10, 2e-10}, {true, true})));
  EXPECT_TRUE(std::isnan(chainThreshold({1e-10, 2e-10}, {true, false})));
}

// Independent stages: variance ratio 1, no neighbour correlation; a term
// shared by neighbours (stage k's output slew feeding stage k + 1) shows in both.
TEST(ThresholdStages, SpreadAndNeighbourCorrelation) {
  const int m = 4000, n = 10;
  std::mt19937 rng(9);
  std::normal_distribution<double> z(0.0, 1.0);
  std::vector<std::vector<double>> indep(m), coupled(m);
  for (int i = 0; i < m; ++i) {
    std::vector<double> e;
    for (int k = 0; k <= n; ++k) e.push_back(z(rng));
    for (int k = 0; k < n; ++k) {
      double sd = k % 2 ? 1e-12 : 2e-12;  // odd positions (k even) 2 ps
      indep[i].push_back(30e-12 + sd * e[k + 1]);
      coupled[i].push_back(30e-12 + 1e-12 * (e[k + 1] + e[k]));
    }
  }
  StageSpread a = stageSpread(indep);
  EXPECT_NEAR(a.sigma_odd / 2e-12, 1.0, 0.05);
  EXPECT_NEAR(a.sigma_even / 1e-12, 1.0, 0.05);
  EXPECT_NEAR(a.lag1_correlation, 0.0, 0.05);
  EXPECT_NEAR(a.variance_ratio, 1.0, 0.1);
  StageSpread b = stageSpread(coupled);
  EXPECT_NEAR(b.lag1_correlation, 0.5, 0.05);
  // Var(sum) = sum of Var + 2 * (n - 1) * Cov: 2n + 2(n - 1) over 2n = 1.9.
  EXPECT_NEAR(b.variance_ratio, 1.9, 0.15);
  EXPECT_THROW(stageSpread({{1.0, 2.0, 3.0, 4.0}}), Error);
}

// analyzeEdge on synthetic chains: the fit, the chains' own sigma, the
// per-flop offsets and the agreement test against a given prediction.
TEST(ThresholdAnalysis, SyntheticEdge) {
  const int m = 16, s = 20;
  std::vector<double> delay = draws(m, 560e-12, 8e-12, 5), setup = draws(m, 30e-12, 1e-12, 6);
  ChainMeasures c;
  EdgeRun e;
  for (int i = 0; i < m; ++i) {
    c.dr.push_back(delay[i]);
    c.df.push_back(delay[i]);
    c.br.push_back(40e-12);
    c.bf.push_back(40e-12);
  }
  for (double p = 560e-12; p <= 700e-12; p += 1e-12) {
    std::vector<bool> got;
    int n = 0;
    for (int i = 0; i < m; ++i) {
      got.push_back(delay[i] + 40e-12 + setup[i] <= p);
      n += got.back();
    }
    e.points.push_back({p, static_cast<double>(n)});
    e.caught.push_back(got);
  }
  StageSigma st;
  st.sigma_rise = st.sigma_fall = 8e-12 / std::sqrt(20.0);
  PathSigma in_path;  // a driver without spread and 20 independent stages
  in_path.stages.assign(s + 1, LinearStage{8e-12 / std::sqrt(20.0), 0.0, 0.0, 0.0, 1.0});
  in_path.stages[0].sigma_delay = 0.0;
  in_path.linear = propagateLinear(in_path.stages);
  EdgeAnalysis a = analyzeEdge(e, c, st, in_path, m, s, 0.95);
  ASSERT_TRUE(a.ml.ok) << a.ml.status;
  EXPECT_NEAR(a.sigma_true, stddev(delay), 1e-18);
  EXPECT_NEAR(a.predicted.sigma, 8e-12, 1e-18);
  EXPECT_NEAR(a.ml.mu, mean(delay) + 40e-12 + mean(setup), 1e-12);
  EXPECT_NEAR(a.offset_mean, mean(setup), 0.6e-12);
  EXPECT_GT(a.ci.high, a.ml.sigma);
  EXPECT_LT(a.ci.low, a.ml.sigma);
  EXPECT_EQ(a.agrees, a.predicted.sigma >= a.ci.low && a.predicted.sigma <= a.ci.high);
  EXPECT_NEAR(a.sigma_pred_path, 8e-12, 1e-18);
  EXPECT_NEAR(a.sigma_pred_chain, 8e-12, 1e-18);
  EXPECT_EQ(a.pred_agrees, a.agrees);
  EXPECT_EQ(a.pred_chain_agrees_true, a.sigma_pred_chain >= a.ci_true.low &&
                                          a.sigma_pred_chain <= a.ci_true.high);
}

TEST(ThresholdMath, SweepFromPathsPlacesEveryPeriodInsideTheThresholds) {
  // 16 chains with path delays 600 + 3 i ps and a setup offset of 47 ps: the
  // thresholds run from 647 to 692 ps. One coarse pass at 16.7 % steps
  // caught nothing at 600 ps, everything at 700 ps and part at 660 ps.
  std::vector<double> path, t;
  for (int i = 0; i < 16; ++i) path.push_back((600.0 + 3.0 * ((i * 7) % 16)) * 1e-12);
  for (double d : path) t.push_back(d + 47e-12);
  std::vector<double> periods = {600e-12, 660e-12, 700e-12};
  std::vector<std::vector<bool>> caught;
  for (double p : periods) {
    caught.emplace_back();
    for (double x : t) caught.back().push_back(x <= p);
  }
  std::vector<double> next = sweepFromPaths(path, periods, caught, 10, 7);
  ASSERT_EQ(next.size(), 10u);
  for (double p : next) {
    int count = 0;
    for (double x : t) count += x <= p;
    EXPECT_GT(count, 0) << p;
    EXPECT_LT(count, 16) << p;
  }
  EXPECT_TRUE(std::is_sorted(next.begin(), next.end()));
  EXPECT_TRUE(sweepFromPaths({}, periods, caught, 10, 7).empty());
}

}  // namespace
}  // namespace aproscal
