// The chip experiment of Yang, Gao and Yu, «Research on a Measurement
// Circuit for UDSM CMOS Process Parameter Variation», section 4 (36 chips of
// the 63-structure array of its section 3, Fig. 2), in simulation: D dies,
// each one draw of the kit's process statistics (mc/ProcessDraw.hh) shared
// by its S Rosc/Inv structures (RoscArray.hh's deck, one deck per die),
// each structure its own mismatch draw (setseed/reset). Per structure: t_inv
// by 2a and 2b, chain-mode leakage, P_dyn in oscillation. Per die: a direct
// per-arc reference of the inverter at the die's draw with mismatch off
// (decks/die_arc.sp), against which the die's mean 2a and 2b readings are
// judged. Over all: the statistics of «Measurement Circuit for UDSM CMOS
// Process Parameter Variation», section 4 (request, Priority 2, item 8),
// split into die-to-die and within-die variance; and the ss, tt and ff
// corner libraries' predictions of t_c and leakage placed in the die
// distribution.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "mc/ProcessDraw.hh"
#include "methods/study/RoscArray.hh"
#include "util/Json.hh"

namespace aproscal {

struct DiesOptions {
  std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
  std::string enable = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
  std::string lib_path = "out/tt/aproscal__tt_025C_1v80.lib";  // 2b's t_gate, tt prediction
  std::string corner = "tt_025C_1v80";
  int dies = 10, structures = 16, stages = 25;
  long seed = 1;
  std::string work_dir = "out/study/dies";
  // Process corners (at the dies' temperature and voltage) whose Liberty
  // predicts t_c and leakage, "ss" and "ff": characterized here (the
  // inverter and the gate, no timing checks) unless given as NAME=PATH.
  std::map<std::string, std::string> corner_libs;
};

// One drawn parameter: the kit's statistics and its nominal value in the
// die section (read by ngspice, decks/die_probe.sp).
struct ProcessParam {
  ProcessVary vary;
  double nominal = 0.0;
};

// One die.
struct DieResult {
  int die = 0;
  std::vector<double> z, values;         // per ProcessParam
  double t_ref_rise = 0.0, t_ref_fall = 0.0, t_ref = 0.0;  // per-arc, mismatch off
  std::vector<RoscSample> samples;       // its S structures
  double t_c = 0.0, t_inv_2a = 0.0, t_inv_2b = 0.0, t_inv_meas = 0.0;  // means
  double leak_stage = 0.0;               // mean inverter leakage per stage, W
  double p_dyn = 0.0, p_leak = 0.0;      // means over the structures, W
  double err_2a = 0.0, err_2b = 0.0;     // the means against t_ref
};

// A corner library's prediction of the structure (OpenSTA's ring period at
// the Liberty's pin loads; the chain's leakage per stage from its
// leakage_power).
struct CornerPrediction {
  std::string name, corner, lib;
  double t_c = 0.0, t_inv_2a = 0.0, leak_stage = 0.0;
  double t_c_quantile = 0.0, leak_quantile = 0.0;  // fraction of dies below
};

struct DiesResult {
  std::string section;
  std::vector<ProcessParam> params;
  std::vector<std::string> unmodelled;  // statistics names no model file defines
  RoscNominal nominal;
  std::vector<DieResult> dies;
  std::vector<CornerPrediction> corners;
  double cpu_s = 0.0, wall_s = 0.0;
};

// Pure: a die's means over its structures and its errors against t_ref
// (set t_ref_* and samples first); `n` stages.
void summarizeDie(DieResult &d, int n);

// The dies' worst errors, the figures dies.json bounds (request, Acceptance:
// method 2 with the gate correction within 5 %, under the variation of
// request, Priority 2, item 8). Pure: the worst |err_2a| and |err_2b| over
// the dies (a die's mean reading against its own per-arc reference:
// method_err_2a_worst, method_err_2b_worst) and the worst |err_2b| over
// every structure of every die against the structure's own measured stage
// delay (worst_err_2b_vs_meas); 0 for no dies.
struct DiesWorst {
  double err_2a = 0.0, err_2b = 0.0;  // over the dies
  double err_2b_vs_meas = 0.0;        // over every structure of every die
};
DiesWorst worstDieErrors(const std::vector<DieResult> &dies);

// Pure: throws naming the die and structure unless every structure of a
// die read back the die's drawn values (relative 1e-5, ngspice's print) and
// two dies differ.
void checkDrawShared(const std::vector<DieResult> &dies, const std::vector<ProcessParam> &params);

// Runs everything (progress on stderr). Throws aproscal::Error naming the
// deck, die and structure on any failed run or measure.
DiesResult runDies(const DiesOptions &opt);

// The JSON (no times: the same seed gives the same bytes) and the report.
Json diesJson(const DiesOptions &opt, const DiesResult &r);
std::string diesMarkdown(const DiesOptions &opt, const DiesResult &r, const Json &j);

}  // namespace aproscal
