// Statistics of Monte Carlo samples and the LVF (ocv_sigma_*) tables made
// from them. Pure functions.
#pragma once

#include <string>
#include <vector>

#include "liberty/Library.hh"

namespace aproscal {

struct PointStats {
  double mean = 0.0, sigma = 0.0;       // sample mean and standard deviation
  double nominal = 0.0, shift = 0.0;    // the mismatch-free run, mean - nominal
  double sigma_early = 0.0;             // from the values below the mean
  double sigma_late = 0.0;              // from the values above the mean
  double skew = 0.0;                    // sample skewness g1
};

// `x`: one quantity over the samples. The one-sided sigmas are
// sqrt(2/n * sum over one side of (x - mean)^2): both equal sigma for a
// symmetric distribution.
PointStats pointStats(const std::vector<double> &x, double nominal);

// Whether a table's distribution is skewed enough to write early and late
// sigmas apart: more than half of its points have |g1| above twice the
// standard error of g1 for n samples, sqrt(6/n).
bool skewedTable(const std::vector<PointStats> &points, int n);

// Adds ocv_sigma_<table> to `arc` over the grid of its `table`: one table
// with sigma_type early_and_late, or an early and a late one when `split`.
// Keys in TimingArc::tables are "ocv_sigma_cell_rise:early" etc.
void addSigmaTables(TimingArc &arc, const std::string &table,
                    const std::vector<PointStats> &points, bool split);

// The Liberty name of an ocv table for a timing table (cell_rise ->
// ocv_sigma_cell_rise; rise_constraint -> ocv_sigma_rise_constraint).
std::string sigmaTableName(const std::string &table);

}  // namespace aproscal
