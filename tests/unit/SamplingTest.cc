// Random sampling (request, Priority 1, item 4) without ngspice: the counters,
// Trr, the error law and its binomial statistics, the period calibration.
#include <gtest/gtest.h>

#include <cmath>
#include <random>

#include "methods/sampling/Sampling.hh"
#include "methods/sampling/SamplingRun.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

// A trapezoid pulse train sampled finely: rises at t0 + j T over `ramp`,
// falls at t0 + j T + T/2 over `ramp`; `dr` and `df` delay the edges.
struct Wave {
  std::vector<double> t, in, out;
};

double trapezoid(double x, double t0, double period, double ramp, double vdd) {
  if (x < t0) return 0.0;
  double ph = std::fmod(x - t0, period);
  if (ph < ramp) return vdd * ph / ramp;
  if (ph < period / 2) return vdd;
  if (ph < period / 2 + ramp) return vdd * (1.0 - (ph - period / 2) / ramp);
  return 0.0;
}

Wave pulseTrain(double period, double ramp, double dr, double df, int periods) {
  Wave w;
  double t0 = 10e-12, vdd = 1.8, dt = 0.25e-12;
  for (double x = 0.0; x <= t0 + (periods + 1) * period; x += dt) {
    w.t.push_back(x);
    w.in.push_back(trapezoid(x, t0, period, ramp, vdd));
    // Output: the input delayed by dr on rising and df on falling edges
    // (a non-inverting stage with a sharper edge).
    double ph = x < t0 ? -1.0 : std::fmod(x - t0, period);
    double v = 0.0;
    if (ph >= 0.0) {
      double r0 = ramp / 2 + dr - ramp / 4, f0 = period / 2 + ramp / 2 + df - ramp / 4;
      if (ph < r0) v = 0.0;
      else if (ph < r0 + ramp / 2) v = vdd * (ph - r0) / (ramp / 2);
      else if (ph < f0) v = vdd;
      else if (ph < f0 + ramp / 2) v = vdd * (1.0 - (ph - f0) / (ramp / 2));
    }
    w.out.push_back(v);
  }
  return w;
}

StateTimeline pulseTimeline(double period, double dr, double df, int n_periods = 3) {
  Wave w = pulseTrain(period, 40e-12, dr, df, n_periods + 1);
  Levels lv;
  return stateTimeline(w.t, w.in, w.out, lv, 10e-12 + period, period, n_periods, false, "test");
}

TEST(Sampling, TrrFromHandMadeCounters) {
  Counters c;
  c.c[0] = 100;  // C1 rising
  c.c[1] = 400;  // C2 high
  c.c[2] = 120;  // C3 falling
  c.c[3] = 380;  // C4 low
  c.c5 = 1000;   // C5 every sample
  EXPECT_EQ(c.c5, c.c[0] + c.c[1] + c.c[2] + c.c[3]);
  StateTimes s = stateTimes(c, 1e-9, 2);  // T = 1 ns, N = 2 elements
  EXPECT_NEAR(s.trr, 100.0 / 1000.0 * 1e-9 / 2, 1e-20);  // 50 ps
  EXPECT_NEAR(s.thh, 200e-12, 1e-20);
  EXPECT_NEAR(s.tff, 60e-12, 1e-20);
  EXPECT_NEAR(s.tll, 190e-12, 1e-20);
  EXPECT_NEAR(s.trr + s.thh + s.tff + s.tll, 1e-9 / 2, 1e-20);
}

TEST(Sampling, CounterMismatchIsAnError) {
  Counters c;
  c.c[0] = 10, c.c[1] = 10, c.c[2] = 10, c.c[3] = 10, c.c5 = 41;
  EXPECT_THROW(stateTimes(c, 1e-9, 1), Error);
  Counters empty;
  EXPECT_THROW(stateTimes(empty, 1e-9, 1), Error);
}

TEST(Sampling, CountersFromAddKeepC5) {
  Counters c;
  for (int i = 0; i < 7; ++i) c.add(DutState::Rising);
  for (int i = 0; i < 5; ++i) c.add(DutState::Low);
  EXPECT_EQ(c.c5, 12u);
  EXPECT_EQ(c.sum(), c.c5);
}

// «In-Circuit High-Precision Measurements of Timing Parameters of Standard
// Library Cells» (Matkarimov, Paltashev and Churaev), Table 1 (NI, NID4):
// low 938, fall 64, rise 54, high 943 ps on a 2 ns period (the four add to
// the period within 1 ps); counters in proportion give back the times
// (section 2: Trr = C1/(C1+C2+C3+C4)*T/N), and 5 ps rms (the standard error
// of section 4) at Trr = 100 ps and T = 2 ns takes, by section 1's
// sqrt(T*Trr/N), T Trr / (5 ps)^2 = 8000 samples.
TEST(Sampling, PaperWorkedFigures) {
  Counters c;
  c.c[0] = 54, c.c[1] = 943, c.c[2] = 64, c.c[3] = 938;
  c.c5 = c.sum();
  double period = 1999e-12;
  StateTimes s = stateTimes(c, period, 1);
  EXPECT_NEAR(s.trr, 54e-12, 1e-18);
  EXPECT_NEAR(s.tff, 64e-12, 1e-18);
  EXPECT_NEAR(predictedRms(2e-9, 100e-12, 8000, 1), 5e-12, 1e-18);
  // Per element of a 4-cell chain: the chain's rms divided by 4.
  EXPECT_NEAR(predictedRms(2e-9, 25e-12, 8000, 4), 5e-12 / 4, 1e-18);
}

TEST(Sampling, StatesOfNonInvertingAndInvertingDut) {
  EXPECT_EQ(dutState(true, false), DutState::Rising);
  EXPECT_EQ(dutState(true, true), DutState::High);
  EXPECT_EQ(dutState(false, true), DutState::Falling);
  EXPECT_EQ(dutState(false, false), DutState::Low);
  EXPECT_EQ(dutState(true, true, true), DutState::Rising);
  EXPECT_EQ(dutState(false, false, true), DutState::Falling);
}

TEST(Sampling, CrossingsInterpolateLinearly) {
  std::vector<double> t = {0, 1, 2, 3, 4}, v = {0, 0.5, 1.5, 1.0, 0.0};
  std::vector<Crossing> x = crossings(t, v, 0.9, 0.9, 0.0, 10.0);
  ASSERT_EQ(x.size(), 2u);
  EXPECT_TRUE(x[0].rising);
  EXPECT_NEAR(x[0].t, 1.4, 1e-12);
  EXPECT_FALSE(x[1].rising);
  EXPECT_NEAR(x[1].t, 3.1, 1e-12);
  EXPECT_NEAR(interpolate(t, v, 2.5), 1.25, 1e-12);
}

TEST(Sampling, TimelineOccupancyEqualsTheEdgeDelays) {
  double period = 400e-12, dr = 30e-12, df = 45e-12;
  StateTimeline tl = pulseTimeline(period, dr, df);
  StateTimes s = tl.occupancy();
  EXPECT_NEAR(s.trr, dr, 1e-15);
  EXPECT_NEAR(s.tff, df, 1e-15);
  EXPECT_NEAR(s.thh, period / 2 - dr, 1e-15);
  EXPECT_NEAR(s.tll, period / 2 - df, 1e-15);
  StateTimes per = crossingTimes(tl, 3);
  EXPECT_NEAR(per.trr, dr / 3, 1e-15);
}

// Classifying against precomputed crossings gives the same state as
// interpolating both waveforms at the instant.
TEST(Sampling, CrossingClassificationMatchesInterpolation) {
  double period = 400e-12;
  Wave w = pulseTrain(period, 40e-12, 30e-12, 45e-12, 4);
  Levels lv;
  double t0 = 10e-12 + period;
  StateTimeline tl = stateTimeline(w.t, w.in, w.out, lv, t0, period, 3, false, "test");
  std::mt19937_64 rng(7);
  std::uniform_real_distribution<double> u(0.0, tl.span());
  int checked = 0;
  for (int i = 0; i < 20000; ++i) {
    double x = u(rng);
    double vi = interpolate(w.t, w.in, t0 + x), vo = interpolate(w.t, w.out, t0 + x);
    if (std::fabs(vi - 0.9) < 1e-6 || std::fabs(vo - 0.9) < 1e-6) continue;
    EXPECT_EQ(tl.at(x), dutState(vi > 0.9, vo > 0.9)) << "at " << x;
    ++checked;
  }
  EXPECT_GT(checked, 19000);
}

TEST(Sampling, GlitchIsAnError) {
  double period = 400e-12;
  Wave w = pulseTrain(period, 40e-12, 30e-12, 45e-12, 4);
  for (size_t i = 0; i < w.t.size(); ++i)  // a dip in the high output of period 1
    if (w.t[i] > 10e-12 + period + 150e-12 && w.t[i] < 10e-12 + period + 152e-12) w.out[i] = 0.0;
  Levels lv;
  EXPECT_THROW(stateTimeline(w.t, w.in, w.out, lv, 10e-12 + period, period, 3, false, "test"),
               Error);
}

TEST(Sampling, SamplingConvergesAndKeepsC5) {
  double period = 400e-12, dr = 30e-12;
  StateTimeline tl = pulseTimeline(period, dr, 45e-12);
  std::mt19937_64 rng = repeatRng(1, 0, 0);
  Counters c = sampleCounts(tl, 200000, rng);
  EXPECT_EQ(c.c5, 200000u);
  EXPECT_EQ(c.sum(), c.c5);
  StateTimes s = stateTimes(c, period, 1);
  EXPECT_NEAR(s.trr, dr, 4 * predictedRms(period, dr, 200000, 1));
}

// The bucketed lookup of sampleCounts classifies each instant as
// StateTimeline::at does.
TEST(Sampling, FastCountsEqualPlainClassification) {
  StateTimeline tl = pulseTimeline(400e-12, 30e-12, 45e-12);
  std::mt19937_64 a = repeatRng(3, 1, 2), b = a;
  Counters fast = sampleCounts(tl, 50000, a);
  Counters plain;
  for (int i = 0; i < 50000; ++i)
    plain.add(tl.at(static_cast<double>(b() >> 11) * tl.span() * 0x1.0p-53));
  for (int s = 0; s < 4; ++s) EXPECT_EQ(fast.c[s], plain.c[s]);
  EXPECT_EQ(fast.c5, plain.c5);
}

TEST(Sampling, ErrorLawSlopeIsMinusOneHalf) {
  double period = 400e-12;
  StateTimeline tl = pulseTimeline(period, 30e-12, 45e-12);
  StateTimes exact = crossingTimes(tl, 1);
  std::vector<uint64_t> ns = {100, 1000, 10000};
  std::vector<ErrorLawRow> rows = errorLaw(tl, 1, exact, ns, 300, 5);
  std::vector<double> x, y;
  for (const ErrorLawRow &r : rows) {
    x.push_back(static_cast<double>(r.n_samples));
    y.push_back(r.rms_err);
    // sqrt(T Trr / N_s) omits the binomial factor sqrt(1 - Trr/T).
    double ratio = r.rms_err / r.predicted_rms;
    EXPECT_GT(ratio, 0.8);
    EXPECT_LT(ratio, 1.1);
  }
  EXPECT_NEAR(logLogSlope(x, y), -0.5, 0.06);
  // Same seed, same rows.
  std::vector<ErrorLawRow> again = errorLaw(tl, 1, exact, ns, 300, 5);
  EXPECT_EQ(again[1].rms_err, rows[1].rms_err);
}

TEST(Sampling, LogLogSlopeOfAPowerLaw) {
  std::vector<double> x = {1e2, 1e3, 1e4, 1e5}, y;
  for (double v : x) y.push_back(3.0 * std::pow(v, -0.5));
  EXPECT_NEAR(logLogSlope(x, y), -0.5, 1e-12);
  EXPECT_THROW(logLogSlope({1.0}, {1.0}), Error);
}

TEST(Sampling, BinomialTailAgainstTheNormalLimit) {
  // Large n: P(|X - np| > 3 sqrt(np)) -> 2 Phi(-3 / sqrt(1 - p)).
  double p = 0.25, z = 3.0 / std::sqrt(1 - p);
  double normal = std::erfc(z / std::sqrt(2.0));
  EXPECT_NEAR(binomialBeyond(1000000, p, 3.0), normal, 0.1 * normal);
  // Tiny case by hand: n = 1, p = 0.5: |X - 0.5| = 0.5 > 3 sqrt(0.5)? no.
  EXPECT_EQ(binomialBeyond(1, 0.5, 3.0), 0.0);
  // n = 4, p = 0.5, z = 0.9: dev = 1.27; X in {0, 4} is beyond: 2 / 16.
  EXPECT_NEAR(binomialBeyond(4, 0.5, 0.9), 2.0 / 16.0, 1e-12);
}

TEST(Sampling, PoissonBinomialByHand) {
  // Two trials with p 0.5 and 0.2: P(0) = 0.4, P(1) = 0.5, P(2) = 0.1.
  std::vector<double> pmf = poissonBinomialPmf({0.5, 0.2});
  ASSERT_EQ(pmf.size(), 3u);
  EXPECT_NEAR(pmf[0], 0.4, 1e-15);
  EXPECT_NEAR(pmf[1], 0.5, 1e-15);
  EXPECT_NEAR(pmf[2], 0.1, 1e-15);
  // Equal probabilities give the binomial: Binomial(10, 0.3) at 3.
  std::vector<double> b = poissonBinomialPmf(std::vector<double>(10, 0.3));
  EXPECT_NEAR(b[3], 120 * std::pow(0.3, 3) * std::pow(0.7, 7), 1e-14);
  double total = 0.0;
  for (double q : b) total += q;
  EXPECT_NEAR(total, 1.0, 1e-14);
  EXPECT_THROW(poissonBinomialPmf({1.5}), Error);
}

TEST(Sampling, TwoSidedPValueByHand) {
  // Binomial(4, 0.5): 1/16, 4/16, 6/16, 4/16, 1/16.
  std::vector<double> b = poissonBinomialPmf(std::vector<double>(4, 0.5));
  EXPECT_NEAR(twoSidedPValue(b, 0), 2.0 / 16.0, 1e-15);
  EXPECT_NEAR(twoSidedPValue(b, 1), 10.0 / 16.0, 1e-15);
  EXPECT_NEAR(twoSidedPValue(b, 2), 1.0, 1e-15);
  // 200 repeats at the normal 3x tail 0.0027 (mean 0.54): 0 is the likeliest
  // count; 5 has p = 2.3517e-4 (Python, math.comb over the whole support).
  std::vector<double> t = poissonBinomialPmf(std::vector<double>(200, 0.0027));
  EXPECT_NEAR(twoSidedPValue(t, 0), 1.0, 1e-12);
  EXPECT_NEAR(twoSidedPValue(t, 5), 2.3517e-4, 1e-8);
  EXPECT_THROW(twoSidedPValue(b, 5), Error);
}

TEST(Sampling, WorstLogRatioKeepsTheRatio) {
  EXPECT_DOUBLE_EQ(worstLogRatio({0.9, 1.2, 0.7}), 0.7);   // 1/0.7 = 1.43 > 1.2
  EXPECT_DOUBLE_EQ(worstLogRatio({0.9, 1.5, 0.7}), 1.5);
  EXPECT_THROW(worstLogRatio({}), Error);
  EXPECT_THROW(worstLogRatio({1.0, 0.0}), Error);
}

TEST(Sampling, PooledExceedAddsRows) {
  ErrorLawRow a, b;
  a.repeats = 2, a.p_exceed_3x = 0.5, a.exceed_3x = 1, a.exceed_3x_expected = 1.0;
  b.repeats = 1, b.p_exceed_3x = 0.2, b.exceed_3x = 1, b.exceed_3x_expected = 0.2;
  PooledExceed p = pooledExceed({a, b});
  EXPECT_EQ(p.count, 2);
  EXPECT_EQ(p.trials, 3);
  EXPECT_NEAR(p.expected, 1.2, 1e-15);
  // Trials 0.5, 0.5, 0.2: P = 0.2, 0.45, 0.3, 0.05 for 0..3; at 2: 0.3 + 0.2 + 0.05.
  EXPECT_NEAR(p.p_value, 0.55, 1e-14);
}

TEST(Sampling, ErrorLawRowsCarryTheBinomialExpectation) {
  StateTimeline tl = pulseTimeline(400e-12, 30e-12, 45e-12);
  StateTimes exact = crossingTimes(tl, 1);
  ErrorLawRow r = errorLaw(tl, 1, exact, {1000}, 300, 5).front();
  double p = exact.trr / tl.period;
  EXPECT_NEAR(r.p_exceed_3x, binomialBeyond(1000, p, 3.0), 1e-15);
  EXPECT_NEAR(r.exceed_3x_expected, 300 * r.p_exceed_3x, 1e-12);
  EXPECT_GT(r.exceed_3x_p_value, 0.0);
  EXPECT_LE(r.exceed_3x_p_value, 1.0);
  EXPECT_NEAR(r.rmsRatio(), r.rms_err / r.predicted_rms, 1e-15);
}

TEST(Sampling, ChoosePeriodStopsAtTheMargin) {
  std::vector<CalibrationPoint> pts = {
      {2e-9, 50e-12, 950e-12, 60e-12, 940e-12},
      {1e-9, 50e-12, 450e-12, 60e-12, 440e-12},
      {300e-12, 50.05e-12, 100e-12, 60e-12, 90e-12},
      {200e-12, 50e-12, 65e-12, 60e-12, 25e-12},  // Tll 25 < 0.5 * 60
      {150e-12, 50e-12, 25e-12, 60e-12, 15e-12}};
  CalibrationChoice c = choosePeriod(pts, 0.5, 2e-3);
  EXPECT_EQ(c.index, 2);
  EXPECT_NE(c.reason.find("margin"), std::string::npos);
  pts[2].trr = 51e-12;  // moved 2 %: not settled
  c = choosePeriod(pts, 0.5, 2e-3);
  EXPECT_EQ(c.index, 1);
  EXPECT_NE(c.reason.find("moved"), std::string::npos);
}

TEST(Sampling, ChainVerilogTiesSidesAndLoadsTheLastStage) {
  std::string v = chainVerilog("cellx", "A", "X", {{"SLEEP", false}}, 2);
  EXPECT_NE(v.find("cellx u1 (.A(in), .SLEEP(1'b0), .X(n1));"), std::string::npos);
  EXPECT_NE(v.find("cellx u2 (.A(n1), .SLEEP(1'b0), .X(out));"), std::string::npos);
  EXPECT_NE(v.find("cellx u3 (.A(out), .SLEEP(1'b0), .X(n3));"), std::string::npos);
  EXPECT_THROW(chainVerilog("cellx", "A", "X", {}, 0), Error);
}

}  // namespace
}  // namespace aproscal
