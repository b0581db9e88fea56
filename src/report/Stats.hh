// Small statistics helpers. Pure functions.
#pragma once

#include <vector>

namespace aproscal {

// Median (mean of the middle two for even sizes); NaN for an empty input.
double median(std::vector<double> v);
double maxAbs(const std::vector<double> &v);
double mean(const std::vector<double> &v);
// Sample standard deviation (n - 1); NaN below two values.
double stddev(const std::vector<double> &v);
double minOf(const std::vector<double> &v);
double maxOf(const std::vector<double> &v);
// (max - min) / min, the spread of «Research on a Measurement Circuit for
// UDSM CMOS Process Parameter Variation», section 4.
double spread(const std::vector<double> &v);

}  // namespace aproscal
