// Level shifter signal levels: the data input swept slowly at input-side
// supplies (decks/ls_levels.sp), the output's switching levels read, and
// the input_voltage / output_voltage groups they give.
#pragma once

#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"

namespace aproscal {

// Signal levels of a level shifter's data path at one input-side supply
// (volts; see decks/ls_levels.sp).
struct ShifterLevels {
  double vsup = 0.0;   // input-side supply
  bool works = false;  // output low, then high, then low again (10 % / 90 %)
  bool thresholds = false;  // the four crossings exist
  double vol0 = 0, voh = 0, vol = 0;
  double vil_up = 0, vih_up = 0, vih_dn = 0, vil_dn = 0;
};

// Whether a cell is a level shifter (is_level_shifter : true).
bool isLevelShifter(const Cell &cell);

// One deck: the level shifter's data input swept slowly at each input-side
// supply in `vsups` (rail of the data pin's related_power_pin).
SpiceJob shifterLevelJob(Bench &bench, const Cell &cell, const std::vector<double> &vsups,
                         const std::string &job_name);
// Reads that deck. With `require`, a missing crossing at any point is an
// error naming deck, cell and point; without, it only marks the point.
std::vector<ShifterLevels> readShifterLevels(Bench &bench, const Cell &cell,
                                             const std::vector<double> &vsups,
                                             const SpiceResult &result, bool require);

// input_voltage / output_voltage groups from measured levels, and the data
// and output pins' input_voltage / output_voltage attributes naming them.
void setShifterLevels(Library &lib, Cell &cell, const ShifterLevels &levels,
                      double vout);
}  // namespace aproscal
