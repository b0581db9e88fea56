// The random-sampling study (request, Priority 1, item 4): simulates the DUT
// chain with ngspice (decks/sampling_chain.sp), calibrates the period T as
// Matkarimov, Paltashev and Churaev, «In-Circuit High-Precision Measurements
// of Timing Parameters of Standard Library Cells», section 3, does, samples
// the waveform in C++ (Sampling.hh), checks the error law sqrt(T Trr / N_s)
// of its section 1 and compares Trr and Tff per element with the reference
// Liberty through OpenSTA on the same chain (tcl/sampling_chain.tcl).
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

// The non-inverting cells of the request's set that the DUT may use.
const std::vector<std::string> &samplingCells();

struct SamplingOptions {
  std::string corner = "tt_025C_1v80";
  std::vector<std::string> cells = {"sky130_fd_sc_hd__lpflow_clkbufkapwr_2"};
  std::vector<int> stages = {1, 4};  // chain lengths N (elements)
  double slew = 20e-12;    // library slew of the chain's input ramp, s
  std::vector<uint64_t> n_samples = {100, 1000, 10000, 100000, 1000000};
  int repeats = 200;
  uint64_t seed = 1;
  // > 1: repeat the error law for seeds seed .. seed + seed_scan - 1 and
  // report each seed's worst rms ratio and exceed-3x count (the first
  // seed's rows are the ones the acceptance reads).
  int seed_scan = 1;
  double margin = 0.5;       // min(Thh, Tll) >= margin * max(Trr, Tff)
  double settle_tol = 2e-3;  // Trr, Tff within this of the long-period value
  double period_ratio = 0.88;  // calibration sweep: T_{k+1} = ratio * T_k
  int warm_periods = 2;      // periods simulated before the sampling window
  int window_periods = 3;    // whole periods the samples are drawn over
  std::string reference_lib = "out/tt/aproscal__tt_025C_1v80.lib";
  std::string work_dir = "out/sampling/work";
};

struct SamplingResult {
  Json json;
  std::string markdown;
  std::string summary;
};

// Runs every (cell, N) configuration. Throws aproscal::Error, naming the
// deck, cell and point, on any failed run or measure.
SamplingResult runSampling(const SamplingOptions &opt);

// A gate-level Verilog netlist of the chain for OpenSTA: module `top`, input
// `in`, output `out`; instances u1..uN from `in` to `out` through n1..n{N-1},
// and the load instance u{N+1} on `out` driving `n{N+1}`. Side inputs are
// tied to constants (1'b0 / 1'b1). Pure.
std::string chainVerilog(const std::string &cell, const std::string &in_pin,
                         const std::string &out_pin, const std::map<std::string, bool> &sides,
                         int n_elements);

}  // namespace aproscal
