// Static supply current of a cell in each input state (leakage_power).
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"

namespace aproscal {

struct LeakageResult {
  std::string cell;
  std::map<std::string, bool> state;          // inputs (and a latch's output)
  std::string when;
  std::map<std::string, double> rail_power;   // W per pg_pin (V * I drawn)
  double total = 0.0;                         // W
};

// One deck per state of leakageStates(cell).
std::vector<SpiceJob> leakageJobs(Bench &bench, const Cell &cell);

// Results in leakageJobs order. Throws naming deck, cell and state on a
// failed measure or an output that is not at the state's value (the first
// output, or a storage cell's Q; a cell without an output has none to
// check). A cell without inputs has one state, its `when` empty.
std::vector<LeakageResult> readLeakageResults(Bench &bench, const Cell &cell,
                                              const std::vector<SpiceResult> &results);

}  // namespace aproscal
