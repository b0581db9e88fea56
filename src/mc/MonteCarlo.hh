// Monte Carlo with the kit's mismatch models: every delay arc and grid point
// of a characterized library under each of N seeded mismatch samples, the
// statistics per point, LVF sigma tables, and the playback of a few table
// sigmas by an independent Monte Carlo.
#pragma once

#include <string>
#include <vector>

#include "char/Bench.hh"
#include "util/Json.hh"

namespace aproscal {

struct McOptions {
  std::string lib_path;        // nominal characterization (kit grid)
  std::vector<std::string> cells;  // a sample of the library's cells; empty: all
  std::string corner = "tt_025C_1v80";
  std::string out_dir = "out/mc";
  int samples = 100;
  // Samples of the latch's timing checks (each a root search per grid point
  // and sample, ~25 s of CPU a sample): 0 means `samples`.
  int check_samples = 0;
  // Which timing checks get sigma ("setup", "hold", "min_pulse_width");
  // empty: all. A flop's searches cost ~3 CPU-minutes a sample.
  std::vector<std::string> check_kinds;
  long seed = 1;               // sample k uses seed + k (each cell its own stretch)
  Accuracy accuracy;           // of every Monte Carlo deck
  int playback_samples = 400;
  long playback_seed = 100001; // other seeds than the table's
  double confidence = 0.95;
};

struct McResult {
  std::string lvf_path;
  Json json;             // samples, seeds, arcs, playback_within_ci, ...
  std::string markdown;  // the report
  bool playback_within_ci = false;
};

// Runs the samples (one deck each, in parallel) and the nominal deck,
// writes <out_dir>/<lib>_lvf.lib (the nominal library plus ocv_sigma_*
// tables) and runs the playback. Throws on any failed measure.
McResult runMonteCarlo(const McOptions &opt);

// The playback check of one table sigma against an independent sigma from
// `n_playback` samples: inside the chi-square interval of the table's sigma
// (n_table samples, `confidence`)?
struct SigmaCheck {
  double table_sigma = 0.0, ci_low = 0.0, ci_high = 0.0, playback_sigma = 0.0;
  bool within = false;
};
// A path for OpenSTA's POCV sigma: the design, from an input port to a pin
// or port, the pins held by case analysis, the input transition and the
// output load.
struct PocvPath {
  std::string netlist, design, from, to;
  std::vector<std::pair<std::string, int>> cases;  // port, level
  double input_transition_ns = 0.05, load_pf = 0.005;
};

// tests/cases/chain_all.v from `in` to u8/D (the mc report's path).
PocvPath chainAllPocvPath(const std::string &cases_dir);

// The sigma OpenSTA (POCV mode) gives `path` with `lvf_path` (the arrival
// at quantile 1 less that at quantile 0). Throws if sta warns.
double pocvPathSigma(const std::string &tcl_dir, const std::string &lvf_path,
                     const PocvPath &path, const std::string &work_dir, bool rise);

SigmaCheck checkSigma(double table_sigma, int n_table, double playback_sigma,
                      double confidence);

// The playback's verdict, mc.json's playback_within_ci (request, Priority
// 2, item 6, against an independent reference as request, CI asks). Pure:
// each check's table sigma (from `n_table` samples) against its playback
// sigma, inside the chi-square interval at the per-check confidence that
// gives `family_confidence` for every check together (Sidak:
// family^(1/checks)); within when every check lies inside both ends.
// Throws aproscal::Error when `sigmas` is empty.
struct PlaybackSigmas {
  double table_sigma = 0.0, playback_sigma = 0.0;
};
struct PlaybackVerdict {
  double per_check = 0.0;           // confidence of each check's interval
  std::vector<SigmaCheck> checks;   // in the order given
  bool within = true;
};
PlaybackVerdict judgePlayback(const std::vector<PlaybackSigmas> &sigmas, int n_table,
                              double family_confidence);

}  // namespace aproscal
