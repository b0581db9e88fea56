// What the independent checks (src/validate/indep) read from a written
// library the same way: its measurement conventions and a pin's levels.
// Reading a library's header is not measuring: the checks share this, and
// nothing with the characterization.
#pragma once

#include <string>
#include <utility>

#include "liberty/Library.hh"
#include "util/Error.hh"

namespace aproscal {

// The library's measurement conventions, as fractions of the swing.
struct Conventions {
  double in_rise, in_fall, out_rise, out_fall;
  double lo_rise, hi_rise, lo_fall, hi_fall;
  double derate;  // slew_derate_from_library

  static Conventions read(const Library &lib) {
    auto pct = [&](const char *attr) { return lib.headerNumber(attr) / 100.0; };
    return {pct("input_threshold_pct_rise"),      pct("input_threshold_pct_fall"),
            pct("output_threshold_pct_rise"),     pct("output_threshold_pct_fall"),
            pct("slew_lower_threshold_pct_rise"), pct("slew_upper_threshold_pct_rise"),
            pct("slew_lower_threshold_pct_fall"), pct("slew_upper_threshold_pct_fall"),
            lib.headerNumber("slew_derate_from_library")};
  }
  // Full-swing time of a linear ramp of library slew `slew`: Liberty's slew
  // times the derate is its time between the slew thresholds.
  double ramp(double slew, bool rising) const {
    return slew * derate / (rising ? hi_rise - lo_rise : hi_fall - lo_fall);
  }
};

// Full-swing time of a linear ramp of library slew `slew` in `lib`.
inline double rampTime(const Library &lib, double slew, bool rising) {
  return Conventions::read(lib).ramp(slew, rising);
}

// Whether a two-variable table's template puts the input slew first
// (input_net_transition) rather than the load; throws naming `where` when
// it is no slew-by-load table.
inline bool slewFirst(const Library &lib, const Table &t, const std::string &where) {
  const TableTemplate *tt = lib.tableTemplate(t.template_name);
  if (tt && tt->variables.size() == 2) {
    if (tt->variables[0] == "input_net_transition") return true;
    if (tt->variables[0] == "total_output_net_capacitance") return false;
  }
  throw Error(where + ": template '" + t.template_name + "' is not a slew-by-load table; "
              "this check reads two-variable tables only");
}

// A pin's low and high levels: its related ground and power pins' voltages.
inline std::pair<double, double> pinLevels(const Library &lib, const Cell &cell, const Pin &pin) {
  auto volts = [&](const std::string &pg) {
    const PgPin *p = cell.pgPin(pg);
    if (!p)
      throw Error(cell.name + " pin " + pin.name + ": related pg_pin '" + pg +
                  "' is not a pg_pin of the cell; fix the library");
    return lib.voltage(p->voltage_name);
  };
  return {volts(pin.related_ground_pin), volts(pin.related_power_pin)};
}

}  // namespace aproscal
