// Compares a characterized library with a reference library (the kit's)
// table by table: relative error per point, median and worst per table, per
// arc and overall.
#pragma once

#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "util/Json.hh"

namespace aproscal {

struct TableComparison {
  std::string cell, arc, table;
  std::vector<double> rel_err;  // (ours - ref) / ref per point
  double median_rel_err = 0.0;  // median of |rel_err|
  double max_rel_err = 0.0;     // max of |rel_err|
};

struct ScalarComparison {
  std::string cell, what;  // e.g. "A rise_capacitance", "leakage !A"
  double ours = 0.0, reference = 0.0, rel_err = 0.0;
};

struct Comparison {
  std::vector<TableComparison> tables;        // delay arcs x 4 tables
  std::vector<TableComparison> constraints;   // timing checks (reported only)
  std::vector<TableComparison> power;         // internal power (reported only)
  std::vector<ScalarComparison> scalars;      // pin caps, leakage
  double median_rel_err = 0.0;  // over every point of `tables`
  double max_rel_err = 0.0;
  std::vector<std::string> missing;  // arcs or tables without a counterpart
};

// The library's median, compare.json's median_rel_err (request, Acceptance:
// at most 25 % against the shipped tt tables, 10 % once the netlists are
// extracted). Pure: the median |rel_err| over every point of `tables`
// pooled, not the median of their medians; NaN for no points.
double pooledMedianRelErr(const std::vector<TableComparison> &tables);

// Bilinear interpolation (linear extrapolation outside the grid), as STA
// tools read a table.
double lookup(const Table &t, double x1, double x2);

// Compares every delay arc's cell_rise/cell_fall/rise_transition/
// fall_transition, the timing checks, internal power summed over rails, pin
// capacitance and leakage of the cells both libraries hold.
Comparison compareLibraries(const Library &ours, const Library &ref);

Json comparisonJson(const Comparison &c, const std::string &ours_path,
                    const std::string &ref_path);
std::string comparisonMarkdown(const Comparison &c, const std::string &title);

}  // namespace aproscal
