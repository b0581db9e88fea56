// In-context path sigma from item 6's tables: first-order propagation of
// mismatch through a path whose stages' delays and output slews depend on
// their own mismatch and on their input slew. An LVF table gives a stage's
// sigma at an ideal input ramp; in a path the input slew itself varies
// (the previous stage's own mismatch), so a stage inherits part of its
// predecessor's spread and neighbouring delays correlate. The independent-
// stage sum (what POCV adds up) leaves both out.
#pragma once

#include <string>
#include <vector>

#include "liberty/Library.hh"

namespace aproscal {

// One stage, linearized at its nominal in-path point. Slews are the
// library's transition values (the NLDM index and the transition tables'
// convention).
struct LinearStage {
  double sigma_delay = 0.0;     // own mismatch sigma of the delay, s
  double sigma_slew = 0.0;      // own mismatch sigma of the output slew, s
  double ddelay_dslew = 0.0;    // d(delay) / d(input slew)
  double dslew_dslew = 0.0;     // d(output slew) / d(input slew)
  // Correlation of the stage's own delay and own slew deviations: LVF does
  // not carry it; 1 when one device's mismatch moves both (a switching
  // transistor), 0 for the other bound.
  double rho = 1.0;
};

struct LinearPathSigma {
  double sigma = 0.0;              // the path delay's sigma, s
  double sigma_independent = 0.0;  // sqrt(sum sigma_delay^2): stages independent, ideal slews
  std::vector<double> stage_sigma; // each stage's delay sigma in the path
  std::vector<double> lag1_corr;   // corr(d_k, d_k+1), one per neighbour pair
  double variance_ratio = 0.0;     // Var(path) / sum Var(stage) (in the path)
  // sigma_from[k]: the sigma of the delays of stages k .. n-1 (a tail of
  // the path, its slew spread inherited from the stages before it).
  std::vector<double> sigma_from;
};

// Propagates to first order: with xi_k, eta_k independent unit normals,
//   ds_k = sigma_slew_k (rho xi_k + sqrt(1 - rho^2) eta_k) + dslew_dslew_k ds_{k-1}
//   dd_k = sigma_delay_k xi_k + ddelay_dslew_k ds_{k-1},
// ds_0 = input_slew_sigma * zeta (the path's launch). Pure (Eigen).
LinearPathSigma propagateLinear(const std::vector<LinearStage> &stages,
                                double input_slew_sigma = 0.0);

// One stage of a path in a Liberty that holds NLDM and LVF tables (the
// Monte Carlo library): the arc and the edge its output makes, and the load.
struct PathStage {
  std::string name;
  const TimingArc *arc = nullptr;
  bool output_rises = false;
  double load = 0.0;  // F
};

struct PathSigma {
  LinearPathSigma linear;
  std::vector<LinearStage> stages;  // the linearization, for the report
  std::vector<double> slew_in;      // nominal input slew of each stage, s
  std::vector<double> delay;        // nominal delay of each stage, s
  double delay_total = 0.0;
  double slew_end = 0.0;            // the last stage's output slew, s
};

// Walks the path from `input_slew` through the NLDM tables (cell_rise/
// fall, rise/fall_transition), takes each stage's sigma from its
// ocv_sigma_* tables (early_and_late, else the rms of early and late) at
// that point, the slopes by central differences of the tables' bilinear
// interpolation (+-5 % of the slew), then propagateLinear. Throws when an
// arc lacks a table, naming the stage.
PathSigma pathSigma(const std::vector<PathStage> &path, double input_slew, double rho = 1.0);

// Appends a timing check at the path's end (a flop's setup) as a last
// stage: its constraint adds to the path; its sigma is ocv_sigma_<edge>_
// constraint and its slope in the data slew comes from the nominal
// <edge>_constraint table (index_1 the clock's slew, index_2 the data's,
// here the path's end slew); `linear` is recomputed. Throws naming `name`
// when a table is missing.
void appendCheck(PathSigma &p, const std::string &name, const TimingArc &check, bool data_rises,
                 double clock_slew);

// An ocv_sigma table read at (slew, load): early_and_late, else the rms
// of early and late; throws naming `where` when neither is there.
double lvfSigmaAt(const TimingArc &arc, const std::string &table, double slew, double load,
                  const std::string &where);

}  // namespace aproscal
