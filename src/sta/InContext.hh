// In-context timing from a CCS library: the CCS receiver model evaluated on
// a loop or chain of cells without wires, as the rings of the on-chip
// methods are built. OpenSTA 3.1 reads receiver_capacitance1/2 but none of
// its delay calculators uses them (measured: changing them changes no
// delay under dmp_ceff_elmore, ccs_ceff, prima or arnoldi), and its
// ccs_ceff and prima fall back to NLDM on a net without parasitics; this is
// the project's own evaluation of the same Liberty. Pure functions.
//
// A stage's output edge, driving receivers that draw c1 until its output
// crosses the delay threshold and c2 after (receiver_capacitance1/2 of
// each receiver at its input slew and its own load):
//   delay      = cell_rise/fall(input slew, c1)
//   transition = r(s, c1) T(s, c1) + (1 - r(s, c2)) T(s, c2)
// with T the NLDM transition and r the part of the transition before the
// delay threshold, read from the CCS vectors (the output current
// integrated over time). With c1 = c2 this is the NLDM lookup.
#pragma once

#include <string>
#include <vector>

#include "char/Stimulus.hh"
#include "liberty/Library.hh"

namespace aproscal {

// Bilinear interpolation of a two-dimensional table, linear extrapolation
// outside it (as OpenSTA's table models do).
double tableLookup(const Table &t, double x1, double x2);

// The fraction of an output edge's library transition spent before its
// delay threshold, per point of a CCS table (row-major like its vectors,
// which must form the same slews x loads grid as `grid`). Throws naming
// `where` when the grids differ or a vector's charge never reaches a
// threshold.
Table splitTable(const CurrentTable &ct, const Table &grid, const Thresholds &thr, bool rising,
                 const std::string &where);

struct EdgePair {
  double rise = 0.0, fall = 0.0;
  double mean() const { return 0.5 * (rise + fall); }
};

// One stage: a timing group (with NLDM, CCS and receiver tables) and its
// unateness, plus loads on its output net that have no receiver model.
struct InContextStage {
  std::string name;  // for messages: instance and cell
  const TimingArc *arc = nullptr;
  bool inverting = false;
  double extra_load = 0.0;  // F, both edges, before and after the threshold
  // Dummy receivers on the stage's output (their own outputs unloaded):
  // the timing groups whose related pin the net drives.
  std::vector<const TimingArc *> dummies;
};

struct InContextNet {
  EdgePair c1, c2;  // receiver capacitance 1 and 2 the net's receivers draw
};

struct InContextResult {
  std::vector<EdgePair> delays, slews;  // per stage, its output's edges
  std::vector<InContextNet> nets;       // per stage, its output net
  int iterations = 0;
};

// A loop of stages, each driving the next, the last driving the first (a
// ring oscillator: one edge at a time, every stage at its settled slew).
// Iterates slews and receiver loads to a fixed point. Throws naming the
// stage when an arc lacks CCS or receiver tables, or when it does not
// settle.
InContextResult solveLoop(const std::vector<InContextStage> &stages, const Thresholds &thr);

// The timing group of `cell` from `in_pin` to `out_pin`; with several
// (conditional arcs), the one whose `when` holds for `held` (pin, level).
// Throws naming the cell when none or more than one fits.
const TimingArc &stageArc(const Cell &cell, const std::string &in_pin,
                          const std::string &out_pin,
                          const std::vector<std::pair<std::string, bool>> &held);

// Whether a library's timing groups carry CCS receiver tables.
bool hasReceiverModel(const Library &lib);

}  // namespace aproscal
