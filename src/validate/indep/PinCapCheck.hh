// The independent check of input pin capacitance (capacitance,
// rise_capacitance, fall_capacitance): every input pin of a written
// library simulated by a deck of its own (decks/indep_pin_cap.sp) that
// shares no deck, stimulus or measure with the characterization, its charge
// compared with the library's values; and its planted faults.
#pragma once

#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// One checked value of one input pin: the library's entry and the deck's.
struct PinCapValue {
  std::string cell, pin;
  std::string table;        // rise_capacitance, fall_capacitance or capacitance
  std::string basis;        // where the deck's slew and load come from
  double measured = 0.0;    // F; capacitance: the mean of the measured rise and fall
  double lib = 0.0;         // F, the library's value of `table`
  double lib_other = 0.0;   // F, the other edge's library value (fall for rise, rise
                            // for fall); capacitance: its own (a swap keeps the mean)
  double tolerance = 0.0;   // F, the bound on |measured - lib|
  double rest_excess = 0.0; // how much more the pin's rise out of rest draws than a
                            // switched rise, as a share of the latter

  // "cell C pin P table (basis)".
  std::string where() const;
  // |measured - lib| over the tolerance: 1 is the bound.
  double figure() const;
  bool pass() const;
};

// What one measurement of a library's pins gave.
struct PinCapMeasurement {
  // Three per input pin, in the cells' and pins' order: rise_capacitance,
  // fall_capacitance, capacitance.
  std::vector<PinCapValue> values;
  int decks = 0;                 // one per input pin
  int reused = 0;                // of them read back from an earlier run
  double ngspice_seconds = 0.0;  // of every deck (a read-back deck: its first run's)
};

// Every input pin of `cells` of `lib` (every cell when empty), simulated in
// `run_dir` by `workers` ngspice processes (<= 0: one per core) at the
// library's corner (its default_operating_conditions) and compared with its
// values. Resumes: a deck of the same text already finished in `run_dir`
// is read back (NgspiceRunner::setResume), so checks of libraries that
// differ only in their capacitances simulate once. Throws naming the
// cell, pin and deck when a value is missing or a deck's measure fails or
// does not settle.
PinCapMeasurement measurePinCaps(const Library &lib, const std::string &run_dir, int workers,
                                 const std::vector<std::string> &cells = {});

// The verdict on `values`: the worst figure (|measured - lib| over its
// tolerance) and where, tolerance 1, failing when any value is out. Throws
// when `values` is empty.
EntryVerdict pinCapVerdict(const std::vector<PinCapValue> &values);

// The planted faults of this entry type, each on one cell of
// FaultOptions::lib_path and caught by this check on a value: clkinvkapwr_1
// A's capacitance doubled; rise_capacitance and fall_capacitance swapped on
// the input pin whose two differ most.
std::vector<PlantedFault> pinCapFaults();

}  // namespace aproscal
