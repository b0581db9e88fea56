// The ring-oscillator method (request, Priority 1, item 2). For each odd
// stage count n ngspice gives the period t_c of the ring; OpenSTA on our
// reference Liberty gives the in-ring reference t_inv and the gate delay;
// three derivations (2a the formula of Yang, Gao and Yu, «Research on a
// Measurement Circuit for UDSM CMOS Process Parameter Variation», section
// 3, eq. (3); 2b the gate-corrected formula; 2c a line fitted on
// calibration rings) are scored against the reference.
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/ring/RingMath.hh"
#include "methods/ring/RingSta.hh"
#include "util/Json.hh"

namespace aproscal {

// What every run on the ring structure (ring, chain, beat) is given: the
// inverter and enable cells, the Liberty the reference reads, the corner,
// where decks and logs go, the decks' accuracy.
struct RingRunOptions {
  std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
  std::string enable = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
  std::string lib_path = "out/tt/aproscal__tt_025C_1v80.lib";
  std::string corner = "tt_025C_1v80";
  std::string work_dir;
  Accuracy accuracy = ringAccuracy();
};

struct RingOptions : RingRunOptions {
  RingOptions() { work_dir = "out/ring"; }
  std::vector<int> stages = defaultStageCounts();
  std::vector<int> calibration = defaultCalibrationCounts();
  RingWindow window;
  double prediction_tolerance = 0.02;  // 2a measured vs predicted, absolute
};

// "clkinvkapwr_4" or the full name -> "sky130_fd_sc_hd__lpflow_clkinvkapwr_4".
std::string lpflowCellName(const std::string &short_or_full);

// What every ring run shares: the library, the cells, the bench.
struct RingContext {
  Library lib;           // --lib, the two cells only
  const Cell *inv = nullptr, *gate = nullptr;
  RingSpec spec;         // n set per ring
  Corner corner;
  std::unique_ptr<Bench> bench;
  RingStaSetup sta;

  RingContext(const std::string &inverter, const std::string &enable,
              const std::string &lib_path, const std::string &corner_name,
              const std::string &work_dir, const Accuracy &acc);
  RingContext(const RingContext &) = delete;
  RingContext &operator=(const RingContext &) = delete;
  RingSpec ring(int n) const;
};

struct RingRow {
  int n = 0;
  bool calibration = false;
  double t_c = 0.0, t_c_sta = 0.0;
  double t_inv_ref = 0.0, t_inv_mid = 0.0, t_gate = 0.0;
  StageDelay mid;  // the middle stage's STA delays (output edges)
  double t_inv_formula = 0.0, t_inv_gate_corrected = 0.0, t_inv_fit = 0.0;
  // 2a and 2b against t_inv_ref (the stage mean, which t_c/2 = n t_inv +
  // t_gate holds exactly); 2c against t_inv_mid (its slope is one more
  // middle stage), err_fit_vs_mean against t_inv_ref.
  double err_formula = 0.0, err_gate_corrected = 0.0, err_fit = 0.0, err_fit_vs_mean = 0.0;
  PredictionCheck prediction;
};

struct RingResult {
  std::vector<RingRow> rows;
  LineFit fit;
  double worst_err_gate_corrected_heldout = 0.0, worst_err_fit_heldout = 0.0;
  double worst_err_gate_corrected = 0.0, worst_err_formula = 0.0;
  double worst_prediction_diff = 0.0;
  bool prediction_pass = false;
  double wall_s = 0.0;
  Json json;
  std::string markdown;
};

// The worst figures over the rows, one per stage count n; pure. The
// acceptance's (ring.json, request, Acceptance and Priority 1, item 2):
// |2b| and |2c| over the n not used in calibration
// (worst_err_gate_corrected_heldout, worst_err_fit_heldout) and the 2a
// prediction's |measured - predicted| over every n
// (worst_formula_prediction_diff); beside them |2a| and |2b| over every n
// and whether every n's prediction check passed.
struct RingWorst {
  double gate_corrected_heldout = 0.0, fit_heldout = 0.0;
  double gate_corrected = 0.0, formula = 0.0;
  double prediction_diff = 0.0;
  bool prediction_pass = true;
};
RingWorst ringWorst(const std::vector<RingRow> &rows);

// Runs STA and one deck per n (in the NgspiceRunner pool), then the
// derivations. Throws aproscal::Error on any failed run or measure, on an
// even n, or when the calibration set is not a subset of the stages with
// at least two members and one held-out n.
RingResult runRing(const RingOptions &opt);

// Derivations from measured periods and STA references; pure. `t_c`,
// `timing` in the order of `n`.
RingResult deriveRing(const std::vector<int> &n, const std::vector<double> &t_c,
                      const std::vector<RingTiming> &timing,
                      const std::vector<int> &calibration, double prediction_tolerance);

}  // namespace aproscal
