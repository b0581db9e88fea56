// The library's units and the one place where values are converted between
// SI (what the model holds) and the units a Liberty file is written in.
#pragma once

#include <string>

namespace aproscal {

// SI value of one nanosecond and one picofarad: the sky130 header's time and
// capacitance units, in which OpenSTA reports and takes values in our Tcl.
constexpr double kNs = 1e-9, kPf = 1e-12;

enum class Quantity {
  Time,         // s
  Capacitance,  // F
  Voltage,      // V
  Current,      // A
  Resistance,   // ohm
  LeakagePower, // W
  Energy,       // J; Liberty internal power: capacitive_load_unit * voltage_unit^2
  Fraction,     // unitless, 0 .. 1 (normalized_voltage)
};

class Units {
public:
  // The sky130 header's units (1ns, 1pf, 1V, 1mA, 1nW, 1kohm) until set.
  Units();

  // Parses a unit string such as "1ns", "1pf", "1kohm" for one quantity.
  // Throws aproscal::Error naming `where` on an unknown unit.
  void setUnit(Quantity q, const std::string &text, const std::string &where);
  // capacitive_load_unit(1, "pf")
  void setCapacitiveLoadUnit(double mult, const std::string &unit,
                             const std::string &where);

  // SI value of one library unit of this quantity.
  double scale(Quantity q) const;
  double toSi(Quantity q, double lib_value) const { return lib_value * scale(q); }
  double fromSi(Quantity q, double value_si) const { return value_si / scale(q); }

  // Strings as written in a header ("1ns", "pf" with its multiplier, ...).
  const std::string &text(Quantity q) const;
  double capMultiplier() const { return cap_mult_; }
  const std::string &capUnit() const { return cap_unit_; }

private:
  double time_ = kNs, cap_ = kPf, volt_ = 1.0, current_ = 1e-3,
         res_ = 1e3, leak_ = 1e-9;
  std::string time_text_ = "1ns", volt_text_ = "1V", current_text_ = "1mA",
              res_text_ = "1kohm", leak_text_ = "1nW", cap_unit_ = "pf",
              none_;
  double cap_mult_ = 1.0;
};

// Quantity of a table template variable ("input_net_transition" -> Time,
// "total_output_net_capacitance" -> Capacitance, "time" -> Time,
// "normalized_voltage" -> Fraction). Throws on any other.
Quantity templateVariableQuantity(const std::string &variable,
                                  const std::string &where);

}  // namespace aproscal
