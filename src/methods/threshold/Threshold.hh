// The threshold-counting bench (request, Priority 2, item 7; Yang, Gao and
// Yu, «Research on a Measurement Circuit for UDSM CMOS Process Parameter
// Variation», section 3, Fig. 3 and 4): M chains of S lpflow_clkinvkapwr_1
// stages under the mismatch models, launched together through balanced
// drivers and sampled by one kit flop each at a swept clock period P
// (decks/threshold_chains.sp). The count of flops that caught the launch
// against P is the CDF of the chain delay; its fit (ThresholdMath.hh) gives
// sigma, compared with the mismatch-only prediction from the Monte Carlo
// LVF tables (request, Priority 2, item 6).
#pragma once

#include <string>

#include "util/Json.hh"

namespace aproscal {

struct ThresholdOptions {
  std::string corner = "tt_025C_1v80";
  int chains = 16;
  int stages = 20;
  long seed = 1;  // ngspice setseed: the mismatch realization
  // The Monte Carlo LVF Liberty (aproscal mc): per-stage sigma and the
  // prior chain-delay estimate that places the first sweep.
  std::string lvf_lib = "out/mc/aproscal__tt_025C_1v80_lvf.lib";
  std::string work_dir = "out/threshold/work";
  std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
  std::string driver = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";
  std::string flop = "sky130_fd_sc_hd__dfxtp_1";
  double launch_slew = 20e-12;  // library slew of the ideal launch and clock ramps
  int pass_points = 10;         // clock periods per launch edge and pass
  int min_inside = 8;           // periods with 0 < count < M that end the sweep
  int max_passes = 6;
  // Chains per deck (0: all): ngspice holds one model per mismatched
  // transistor instance (~0.6 MB each), so large benches split into groups.
  int chains_per_deck = 0;
  // Only the chains' own delays (one rising and one falling launch, no
  // sweep): the mismatch-only prediction checked at sizes the sweep cannot
  // afford (64 x 200).
  bool delays_only = false;
  // Also measure every stage's own delay in the first launches (S x M
  // measures per deck): the in-chain stage sigma and the correlation of
  // neighbouring stages that the independent-stage prediction assumes away.
  bool stage_delays = false;
  double reltol = 1e-3, trtol = 7.0;  // bench accuracy (README of the report)
  double t_read = 0.5e-9;     // Q read after the capture edge
  double clk_high = 0.25e-9;  // capture pulse width
  double gap = 0.1e-9;        // after the read, before the next launch
  double confidence = 0.95;
  // Read back every deck an earlier run with the same options finished in
  // the same work directory (NgspiceRunner::setResume): a killed run goes
  // on where it stopped.
  bool resume = false;
};

struct ThresholdResult {
  Json json;
  std::string markdown;
  std::string summary;
  bool agrees = false;
};

// Runs the sweep passes and the fits. Throws aproscal::Error naming the
// deck, chain and launch on a failed measure, an unresolved flop or a count
// that falls with a longer period.
ThresholdResult runThreshold(const ThresholdOptions &opt);

// The same bench at several seeds (each its own mismatch realization, its
// own work directory under opt.work_dir): per seed the fit, the in-context
// prediction and its interval; `agree_count` of `seeds`. At 95 % about
// 0.95 x seeds should agree when the prediction is right.
ThresholdResult runThresholdSeeds(const ThresholdOptions &opt, const std::vector<int> &seeds);

}  // namespace aproscal
