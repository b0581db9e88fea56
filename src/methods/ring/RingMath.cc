// The ring-oscillator formulas (t_inv from t_c, the gate correction, the
// line fit, the 2a prediction) as pure functions.
#include "methods/ring/RingMath.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include <Eigen/Dense>

#include "util/Error.hh"

namespace aproscal {

double tInvFormula(double t_c, int n, int extra_stages) {
  return t_c / (2.0 * (n + extra_stages));
}

double tInvGateCorrected(double t_c, int n, double t_gate) { return (0.5 * t_c - t_gate) / n; }

double relErr(double estimate, double reference) { return (estimate - reference) / reference; }

double predictedFormulaError(int n, double t_inv, double t_gate) {
  return (t_gate - 2.0 * t_inv) / ((n + 2) * t_inv);
}

LineFit fitLine(const std::vector<double> &x, const std::vector<double> &y) {
  if (x.size() != y.size())
    throw Error("line fit: " + std::to_string(x.size()) + " x values but " +
                std::to_string(y.size()) + " y values");
  std::set<double> distinct(x.begin(), x.end());
  if (distinct.size() < 2)
    throw Error("line fit: needs at least two distinct x values, got " +
                std::to_string(distinct.size()) + "; give more calibration points");
  Eigen::MatrixXd a(x.size(), 2);
  Eigen::VectorXd b(x.size());
  for (size_t i = 0; i < x.size(); ++i) {
    a(i, 0) = x[i];
    a(i, 1) = 1.0;
    b(i) = y[i];
  }
  Eigen::Vector2d p = a.colPivHouseholderQr().solve(b);
  LineFit f;
  f.slope = p(0);
  f.intercept = p(1);
  f.points = static_cast<int>(x.size());
  f.rms_residual = std::sqrt((a * p - b).squaredNorm() / x.size());
  return f;
}

LineFit fitHalfPeriod(const std::vector<int> &n, const std::vector<double> &t_c) {
  std::vector<double> x, y;
  for (int k : n) x.push_back(k);
  for (double t : t_c) y.push_back(0.5 * t);
  return fitLine(x, y);
}

double periodFromDelays(const std::vector<StageDelay> &stages, const StageDelay &gate) {
  double t = gate.rise + gate.fall;
  for (const StageDelay &s : stages) t += s.rise + s.fall;
  return t;
}

double meanStageDelay(const std::vector<StageDelay> &stages) {
  if (stages.empty()) throw Error("ring: no stages to average");
  double t = 0.0;
  for (const StageDelay &s : stages) t += s.mean();
  return t / stages.size();
}

double halfPeriodGateRising(const std::vector<StageDelay> &stages, const StageDelay &gate) {
  double t = 0.0;
  bool rising_in = true;  // the gate output, stage 1's input, rises
  for (const StageDelay &s : stages) {
    t += rising_in ? s.fall : s.rise;
    rising_in = !rising_in;
  }
  // The last stage's output edge drives the non-inverting gate.
  return t + (rising_in ? gate.rise : gate.fall);
}

PredictionCheck checkFormulaPrediction(double t_c, int n, double t_inv_ref, double t_gate,
                                       int extra_stages, double tolerance) {
  PredictionCheck c;
  c.n = n;
  c.measured = relErr(tInvFormula(t_c, n, extra_stages), t_inv_ref);
  c.predicted = predictedFormulaError(n, t_inv_ref, t_gate);
  c.diff = std::fabs(c.measured - c.predicted);
  c.tolerance = tolerance;
  c.pass = c.diff <= tolerance;
  return c;
}

FaultOutcome ringFormulaWithoutPlusTwoFault(double t_c, int n, double t_inv_ref, double t_gate,
                                            double tolerance) {
  FaultOutcome f;
  f.name = "ring formula without +2";
  f.arc = "ring n=" + std::to_string(n) + " 2a prediction";
  f.tolerance = tolerance;
  bool sane = std::isfinite(t_c) && std::isfinite(t_inv_ref) && std::isfinite(t_gate) &&
              t_c > 0.0 && t_inv_ref > 0.0 && t_gate > 0.0 && n > 0;
  if (!sane) {
    f.by = "error: ring figures are not positive finite numbers (t_c, t_inv_ref, t_gate)";
    return f;
  }
  PredictionCheck c = checkFormulaPrediction(t_c, n, t_inv_ref, t_gate, 0, tolerance);
  f.figure = c.diff;
  f.caught = !c.pass;
  f.by = f.caught ? "value" : "";
  return f;
}

FaultOutcome ringFormulaWithoutPlusTwoFault(const Json &ring_report, int n) {
  if (!ring_report.has("rows") || ring_report["rows"].size() == 0) {
    FaultOutcome f;
    f.name = "ring formula without +2";
    f.arc = "ring 2a prediction";
    f.by = "error: the ring report has no rows; run aproscal ring --json first";
    return f;
  }
  const Json &rows = ring_report["rows"];
  size_t best = 0;
  for (size_t i = 1; i < rows.size(); ++i)
    if (std::abs(static_cast<int>(rows[i]["n"].number()) - n) <
        std::abs(static_cast<int>(rows[best]["n"].number()) - n))
      best = i;
  const Json &r = rows[best];
  return ringFormulaWithoutPlusTwoFault(r["t_c"].number(), static_cast<int>(r["n"].number()),
                                        r["t_inv_ref"].number(), r["t_gate"].number());
}

std::vector<int> defaultStageCounts() { return {11, 15, 21, 27, 35, 45, 55, 67, 81, 99}; }

std::vector<int> defaultCalibrationCounts() { return {11, 27, 55, 99}; }

std::vector<int> parseCounts(const std::string &text, const std::string &option) {
  std::vector<int> out;
  std::istringstream in(text);
  for (std::string item; std::getline(in, item, ',');) {
    char *end = nullptr;
    long v = std::strtol(item.c_str(), &end, 10);
    if (item.empty() || *end != '\0' || v <= 0)
      throw Error("--" + option + ": '" + item + "' is not a positive integer; give a comma "
                  "list such as 11,15,21");
    out.push_back(static_cast<int>(v));
  }
  if (out.empty()) throw Error("--" + option + ": empty list; give e.g. 11,15,21");
  return out;
}

}  // namespace aproscal
