// RingMath: the ring formulas of «Research on a Measurement Circuit for UDSM
// CMOS Process Parameter Variation» (Yang, Gao and Yu; section 3, eq. (2)
// and (3)), the gate correction, the fit and the 2a prediction, on worked
// numbers.
#include <gtest/gtest.h>

#include <cmath>

#include "methods/ring/RingMath.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

// Asymmetric stages: rise and fall differ by 30 %, ends differ from the middle.
std::vector<StageDelay> asymmetricStages(int n) {
  std::vector<StageDelay> s;
  for (int k = 1; k <= n; ++k) s.push_back({23e-12 + (k == 1 ? 2e-12 : 0.0), 30e-12});
  s.back().fall = 25e-12;  // the last stage drives the lighter gate pin
  return s;
}

TEST(RingMath, PaperFormulaAndGateCorrection) {
  EXPECT_DOUBLE_EQ(tInvFormula(1.3e-9, 11), 1.3e-9 / 26.0);
  EXPECT_DOUBLE_EQ(tInvFormula(1.3e-9, 11, 0), 1.3e-9 / 22.0);
  EXPECT_DOUBLE_EQ(tInvGateCorrected(1.0e-9, 10, 0.1e-9), 0.04e-9);
  EXPECT_NEAR(relErr(1.1, 1.0), 0.1, 1e-15);
}

TEST(RingMath, HalfPeriodIsExactWithMeanDelaysOverAWholePeriod) {
  const int n = 11;
  std::vector<StageDelay> s = asymmetricStages(n);
  StageDelay gate{70e-12, 110e-12};
  double t_c = periodFromDelays(s, gate);
  double t_inv = meanStageDelay(s);
  EXPECT_NEAR(0.5 * t_c, n * t_inv + gate.mean(), 1e-24);
  // 2b recovers the stage mean exactly; one half period alone does not.
  EXPECT_NEAR(tInvGateCorrected(t_c, n, gate.mean()), t_inv, 1e-24);
  double half = halfPeriodGateRising(s, gate);
  EXPECT_GT(std::fabs(half - 0.5 * t_c), 1e-12);
  // The two halves alternate edges and add up to the period.
  std::vector<StageDelay> swapped;
  for (const StageDelay &d : s) swapped.push_back({d.fall, d.rise});
  EXPECT_NEAR(half + halfPeriodGateRising(swapped, {gate.fall, gate.rise}), t_c, 1e-24);
}

TEST(RingMath, PredictedFormulaErrorMatchesWhenTheModelHolds) {
  for (int n : {11, 21, 51, 99}) {
    double t_inv = 26.5e-12, t_gate = 101e-12;
    double t_c = 2.0 * (n * t_inv + t_gate);
    double measured = relErr(tInvFormula(t_c, n), t_inv);
    EXPECT_NEAR(measured, predictedFormulaError(n, t_inv, t_gate), 1e-12) << n;
    PredictionCheck c = checkFormulaPrediction(t_c, n, t_inv, t_gate);
    EXPECT_TRUE(c.pass);
    EXPECT_NEAR(c.diff, 0.0, 1e-12);
  }
  // The same error from the paper's eq. (2) and (3) written as
  // "(t_gate - 2 t_inv) / (2 (n + 2) t_inv)", with t_gate the gate's full
  // contribution to t_c (rise + fall), is the same number.
  double t_inv = 26.5e-12, g = 101e-12;
  EXPECT_NEAR((2 * g - 4 * t_inv) / (2 * 13 * t_inv), predictedFormulaError(11, t_inv, g), 1e-15);
}

TEST(RingMath, PredictionCheckFailsBeyondTolerance) {
  double t_inv = 26.5e-12, t_gate = 101e-12;
  double t_c = 2.0 * (11 * t_inv + t_gate) * 1.03;  // 3 % slower than the model
  PredictionCheck c = checkFormulaPrediction(t_c, 11, t_inv, t_gate);
  EXPECT_FALSE(c.pass);
  EXPECT_GT(c.diff, 0.02);
}

TEST(RingMath, LineFitRecoversSlopeAndIntercept) {
  std::vector<int> n{11, 27, 55, 99};
  std::vector<double> t_c;
  for (int k : n) t_c.push_back(2.0 * (k * 26.7e-12 + 95e-12));
  LineFit f = fitHalfPeriod(n, t_c);
  EXPECT_NEAR(f.slope, 26.7e-12, 1e-20);
  EXPECT_NEAR(f.intercept, 95e-12, 1e-18);
  EXPECT_NEAR(f.rms_residual, 0.0, 1e-18);
  EXPECT_EQ(f.points, 4);
  LineFit g = fitLine({1, 2, 3, 4}, {1.1, 1.9, 3.2, 3.8});
  EXPECT_NEAR(g.slope, 0.94, 1e-12);
  EXPECT_NEAR(g.intercept, 0.15, 1e-12);
  EXPECT_THROW(fitLine({3, 3}, {1, 2}), Error);
  EXPECT_THROW(fitLine({1, 2}, {1}), Error);
}

TEST(RingMath, PlantedFaultWithoutPlusTwoIsCaughtByValue) {
  // Figures of a ring at n = 11 (clkinvkapwr_1, inputiso0p_1 gate).
  double t_inv = 26.7e-12, t_gate = 103e-12;
  double t_c = 2.0 * (11 * t_inv + t_gate);
  FaultOutcome f = ringFormulaWithoutPlusTwoFault(t_c, 11, t_inv, t_gate);
  EXPECT_TRUE(f.caught);
  EXPECT_EQ(f.by, "value");
  EXPECT_GT(f.figure, 0.15);
  EXPECT_LT(f.figure, 0.30);
  EXPECT_EQ(f.tolerance, 0.02);
  // The same figure through a ring report.
  Json row = Json::object().set("n", 11).set("t_c", t_c);
  row.set("t_inv_ref", t_inv).set("t_gate", t_gate);
  Json rep = Json::object().set("rows", Json::array().push(row));
  FaultOutcome g = ringFormulaWithoutPlusTwoFault(rep, 11);
  EXPECT_TRUE(g.caught);
  EXPECT_DOUBLE_EQ(g.figure, f.figure);
  // A broken input is an error, not a catch.
  FaultOutcome e = ringFormulaWithoutPlusTwoFault(NAN, 11, t_inv, t_gate);
  EXPECT_FALSE(e.caught);
  EXPECT_EQ(e.by.rfind("error:", 0), 0u);
  FaultOutcome empty = ringFormulaWithoutPlusTwoFault(Json::object());
  EXPECT_FALSE(empty.caught);
}

TEST(RingMath, StageCountsAndParsing) {
  std::vector<int> n = defaultStageCounts();
  EXPECT_GE(n.size(), 10u);
  for (int k : n) {
    EXPECT_EQ(k % 2, 1);
    EXPECT_GE(k, 11);
    EXPECT_LE(k, 99);
  }
  EXPECT_EQ(parseCounts("11,13,99", "stages"), (std::vector<int>{11, 13, 99}));
  EXPECT_THROW(parseCounts("11,x", "stages"), Error);
  EXPECT_THROW(parseCounts("11,-3", "stages"), Error);
}

TEST(RingMath, MeasurementCircuitPaperWorkedFigures) {
  // «Research on a Measurement Circuit», section 3: 500 stages at 25.1 ps
  // (section 4) make the 12.6 ns chain; a 0.2 ns instrument then resolves
  // 1.6 % of it; the 200-stage threshold bench resolves one stage in 200
  // (0.5 %).
  double chain = 500 * 25.1e-12;
  EXPECT_NEAR(chain, 12.6e-9, 0.06e-9);  // the paper rounds 12.55 ns
  EXPECT_NEAR(0.2e-9 / 12.6e-9, 0.016, 0.0005);
  EXPECT_DOUBLE_EQ(1.0 / 200, 0.005);
}

}  // namespace
}  // namespace aproscal
