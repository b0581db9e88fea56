// The reference characterization: every arc, pin, state and timing check
// of a cell set measured by ngspice and assembled into a Library.
#pragma once

#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "util/Json.hh"

namespace aproscal {

// The mission's cell set.
const std::vector<std::string> &lpflowCells();

struct CharacterizeOptions {
  std::string corner = "tt_025C_1v80";
  std::string out_dir = "out/tt";
  // Transistor netlists: the kit's schematic SPICE unless set (extracted).
  std::string netlist_path;
  std::string netlist_kind = "schematic";
  std::vector<std::string> cells = lpflowCells();
  Accuracy accuracy;
  int rows_per_deck = 4;     // slew rows per delay deck
  double check_tol = 1e-12;  // timing-check search resolution, s
  std::string lib_name;      // default aproscal__<corner>
  bool constraints = true;   // latch setup/hold/min_pulse_width
  // 1: the kit's grid; k > 1: k - 1 geometric points inserted between
  // neighbouring grid values (the kit's points stay in the grid).
  int refine = 1;
};

struct CharacterizeResult {
  Library lib;
  std::string lib_path;
  Json summary;  // timings, leakage per rail, pin charges, search runs
};

// Runs everything, writes <out_dir>/<lib_name>.lib atomically and
// <out_dir>/characterize.json. Throws aproscal::Error (and writes no
// Liberty) on any failed run or measure.
CharacterizeResult characterize(const CharacterizeOptions &opt);

// The header conventions, templates and cell skeletons (pins, pg_pins,
// functions, latch; area from the kit's LEF) of `reference`, under a new
// library name, with no measured value.
Library librarySkeleton(const Library &reference, const std::string &name,
                        const std::string &lef_path);

// A grid with k - 1 geometric points between neighbours (k = 1: unchanged).
std::vector<double> refineGrid(const std::vector<double> &grid, int k);

// $PDK_ROOT, or /opt/pdk.
std::string pdkRoot();

}  // namespace aproscal
