// Independent checks of a written Liberty: OpenSTA reads it silently, Yosys
// maps a parity design with it alone and the result is proved equal to the
// RTL, off-grid playback against ngspice, and timed paths against a
// transistor-level simulation of the same netlist.
#pragma once

#include <cstdint>
#include <string>

#include "util/Json.hh"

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
};

struct ValidateResult {
  bool pass = false;
  Json json;             // offgrid_worst_rel_err, path_worst_rel_err, sta_warnings, ...
  std::string markdown;  // the validation report
  std::string summary;   // a few lines for the terminal
};

ValidateResult validateLibrary(const ValidateOptions &opt);

}  // namespace aproscal
