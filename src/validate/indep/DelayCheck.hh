// The independent check of cell delay and transition (cell_rise, cell_fall,
// rise_transition, fall_transition): decks/indep_delay.sp, a deck of its own
// with its own stimulus and measures, run on the kit's netlists at a corner's
// models, temperature and supplies and compared with the written library;
// and its planted faults. Nothing of the characterizer's benches is used,
// only the Liberty reader, the kit's netlists and paths, the corner's
// resolution, the models and the runner.
#pragma once

#include <array>
#include <cstddef>
#include <functional>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// The grid points the check measures on every arc: (input slew index, load
// index) of its delay tables.
inline constexpr std::array<std::pair<size_t, size_t>, 2> kDelayGrid = {{{1, 1}, {5, 4}}};

// The four tables in the order each point's values come back.
inline constexpr std::array<const char *, 4> kDelayTables = {"cell_rise", "cell_fall",
                                                             "rise_transition", "fall_transition"};

// A point an arc is measured at: the input slew (s, the library's slew
// between its slew thresholds; the input moves in a linear ramp of it, or
// in the library's normalized_driver_waveform at it where the pin names
// one) and the output load (F). On a grid point of the arc's tables it
// carries the indices there, and its values are compared with the
// library's; off the grid it is measured only.
struct DelayPoint {
  double slew = 0.0, load = 0.0;
  std::optional<std::pair<size_t, size_t>> grid;  // (slew index, load index)

  // "grid (1,1): slew 0.0230506 ns, load 0.00134725 pF" or, off the grid,
  // "slew ..., load ...".
  std::string describe() const;
};

// The points to measure one delay arc (`arc` of output `out` of `cell` in
// `lib`) at, in the order its values come back.
using DelayPoints = std::function<std::vector<DelayPoint>(
    const Library &lib, const Cell &cell, const Pin &out, const TimingArc &arc)>;

// The grid points `indices` of every arc's delay tables (its cell_rise's
// index_1 and index_2, read through the table's template); throws naming
// the arc when a table lacks one.
DelayPoints delayGridPoints(std::vector<std::pair<size_t, size_t>> indices);
// The check's own points: kDelayGrid.
DelayPoints delayGridPoints();

// Doublings of the settle time a deck gets when an output has not settled
// (DelayRun::stretch_rounds), a count.
inline constexpr int kDelayStretchRounds = 3;

// What to measure and where.
struct DelayRun {
  std::string run_dir;  // decks, logs and the cells' netlists
  int workers = 2;      // ngspice processes at a time
  // Read back every deck whose text a finished run in run_dir already had
  // (NgspiceRunner::setResume) instead of running it again.
  bool resume = false;
  // The corner, e.g. "ss_100C_1v60", resolved as the characterization
  // resolves it (cornerConventions: Corner::resolve, then the kit's header
  // for the temperature and the voltage_map): its model section, its
  // temperature and its supplies. Empty: the library's
  // default_operating_conditions. A library of another corner is not
  // compared: a grid point then throws (measure off-grid points only).
  std::string corner;
  // voltage_map entries set over the corner's (added where it has none):
  // a level shifter at split supplies (LOWLVPWR 1.2 V). Each pin swings
  // between its related ground and power pins' supplies.
  std::vector<std::pair<std::string, double>> supplies;
  // The SPICE file holding the cells' subcircuits; empty: the kit's.
  std::string netlist;
  std::vector<std::string> cells;  // empty: every cell of the library
  DelayPoints points;              // empty: delayGridPoints()
  // Points of one arc per deck, a count: an arc with more points runs as
  // several decks (one per side state and at most this many points). A
  // deck loads the models once (0.2 to 0.3 s) and runs its points one
  // after another on one copy of the cell, each phase the slowest edge of
  // the deck's points long: the off-grid playback of the kept tt library
  // (12 arcs, 44 points each) took 48.7 ngspice seconds at 44 points per
  // deck (13 decks, one stretched), 144 as decks of 2 copies.
  size_t points_per_deck = 44;
  // Scale of the settle time after every edge. A deck in which an output
  // has not settled before a measured edge or by the end of its window runs
  // again with the scale doubled, at most `stretch_rounds` times (a slow
  // corner at low supply); still unsettled, the check throws.
  double window_scale = 1.0;
  int stretch_rounds = kDelayStretchRounds;
  // Throw, naming the arc and its states, when more than one side state
  // sensitizes an arc (its value would be the worst over them): a
  // comparison with the one state a timer's arc stands for needs one.
  bool one_state = false;
};

// One measured value.
struct DelayValue {
  std::string cell, arc, table;  // arc: TimingArc::id; table: cell_rise, ...
  DelayPoint point;
  size_t point_index = 0;  // its place in the arc's DelayPoints
  std::string where;       // cell, arc, point, table
  double measured = 0.0;   // s; the worst (largest) over the arc's side states
  // The library's value at a grid point, and its value of the other edge
  // there (cell_fall for cell_rise, ...); empty off the grid.
  std::optional<double> lib, other_edge;
  // The bound on |measured - lib|: delayTolerance(lib), or off the grid
  // delayTolerance(measured).
  double tolerance = 0.0;
};

// One deck's run: the largest of its transients' accepted time points per
// quiet step (the step budget of spice/StepCap.cc) and its ngspice seconds.
struct DelayDeck {
  std::string name;
  double density = 0.0;
  double seconds = 0.0;
  bool reused = false;       // read back (DelayRun::resume)
  double window_scale = 1.0; // of the settle time: DelayRun's, doubled per stretch
};

struct DelayMeasurement {
  std::vector<DelayValue> values;  // arc by arc, point by point, kDelayTables order
  std::vector<DelayDeck> decks;    // every run, the unsettled ones' first runs included
  double seconds = 0.0;  // ngspice seconds over the decks (reused: as recorded)
};

// The bound on |measured - library| of a library value `lib`.
double delayTolerance(double lib);
// Whether `measured` is within the tolerance of the library value `lib`.
bool withinDelay(double measured, double lib);

// Measures every delay arc (one with a cell_rise table) of `lib`'s cells
// (run.cells) at run.points. Throws naming deck, cell, arc and point when a
// measure fails or the output has not settled after run.stretch_rounds
// doublings of the settle time, and naming the arc when the check cannot
// drive it (or, with run.one_state, when several side states sensitize it).
DelayMeasurement measureDelays(const Library &lib, const DelayRun &run);

// The verdict over the values with a library value: the figure is the worst
// |measured - lib| over its tolerance, the tolerance 1; it fails when any
// value is out. Throws when no value has a library value.
EntryVerdict delayVerdict(const std::vector<DelayValue> &values);

// The planted faults of this entry type (a factor of 2, rise and fall
// swapped, a minimum written for a maximum, where each applies), each
// caught by this check on a value.
std::vector<PlantedFault> delayFaults();

}  // namespace aproscal
