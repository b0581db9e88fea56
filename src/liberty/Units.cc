#include "liberty/Units.hh"

#include <cstdlib>
#include <map>

#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

double prefixScale(const std::string &prefix, bool *ok) {
  static const std::map<std::string, double> table = {
      {"", 1.0},   {"k", 1e3},   {"m", 1e-3}, {"u", 1e-6},
      {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
  auto it = table.find(prefix);
  *ok = it != table.end();
  return *ok ? it->second : 0.0;
}

// "1ns" with base unit "s" -> 1e-9.
double parseUnit(const std::string &text, const std::string &base,
                 const std::string &where) {
  std::string t = toLower(text);
  char *end = nullptr;
  double mult = std::strtod(t.c_str(), &end);
  if (end == t.c_str()) mult = 1.0, end = const_cast<char *>(t.c_str());
  std::string rest(end);
  while (!rest.empty() && rest.front() == ' ') rest.erase(rest.begin());
  if (rest.size() < base.size() ||
      rest.compare(rest.size() - base.size(), base.size(), base) != 0)
    throw Error(where + ": unit '" + text + "' is not a multiple of '" + base +
                "'; fix the library header");
  bool ok = false;
  double s = prefixScale(rest.substr(0, rest.size() - base.size()), &ok);
  if (!ok)
    throw Error(where + ": unknown prefix in unit '" + text +
                "'; use one of k m u n p f a");
  return mult * s;
}

}  // namespace

Units::Units() = default;

Quantity templateVariableQuantity(const std::string &variable,
                                  const std::string &where) {
  if (variable.find("transition") != std::string::npos || variable == "time")
    return Quantity::Time;
  if (variable == "normalized_voltage") return Quantity::Fraction;
  if (variable.find("capacitance") != std::string::npos)
    return Quantity::Capacitance;
  throw Error(where + ": table template variable '" + variable +
              "' is not supported; use transitions, capacitances, time or "
              "normalized_voltage");
}

void Units::setUnit(Quantity q, const std::string &text,
                    const std::string &where) {
  switch (q) {
    case Quantity::Time: time_ = parseUnit(text, "s", where); time_text_ = text; break;
    case Quantity::Voltage: volt_ = parseUnit(text, "v", where); volt_text_ = text; break;
    case Quantity::Current: current_ = parseUnit(text, "a", where); current_text_ = text; break;
    case Quantity::Resistance: res_ = parseUnit(text, "ohm", where); res_text_ = text; break;
    case Quantity::LeakagePower: leak_ = parseUnit(text, "w", where); leak_text_ = text; break;
    case Quantity::Capacitance:
    case Quantity::Energy:
      throw Error(where + ": capacitance is set by capacitive_load_unit");
    case Quantity::Fraction:
      throw Error(where + ": a normalized fraction has no unit; remove the unit");
  }
}

void Units::setCapacitiveLoadUnit(double mult, const std::string &unit,
                                  const std::string &where) {
  cap_ = mult * parseUnit(unit, "f", where);
  cap_mult_ = mult;
  cap_unit_ = unit;
}

double Units::scale(Quantity q) const {
  switch (q) {
    case Quantity::Time: return time_;
    case Quantity::Capacitance: return cap_;
    case Quantity::Voltage: return volt_;
    case Quantity::Current: return current_;
    case Quantity::Resistance: return res_;
    case Quantity::LeakagePower: return leak_;
    case Quantity::Energy: return cap_ * volt_ * volt_;
    case Quantity::Fraction: return 1.0;
  }
  return 1.0;
}

const std::string &Units::text(Quantity q) const {
  switch (q) {
    case Quantity::Time: return time_text_;
    case Quantity::Voltage: return volt_text_;
    case Quantity::Current: return current_text_;
    case Quantity::Resistance: return res_text_;
    case Quantity::LeakagePower: return leak_text_;
    default: return none_;
  }
}

}  // namespace aproscal
