// Planted faults: each is made on a temporary copy of a written library or
// netlist and must make a check fail by a value outside its tolerance on the
// named arc. A fault stopped by a parse error or a simulator failure is not
// caught.
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "validate/Fault.hh"

namespace aproscal {

struct FaultOptions {
  std::string lib_path;  // a clean characterized library (kit grid or refined)
  std::string corner = "tt_025C_1v80";
  std::string work_dir;
  // Magic-extracted netlists (scripts/extract); the transistor-length fault
  // uses them when given.
  std::string extracted_netlist;
  // Reports of the method runs whose faults the harness also plants: the
  // ring sweep (out/ring.json) and the Monte Carlo (out/mc.json, with its
  // LVF library and its independent playback sigmas). Empty: not run.
  std::string ring_report;
  std::string mc_report;
  // A CCS library of the same cells, for the entry types the clean library
  // above does not hold (output currents, receiver capacitances, the driver
  // waveform). Empty: their faults stop with an error that names --ccs.
  std::string ccs_lib;
};

// A fault and the check that must catch it, as one callable: returns the
// outcome (figure, tolerance, caught, by). Later issues add theirs (the ring
// formula without +2, a sigma table scaled by 1000) in the same form.
struct PlantedFault {
  std::string name;
  std::function<FaultOutcome(const FaultOptions &)> run;
};

// The library faults of the validation harness: rise and fall swapped on the
// isobufsrc_4 arc with the largest measured asymmetry and on clkinvkapwr_1,
// time_unit off by 1000, capacitive_load_unit off by 1000, a wrong
// timing_sense on clkinvkapwr_1 in a timed path, the NMOS length of
// clkinvkapwr_1 doubled in a netlist copy.
std::vector<PlantedFault> libraryFaults();

// Runs every fault, each guarded: an exception becomes caught = false,
// by = "error: ...".
// The id of a planted fault in scripts/bounds.txt and faults.json: its
// registry name with '_' for ' ' ("swap clkinv" -> "swap_clkinv").
std::string faultId(const std::string &name);

// The faults of `all` whose ids `ids` lists (comma-separated); all of them
// when `ids` is empty. Throws naming an id that is not a fault's.
std::vector<PlantedFault> selectFaults(const std::vector<PlantedFault> &all,
                                       const std::string &ids);

std::vector<FaultOutcome> runFaults(const std::vector<PlantedFault> &faults,
                                    const FaultOptions &opt);

// Table of fault, arc, figure, tolerance, caught, by.
std::string faultsMarkdown(const std::vector<FaultOutcome> &rows);

}  // namespace aproscal
