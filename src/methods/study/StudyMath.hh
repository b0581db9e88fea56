// The study's arithmetic (request, Priority 2, item 8): the worked figures
// of «Research on a Measurement Circuit for UDSM CMOS Process Parameter
// Variation» (sections 3 and 4) and its statistics over an array of test
// structures. Pure functions: numbers in, numbers out.
#pragma once

#include <vector>

namespace aproscal {

// Delay of a chain of `stages` stages of `t_stage` each (the paper: 500
// stages at 25.1 ps make its 12.6 ns chain).
double chainDelay(int stages, double t_stage);

// The smallest relative change of a chain delay an instrument of
// `resolution` resolves (the paper: 0.2 ns on 12.6 ns is 1.6 %). Throws
// aproscal::Error unless both are positive.
double instrumentResolution(double resolution, double chain_delay);

// The paper's spread of a quantity from its extremes: (max - min) / min
// (delay 78.6 %, dynamic power 94.0 %), and its ratio max / min (leakage
// 19.5x). Throw aproscal::Error unless 0 < min <= max.
double spreadOf(double min, double max);
double ratioOf(double min, double max);

// Mean, sample sigma, extremes, spread and ratio of one quantity over the
// structures of an array.
struct SpreadStats {
  int count = 0;
  double mean = 0.0, sigma = 0.0, min = 0.0, max = 0.0;
  double spread = 0.0;  // (max - min) / min
  double ratio = 0.0;   // max / min
};
// Throws aproscal::Error naming `what` when `v` has fewer than two values,
// a non-finite value, or a minimum that is not positive.
SpreadStats spreadStats(const std::vector<double> &v, const char *what);

// The spread (max - min) / min of `count` normal samples of relative sigma
// `rel_sigma` (sigma / mean) is about rel_sigma times the expected range of
// `count` standard normals; this gives that expected range (d2 of the
// control-chart tables: 2 draws 1.128, 100 draws 5.015), by numerical
// integration of 1 - F(x)^n - (1 - F(x))^n. Throws unless count >= 2.
double expectedNormalRange(int count);

// The fraction of `v` strictly below `x` (where x sits in v's empirical
// distribution: 0 below every value, 1 above every value). Throws on an
// empty `v`.
double fractionBelow(const std::vector<double> &v, double x);

// The fraction of `v` inside [min(a, b), max(a, b)]. Throws on an empty `v`.
double fractionInside(const std::vector<double> &v, double a, double b);

}  // namespace aproscal
