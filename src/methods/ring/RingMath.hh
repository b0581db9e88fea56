// The ring-oscillator derivations of Yang, Gao and Yu, «Research on a
// Measurement Circuit for UDSM CMOS Process Parameter Variation» (section 3,
// eq. (1)-(3)) and their checks, as pure functions (numbers in, numbers
// out) so that unit tests cover them without a simulator.
//
// A ring of n inverters closed by a non-inverting enable gate carries one
// edge at a time. Each half period one edge runs once around the ring; the
// next half period the opposite edge does. Over a whole period every stage
// therefore switches once rising and once falling, so with per-stage delays
// taken at each stage's own in-ring input slew and load
//   t_c = sum_k (rise_k + fall_k) + (gate_rise + gate_fall)
//   t_c / 2 = n * t_inv + t_gate
// holds exactly when t_inv is the mean over the stages of mean(rise, fall)
// and t_gate is mean(gate rise, gate fall). A single half period is not
// n * t_inv + t_gate on its own: it holds (n+1)/2 edges of one direction and
// (n-1)/2 of the other, so the two halves differ by the rise/fall asymmetry.
#pragma once

#include <string>
#include <vector>

#include "util/Json.hh"
#include "validate/Fault.hh"

namespace aproscal {

// The formula of «Measurement Circuit for UDSM CMOS Process Parameter
// Variation», section 3, eq. (3): t_inv = t_c / (2 (n + extra_stages)),
// extra_stages = 2 stating that the enable gate is worth two inverters.
double tInvFormula(double t_c, int n, int extra_stages = 2);

// The enable cell's own delay in place of the two-inverter assumption:
// t_inv = (t_c / 2 - t_gate) / n.
double tInvGateCorrected(double t_c, int n, double t_gate);

// Relative error (estimate - reference) / reference.
double relErr(double estimate, double reference);

// Error the eq. (3) formula («Measurement Circuit for UDSM CMOS Process
// Parameter Variation», section 3) makes when t_c / 2 = n t_inv + t_gate:
// (t_gate - 2 t_inv) / ((n + 2) t_inv). (Written with t_c's full gate delay,
// 2 t_gate, this is (2 t_gate - 4 t_inv) / (2 (n + 2) t_inv): the same.)
double predictedFormulaError(int n, double t_inv, double t_gate);

// A straight line y = slope * x + intercept.
struct LineFit {
  double slope = 0.0, intercept = 0.0;
  double rms_residual = 0.0;
  int points = 0;
};

// Least-squares line through (x, y) with Eigen. Throws aproscal::Error when
// the sizes differ or fewer than two distinct x are given.
LineFit fitLine(const std::vector<double> &x, const std::vector<double> &y);

// 2c: the fit t_c / 2 = n t_inv + t_0 over calibration rings; its slope is
// t_inv.
LineFit fitHalfPeriod(const std::vector<int> &n, const std::vector<double> &t_c);

// One edge's per-stage delays of a ring: the period implied by them
// (sum of rise + fall over stages and gate).
struct StageDelay {
  double rise = 0.0, fall = 0.0;  // output edges
  double mean() const { return 0.5 * (rise + fall); }
};
double periodFromDelays(const std::vector<StageDelay> &stages, const StageDelay &gate);
// Mean over the stages of mean(rise, fall): the t_inv that makes
// t_c / 2 = n t_inv + t_gate exact.
double meanStageDelay(const std::vector<StageDelay> &stages);
// The length of the half period that starts with the gate output rising:
// stages alternate fall, rise, ... then the gate's output falls.
double halfPeriodGateRising(const std::vector<StageDelay> &stages, const StageDelay &gate);

// The 2a prediction check: the measured error of the formula (with
// `extra_stages` as the formula uses it) against the error predicted from
// the gate delay; passes when they agree within `tolerance` (absolute, as a
// fraction: 0.02 is 2 percentage points).
struct PredictionCheck {
  int n = 0;
  double measured = 0.0;   // relErr(tInvFormula(t_c, n, extra), t_inv_ref)
  double predicted = 0.0;  // predictedFormulaError(n, t_inv_ref, t_gate)
  double diff = 0.0;       // |measured - predicted|
  double tolerance = 0.02;
  bool pass = false;
};
PredictionCheck checkFormulaPrediction(double t_c, int n, double t_inv_ref, double t_gate,
                                       int extra_stages = 2, double tolerance = 0.02);

// Planted fault: the eq. (3) formula («Measurement Circuit for UDSM CMOS
// Process Parameter Variation», section 3) with its +2 dropped, t_c / (2 n),
// run through the 2a prediction check. The check must fail on the number
// (caught = true, by = "value"); at n = 11 the difference is about 20 %.
// Throws nothing: a non-finite or non-positive input gives
// by = "error: ..." and caught = false.
FaultOutcome ringFormulaWithoutPlusTwoFault(double t_c, int n, double t_inv_ref,
                                            double t_gate, double tolerance = 0.02);

// The same fault from an `aproscal ring` JSON report (its rows carry n, t_c,
// t_inv_ref and t_gate), at the row whose n is closest to `n`.
FaultOutcome ringFormulaWithoutPlusTwoFault(const Json &ring_report, int n = 11);

// The odd stage counts the ring sweep uses by default (11 ... 99) and the
// calibration subset of the fit; the rest are held out.
std::vector<int> defaultStageCounts();
std::vector<int> defaultCalibrationCounts();

// Parses "11,15,21" into stage counts. Throws naming `option` on a value
// that is not a positive integer.
std::vector<int> parseCounts(const std::string &text, const std::string &option);

}  // namespace aproscal
