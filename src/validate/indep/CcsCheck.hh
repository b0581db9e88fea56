// The independent check of the CCS entries of a written library: output
// currents (output_current_rise/fall), receiver capacitances
// (receiver_capacitance1/2_rise/fall) and the driver waveform
// (normalized_driver_waveform). Output currents and receiver capacitances
// are measured by decks of their own (decks/indep_ccs_current.sp,
// decks/indep_ccs_receiver.sp) that share nothing with the
// characterization; the driver waveform's slews are read off its own table.
// Every value is compared with the written one under a stated tolerance;
// and the planted faults of these entry types.
#pragma once

#include <limits>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// The entry types this check covers.
enum class CcsEntry {
  // Per delay arc, at two grid points, each output edge's vector: its
  // charge against the load's capacitance times the output swing, its peak
  // current and the time of its peak (after the reference_time) against a
  // transient of the cell driven by the library's input edge at that slew
  // into that load.
  OutputCurrent,
  // Per delay arc (its related pin), at the same two points, each input
  // edge: the pin's charge from the slew threshold it crosses first to the
  // delay threshold (receiver_capacitance1) and from there to the other
  // slew threshold (receiver_capacitance2), over the voltage it moved. The
  // tolerance admits the first part taken from the edge's start instead,
  // and a rise out of the operating point instead of one after a toggle,
  // by their measured differences.
  ReceiverCapacitance,
  // Every row of every normalized_driver_waveform: the time between the
  // library's slew thresholds over slew_derate_from_library against the
  // index_1 slew the row serves. No simulation.
  DriverWaveform,
};

// "output current", "receiver capacitance", "driver waveform".
std::string ccsEntryName(CcsEntry entry);

// One checked value, in SI units (C, A, s, F).
struct CcsValue {
  std::string cell;        // empty for a driver waveform
  std::string arc;         // "A->X"; a driver waveform's name
  std::string table;       // "output_current_rise", "receiver_capacitance1_fall", ...
  std::string figure;      // "charge", "peak current", "peak time", "capacitance", "slew"
  std::string where;       // all of the above and the grid point, for messages
  double measured = 0.0;   // this check's value
  double library = 0.0;    // the written library's value at that point
  double tolerance = 0.0;  // the largest |library - measured| that passes
  // The library's value of the other edge at that point (fall for rise),
  // which a rise/fall swap would put here; NaN where there is none.
  double other = std::numeric_limits<double>::quiet_NaN();
  std::string note;  // what else the check measured there, for reports

  bool pass() const;
};

struct CcsOptions {
  std::vector<std::string> cells;  // the cells checked; empty: every cell
  std::vector<std::string> arcs;   // their arcs checked ("A->X"); empty: every delay arc
  int workers = 0;                 // ngspice processes; <= 0: defaultWorkers()
};

struct CcsCheckResult {
  std::vector<CcsValue> values;
  size_t decks = 0;              // decks simulated or read back
  double ngspice_seconds = 0.0;  // their ngspice time (0 for read-back decks)
};

// Checks one entry type of `lib` (a read-back library) for the cells of
// `opt`, its decks under `run_dir` (resumed: a deck of the same text that
// a finished run left there is read back, not run again). Throws, naming
// deck, cell, arc and point, when a measure fails or the output has not
// settled, when a cell or arc lacks the entry, or when an arc is not a
// combinational one (edge arcs are not driven by this check).
CcsCheckResult checkCcs(CcsEntry entry, const Library &lib, const std::string &run_dir,
                        const CcsOptions &opt = {});

// The verdict on a check's values: the value with the largest error over
// its tolerance decides; its figure is |library / measured - 1| and its
// tolerance the tolerance over |measured|. Throws when `values` is empty.
EntryVerdict ccsVerdict(const std::vector<CcsValue> &values);

// The planted faults of these entry types on one cell of the CCS library
// (FaultOptions::ccs_lib), lpflow_inputiso0p_1: output current x2,
// receiver capacitance x2, receiver capacitance rise and fall swapped
// (where the two differ beyond the check's tolerance), driver waveform
// slew x2; each caught by this check on a value of the arc it is planted
// on.
std::vector<PlantedFault> ccsFaults();

}  // namespace aproscal
