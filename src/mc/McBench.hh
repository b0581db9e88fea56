// The Monte Carlo test benches: per sample and cell, one deck that runs every
// delay arc and grid point of the cell under one mismatch realization.
//
// Why one deck per cell and sample rather than one per sample for the whole
// set: a circuit holding every cell's bench at once takes the union of all
// benches' time steps for all of their devices; measured on this machine it
// costs 75 s of CPU per sample against ~8 s for the eight per-cell decks of
// the same sample (README, Monte Carlo). Each cell instance draws its own
// mismatch in either layout; within a cell every arc and point share one draw.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "liberty/Library.hh"

namespace aproscal {

// The four timing tables of a delay arc, in this order.
constexpr std::array<const char *, 4> kDelayTables = {"cell_rise", "rise_transition",
                                                      "cell_fall", "fall_transition"};

struct McArc {
  std::string cell;
  DerivedArc arc;
  std::vector<double> slews, loads;  // the arc's grid
  bool latch = false;                // a latch enable or flop clock arc (an edge arc)
  bool complement = false;           // its output is the storage's Q_N (isComplementOutput)
  // The nominal library's values on the grid, as in kDelayTables: they size
  // each point's windows (the settling checks guard them).
  std::array<Table, 4> nominal;
};

// Every delay arc of `lib` (a characterized library) with its grid.
std::vector<McArc> mcArcs(const Library &lib);

// Measured values of one sample of one arc: [point][table], tables as in
// kDelayTables, points row-major over the arc's grid.
using McArcValues = std::vector<std::array<double, 4>>;

// The deck of one sample of one cell: its arcs in `arcs` (all of the same
// cell), `section` the model section (tt_mm for a mismatch sample, tt for
// the nominal).
SpiceJob mcCellJob(Bench &bench, const Library &lib, const std::vector<McArc> &arcs,
                   const std::string &section, long seed, const std::string &name);

// Reads one sample of one cell: per arc of `arcs`. Throws naming deck, cell,
// arc and point on a failed measure or an output that did not settle.
std::vector<McArcValues> readMcCell(Bench &bench, const Library &lib,
                                    const std::vector<McArc> &arcs, const SpiceResult &result);

// The playback deck: arc `a` alone at grid point (i, j), `samples` mismatch
// draws from `seed`.
SpiceJob mcPointJob(Bench &bench, const Library &lib, const McArc &a, size_t i, size_t j,
                    long seed, int samples, const std::string &name);

// Reads the playback: [sample][table].
McArcValues readMcPoint(Bench &bench, const Library &lib, const McArc &a,
                        const SpiceResult &result, int samples);

}  // namespace aproscal
