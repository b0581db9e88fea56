// Process/temperature/voltage corners and the level shifter with two
// supplies, on the reference engine: per-corner validation, the level
// shifter's working floor, its Magic extraction and its off-grid check, and
// the corners report.
#pragma once

#include <cstdint>
#include <optional>
#include <string>
#include <vector>

#include "char/Characterizer.hh"
#include "char/LevelShifterChar.hh"
#include "util/Json.hh"
#include "validate/Playback.hh"

namespace aproscal {

// --- The level shifter's floor -------------------------------------------

// Lowest input-side supply of a sweep at which the cell shifts, with every
// higher supply of the sweep shifting too; nullopt when the highest fails.
// Pure. `sweep` in any order.
std::optional<double> lowestWorkingSupply(const std::vector<ShifterLevels> &sweep);

struct FloorOptions {
  std::string corner = "tt_025C_1v80";
  std::string cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4";
  std::string netlist_path;  // the cell's transistor netlist
  double from = 0.5, to = 1.3, step = 0.01;  // V, input-side supply sweep
  std::string work_dir;
};

struct FloorResult {
  std::vector<ShifterLevels> sweep;
  std::optional<double> lowest_working;
  std::string corner;
  Json json;
};

// Sweeps the input-side supply (decks/ls_levels.sp, one deck) and finds
// where the level shifter stops working.
FloorResult shifterFloor(const FloorOptions &opt);

// --- Magic extraction of one cell ----------------------------------------

// Removes the capacitors of nodes that no device terminal and no subckt
// port touches (a well that only a neighbouring tap cell ties: the extracted
// lsbuf_lh_isowell_4 has one, w_n38_261#). Such a node has no DC path, makes
// the operating point singular, and couples its neighbours only through a
// series capacitance. Pure; `removed` gets the node names, `farads` the
// capacitance taken out.
std::string dropCapacitorOnlyNodes(const std::string &spice, std::vector<std::string> *removed,
                                   double *farads);

// Extracts `cell` from the kit's Magic layout (a copy under work_dir) with
// tcl/extract_cell.tcl, style c (devices and lumped parasitic C), then
// dropCapacitorOnlyNodes; returns the SPICE path (<cell>.spice; Magic's own
// output stays as <cell>.magic.spice). Throws naming the log when Magic
// fails.
std::string extractCell(const std::string &cell, const std::string &work_dir);

// --- Off-grid check without Yosys ----------------------------------------

// OpenSTA reads the Liberty (warnings counted), then off-grid playback of
// every delay arc (offGridPlayback) against the independent delay check's
// direct ngspice runs of `netlist_path` (the kit's when empty) at the
// library's own supplies (its voltage_map: the level shifter's input side
// at LOWLVPWR) and the corner's models and temperature. The per-corner
// check, and the level shifter's (a library Yosys cannot map a design
// with).
struct OffGridCheck {
  int sta_warnings = 0;
  PlaybackResult playback;
  Json json;
  std::string markdown;
};
OffGridCheck offGridCheck(const std::string &lib_path, const std::string &corner,
                          const std::string &netlist_path, const std::string &work_dir,
                          int n_random, uint64_t seed);

// --- The corners report ----------------------------------------------------

struct CornerRow {
  std::string corner;
  bool kit_file = false;
  double median_vs_kit = -1.0;    // < 0: not measured
  double offgrid_worst = -1.0;    // refined library vs direct runs; < 0: not run
  std::string offgrid_where;
  bool validate_pass = false;
  double char_cpu_s = -1.0;       // ngspice process seconds, kit grid
  double char_wall_s = -1.0;      // this corner's share: its checks and assembly
  double refined_cpu_s = -1.0;
  int refine = 0;                 // refinement of the validated library
  double validate_wall_s = -1.0;
  bool characterized = false;     // a Liberty on the kit grid exists
  bool timing_checks = true;      // the latch's checks are in it
  std::string note;               // conventions for a corner without a kit file
};

// Reads <dir>/<corner>/{characterize,compare}.json and, from the last of
// `refined_dirs` that has <corner>/validate.json, that library's
// characterize.json and validate.json.
CornerRow readCornerRow(const std::string &corner, const std::string &dir,
                        const std::vector<std::string> &refined_dirs);

// The Markdown table: one row per corner. Pure.
std::string cornersMarkdown(const std::vector<CornerRow> &rows);

// The corners' medians judged (request, Acceptance: a median error of at
// most 25 % against the shipped tables, at the corners of request, Next
// release). Pure: every corner with a kit file has a median (its
// compare.json) at most `bound`; a corner without a kit file has no shipped
// table to hold (direct SPICE is its only reference). `past` names the
// corners that miss, in row order, a corner with a kit file but no median
// among them.
struct CornerMediansVerdict {
  bool pass = true;
  std::vector<std::string> past;
};
CornerMediansVerdict judgeCornerMedians(const std::vector<CornerRow> &rows, double bound);

// The on-chip methods at one corner: the ring's and the beat's JSON as
// `aproscal ring` and `aproscal beat` write them (Null where not run).
struct CornerMethods {
  std::string corner;
  Json ring, beat;
};

// The methods table: per corner ring 2b and 2c held-out worst, the 2a
// prediction check, beat worst and each DUT's error; the worst of each
// column under the table. Pure.
std::string cornerMethodsMarkdown(const std::vector<CornerMethods> &rows);

}  // namespace aproscal
