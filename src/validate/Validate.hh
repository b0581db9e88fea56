// Independent checks of a written Liberty: OpenSTA reads it silently, Yosys
// maps a parity design with it alone and the result is proved equal to the
// RTL, off-grid playback against ngspice, and timed paths (lumped wire caps
// and real RC wires) against a transistor-level simulation of the same
// netlist, under a chosen OpenSTA delay calculator.
#pragma once

#include <cstdint>
#include <string>

#include "util/Json.hh"
#include "validate/DelayCalc.hh"
#include "validate/Paths.hh"
#include "validate/Playback.hh"

namespace aproscal {

struct ValidateOptions {
  std::string lib_path;
  std::string corner = "tt_025C_1v80";
  std::string netlist_path;  // transistor netlists; the kit's schematic if empty
  std::string work_dir;
  int n_random = 8;          // seeded random off-grid points per arc
  uint64_t seed = 1;
  double offgrid_bound = 0.05;
  double path_bound = 0.10;
  bool paths = true;
  std::string delay_calc = kDefaultDelayCalc;  // off-grid playback and paths
  // The RC paths are also timed under every other delay calculator
  // (rc_paths_by_delay_calc; one OpenSTA run each, the ngspice runs shared).
  bool rc_all_calcs = true;
};

struct ValidateResult {
  bool pass = false;
  Json json;             // offgrid_worst_rel_err, path_worst_rel_err, rc_path_worst_rel_err, ...
  std::string markdown;  // the validation report
  std::string summary;   // a few lines for the terminal
};

// sta_warnings of validate.json: OpenSTA's warning and error lines over
// every run that reads what is checked: `liberty_read` (the Liberty read
// alone), the playback's run (`pb`), and every timed design's runs under
// each delay calculator and its SPEF and SDF read back (`paths`, the designs
// added by addPaths). Any line misses the silent read of request, CI. Pure.
int staWarningCount(int liberty_read, const PlaybackResult &pb, const PathsResult &paths);

ValidateResult validateLibrary(const ValidateOptions &opt);

}  // namespace aproscal
