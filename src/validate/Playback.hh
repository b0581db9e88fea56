// Off-grid playback: at (slew, load) points that no table holds, the delay
// and output slew OpenSTA interpolates from a written Liberty against a
// direct ngspice run of the transistor netlist.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "char/ArcChar.hh"
#include "char/Bench.hh"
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

// Runs the playback for every delay arc of `lib` (read from `lib_path`).
// `bench` simulates the transistor netlists of the same cells, at its
// corner's models, temperature and supplies; an arc whose output did not
// settle is run again with its windows doubled (a slow corner at low
// supply), as the characterization does. OpenSTA times the points under
// `delay_calc` (on a lumped load ccs_ceff and prima fall back to the NLDM
// tables).
PlaybackResult offGridPlayback(Bench &bench, const Library &lib, const std::string &lib_path,
                               const std::string &work_dir, int n_random, uint64_t seed,
                               const std::string &delay_calc = kDefaultDelayCalc);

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
