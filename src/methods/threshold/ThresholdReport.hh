// What a threshold-counting run measured, its analysis per launch edge
// (fit, chains' own delays, Monte Carlo prediction, chi-square interval)
// and the JSON, Markdown and one-screen summary made from it.
#pragma once

#include <string>
#include <vector>

#include "char/Stimulus.hh"
#include "fit/Distributions.hh"
#include "liberty/Library.hh"
#include "mc/PathSigma.hh"
#include "methods/threshold/Threshold.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "util/Json.hh"

namespace aproscal {

// The launches of one edge: the count at each period and which flops caught.
struct EdgeRun {
  bool rising = true;
  std::vector<CountPoint> points;         // one per launch, in run order
  std::vector<std::vector<bool>> caught;  // [launch][chain]
};

// Per chain, from the first rising and falling launch of a deck (s):
// chain delay, driver delay, mid-chain slew-threshold times.
struct ChainMeasures {
  std::vector<double> dr, df, br, bf, sr, sf;
  // Each stage's delay [chain][stage - 1] in the rising / falling launch,
  // when asked for (ThresholdOptions::stage_delays); else empty.
  std::vector<std::vector<double>> stage_rise, stage_fall;
};

struct ThresholdRun {
  EdgeRun rise, fall;
  ChainMeasures chains;
  double max_delay_diff = 0.0;  // one chain's delay between decks of one seed, s
  Json passes;
  int decks = 0;
  double seconds = 0.0;
  double estimate = 0.0;  // prior chain-path estimate that placed the sweep, s
  double vdd = 0.0;
  // OpenSTA's POCV sigma of driver + chain on the LVF library (independent
  // stages, no slew variance), rising and falling launch, s.
  double pocv_rise = 0.0, pocv_fall = 0.0;
  // The conditions OpenSTA timed them under, as its script states them
  // (set_input_transition on the input, set_load on the output), s and F;
  // pocv_ran false when no POCV run happened.
  bool pocv_ran = false;
  double pocv_input_transition = 0.0, pocv_load = 0.0;
};

// The Monte Carlo per-stage sigmas at the in-chain point.
struct StageSigma {
  double slew_rise = 0.0, slew_fall = 0.0;  // library transitions at mid-chain, s
  double load = 0.0;                        // next stage's A capacitance, F
  double sigma_rise = 0.0;  // ocv_sigma_cell_rise at (slew_fall, load): output rising
  double sigma_fall = 0.0;  // ocv_sigma_cell_fall at (slew_rise, load)
  // The driver (non-inverting) at the launch slew into the same load:
  // cell_rise for the rising launch, cell_fall for the falling one.
  double driver_rise = 0.0, driver_fall = 0.0;
  std::string sigma_type;   // "early_and_late", or "rms(early, late)"
};

// Reads the inverter's and the driver's sigma tables from the LVF library:
// the inverter at the measured in-chain slews (median over chains) and the
// next stage's pin capacitance, the driver at `launch_slew`. Throws naming
// the cell and table when absent.
StageSigma stageSigma(const Library &lvf, const ThresholdOptions &opt, const Thresholds &th,
                      const ChainMeasures &c);

struct EdgeAnalysis {
  bool rising = true;
  std::vector<CountPoint> sorted;  // monotone (pooled) count curve
  MonotoneStats monotone;          // where the counted curve fell
  CdfFit ml, probit;
  double final_step = 0.0;  // smallest spacing of the sampled periods, s
  double mean_delay = 0.0, sigma_true = 0.0;  // chains' own delays
  double mean_path = 0.0, sigma_path = 0.0;   // launch -> chain end (driver + chain)
  double sigma_driver = 0.0;
  ChainPrediction predicted;   // the chain alone (mismatch-only, independent stages)
  double predicted_path = 0.0; // with the driver's LVF sigma added in quadrature
  SigmaInterval ci;        // of sigma from the fit, M - 1 degrees of freedom
  bool agrees = false;     // predicted (chain alone) inside ci
  bool path_agrees = false;  // predicted_path inside ci
  SigmaInterval ci_true;   // of sigma_true
  bool true_agrees = false;
  // Per flop (read separately): threshold minus path = the flop's setup
  // offset plus the sweep's half step.
  double offset_mean = 0.0, offset_sigma = 0.0;
  int offsets = 0;
  double sigma_thresholds = 0.0;  // sample sd of the per-flop thresholds themselves
  bool has_stages = false;
  StageSpread stages;  // when the stage delays were measured
  // Item 6's in-context prediction (src/mc/PathSigma.hh): driver and chain
  // with slew variance carried from stage to stage.
  PathSigma in_path;
  double sigma_pred_path = 0.0;         // driver + chain
  double sigma_pred_chain = 0.0;        // the chain's share (its own delay's sigma)
  double sigma_pred_independent = 0.0;  // driver + chain, independent stages at in-path slews
  bool pred_agrees = false;             // sigma_pred_path inside ci (the fit's)
  bool pred_chain_agrees_true = false;  // sigma_pred_chain inside ci_true (the chains' own)
  bool flop_term = false;               // the flop's setup is in sigma_pred_path
  double sigma_pred_setup = 0.0;        // its own LVF sigma, s
};

// Whether `sigma` lies in the interval, ends included.
bool insideInterval(double sigma, const SigmaInterval &ci);

// One edge's term of the run's verdict: item 6's in-context prediction
// inside the interval item 7's sigma sets. A sweep: driver + chain
// (sigma_pred_path) inside the fit's interval (ci), the fit converged
// (pred_agrees); delays only: the chain's share (sigma_pred_chain) inside
// the chains' own interval (ci_true; pred_chain_agrees_true).
bool edgeAgrees(const EdgeAnalysis &a, bool delays_only);

// The run's verdict (threshold.json and t64.json "agrees"; request,
// Acceptance and Priority 2, item 7): both launch edges agree. Pure.
bool thresholdAgrees(const EdgeAnalysis &rise, const EdgeAnalysis &fall, bool delays_only);

// The threshold bench's path in the LVF library: the driver (its output
// takes the launch edge) and the S inverters, each loaded by the
// inverter's A capacitance, from the launch slew; when the library holds
// the flop with setup sigma, the last stage loaded by its D pin and its
// setup at the clock's slew appended (appendCheck).
PathSigma thresholdPathSigma(const Library &lvf, const ThresholdOptions &opt, bool rising);

// Pure analysis of one edge.
EdgeAnalysis analyzeEdge(const EdgeRun &e, const ChainMeasures &c, const StageSigma &st,
                         const PathSigma &in_path, int chains, int stages, double confidence);

ThresholdResult thresholdReport(const ThresholdOptions &opt, const Library &lvf,
                                const Thresholds &th, const ThresholdRun &run);

}  // namespace aproscal
