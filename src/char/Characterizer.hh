// The reference characterization: every arc, pin, state and timing check
// of a cell set measured by ngspice and assembled into a Library.
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/LevelShifterChar.hh"
#include "liberty/Library.hh"
#include "util/Json.hh"

namespace aproscal {

// How many times an arc whose output did not settle within its windows is
// re-run with the windows doubled (x2, x4, x8 at most): characterization
// and playback alike.
constexpr int kWindowStretchRounds = 3;

// The mission's cell set.
const std::vector<std::string> &lpflowCells();
// A cell's name from "lpflow_" on for reports (the whole name without it).
std::string shortCellName(const std::string &cell);
// The same without "lpflow_" ("sky130_fd_sc_hd__lpflow_isobufsrc_4" ->
// "isobufsrc_4"): deck names and method tables.
std::string bareCellName(const std::string &cell);

// The resolution of a timing-check search, seconds.
constexpr double kCheckResolution = 1e-12;

struct CharacterizeOptions {
  std::string corner = "tt_025C_1v80";
  std::string out_dir = "out/tt";
  // Decks, logs and cell netlists: <out_dir>/work unless set.
  std::string work_dir;
  // Read back every deck of work_dir that an earlier run finished with the
  // same text (NgspiceRunner::setResume) instead of running it again: a
  // killed run resumed, or a second library sharing the first one's decks
  // (the refined library's timing checks are the kit-grid run's).
  bool resume = false;
  // Transistor netlists: the kit's schematic SPICE unless set (extracted).
  std::string netlist_path;
  std::string netlist_kind = "schematic";
  std::vector<std::string> cells = lpflowCells();
  Accuracy accuracy;
  int rows_per_deck = 4;     // slew rows per delay deck
  double check_tol = kCheckResolution;  // timing-check search resolution, s
  std::string lib_name;      // default aproscal__<corner>
  bool constraints = true;   // latch setup/hold/min_pulse_width
  // 1: the kit's grid; k > 1: k - 1 geometric points inserted between
  // neighbouring grid values (the kit's points stay in the grid).
  int refine = 1;
  // With refine > 1: also write the kit-grid library, every refine-th point
  // of the refined one (kitGridSubset), as <kit_grid_dir>/<kit_grid_name>.lib
  // with a characterize.json naming its source; "" writes none.
  std::string kit_grid_dir;
  std::string kit_grid_name;  // default aproscal__<corner>
  // voltage_map entries set after the corner's header is read (e.g.
  // LOWLVPWR 1.2 V for a level shifter at split supplies).
  std::vector<std::pair<std::string, double>> supplies;
  // CCS: receiver_capacitance1/2 and output_current_rise/fall on every
  // delay arc, measured in the same decks as the NLDM tables.
  bool ccs = false;
  // The input edges of the delay and input decks: "ramp" (linear ramps,
  // the kit's driver_model) or a driver cell whose measured waveform
  // (DriverWaveform.hh) drives them and is written as the library's
  // normalized_driver_waveform. "" picks kDefaultDriverCell with --ccs and
  // ramps without.
  std::string driver_cell;
  // The netlist the driver cell's subcircuit is read from: "" takes the
  // characterization's netlist (which must then hold the driver).
  std::string driver_netlist;
};

// The driver of a CCS library's input edges: the set's own x1 inverter,
// the cell that drives every stage of the rings.
constexpr const char *kDefaultDriverCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
// The CCS vectors' template (output_current_template).
constexpr const char *kCcsTemplate = "ccs_template";

struct CharacterizeResult {
  Library lib;
  std::string lib_path;
  Json summary;  // timings, leakage per rail, pin charges, search runs
};

// Runs everything, writes <out_dir>/<lib_name>.lib atomically and
// <out_dir>/characterize.json. Throws aproscal::Error (and writes no
// Liberty) on any failed run or measure.
CharacterizeResult characterize(const CharacterizeOptions &opt);

// Several option sets (corners) at once: every grid, input and leakage deck
// of all of them in one ngspice pool under `pool_dir`, then each set's
// latch timing checks in turn (rounds of the same pool size). Each set
// writes its own Liberty and characterize.json as characterize() does.
// A set whose reading or checks fail writes no Liberty; with `errors` set
// the others still finish and each failure is appended as "<corner>: what",
// without it the first failure throws.
std::vector<CharacterizeResult> characterizeMany(const std::vector<CharacterizeOptions> &opts,
                                                 const std::string &pool_dir,
                                                 std::vector<std::string> *errors = nullptr);

// Whether every point of an arc's decks (arcPointJobs) ended both output
// windows within 1 % of the rail (readArcPoints' settling criterion). A
// point without v1/v2 counts as settled: the reader reports that failure.
// The characterization re-runs an unsettled arc with its windows doubled
// (ArcPointSet::window_scale), at most three times.
bool arcPointsSettled(Bench &bench, const Cell &cell, const DerivedArc &arc,
                      const std::vector<SpiceResult> &results);

// Everything the characterization does to one cell of the reference before
// ngspice runs: its arcs derived from the functional description and
// checked against the cell's own list, and every delay, input-pin, leakage
// and level deck and the timing checks' first round written in memory (run
// by nobody). A cell without any arc (conb_1, a decap, lpflow_bleeder_1)
// gets each input pin's capacitance deck, at the first slew of the pin's
// input-power grid in the reference, and its leakage decks. Returns the
// number of decks. Throws Unsupported (the reason) where the engine refuses
// the cell, Error where the run would stop.
size_t planCellDecks(Bench &bench, const Cell &reference_cell, const CharacterizeOptions &opt);

// A corner's conventions: the header (units, thresholds, voltage_map,
// operating conditions, nom_*) and the `cells` of corner.conventions_lib.
struct CornerConventions {
  Corner corner;     // section and temperature as the header states them
  Library library;
  std::string note;  // where the conventions came from, for reports
};

// Reads a corner's conventions. For a corner the kit ships, the process
// section comes from the header's default_operating_conditions, .temp from
// nom_temperature; the name must agree with nom_temperature and nom_voltage.
// For a corner the kit lacks, the nearest shipped corner's header with
// nom_temperature, nom_voltage, the operating conditions and every
// voltage_map entry at that corner's nominal voltage set to the corner's own.
CornerConventions cornerConventions(const std::string &corner_name,
                                    const std::set<std::string> &cells);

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
