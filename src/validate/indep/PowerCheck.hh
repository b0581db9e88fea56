// The independent check of internal power of output arcs and input pins
// (internal_power rise_power and fall_power): each cell's groups measured
// at a few points of their tables by a deck of its own
// (decks/indep_power.sp) and compared with the written library; and its
// planted faults.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// One value of an internal_power group compared with the deck's.
struct PowerValue {
  std::string where;        // cell, owner (input pin, or related pin->output),
                            // rail, point, table (rise_power or fall_power)
  bool input_pin = false;   // an input pin's group; else an output arc's
  double measured = 0.0;    // J, the deck's energy at the point
  double lib = 0.0;         // J, the library's table at the point
  double other_edge = 0.0;  // J, the library's other table at the point
                            // (fall_power for rise_power, and back)
  double unsettled = 0.0;   // J, what the deck's window has not settled
  double tolerance = 0.0;   // J, the bound on |measured - lib|
};

// One cell's deck as run: its copies (one per point), the accepted time
// points per quiet step and copy (its step budget), its ngspice seconds.
struct PowerDeckRun {
  std::string name;
  size_t copies = 0;
  double points_per_quiet_step = 0.0;
  double seconds = 0.0;
  bool reused = false;  // read back from an earlier run of the same text
};

struct PowerMeasurement {
  std::vector<PowerValue> values;
  std::vector<PowerDeckRun> decks;

  // ngspice seconds over every deck (a reused deck counts its first run's).
  double seconds() const;
};

// Every internal_power group of `lib`'s cells (of `cells` alone when not
// empty): an output arc's at two points of its table (input slew by load),
// an input pin's at two slews (the output at its smallest load), both
// edges, each power rail. One deck per cell, run in `run_dir` by
// `workers` ngspice processes, resuming there (a deck of the same text
// already finished is read back). Throws naming the cell, owner and point
// when the library holds a group this check cannot drive, or a measure
// fails or a window has not settled.
PowerMeasurement measureInternalPower(const Library &lib, const std::string &run_dir,
                                      int workers,
                                      const std::vector<std::string> &cells = {});

// The bound on |measured - lib_value| of a value whose window has left
// `unsettled` J unsettled.
double powerTolerance(double lib_value, double unsettled);

// `v`'s measured energy lies within the tolerance of `lib_value` (the
// library's value, or a planted one in its place).
bool powerWithin(const PowerValue &v, double lib_value);

// The verdict on `values`: the figure is the worst |measured - lib| over its
// tolerance, held to 1; fails when any value is out. Throws when `values`
// is empty (nothing was checked).
EntryVerdict powerVerdict(const std::vector<PowerValue> &values);

// The planted faults of this entry type, each on one cell of
// FaultOptions::lib_path and caught by this check on a value: an output
// arc's rise_power doubled (clkinvkapwr_1 A->Y), rise_power and fall_power
// swapped on the output arc of inputiso0p_1 where they differ most, an
// input pin's internal_power doubled (inputiso0p_1 pin A).
std::vector<PlantedFault> powerFaults();

}  // namespace aproscal
