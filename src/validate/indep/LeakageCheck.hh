// The independent check of leakage_power per `when` state and of
// cell_leakage_power: each state's static supply power from DC operating
// points of the kit's subcircuit (decks/indep_leakage.sp, which shares no
// deck and no measuring code with the characterization's leakage bench),
// compared with the written library; and its planted faults.
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// Three decades below ngspice's default gmin (the library's): the gmin of
// the second operating point, the cell's own leakage, reported beside the
// check.
constexpr double kLeakageLowGmin = 1e-15;

// One value the check compares: a leakage_power group (its `when` state)
// or a cell's cell_leakage_power (the default, `when` empty).
struct LeakageValue {
  std::string cell;
  std::string when;            // the group's state; "" for cell_leakage_power
  std::string related_pg_pin;  // the group's; "" compares every pg_pin's power
  std::string deck;            // the state's deck; "" for the default
  double measured = 0.0;       // W, at the library's gmin
  double library = 0.0;        // W, the written value
  double tolerance = 0.0;      // W: the most |library - measured| may be
  // A state's power per pg_pin at the library's gmin (W; empty for the
  // default) and its total at kLeakageLowGmin (W; the default: the mean of
  // its states' there).
  std::map<std::string, double> rails;
  double measured_low_gmin = 0.0;

  bool isDefault() const { return when.empty(); }
  // Cell and state (or cell_leakage_power) and the deck.
  std::string where() const;
  // |library - measured| / measured.
  double relErr() const;
  // |library - measured| over the tolerance: within it at most 1.
  double figure() const;
};

// What the check measured on one library.
struct LeakageMeasurement {
  std::vector<LeakageValue> values;  // per cell: its groups in file order, then the default
  // One message per cell whose leakage_power states are not exactly the
  // states it can hold (every input combination, a storage cell's either
  // stored value, a latch's open states only with Q at its data): the
  // default is measured over every holdable state whatever the library
  // lists, and these say what the library's listing misses or adds.
  std::vector<std::string> state_gaps;
  size_t cells = 0;              // cells measured
  size_t decks = 0;              // one per measured state
  size_t decks_read_back = 0;    // of `decks`, finished by an earlier run
  double ngspice_seconds = 0.0;  // summed over the decks, as each ran
};

// Measures every leakage_power group and cell_leakage_power of `lib` (of
// `cells` alone when not empty) with one deck per state each cell's groups
// name and per holdable state they miss, run in `run_dir` by `workers`
// ngspice processes at a time. Resumes there: decks of the same text an
// earlier run finished are read back.
// Throws naming cell, state and deck when a `when` is no single state, a
// probed node is not at the state's level, or a measure fails.
LeakageMeasurement measureLeakage(const Library &lib, const std::string &run_dir, int workers,
                                  const std::vector<std::string> &cells = {});

// The worst value's figure (|measured - library| over its tolerance), the
// tolerance 1; fails when any value is out.
EntryVerdict leakageVerdict(const LeakageMeasurement &m);

// The planted faults of this entry type, each on one cell of the clean
// library and caught by this check on a value: one state's leakage x2
// (clkinvkapwr_1), the two most different states of a cell swapped
// (inputiso1n_1), the smallest state written as cell_leakage_power
// (clkinvkapwr_1).
std::vector<PlantedFault> leakageFaults();

}  // namespace aproscal
