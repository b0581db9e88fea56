// Off-grid playback: at (slew, load) points that no table holds, the delay
// and output slew OpenSTA interpolates from a written Liberty against a
// direct ngspice run of the transistor netlist by the independent delay
// check (validate/indep/DelayCheck.hh, decks/indep_delay.sp), which shares
// no deck with the characterization that wrote the tables (request, CI:
// the worst error over points the fit never saw, against direct
// transistor-level runs).
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "char/ArcChar.hh"
#include "liberty/Library.hh"
#include "util/Json.hh"
#include "validate/DelayCalc.hh"

namespace aproscal {

struct PlaybackRow {
  std::string cell, arc, table;  // table: cell_rise, rise_transition, ...
  double slew = 0.0, load = 0.0; // s, F
  double sta = 0.0, spice = 0.0; // s
  double rel_err = 0.0;          // (sta - spice) / spice
  // (sta - spice) / max(|spice|, floor): a delay that is a small fraction of
  // its input ramp is the difference of two nearly equal crossing times and
  // its relative error is ill-conditioned; below kNearZeroFraction of the
  // input transition the error is taken against that floor.
  double scored_err = 0.0;
  bool near_zero = false;
  bool midpoint = true;          // false: a seeded random point
};

// Floor of the playback error's denominator, as a fraction of the input
// transition.
constexpr double kNearZeroFraction = 0.02;

struct PlaybackResult {
  std::vector<PlaybackRow> rows;
  double worst_rel_err = 0.0;  // of scored_err
  std::string worst_where;
  double worst_raw_rel_err = 0.0;  // of rel_err, near-zero values included
  int near_zero = 0;               // values scored against the floor
  int sta_warnings = 0;
};

// Off-grid points of a grid: the geometric midpoints of neighbouring grid
// values, then `n_random` log-uniform points inside the grid from `seed`.
std::vector<ArcPoint> offGridPoints(const std::vector<double> &slews,
                                    const std::vector<double> &loads, int n_random,
                                    uint64_t seed);

// Where and how a playback runs.
struct PlaybackRun {
  // The corner whose models and temperature ngspice runs at (DelayRun::
  // corner), e.g. "ss_100C_1v60". The supplies are its voltage_map with
  // the library's own entries set over it: a level shifter at split
  // supplies states LOWLVPWR 1.2 V, and each pin swings between its
  // related ground and power pins' supplies.
  std::string corner;
  std::string netlist;    // SPICE file of the cells' subcircuits; empty: the kit's
  std::string spice_dir;  // the decks' folder; empty: <work_dir>/spice
  // Read back every deck whose text a finished run in spice_dir already
  // had: a fault that moves only the Liberty's values plays back the clean
  // library's decks.
  bool resume = false;
  int n_random = 0;  // seeded random points per arc after the midpoints
  uint64_t seed = 1;
  std::string delay_calc = kDefaultDelayCalc;
};

// Runs the playback for every delay arc of `lib` (read from `lib_path`,
// OpenSTA's files in `work_dir`): the points of offGridPoints on each
// arc's cell_rise grid, measured by measureDelays (its own decks; input
// edges of the point's slew, linear ramps or the driver waveform the
// library states; a deck whose output has not settled runs again with its
// settle time doubled, a bounded count of times, as a slow corner at low
// supply needs). Throws, naming the arc, when several side states
// sensitize an arc or two delay arcs join the same pins: OpenSTA times one
// arc of one state between two pins. OpenSTA times the points under
// run.delay_calc (on a lumped load ccs_ceff and prima fall back to the NLDM
// tables).
PlaybackResult offGridPlayback(const Library &lib, const std::string &lib_path,
                               const std::string &work_dir, const PlaybackRun &run);

// Scores every row (rel_err, scored_err against the floor of
// kNearZeroFraction of its input transition, near_zero) and returns them
// with the worsts over them: worst_rel_err the signed scored_err of largest
// magnitude (the first of equals) and where it is, worst_raw_rel_err, and
// the near-zero count; sta_warnings is left 0. The rows are every cell, arc,
// point, output edge and table (delay and transition) of a playback. Pure.
PlaybackResult scorePlayback(const std::vector<PlaybackRow> &rows);

// offgrid_worst_rel_err of validate.json and of the off-grid check: the
// magnitude of r.worst_rel_err, held to 5% (request, CI).
double offgridWorstRelErr(const PlaybackResult &r);

Json playbackJson(const PlaybackResult &r);
// Worst |error| per cell, arc and table, as Markdown rows.
std::string playbackMarkdown(const PlaybackResult &r);

}  // namespace aproscal
