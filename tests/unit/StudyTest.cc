// The study's pure parts: the seed papers' worked figures recomputed from
// their formulas through the project's functions, the array statistics,
// the derivations of one structure, freshness, and the verdicts read from
// hand-made method JSONs.
#include <gtest/gtest.h>

#include <cmath>

#include "methods/ring/RingMath.hh"
#include "methods/sampling/Sampling.hh"
#include "methods/study/RoscArray.hh"
#include "methods/study/Study.hh"
#include "methods/study/StudyMath.hh"
#include "methods/study/StudyScores.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

TEST(StudyWorkedFigures, FiveHundredStagesAt25psMakeThe12p6nsChain) {
  // Seed 000, section 3: "500 阶的反相器链,其总的平均延时为12.6ns" with the
  // measured mean gate delay 25.1 ps (section 4): 12.55 ns, printed 12.6.
  double chain = chainDelay(500, 25.1e-12);
  EXPECT_NEAR(chain, 12.55e-9, 1e-15);
  EXPECT_NEAR(std::round(chain * 1e10) / 10, 12.6, 1e-9);  // to 0.1 ns
}

TEST(StudyWorkedFigures, PointTwoNanosecondsOn12p6nsResolves1p6Percent) {
  double r = instrumentResolution(0.2e-9, 12.6e-9);
  EXPECT_NEAR(r, 0.015873, 1e-6);
  EXPECT_NEAR(std::round(r * 1000) / 10, 1.6, 1e-9);  // percent, one decimal
  // On the recomputed 12.55 ns chain it is 1.59 %: the same 1.6 %.
  EXPECT_NEAR(std::round(instrumentResolution(0.2e-9, chainDelay(500, 25.1e-12)) * 1000) / 10,
              1.6, 1e-9);
  EXPECT_THROW(instrumentResolution(0.0, 12.6e-9), Error);
  EXPECT_THROW(instrumentResolution(0.2e-9, -1.0), Error);
}

TEST(StudyWorkedFigures, OneStageIn200IsHalfAPercentAndIn500TwoTenths) {
  // The threshold bench resolves one stage of its chain.
  EXPECT_DOUBLE_EQ(stageResolution(200), 0.005);
  EXPECT_DOUBLE_EQ(stageResolution(500), 0.002);
}

TEST(StudyWorkedFigures, PaperSpreadsFromItsExtremes) {
  // Section 4: delay 18.2 to 32.5 ps, dynamic power 68.4 to 132.7 uW,
  // leakage 10.8 to 210.4 uW.
  EXPECT_NEAR(spreadOf(18.2, 32.5), 0.786, 0.0005);
  EXPECT_NEAR(spreadOf(68.4, 132.7), 0.940, 0.0005);
  EXPECT_NEAR(ratioOf(10.8, 210.4), 19.5, 0.05);
  EXPECT_THROW(spreadOf(0.0, 1.0), Error);
  EXPECT_THROW(ratioOf(2.0, 1.0), Error);
}

TEST(StudyWorkedFigures, RingFormulaAndSamplingFormula) {
  // t_inv = t_c / (2 (n + 2)): 500 inverters and the NAND at 25.1 ps.
  double t_c = 2 * (500 + 2) * 25.1e-12;
  EXPECT_NEAR(tInvFormula(t_c, 500), 25.1e-12, 1e-20);
  // Trr = C1 / (C1 + C2 + C3 + C4) * T / N with C5 the sum.
  Counters c;
  c.c[0] = 25, c.c[1] = 475, c.c[2] = 30, c.c[3] = 470, c.c5 = 1000;
  EXPECT_NEAR(stateTimes(c, 2e-9, 1).trr, 50e-12, 1e-20);
  EXPECT_NEAR(stateTimes(c, 2e-9, 2).trr, 25e-12, 1e-20);
}

TEST(StudyMath, SpreadStatsOfAnArray) {
  SpreadStats s = spreadStats({2.0, 4.0, 3.0}, "x");
  EXPECT_EQ(s.count, 3);
  EXPECT_DOUBLE_EQ(s.mean, 3.0);
  EXPECT_DOUBLE_EQ(s.sigma, 1.0);
  EXPECT_DOUBLE_EQ(s.min, 2.0);
  EXPECT_DOUBLE_EQ(s.max, 4.0);
  EXPECT_DOUBLE_EQ(s.spread, 1.0);
  EXPECT_DOUBLE_EQ(s.ratio, 2.0);
  EXPECT_THROW(spreadStats({1.0}, "x"), Error);
  EXPECT_THROW(spreadStats({-1.0, 1.0}, "x"), Error);
  EXPECT_THROW(spreadStats({1.0, NAN}, "x"), Error);
}

TEST(StudyMath, ExpectedRangeOfNormalDraws) {
  // d2 of the control-chart tables.
  EXPECT_NEAR(expectedNormalRange(2), 1.128, 0.001);
  EXPECT_NEAR(expectedNormalRange(10), 3.078, 0.001);
  EXPECT_NEAR(expectedNormalRange(100), 5.015, 0.002);
  EXPECT_THROW(expectedNormalRange(1), Error);
}

std::vector<RingRail> rails() {
  return {{"i_kapwr", "KAPWR", "inverter", 1.8}, {"i_vgnd", "VGND", "inverter", 0.0},
          {"g_vpwr", "VPWR", "gate", 1.8}};
}

TEST(RoscArray, DerivationsOfOneStructure) {
  // n = 25 stages of 30 ps and a 90 ps gate: t_c / 2 = 25 * 30 + 90.
  RoscRaw raw;
  raw.seed = 7;
  raw.t_c = 2 * (25 * 30e-12 + 90e-12);
  raw.gate_rise = 80e-12, raw.gate_fall = 100e-12;
  raw.leak_w = {{"i_kapwr", 2e-10}, {"i_vgnd", 0.0}, {"g_vpwr", 1e-10}};
  raw.osc_w = {{"i_kapwr", 5e-5}, {"i_vgnd", 0.0}, {"g_vpwr", 6e-6}};
  RoscSample s = deriveRosc(raw, 25, 85e-12, rails());
  EXPECT_NEAR(s.t_inv_meas, 30e-12, 1e-20);
  EXPECT_NEAR(s.t_gate_meas, 90e-12, 1e-20);
  EXPECT_NEAR(s.t_inv_2a, raw.t_c / 54, 1e-20);
  EXPECT_NEAR(s.t_inv_2b, (raw.t_c / 2 - 85e-12) / 25, 1e-20);
  EXPECT_NEAR(s.err_2b, 5e-12 / 25 / 30e-12, 1e-12);
  // 2a's bias is the gate's share: (t_gate - 2 t_inv) / ((n + 2) t_inv).
  EXPECT_NEAR(s.err_2a, predictedFormulaError(25, 30e-12, 90e-12), 1e-12);
  EXPECT_NEAR(s.p_leak, 3e-10, 1e-22);
  EXPECT_NEAR(s.p_dyn, 5e-5 + 6e-6 - 3e-10, 1e-18);
  EXPECT_NEAR(s.p_dyn_inv, 5e-5 - 2e-10, 1e-18);
  EXPECT_NEAR(s.p_leak_inv, 2e-10, 1e-22);
}

TEST(RoscArray, StatisticsOverStructures) {
  std::vector<RoscSample> v;
  for (int k = 0; k < 4; ++k) {
    RoscRaw raw;
    raw.t_c = 2 * (25 * (30e-12 + k * 1e-12) + 90e-12);
    raw.gate_rise = raw.gate_fall = 90e-12;
    raw.leak_w = {{"i_kapwr", (k + 1) * 1e-10}, {"i_vgnd", 0.0}, {"g_vpwr", 0.0}};
    raw.osc_w = {{"i_kapwr", 5e-5 * (1 + 0.1 * k)}, {"i_vgnd", 0.0}, {"g_vpwr", 0.0}};
    v.push_back(deriveRosc(raw, 25, 90e-12, rails()));
  }
  RoscArrayStats st = roscArrayStats(v);
  EXPECT_NEAR(st.t_inv_meas.spread, 3.0 / 30.0, 1e-9);
  EXPECT_NEAR(st.p_leak.ratio, 4.0, 1e-9);
  EXPECT_NEAR(st.worst_err_2b, 0.0, 1e-12);
  EXPECT_GT(st.worst_err_2a, 0.0);
}

TEST(StudyFresh, OutputNewerThanEveryInput) {
  EXPECT_TRUE(isFresh(100.0, {50.0, 99.0}));
  EXPECT_TRUE(isFresh(100.0, {100.0, 0.0}));  // an absent input is ignored
  EXPECT_FALSE(isFresh(100.0, {101.0}));
  EXPECT_FALSE(isFresh(0.0, {1.0}));  // no output
}

TEST(StudySteps, OrderAndUnknownStep) {
  StudyOptions opt;
  std::vector<StudyStep> s = studySteps(opt);
  ASSERT_EQ(s.size(), 7u);
  EXPECT_EQ(s[0].name, "ring");
  EXPECT_EQ(s[5].name, "threshold");
  EXPECT_EQ(s[5].depends, (std::vector<std::string>{"out/mc.json"}));
  EXPECT_EQ(s[4].args, (std::vector<std::string>{"mc", "--samples", "100", "--json",
                                                 "out/mc.json", "--out", "out/mc"}));
  opt.steps = {"ring", "nonsense"};
  EXPECT_THROW(studySteps(opt), Error);
}

TEST(StudyScores, VerdictsAreTheMethodsOwn) {
  Json ring = Json::parse(R"({"worst_err_formula": 0.11, "worst_formula_prediction_diff": 0.023,
      "formula_prediction_tolerance": 0.02, "formula_prediction_pass": false,
      "worst_err_gate_corrected_heldout": 0.0238, "worst_err_fit_heldout": 0.0243})", "ring");
  std::vector<MethodScore> r = scoreRing(ring, "out/ring.json");
  ASSERT_EQ(r.size(), 3u);
  EXPECT_FALSE(r[0].pass);
  EXPECT_TRUE(r[1].pass);
  EXPECT_DOUBLE_EQ(r[1].worst_rel_err, 0.0238);
  EXPECT_DOUBLE_EQ(r[1].bound, 0.05);

  Json sampling = Json::parse(R"({"err_vs_reference": 0.0274, "worst_ratio_to_predicted": 3.8,
      "within_3x": false, "slope": -0.496, "slope_ok": true, "beyond_3x": 5, "trials": 2000,
      "expected_beyond_3x": 1.75, "p_all_within_3x": 0.17})", "sampling");
  std::vector<MethodScore> s = scoreSampling(sampling, "out/sampling.json");
  EXPECT_FALSE(s[0].pass);
  EXPECT_DOUBLE_EQ(s[0].bound_value, 3.8);
  EXPECT_TRUE(s[1].pass);

  Json beat = Json::parse(R"({"worst_rel_err": 0.1353, "rows": [
      {"dut": "a", "rel_err": 0.02}, {"dut": "b", "rel_err": -0.1353}]})", "beat");
  std::vector<MethodScore> b = scoreBeat(beat, "out/beat.json");
  EXPECT_FALSE(b[0].pass);
  EXPECT_NE(b[0].note.find("b -13.53 %"), std::string::npos);

  Json thr = Json::parse(R"({"sigma_fit_s": 10e-12, "sigma_mc_s": 9e-12, "ci_low_s": 7e-12,
      "ci_high_s": 15e-12, "agrees": true, "sigma_true_s": 9.5e-12, "chains": 16,
      "stages": 20})", "threshold");
  std::vector<MethodScore> t = scoreThreshold(thr, "out/threshold.json");
  EXPECT_TRUE(t[0].pass);
  EXPECT_NEAR(t[0].bound_value, 1.0 / 3.0, 1e-9);  // 1 ps of the 3 ps to the low edge
  EXPECT_NEAR(t[0].worst_rel_err, 1.0 / 9.0, 1e-9);

  Json mc = Json::parse(R"({"playback_within_ci": false, "playback": {"rows": [
      {"cell": "c", "arc": "A->Y", "table": "cell_rise", "table_sigma_s": 1e-12,
       "playback_sigma_s": 0.8e-12, "ci_low_s": 0.9e-12, "ci_high_s": 1.2e-12,
       "within": false}]}})", "mc");
  std::vector<MethodScore> m = scoreMc(mc, "out/mc.json");
  EXPECT_FALSE(m[0].pass);
  EXPECT_DOUBLE_EQ(m[0].bound_value, 1.0);
  EXPECT_NEAR(m[0].worst_rel_err, 0.2, 1e-12);

  EXPECT_THROW(scoreBeat(Json::parse("{}", "x"), "out/beat.json"), Error);
}

}  // namespace
}  // namespace aproscal
