// Die-to-die (process) variation from the kit's own statistics: the
// `statistics { process { vary NAME dist=... std=... } }` block that the
// kit's models_global.spice carries as a comment (its Spectre form; the
// ngspice translation keeps only part of it as AGAUSS terms, which ngspice
// redraws at every use, so they act per device, not per die). A die draws
// every listed parameter once from a seeded generator; the die's decks set
// the values as plain .param lines over the die model section
// (scripts/models: <process>_die.inc), so every device of the die shares
// them and `setseed`/`reset` redraws only the mismatch. Pure functions.
#pragma once

#include <cstdint>
#include <set>
#include <string>
#include <vector>

namespace aproscal {

// One `vary` line: gauss (absolute std, or percent of the nominal when
// `percent`) or lnorm (std of the natural log, multiplying the nominal).
struct ProcessVary {
  enum class Dist { Gauss, Lnorm };
  std::string name;
  Dist dist = Dist::Gauss;
  double std = 0.0;
  bool percent = false;
};

// The `vary` lines inside the commented `process { ... }` block of `text`
// (a model file), in order; `std=X*process_mc_factor` reads X. Throws
// naming `where` and the line when a vary line cannot be read or the
// block is absent.
std::vector<ProcessVary> parseProcessStatistics(const std::string &text,
                                                const std::string &where);

// Names that `text` (a model file) defines as plain parameters: `.param
// NAME = ...` and `+ NAME = ...` continuation lines of a .param, outside
// subcircuits (a subcircuit's .param is its own). Case-insensitive names
// are returned lower-cased.
std::set<std::string> globalParamNames(const std::string &text);

// The value of one parameter at a standard-normal draw `z`.
double processValue(const ProcessVary &v, double nominal, double z);

// `n` standard normals for die `die` of a run seeded `seed`: a 64-bit
// generator (splitmix64 of seed and die) through Box-Muller, so the same
// seed gives the same bits on every platform.
std::vector<double> dieNormals(uint64_t seed, int die, size_t n);

// Variance components of a balanced one-way layout (D groups of S values,
// row-major: value[d * S + s]) by the analysis of variance: between-group
// (die-to-die) and within-group (within-die) variance with their
// confidence intervals. Within: chi-square on D (S - 1) degrees of
// freedom. Between: (MS_between / S) from chi-square on D - 1 degrees of
// freedom less MS_within / S taken as known (its D (S - 1) degrees of
// freedom far exceed D - 1), clipped at 0.
struct VarianceComponents {
  int groups = 0, per_group = 0;
  double grand_mean = 0.0;
  double ms_between = 0.0, ms_within = 0.0;
  double var_between = 0.0, var_within = 0.0;  // estimates, >= 0
  double between_low = 0.0, between_high = 0.0;
  double within_low = 0.0, within_high = 0.0;
};
VarianceComponents varianceComponents(const std::vector<double> &values, int groups,
                                      int per_group, double confidence);

}  // namespace aproscal
