// Normal and chi-square distributions for the statistics of the study.
// Pure functions.
#pragma once

namespace aproscal {

double normalCdf(double z);
// Inverse of normalCdf for 0 < p < 1 (Acklam's rational approximation,
// refined by one Newton step: |error| < 1e-12).
double normalQuantile(double p);

// Regularized lower incomplete gamma P(a, x).
double regularizedGammaP(double a, double x);
// Chi-square CDF with k degrees of freedom.
double chiSquareCdf(double x, double k);
// Its inverse for 0 < p < 1, by bisection on chiSquareCdf.
double chiSquareQuantile(double p, double k);

// Two-sided confidence interval of a normal population's sigma from a
// sample sigma `s` of `n` values (chi-square on n - 1 degrees of freedom).
struct SigmaInterval {
  double low = 0.0, high = 0.0;
};
SigmaInterval sigmaConfidenceInterval(double s, int n, double confidence);

}  // namespace aproscal
