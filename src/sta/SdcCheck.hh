// An OpenSTA script's SDC read back: the input transition and the load it
// sets, in the command units it sets, against the values the report of the
// run states (the timed paths' validate.json, the threshold bench's
// report). Pure.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

// How far a script's input transition and load may lie from the stated
// values, relative: the scripts print them with 10 significant digits.
constexpr double kSdcRelTolerance = 1e-6;

// Every `set_input_transition` and `set_load` of `tcl_text`, read in the
// units of the `set_cmd_units -time ... -capacitance ...` before it (s, ms,
// us, ns, ps, fs; F, mF, uF, nF, pF, fF; an optional multiplier such as
// 10ps), against the stated input transition (s) and load (F), within
// kSdcRelTolerance. One line per value off, not a plain number, or not set
// at all, each naming `tcl_name` and the line. Throws aproscal::Error naming
// `tcl_name` when a value comes before any set_cmd_units giving its unit
// (it would be in the library's unit, which this check does not read) or
// when a unit is unknown.
std::vector<std::string> sdcMismatches(const std::string &tcl_text, double input_transition_s,
                                       double load_f, const std::string &tcl_name);

}  // namespace aproscal
