// BeatMath: period fits, phase interpolation and the beat from crossings.
#include <gtest/gtest.h>

#include <cmath>
#include <random>

#include "methods/beat/BeatMath.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

std::vector<double> edges(double t0, double period, int count) {
  std::vector<double> e;
  for (int k = 0; k < count; ++k) e.push_back(t0 + k * period);
  return e;
}

TEST(BeatMath, PeriodFitAndPhaseInterpolation) {
  std::vector<double> e = edges(0.3e-9, 0.8e-9, 20);
  PeriodFit f = fitPeriod(e);
  EXPECT_NEAR(f.period, 0.8e-9, 1e-21);
  EXPECT_NEAR(f.t0, 0.3e-9, 1e-20);
  EXPECT_EQ(f.edges, 20);
  EXPECT_DOUBLE_EQ(phaseAt(e, 0.3e-9), 0.0);
  EXPECT_NEAR(phaseAt(e, 0.3e-9 + 2.25 * 0.8e-9), 2.25, 1e-12);
  EXPECT_DOUBLE_EQ(phaseAt(e, e.back()), 19.0);
  EXPECT_THROW(phaseAt(e, 0.1e-9), Error);
  EXPECT_THROW(fitPeriod({1e-9}), Error);
  EXPECT_THROW(fitPeriod({2e-9, 1e-9}), Error);
}

// Ring A 800 ps, ring B 1000 ps: the beat is 800 * 1000 / 200 = 4 ns per
// turn, dT = 200 ps, the DUT (inserted, rise + fall per period) 100 ps.
TEST(BeatMath, BeatFromWholeTurnCrossings) {
  const double ta = 800e-12, tb = 1000e-12;
  std::vector<double> a = edges(0.21e-9, ta, 40), b = edges(0.23e-9, tb, 32);
  EXPECT_NEAR(beatPeriod(ta, tb), 4e-9, 1e-21);
  BeatEstimate be = beatFromEdges(a, b, "synthetic");
  EXPECT_NEAR(be.t_a, ta, 1e-21);
  EXPECT_NEAR(be.t_b, tb, 1e-21);
  EXPECT_NEAR(be.t_beat, 4e-9, 1e-18);
  EXPECT_NEAR(be.d_t, 200e-12, 1e-18);
  EXPECT_GE(be.crossings, 6);
  EXPECT_NEAR(dutDelayFromPeriodDifference(be.d_t), 100e-12, 1e-18);
  // Two DUTs in a row: each edge passes both, once per direction.
  EXPECT_NEAR(dutDelayFromPeriodDifference(be.d_t, 2), 50e-12, 1e-18);
  EXPECT_THROW(dutDelayFromPeriodDifference(be.d_t, 0), Error);
  // The crossings are T_beat apart.
  TurnCrossings c = turnCrossings(phaseDifference(a, b));
  EXPECT_EQ(c.direction, 1);
  for (size_t i = 1; i < c.t.size(); ++i) EXPECT_NEAR(c.t[i] - c.t[i - 1], 4e-9, 1e-18);
}

// A faster ring B (an inverter swapped for a faster one): d falls through
// the whole turns and dT is negative.
TEST(BeatMath, FasterRingBGivesNegativeDifference) {
  const double ta = 1000e-12, tb = 950e-12;
  std::vector<double> a = edges(0.2e-9, ta, 60), b = edges(0.2e-9, tb, 62);
  BeatEstimate be = beatFromEdges(a, b, "synthetic");
  EXPECT_NEAR(be.t_beat, ta * tb / 50e-12, 1e-17);
  EXPECT_NEAR(be.d_t, -50e-12, 1e-18);
  EXPECT_EQ(turnCrossings(phaseDifference(a, b)).direction, -1);
}

// A sample landing exactly on a whole turn is one crossing, not two.
TEST(BeatMath, ExactIntegerSampleCountedOnce) {
  std::vector<PhasePoint> d{{0.0, 0.5}, {1.0, 1.0}, {2.0, 1.5}, {3.0, 2.0}, {4.0, 2.5}};
  TurnCrossings c = turnCrossings(d);
  ASSERT_EQ(c.t.size(), 2u);
  EXPECT_DOUBLE_EQ(c.t[0], 1.0);
  EXPECT_DOUBLE_EQ(c.t[1], 3.0);
  std::vector<PhasePoint> back{{0.0, 0.5}, {1.0, -0.5}, {2.0, 0.5}};
  EXPECT_THROW(turnCrossings(back), Error);
}

TEST(BeatMath, FewerThanTwoCrossingsIsAnError) {
  std::vector<double> a = edges(0.0, 800e-12, 10), b = edges(0.0, 1000e-12, 8);
  // 7.2 ns of record, beat 4 ns: d runs from 0 to 1.4, one crossing.
  EXPECT_THROW(beatFromEdges(a, b, "short record"), Error);
}

// The fit gets dT from less than one turn, also with jittered edges, and
// needs no whole-turn crossing.
TEST(BeatMath, PhaseFitOnLessThanOneTurn) {
  const double ta = 800e-12, tb = 830e-12;  // beat 22.1 ns
  std::vector<double> a = edges(0.2e-9, ta, 80), b = edges(0.2e-9, tb, 77);
  std::vector<PhasePoint> d = phaseDifference(a, b);
  PhaseFit all = fitPhase(d, ta, tb);
  EXPECT_NEAR(all.d_t, 30e-12, 1e-17);
  PhaseFit part = fitPhase(d, ta, tb, 0.5);
  EXPECT_LE(part.turns_spanned, 0.5);
  EXPECT_GT(part.turns_spanned, 0.4);
  EXPECT_NEAR(part.d_t, 30e-12, 1e-17);
  EXPECT_TRUE(turnCrossings(std::vector<PhasePoint>(d.begin(), d.begin() + part.points))
                  .t.size() <= 1);
  // 0.1 ps rms jitter on every edge: the half-turn fit stays within 1 %.
  std::mt19937 rng(7);
  std::normal_distribution<double> jitter(0.0, 0.1e-12);
  for (double &t : a) t += jitter(rng);
  for (double &t : b) t += jitter(rng);
  PhaseFit noisy = fitPhase(phaseDifference(a, b), fitPeriod(a).period, fitPeriod(b).period, 0.5);
  EXPECT_NEAR(noisy.d_t, 30e-12, 0.3e-12);
  EXPECT_THROW(fitPhase({{0.0, 0.0}}, ta, tb), Error);
}

// A slow DUT in a short ring: the phase moves 0.6 turn a period, so no two
// samples lie within half a turn and the partial fit cannot be made.
TEST(BeatMath, PhaseSamplesWithinCountsWhatAPartialFitWouldUse) {
  std::vector<PhasePoint> d{{0.0, 0.0}, {1e-9, 0.6}, {2e-9, 1.2}};
  EXPECT_EQ(phaseSamplesWithin(d, 0.5), 1u);
  EXPECT_EQ(phaseSamplesWithin(d, 0.7), 2u);
  EXPECT_THROW(fitPhase(d, 1e-9, 1.6e-9, 0.5), Error);
}

}  // namespace
}  // namespace aproscal
