// One item among many: each aggregator that turns several items into one
// verdict, tested with N items of which exactly one is just past its limit
// (each side, each term of the verdict) while the rest pass, and with all
// just inside.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit/Distributions.hh"
#include "methods/beat/Beat.hh"
#include "methods/ring/Ring.hh"
#include "methods/ring/RingMath.hh"
#include "methods/sampling/Sampling.hh"
#include "methods/threshold/ThresholdReport.hh"

namespace aproscal {
namespace {

// Just inside and just past a limit: 1e-3 of it, relative.
constexpr double kMargin = 1e-3;
constexpr double kInside = 1.0 - kMargin;  // of an upper limit (past a lower one)
constexpr double kPast = 1.0 + kMargin;    // of an upper limit (inside a lower one)

// --- The beat -------------------------------------------------------------

// beat.worst_rel_err <= 0.05 (scripts/bounds.txt; request, Acceptance:
// method 5 within 5 %).
constexpr double kBeatBound = 0.05;
// beat_ss_n40C_1v28.worst_rel_err <= 0.05 (scripts/bounds.txt; request,
// Acceptance: method 5's 5 % at the corner sweep's worst DUT and corner).
constexpr double kBeatSsBound = 0.05;

// Every DUT of `duts` (the gate's eight by default) at `lengths` ring
// lengths, in the order a sweep gathers them; each row's beat and fit
// errors of magnitude `err` and opposite signs, alternating from row to row.
std::vector<BeatRow> beatRows(double err, int lengths = 2,
                              const std::vector<std::string> &duts =
                                  BeatOptions::defaultBeatDuts()) {
  std::vector<BeatRow> rows;
  for (int l = 0; l < lengths; ++l)
    for (const std::string &dut : duts) {
      BeatRow r;
      r.dut = dut;
      r.rel_err = rows.size() % 2 ? -err : err;
      r.rel_err_fit = -r.rel_err;
      rows.push_back(r);
    }
  return rows;
}

TEST(OneAmongMany, BeatAllJustInside) {
  std::vector<BeatRow> rows = beatRows(kBeatBound * kInside);
  ASSERT_EQ(rows.size(), 16u);
  EXPECT_LE(beatWorst(rows).overall, kBeatBound);
}

TEST(OneAmongMany, BeatOneBeatAbove) {
  std::vector<BeatRow> rows = beatRows(kBeatBound * kInside);
  rows[13].rel_err = kBeatBound * kPast;  // second length, sixth DUT
  EXPECT_GT(beatWorst(rows).overall, kBeatBound);
}

TEST(OneAmongMany, BeatOneBeatBelow) {
  std::vector<BeatRow> rows = beatRows(kBeatBound * kInside);
  rows[0].rel_err = -kBeatBound * kPast;
  EXPECT_GT(beatWorst(rows).overall, kBeatBound);
}

TEST(OneAmongMany, BeatOneFitAbove) {
  std::vector<BeatRow> rows = beatRows(kBeatBound * kInside);
  rows[5].rel_err_fit = kBeatBound * kPast;
  EXPECT_GT(beatWorst(rows).overall, kBeatBound);
}

TEST(OneAmongMany, BeatOneFitBelow) {
  std::vector<BeatRow> rows = beatRows(kBeatBound * kInside);
  rows[10].rel_err_fit = -kBeatBound * kPast;
  EXPECT_GT(beatWorst(rows).overall, kBeatBound);
}

// The partial fit and the mid-swing and NLDM references are reported, not
// bounded.
TEST(OneAmongMany, BeatOtherReadingsNotBounded) {
  std::vector<BeatRow> rows = beatRows(kBeatBound * kInside);
  rows[3].rel_err_fit_partial = 0.2;
  rows[4].rel_err_mid = -0.2;
  rows[6].rel_err_nldm = 0.2;
  EXPECT_LE(beatWorst(rows).overall, kBeatBound);
}

// The corner run: the swapped clkinvkapwr_4 alone, at one length.
std::vector<BeatRow> beatSsRows() {
  return beatRows(kBeatSsBound * kInside, 1, {"sky130_fd_sc_hd__lpflow_clkinvkapwr_4"});
}

TEST(OneAmongMany, BeatSsCornerOneDut) {
  EXPECT_LE(beatWorst(beatSsRows()).overall, kBeatSsBound);
  for (double sign : {1.0, -1.0}) {
    std::vector<BeatRow> beat = beatSsRows();
    beat[0].rel_err = sign * kBeatSsBound * kPast;
    EXPECT_GT(beatWorst(beat).overall, kBeatSsBound) << "beat, sign " << sign;
    std::vector<BeatRow> fit = beatSsRows();
    fit[0].rel_err_fit = sign * kBeatSsBound * kPast;
    EXPECT_GT(beatWorst(fit).overall, kBeatSsBound) << "fit, sign " << sign;
  }
}

// --- The ring -------------------------------------------------------------

// ring.worst_err_gate_corrected_heldout and ring.worst_err_fit_heldout
// <= 0.05 (scripts/bounds.txt; request, Acceptance: over stage counts not
// used in calibration, method 2 within 5 %).
constexpr double kRingHeldOutBound = 0.05;
// ring.worst_formula_prediction_diff <= 0.02 (scripts/bounds.txt; serves
// request, Priority 1, item 2: 2a's error predicted within 2 pp).
constexpr double kRingPredictionBound = 0.02;

// The row of stage count n: 2b and 2c errors as given; the 2a formula's
// measured error off its prediction by `diff` (measured - predicted), made
// from a period t_c as checkFormulaPrediction reads it.
RingRow ringRow(int n, bool calibration, double err_2b, double err_2c, double diff) {
  const double t_inv = 20e-12, t_gate = 70e-12;
  RingRow w;
  w.n = n;
  w.calibration = calibration;
  w.err_gate_corrected = err_2b;
  w.err_fit = err_2c;
  double t_c = 2.0 * (n + 2) * t_inv * (1.0 + predictedFormulaError(n, t_inv, t_gate) + diff);
  w.prediction = checkFormulaPrediction(t_c, n, t_inv, t_gate, 2, kRingPredictionBound);
  return w;
}

// The default stage counts (10, 6 held out), each error of magnitude `err`
// and the prediction off by `diff`, alternating in sign.
std::vector<RingRow> ringRows(double err, double diff) {
  std::vector<int> cal = defaultCalibrationCounts();
  std::vector<RingRow> rows;
  for (int n : defaultStageCounts()) {
    double sign = rows.size() % 2 ? -1.0 : 1.0;
    bool is_cal = std::find(cal.begin(), cal.end(), n) != cal.end();
    rows.push_back(ringRow(n, is_cal, sign * err, -sign * err, sign * diff));
  }
  return rows;
}

std::vector<RingRow> ringRowsInside() {
  return ringRows(kRingHeldOutBound * kInside, kRingPredictionBound * kInside);
}

// The row of stage count n.
RingRow &ringAt(std::vector<RingRow> &rows, int n) {
  for (RingRow &w : rows)
    if (w.n == n) return w;
  throw std::out_of_range("no ring row of n = " + std::to_string(n));
}

TEST(OneAmongMany, RingAllJustInside) {
  std::vector<RingRow> rows = ringRowsInside();
  ASSERT_EQ(rows.size(), 10u);
  RingWorst w = ringWorst(rows);
  EXPECT_LE(w.gate_corrected_heldout, kRingHeldOutBound);
  EXPECT_LE(w.fit_heldout, kRingHeldOutBound);
  EXPECT_LE(w.prediction_diff, kRingPredictionBound);
}

TEST(OneAmongMany, RingGateCorrectedOneHeldOutAbove) {
  std::vector<RingRow> rows = ringRowsInside();
  ringAt(rows, 45).err_gate_corrected = kRingHeldOutBound * kPast;
  EXPECT_GT(ringWorst(rows).gate_corrected_heldout, kRingHeldOutBound);
}

TEST(OneAmongMany, RingGateCorrectedOneHeldOutBelow) {
  std::vector<RingRow> rows = ringRowsInside();
  ringAt(rows, 15).err_gate_corrected = -kRingHeldOutBound * kPast;
  EXPECT_GT(ringWorst(rows).gate_corrected_heldout, kRingHeldOutBound);
}

TEST(OneAmongMany, RingFitOneHeldOutAbove) {
  std::vector<RingRow> rows = ringRowsInside();
  ringAt(rows, 81).err_fit = kRingHeldOutBound * kPast;
  EXPECT_GT(ringWorst(rows).fit_heldout, kRingHeldOutBound);
}

TEST(OneAmongMany, RingFitOneHeldOutBelow) {
  std::vector<RingRow> rows = ringRowsInside();
  ringAt(rows, 21).err_fit = -kRingHeldOutBound * kPast;
  EXPECT_GT(ringWorst(rows).fit_heldout, kRingHeldOutBound);
}

// The 2a prediction is checked at every n, calibration rows included.
TEST(OneAmongMany, RingPredictionOneAbove) {
  std::vector<RingRow> rows = ringRowsInside();
  rows.front() = ringRow(11, true, 0.0, 0.0, kRingPredictionBound * kPast);
  EXPECT_GT(ringWorst(rows).prediction_diff, kRingPredictionBound);
}

TEST(OneAmongMany, RingPredictionOneBelow) {
  std::vector<RingRow> rows = ringRowsInside();
  ringAt(rows, 67) = ringRow(67, false, 0.0, 0.0, -kRingPredictionBound * kPast);
  EXPECT_GT(ringWorst(rows).prediction_diff, kRingPredictionBound);
}

// The calibration rings' 2b and 2c are not in the held-out figures.
TEST(OneAmongMany, RingCalibrationRowsNotHeldOut) {
  std::vector<RingRow> rows = ringRowsInside();
  for (int n : defaultCalibrationCounts()) {
    ringAt(rows, n).err_gate_corrected = 0.2;
    ringAt(rows, n).err_fit = -0.2;
  }
  RingWorst w = ringWorst(rows);
  EXPECT_LE(w.gate_corrected_heldout, kRingHeldOutBound);
  EXPECT_LE(w.fit_heldout, kRingHeldOutBound);
}

// --- Random sampling ------------------------------------------------------

// sampling.worst_rms_ratio in 1/3..3 (scripts/bounds.txt; request,
// Acceptance: within 3x the predicted rms, the lower end the project's).
constexpr double kRmsRatioLow = 1.0 / 3.0, kRmsRatioHigh = 3.0;
// sampling.exceed_3x_p_value >= 0.01 (scripts/bounds.txt; serves request,
// Acceptance: the repeats beyond 3x against their binomial tail at 1 %).
constexpr double kExceedPValueBound = 0.01;
// sampling.slope in -0.55..-0.45 (scripts/bounds.txt; serves request,
// Priority 1, item 4: rms error falls as N_s^-1/2).
constexpr double kSlopeLow = -0.55, kSlopeHigh = -0.45;
// sampling.err_vs_reference, |x| <= 0.05 (scripts/bounds.txt; request, CI:
// the sampled Trr and Tff within 5 % of the reference).
constexpr double kErrVsReferenceBound = 0.05;

// The gate's run: one cell at chain lengths 1 and 4, five N_s of 200
// repeats each; a repeat beyond 3x at probability kPExceed.
constexpr uint64_t kSampleCounts[] = {100, 1000, 10000, 100000, 1000000};
constexpr int kRepeats = 200;
constexpr double kPExceed = 0.0002;

// One configuration: rms error falling with `slope` against N_s, the rms
// ratios alternating just inside 3 and just inside 1/3, no repeat beyond
// 3x, Trr and Tff just inside the reference's 5 % of opposite signs.
ConfigFigures samplingConfig(const std::string &name, double slope) {
  ConfigFigures c;
  c.name = name;
  for (uint64_t n : kSampleCounts) {
    ErrorLawRow r;
    r.n_samples = n;
    r.repeats = kRepeats;
    r.rms_err = 1e-12 * std::pow(static_cast<double>(n) / 100.0, slope);
    double ratio = c.rows.size() % 2 ? kRmsRatioLow * kPast : kRmsRatioHigh * kInside;
    r.predicted_rms = r.rms_err / ratio;
    r.p_exceed_3x = kPExceed;
    r.exceed_3x_expected = kRepeats * kPExceed;
    c.rows.push_back(r);
  }
  c.err_trr = kErrVsReferenceBound * kInside;
  c.err_tff = -kErrVsReferenceBound * kInside;
  return c;
}

// Both configurations, slopes just inside either end.
std::vector<ConfigFigures> samplingConfigs() {
  return {samplingConfig("clkbufkapwr_2 x1", kSlopeLow * kInside),
          samplingConfig("clkbufkapwr_2 x4", kSlopeHigh * kPast)};
}

void setRmsRatio(ErrorLawRow *r, double ratio) { r->predicted_rms = r->rms_err / ratio; }

TEST(OneAmongMany, SamplingAllJustInside) {
  SamplingFigures f = samplingFigures(samplingConfigs());
  EXPECT_GE(f.law.worst_rms_ratio, kRmsRatioLow);
  EXPECT_LE(f.law.worst_rms_ratio, kRmsRatioHigh);
  EXPECT_GE(f.slope, kSlopeLow);
  EXPECT_LE(f.slope, kSlopeHigh);
  EXPECT_LE(f.err_ref, kErrVsReferenceBound);
  EXPECT_GE(f.law.exceed.p_value, kExceedPValueBound);
}

TEST(OneAmongMany, SamplingRmsRatioOneRowAbove) {
  std::vector<ConfigFigures> c = samplingConfigs();
  setRmsRatio(&c[1].rows[3], kRmsRatioHigh * kPast);
  EXPECT_GT(samplingFigures(c).law.worst_rms_ratio, kRmsRatioHigh);
}

TEST(OneAmongMany, SamplingRmsRatioOneRowBelow) {
  std::vector<ConfigFigures> c = samplingConfigs();
  setRmsRatio(&c[0].rows[0], kRmsRatioLow * kInside);
  EXPECT_LT(samplingFigures(c).law.worst_rms_ratio, kRmsRatioLow);
}

TEST(OneAmongMany, SamplingSlopeOneConfigBelow) {
  std::vector<ConfigFigures> c = samplingConfigs();
  c[1] = samplingConfig(c[1].name, kSlopeLow * kPast);
  EXPECT_LT(samplingFigures(c).slope, kSlopeLow);
}

TEST(OneAmongMany, SamplingSlopeOneConfigAbove) {
  std::vector<ConfigFigures> c = samplingConfigs();
  c[0] = samplingConfig(c[0].name, kSlopeHigh * kInside);
  EXPECT_GT(samplingFigures(c).slope, kSlopeHigh);
}

TEST(OneAmongMany, SamplingErrVsReferenceTrrAbove) {
  std::vector<ConfigFigures> c = samplingConfigs();
  c[1].err_trr = kErrVsReferenceBound * kPast;
  EXPECT_GT(samplingFigures(c).err_ref, kErrVsReferenceBound);
}

TEST(OneAmongMany, SamplingErrVsReferenceTrrBelow) {
  std::vector<ConfigFigures> c = samplingConfigs();
  c[0].err_trr = -kErrVsReferenceBound * kPast;
  EXPECT_GT(samplingFigures(c).err_ref, kErrVsReferenceBound);
}

TEST(OneAmongMany, SamplingErrVsReferenceTffAbove) {
  std::vector<ConfigFigures> c = samplingConfigs();
  c[0].err_tff = kErrVsReferenceBound * kPast;
  EXPECT_GT(samplingFigures(c).err_ref, kErrVsReferenceBound);
}

TEST(OneAmongMany, SamplingErrVsReferenceTffBelow) {
  std::vector<ConfigFigures> c = samplingConfigs();
  c[1].err_tff = -kErrVsReferenceBound * kPast;
  EXPECT_GT(samplingFigures(c).err_ref, kErrVsReferenceBound);
}

// The exceed-3x p-value of the 2 x 5 rows' repeats when one row holds
// `count` repeats beyond 3x at probability `p_row` and the other nine none
// at kPExceed, from the trials themselves.
double exceedPValue(int count, double p_row) {
  std::vector<double> p(9 * kRepeats, kPExceed);
  p.insert(p.end(), kRepeats, p_row);
  return twoSidedPValue(poissonBinomialPmf(p), static_cast<size_t>(count));
}

// The row probability in [lo, hi] at which exceedPValue(count, .) is
// `target`, by bisection; the p-value must be continuous and monotone over
// [lo, hi] (a two-sided p-value steps where an outcome of the other tail
// joins it).
double rowProbabilityFor(int count, double target, double lo, double hi) {
  bool rising = exceedPValue(count, hi) > exceedPValue(count, lo);
  for (int i = 0; i < 40; ++i) {
    double mid = 0.5 * (lo + hi);
    ((exceedPValue(count, mid) < target) == rising ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

// The pooled p-value with row `row` of configuration `config` holding
// `count` repeats beyond 3x at the probability that puts the p-value at
// `target`; `lo`, `hi` bracket that probability.
double pooledExceedPValue(size_t config, size_t row, int count, double target, double lo,
                          double hi) {
  double p = rowProbabilityFor(count, target, lo, hi);
  EXPECT_NEAR(exceedPValue(count, p), target, 1e-6 * target) << "the bracket misses the target";
  std::vector<ConfigFigures> c = samplingConfigs();
  c[config].rows[row].exceed_3x = count;
  c[config].rows[row].p_exceed_3x = p;
  c[config].rows[row].exceed_3x_expected = kRepeats * p;
  return samplingFigures(c).law.exceed.p_value;
}

// Too many beyond 3x in one row: 6 of 200 at a probability near 0.007.
TEST(OneAmongMany, SamplingExceedOneRowTooManyJustInside) {
  double p_value = pooledExceedPValue(1, 2, 6, kExceedPValueBound * kPast, 0.005, 0.0075);
  EXPECT_GE(p_value, kExceedPValueBound);
}

TEST(OneAmongMany, SamplingExceedOneRowTooManyPast) {
  double p_value = pooledExceedPValue(1, 2, 6, kExceedPValueBound * kInside, 0.005, 0.0075);
  EXPECT_LT(p_value, kExceedPValueBound);
}

// Too few beyond 3x in one row: 2 of 200 at a probability near 0.044.
TEST(OneAmongMany, SamplingExceedOneRowTooFewJustInside) {
  double p_value = pooledExceedPValue(0, 0, 2, kExceedPValueBound * kPast, 0.0432, 0.0445);
  EXPECT_GE(p_value, kExceedPValueBound);
}

TEST(OneAmongMany, SamplingExceedOneRowTooFewPast) {
  double p_value = pooledExceedPValue(0, 0, 2, kExceedPValueBound * kInside, 0.0432, 0.0445);
  EXPECT_LT(p_value, kExceedPValueBound);
}

// --- Threshold counting ---------------------------------------------------

// threshold.agrees == true (scripts/bounds.txt; request, Acceptance: item
// 7's sigma agrees with item 6 within the interval 16 chains set).
constexpr bool kThresholdAgrees = true;
// threshold_t64.agrees == true (scripts/bounds.txt; request, Acceptance and
// Priority 2, item 7: the 64 chains' own sigma, both edges).
constexpr bool kThresholdT64Agrees = true;
constexpr double kSigma = 4e-12;       // the fit's sigma and the chains' own, s
constexpr double kConfidence = 0.95;   // ThresholdOptions::confidence

// One launch edge as analyzeEdge leaves it: the fit converged at kSigma
// over `chains`, its interval and the chains' own the same, both
// predictions (driver + chain, the chain's share) at `pred`.
EdgeAnalysis thresholdEdge(bool rising, int chains, double pred) {
  EdgeAnalysis a;
  a.rising = rising;
  a.ml.ok = true;
  a.ml.sigma = kSigma;
  a.sigma_true = kSigma;
  a.ci = sigmaConfidenceInterval(kSigma, chains, kConfidence);
  a.ci_true = a.ci;
  a.sigma_pred_path = pred;
  a.sigma_pred_chain = pred;
  return a;
}

SigmaInterval thresholdInterval(int chains) {
  return sigmaConfidenceInterval(kSigma, chains, kConfidence);
}

// The gate's sweep (16 chains): rise just inside the top, fall just inside
// the bottom of the interval.
EdgeAnalysis sweepRise() { return thresholdEdge(true, 16, thresholdInterval(16).high * kInside); }
EdgeAnalysis sweepFall() { return thresholdEdge(false, 16, thresholdInterval(16).low * kPast); }

TEST(OneAmongMany, ThresholdAllJustInside) {
  EXPECT_EQ(thresholdAgrees(sweepRise(), sweepFall(), false), kThresholdAgrees);
}

TEST(OneAmongMany, ThresholdRiseAboveInterval) {
  EdgeAnalysis rise = sweepRise();
  rise.sigma_pred_path = rise.ci.high * kPast;
  EXPECT_NE(thresholdAgrees(rise, sweepFall(), false), kThresholdAgrees);
}

TEST(OneAmongMany, ThresholdRiseBelowInterval) {
  EdgeAnalysis rise = sweepRise();
  rise.sigma_pred_path = rise.ci.low * kInside;
  EXPECT_NE(thresholdAgrees(rise, sweepFall(), false), kThresholdAgrees);
}

TEST(OneAmongMany, ThresholdFallAboveInterval) {
  EdgeAnalysis fall = sweepFall();
  fall.sigma_pred_path = fall.ci.high * kPast;
  EXPECT_NE(thresholdAgrees(sweepRise(), fall, false), kThresholdAgrees);
}

TEST(OneAmongMany, ThresholdFallBelowInterval) {
  EdgeAnalysis fall = sweepFall();
  fall.sigma_pred_path = fall.ci.low * kInside;
  EXPECT_NE(thresholdAgrees(sweepRise(), fall, false), kThresholdAgrees);
}

TEST(OneAmongMany, ThresholdFallFitFailed) {
  EdgeAnalysis fall = sweepFall();
  fall.ml.ok = false;
  EXPECT_NE(thresholdAgrees(sweepRise(), fall, false), kThresholdAgrees);
}

// A sweep judges driver + chain against the fit, not the chain's share.
TEST(OneAmongMany, ThresholdSweepChainShareNotJudged) {
  EdgeAnalysis fall = sweepFall();
  fall.sigma_pred_chain = fall.ci.low * kInside;
  EXPECT_EQ(thresholdAgrees(sweepRise(), fall, false), kThresholdAgrees);
}

// The gate's delays-only run (64 chains, no sweep, no fit): the chain's
// share against the chains' own interval; driver + chain not judged.
EdgeAnalysis t64Edge(bool rising, double pred) {
  EdgeAnalysis a = thresholdEdge(rising, 64, pred);
  a.ml.ok = false;
  a.sigma_pred_path = 0.0;
  return a;
}
EdgeAnalysis t64Rise() { return t64Edge(true, thresholdInterval(64).low * kPast); }
EdgeAnalysis t64Fall() { return t64Edge(false, thresholdInterval(64).high * kInside); }

TEST(OneAmongMany, ThresholdT64AllJustInside) {
  EXPECT_EQ(thresholdAgrees(t64Rise(), t64Fall(), true), kThresholdT64Agrees);
}

TEST(OneAmongMany, ThresholdT64RiseAboveInterval) {
  EdgeAnalysis rise = t64Rise();
  rise.sigma_pred_chain = rise.ci_true.high * kPast;
  EXPECT_NE(thresholdAgrees(rise, t64Fall(), true), kThresholdT64Agrees);
}

TEST(OneAmongMany, ThresholdT64RiseBelowInterval) {
  EdgeAnalysis rise = t64Rise();
  rise.sigma_pred_chain = rise.ci_true.low * kInside;
  EXPECT_NE(thresholdAgrees(rise, t64Fall(), true), kThresholdT64Agrees);
}

TEST(OneAmongMany, ThresholdT64FallAboveInterval) {
  EdgeAnalysis fall = t64Fall();
  fall.sigma_pred_chain = fall.ci_true.high * kPast;
  EXPECT_NE(thresholdAgrees(t64Rise(), fall, true), kThresholdT64Agrees);
}

TEST(OneAmongMany, ThresholdT64FallBelowInterval) {
  EdgeAnalysis fall = t64Fall();
  fall.sigma_pred_chain = fall.ci_true.low * kInside;
  EXPECT_NE(thresholdAgrees(t64Rise(), fall, true), kThresholdT64Agrees);
}

}  // namespace
}  // namespace aproscal
