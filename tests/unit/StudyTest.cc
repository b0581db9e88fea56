// The study's pure parts: the worked figures of «Research on a Measurement
// Circuit for UDSM CMOS Process Parameter Variation» (Yang, Gao and Yu,
// sections 3 and 4) and the formulas of «In-Circuit High-Precision
// Measurements of Timing Parameters of Standard Library Cells» (Matkarimov,
// Paltashev and Churaev, section 2) recomputed through the project's
// functions, the array statistics, the derivations of one structure,
// freshness, the bounds file, and the verdicts read from hand-made method
// JSONs under hand-made bounds.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "methods/ring/RingMath.hh"
#include "methods/sampling/Sampling.hh"
#include "methods/study/GateBounds.hh"
#include "methods/study/RoscArray.hh"
#include "methods/study/Study.hh"
#include "methods/study/StudyMath.hh"
#include "methods/study/StudyScores.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

TEST(StudyWorkedFigures, FiveHundredStagesAt25psMakeThe12p6nsChain) {
  // «Research on a Measurement Circuit», section 3: "500 阶的反相器链,其总的
  // 平均延时为12.6ns" with the measured mean gate delay 25.1 ps (section 4):
  // 12.55 ns, printed 12.6.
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
  // «Research on a Measurement Circuit», section 3, eq. (3): t_inv =
  // t_c / (2 (n + 2)), 500 inverters and the NAND at 25.1 ps.
  double t_c = 2 * (500 + 2) * 25.1e-12;
  EXPECT_NEAR(tInvFormula(t_c, 500), 25.1e-12, 1e-20);
  // «In-Circuit High-Precision Measurements», section 2: Trr = C1 / (C1 +
  // C2 + C3 + C4) * T / N with C5 the sum.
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

TEST(StudyScores, VerdictOps) {
  Json in = Json::array().push(1.0 / 3.0).push(3.0);
  EXPECT_TRUE(verdictPasses(1.42, "in", in, "x"));
  EXPECT_TRUE(verdictPasses(3.0, "in", in, "x"));
  EXPECT_FALSE(verdictPasses(0.3, "in", in, "x"));
  EXPECT_TRUE(verdictPasses(0.05, "<=", 0.05, "x"));
  EXPECT_FALSE(verdictPasses(0.009, ">=", 0.01, "x"));
  EXPECT_TRUE(verdictPasses(-0.04, "abs<=", 0.05, "x"));
  EXPECT_FALSE(verdictPasses(-0.06, "abs<=", 0.05, "x"));
  EXPECT_TRUE(verdictPasses(true, "==", true, "x"));
  EXPECT_FALSE(verdictPasses(false, "==", true, "x"));
  EXPECT_THROW(verdictPasses(1.0, "==", true, "x"), Error);
  EXPECT_THROW(verdictPasses(1.0, "in", 3.0, "x"), Error);
  EXPECT_THROW(verdictPasses(Json(), "<=", 3.0, "x"), Error);  // a non-finite figure
  EXPECT_THROW(verdictPasses(1.0, "<", 3.0, "x"), Error);
}

// The rows the study reads, as bounds.txt writes them (bounds here differ
// from the file's where a test needs a miss).
GateBounds testBounds() {
  return GateBounds::parse(R"(# id json key op bound source
ring.worst_formula_prediction_diff ring.json worst_formula_prediction_diff <= 0.02 a
ring.worst_err_gate_corrected_heldout ring.json worst_err_gate_corrected_heldout <= 0.05 b
ring.worst_err_fit_heldout ring.json worst_err_fit_heldout <= 0.05 c
chain.leak_lib_rel_err chain.json abs:leak_lib_rel_err <= 0.05 d
chain.pdyn_lib_rel_err chain.json abs:pdyn_lib_rel_err <= 0.05 e
chain.pdyn_sta_rel_err chain.json abs:pdyn_sta_rel_err <= 0.05 f
sampling.worst_rms_ratio sampling.json worst_rms_ratio in 1/3..3 g
sampling.exceed_3x_p_value sampling.json exceed_3x_p_value >= 0.01 h
sampling.slope sampling.json slope in -0.55..-0.45 i
sampling.err_vs_reference sampling.json abs:err_vs_reference <= 0.05 j
beat.worst_rel_err beat.json worst_rel_err <= 0.05 k
mc.playback_within_ci mc.json playback_within_ci == true l
threshold.agrees threshold.json agrees == true m  # a comment
fault.x faults.json faults[id=x] caught value n
)",
                           "test-bounds.txt");
}

TEST(GateBounds, ParsesRowsAndTheStudysOpAndBound) {
  GateBounds b = testBounds();
  const GateBound &r = b.at("sampling.worst_rms_ratio");
  EXPECT_EQ(r.json, "sampling.json");
  EXPECT_EQ(r.source, "g");
  EXPECT_EQ(r.line, 8);
  EXPECT_EQ(studyOp(r, b.path()), "in");
  Json in = studyBound(r, b.path());
  EXPECT_DOUBLE_EQ(in[0].number(), 1.0 / 3.0);
  EXPECT_DOUBLE_EQ(in[1].number(), 3.0);
  EXPECT_EQ(studyOp(b.at("chain.leak_lib_rel_err"), b.path()), "abs<=");
  EXPECT_TRUE(studyBound(b.at("mc.playback_within_ci"), b.path()).boolean());
  EXPECT_EQ(b.at("threshold.agrees").source, "m");  // the comment is not source
  EXPECT_THROW(studyOp(b.at("fault.x"), b.path()), Error);  // a fault is no verdict
  try {
    b.at("ring.nonsense");
    FAIL() << "an absent id must throw";
  } catch (const Error &e) {  // names the id and the file
    EXPECT_NE(std::string(e.what()).find("ring.nonsense"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("test-bounds.txt"), std::string::npos);
  }
  EXPECT_THROW(GateBounds::parse("a b c <= 1\n", "f"), Error);         // five fields
  EXPECT_THROW(GateBounds::parse("a b c < 1 s\n", "f"), Error);        // unknown op
  EXPECT_THROW(GateBounds::parse("a b c <= 1 s\na b c <= 2 s\n", "f"), Error);  // twice
  EXPECT_THROW(studyBound(GateBounds::parse("a b c in 1 s\n", "f").at("a"), "f"), Error);
  EXPECT_THROW(studyBound(GateBounds::parse("a b c <= x s\n", "f").at("a"), "f"), Error);
  try {
    GateBounds::read("/nonexistent/bounds.txt");
    FAIL() << "an absent file must throw";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("/nonexistent/bounds.txt"), std::string::npos);
  }
}

TEST(GateBounds, TheRepositoryFileBoundsEveryGatedStudyId) {
  // scripts/bounds.txt, found as the binary finds it: every id the study
  // gates has a row for the same JSON and key, and the ring's gate-corrected
  // bound is the request's 5 % (request, Acceptance).
  GateBounds b = GateBounds::read(GateBounds::defaultPath());
  for (const char *id :
       {"ring.worst_formula_prediction_diff", "ring.worst_err_gate_corrected_heldout",
        "ring.worst_err_fit_heldout", "chain.leak_lib_rel_err", "chain.pdyn_lib_rel_err",
        "chain.pdyn_sta_rel_err", "sampling.worst_rms_ratio", "sampling.exceed_3x_p_value",
        "sampling.slope", "sampling.err_vs_reference", "beat.worst_rel_err",
        "mc.playback_within_ci", "threshold.agrees", "dies.method_err_2b_worst",
        "dies.worst_err_2b_vs_meas"}) {
    const GateBound &r = b.at(id);
    EXPECT_NO_THROW(studyOp(r, b.path())) << id;
    EXPECT_NO_THROW(studyBound(r, b.path())) << id;
    EXPECT_EQ(r.source.find("issue"), std::string::npos) << id << ": " << r.source;
  }
  EXPECT_DOUBLE_EQ(
      studyBound(b.at("ring.worst_err_gate_corrected_heldout"), b.path()).number(), 0.05);
  EXPECT_FALSE(b.has("rosc_array.worst_err_2b_vs_meas"));  // informational in the study
}

TEST(StudyScores, RingAndChainIdsFigureOpBound) {
  GateBounds bounds = testBounds();
  Json ring = Json::parse(R"({"worst_err_formula": 0.11, "worst_formula_prediction_diff": 0.023,
      "formula_prediction_tolerance": 0.02, "formula_prediction_pass": false,
      "worst_err_gate_corrected_heldout": 0.0238, "worst_err_fit_heldout": 0.0243})", "ring");
  std::vector<MethodScore> r = scoreRing(ring, "out/ring.json", bounds);
  ASSERT_EQ(r.size(), 3u);
  EXPECT_EQ(r[0].id, "ring.worst_formula_prediction_diff");
  EXPECT_DOUBLE_EQ(r[0].bound.number(), 0.02);  // read from the bounds
  EXPECT_EQ(r[0].bound_source, "a");
  EXPECT_FALSE(r[0].pass);
  EXPECT_DOUBLE_EQ(r[0].worst_rel_err_vs_reference, 0.11);
  EXPECT_EQ(r[1].id, "ring.worst_err_gate_corrected_heldout");
  EXPECT_TRUE(r[1].pass);
  EXPECT_DOUBLE_EQ(r[1].figure.number(), 0.0238);
  EXPECT_DOUBLE_EQ(r[1].bound.number(), 0.05);
  EXPECT_EQ(r[2].id, "ring.worst_err_fit_heldout");

  Json chain = Json::parse(R"({"leak_lib_rel_err": -0.07, "pdyn_lib_rel_err": 0.01,
      "pdyn_sta_rel_err": 0.02})", "c");
  std::vector<MethodScore> c = scoreChain(chain, "out/chain.json", bounds);
  EXPECT_EQ(c[0].id, "chain.leak_lib_rel_err");
  EXPECT_EQ(c[0].op, "abs<=");
  EXPECT_DOUBLE_EQ(c[0].figure.number(), -0.07);  // signed, as in the JSON
  EXPECT_FALSE(c[0].pass);
  EXPECT_TRUE(c[1].pass);
  EXPECT_EQ(c[2].id, "chain.pdyn_sta_rel_err");
  EXPECT_EQ(verdictText(c[0]), "chain.leak_lib_rel_err = -0.07 (want |x| <= 0.05) FAIL");

  // A bound that moves in the file moves in the study.
  GateBounds tight = GateBounds::parse(
      "ring.worst_err_gate_corrected_heldout ring.json worst_err_gate_corrected_heldout <= "
      "0.02 s\n", "tight.txt");
  EXPECT_THROW(scoreRing(ring, "out/ring.json", tight), Error);  // the other ring ids absent
  GateBounds other = GateBounds::parse(
      "chain.leak_lib_rel_err beat.json abs:leak_lib_rel_err <= 0.05 s\n"
      "chain.pdyn_lib_rel_err chain.json abs:pdyn_lib_rel_err <= 0.05 s\n"
      "chain.pdyn_sta_rel_err chain.json abs:pdyn_sta_rel_err <= 0.05 s\n", "other.txt");
  EXPECT_THROW(scoreChain(chain, "out/chain.json", other), Error);  // another JSON's row
}

TEST(StudyScores, SamplingVerdictsReadTheirOwnKeys) {
  // The per-repeat maximum (3.8) is shown, never checked.
  Json sampling = Json::parse(R"({"err_vs_reference": 0.0274, "worst_ratio_to_predicted": 3.8,
      "worst_rms_ratio": 1.42, "exceed_3x_p_value": 0.004, "slope": -0.496,
      "exceed_3x_total": 5, "trials": 2000, "exceed_3x_expected_total": 1.75})", "sampling");
  std::vector<MethodScore> s = scoreSampling(sampling, "out/sampling.json", testBounds());
  ASSERT_EQ(s.size(), 4u);
  EXPECT_EQ(s[0].id, "sampling.worst_rms_ratio");
  EXPECT_TRUE(s[0].pass);
  EXPECT_EQ(verdictText(s[0]), "sampling.worst_rms_ratio = 1.42 (want in [0.333, 3]) pass");
  EXPECT_EQ(s[1].id, "sampling.exceed_3x_p_value");
  EXPECT_FALSE(s[1].pass);
  EXPECT_EQ(s[2].id, "sampling.slope");
  EXPECT_TRUE(s[2].pass);
  EXPECT_DOUBLE_EQ(s[2].worst_rel_err_vs_reference, 0.0274);
  EXPECT_EQ(s[3].id, "sampling.err_vs_reference");
  EXPECT_TRUE(s[3].pass);
  Json j = methodScoreJson(s[0]);
  EXPECT_EQ(j["op"].str(), "in");
  EXPECT_DOUBLE_EQ(j["bound"][1].number(), 3.0);
  EXPECT_DOUBLE_EQ(j["figure"].number(), 1.42);
  EXPECT_TRUE(j["gated"].boolean());
  EXPECT_EQ(j["bound_source"].str(), "g");
}

TEST(StudyScores, BeatThresholdMcAndArray) {
  GateBounds bounds = testBounds();
  Json beat = Json::parse(R"({"worst_rel_err": 0.1353, "rows": [
      {"dut": "a", "rel_err": 0.02}, {"dut": "b", "rel_err": -0.1353}]})", "beat");
  std::vector<MethodScore> b = scoreBeat(beat, "out/beat.json", bounds);
  EXPECT_EQ(b[0].id, "beat.worst_rel_err");
  EXPECT_FALSE(b[0].pass);
  EXPECT_NE(b[0].note.find("Beyond 5 %: b -13.53 %"), std::string::npos);

  Json thr = Json::parse(R"({"sigma_fit_s": 10e-12, "sigma_mc_s": 9e-12, "ci_low_s": 7e-12,
      "ci_high_s": 15e-12, "agrees": true, "sigma_true_s": 9.5e-12, "chains": 16,
      "stages": 20})", "threshold");
  std::vector<MethodScore> t = scoreThreshold(thr, "out/threshold.json", bounds);
  EXPECT_EQ(t[0].id, "threshold.agrees");
  EXPECT_TRUE(t[0].pass);
  EXPECT_NEAR(t[0].worst_rel_err_vs_reference, 1.0 / 9.0, 1e-9);

  Json mc = Json::parse(R"({"playback_within_ci": false, "playback": {"rows": [
      {"cell": "c", "arc": "A->Y", "table": "cell_rise", "table_sigma_s": 1e-12,
       "playback_sigma_s": 0.8e-12, "ci_low_s": 0.9e-12, "ci_high_s": 1.2e-12,
       "within": false}]}})", "mc");
  std::vector<MethodScore> m = scoreMc(mc, "out/mc.json", bounds);
  EXPECT_EQ(m[0].id, "mc.playback_within_ci");
  EXPECT_FALSE(m[0].pass);
  EXPECT_NEAR(m[0].worst_rel_err_vs_reference, 0.2, 1e-12);
  EXPECT_EQ(verdictText(m[0]), "mc.playback_within_ci = false (want == true) FAIL");

  // The array's figure has no bound of the gate: informational, no pass.
  Json arr = Json::parse(R"({"worst_err_2b_vs_meas": 0.012, "worst_err_2a_vs_meas": 0.08})",
                         "array");
  std::vector<MethodScore> a = scoreRoscArray(arr, "out/study/rosc_array.json", bounds);
  EXPECT_EQ(a[0].id, "rosc_array.worst_err_2b_vs_meas");
  EXPECT_FALSE(a[0].gated);
  EXPECT_EQ(verdictWord(a[0]), "informational");
  EXPECT_EQ(verdictText(a[0]),
            "rosc_array.worst_err_2b_vs_meas = 0.012 (informational: no bound of the gate)");
  Json aj = methodScoreJson(a[0]);
  EXPECT_EQ(aj["bound"].kind(), Json::Kind::Null);
  EXPECT_EQ(aj["pass"].kind(), Json::Kind::Null);

  // The dies' ids are not in the test bounds: an error naming id and file.
  Json dies = Json::parse(R"({"method_err_2b_worst": 0.01, "method_err_2a_worst": 0.05,
      "worst_err_2b_vs_meas": 0.02})", "dies");
  try {
    scoreDies(dies, "out/dies.json", bounds);
    FAIL() << "an id without a bound must throw";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("dies.method_err_2b_worst"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("test-bounds.txt"), std::string::npos);
  }

  EXPECT_THROW(scoreBeat(Json::parse("{}", "x"), "out/beat.json", bounds), Error);
}

}  // namespace
}  // namespace aproscal
