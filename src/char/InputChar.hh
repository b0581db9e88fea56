// Input pins toggling with every output quiet: input-pin internal energy
// per input slew, and the pin's charge (capacitance) for pins with no
// combinational arc of their own.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"

namespace aproscal {

struct InputEdgeMeasure {
  double input_charge = 0.0;                  // C, positive
  std::map<std::string, double> rail_energy;  // J per pg_pin over the window
};

struct InputPinResult {
  std::string cell, pin;
  std::map<std::string, bool> side;  // the quiet state
  std::vector<double> slews;
  std::vector<InputEdgeMeasure> rise, fall;  // per slew
  double load = 0.0;
};

// One deck per pin with a quiet state (see quietState); empty when none.
// `load` hangs on the cell's first output; zero for a cell without an
// output (a diode), whose windows then allow for the input edge alone.
std::vector<SpiceJob> inputJobs(Bench &bench, const Cell &cell, const std::string &pin,
                                const std::vector<double> &slews, double load);

// Throws naming deck, cell, pin and slew on a failed measure or an output
// that moved (a cell without an output has none to move).
InputPinResult readInputResults(Bench &bench, const Cell &cell, const std::string &pin,
                                const std::vector<double> &slews, double load,
                                const SpiceResult &result);

}  // namespace aproscal
