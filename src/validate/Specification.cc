// The specification's values checked: header, derates, limits and wire RC.
#include "validate/Specification.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "liberty/LibertyWriter.hh"
#include "liberty/Units.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

bool sameNumber(double a, double b, double rel) {
  return std::fabs(a - b) <= rel * std::max(std::fabs(a), std::fabs(b));
}

bool sameValue(const std::string &a, const std::string &b) {
  double x = 0, y = 0;
  if (wholeNumber(a, &x) && wholeNumber(b, &y)) return sameNumber(x, y, 1e-9);
  return a == b;
}

const std::string *headerValue(const Library &lib, const std::string &attr) {
  for (const auto &h : lib.header)
    if (h.first == attr) return &h.second;
  return nullptr;
}

// The header value the corner fixes for `attr`, or the kit file's.
std::string expectedHeader(const std::string &attr, const std::string &kit_value,
                           const SpecReference &ref) {
  if (ref.kit_corner) return kit_value;
  if (attr == "nom_temperature") return formatNumber(ref.temperature, "%.10g");
  if (attr == "nom_voltage") return formatNumber(ref.voltage, "%.10g");
  if (attr == "default_operating_conditions") return ref.corner;
  return kit_value;
}

void unitMismatches(const Library &ours, const Library &kit, std::vector<std::string> *out) {
  for (Quantity q : {Quantity::Time, Quantity::Voltage, Quantity::Current,
                     Quantity::Resistance, Quantity::LeakagePower})
    if (ours.units.text(q) != kit.units.text(q))
      out->push_back("unit '" + ours.units.text(q) + "' where the kit has '" +
                     kit.units.text(q) + "'");
  if (ours.units.capUnit() != kit.units.capUnit() ||
      !sameNumber(ours.units.capMultiplier(), kit.units.capMultiplier(), 1e-12))
    out->push_back("capacitive_load_unit (" + libertyNumber(ours.units.capMultiplier()) + ", " +
                   ours.units.capUnit() + ") where the kit has (" +
                   libertyNumber(kit.units.capMultiplier()) + ", " + kit.units.capUnit() + ")");
}

void attributeMismatches(const Library &ours, const SpecReference &ref,
                         std::vector<std::string> *out) {
  std::set<std::string> kit_attrs;
  for (const auto &h : ref.kit->header) {
    kit_attrs.insert(h.first);
    if (headerOmissions().count(h.first)) continue;
    if (ref.ccs && h.first == "driver_model") continue;  // driven by its driver waveform
    std::string want = expectedHeader(h.first, h.second, ref);
    const std::string *have = headerValue(ours, h.first);
    if (!have)
      out->push_back("header attribute " + h.first + " is missing (the kit's '" + want + "')");
    else if (!sameValue(*have, want))
      out->push_back("header attribute " + h.first + " is '" + *have + "', the kit's '" + want +
                     "'");
  }
  for (const auto &h : ours.header)
    if (!kit_attrs.count(h.first))
      out->push_back("header attribute " + h.first + " '" + h.second + "' is not in the kit's");
}

void conditionMismatches(const Library &ours, const SpecReference &ref,
                         std::vector<std::string> *out) {
  const std::vector<OperatingConditions> &kit = ref.kit->operating_conditions;
  if (ours.operating_conditions.size() != kit.size()) {
    out->push_back("operating_conditions: " + std::to_string(ours.operating_conditions.size()) +
                   " groups, the kit has " + std::to_string(kit.size()));
    return;
  }
  for (size_t i = 0; i < kit.size(); ++i) {
    OperatingConditions want = kit[i];
    if (!ref.kit_corner) {
      want.name = ref.corner;
      want.temperature = ref.temperature;
      want.voltage = ref.voltage;
    }
    const OperatingConditions &have = ours.operating_conditions[i];
    if (have.name != want.name || !sameNumber(have.process, want.process, 1e-9) ||
        !sameNumber(have.voltage, want.voltage, 1e-9) ||
        !sameNumber(have.temperature, want.temperature, 1e-9) || have.tree_type != want.tree_type)
      out->push_back("operating_conditions " + have.name + " (process " +
                     libertyNumber(have.process) + ", " + libertyNumber(have.voltage) + " V, " +
                     libertyNumber(have.temperature) + " C) where the kit's is " + want.name +
                     " (" + libertyNumber(want.process) + ", " + libertyNumber(want.voltage) +
                     " V, " + libertyNumber(want.temperature) + " C)");
  }
  std::string want_default = ref.kit_corner ? ref.kit->default_operating_conditions : ref.corner;
  if (ours.default_operating_conditions != want_default)
    out->push_back("default_operating_conditions '" + ours.default_operating_conditions +
                   "', the kit's '" + want_default + "'");
}

// The voltage a kit voltage_map entry must have in ours.
double expectedSupply(const std::string &name, double kit_volts, const SpecReference &ref) {
  auto s = ref.supplies.find(name);
  if (s != ref.supplies.end()) return s->second;
  if (ref.kit_corner || kit_volts == 0.0) return kit_volts;
  double kit_nom = ref.kit->headerNumber("nom_voltage");
  return std::fabs(kit_volts - kit_nom) < 1e-9 ? ref.voltage : kit_volts;
}

void voltageMapMismatches(const Library &ours, const SpecReference &ref,
                          std::vector<std::string> *out) {
  std::set<std::string> kit_names;
  for (const auto &v : ref.kit->voltage_map) {
    kit_names.insert(v.first);
    double want = expectedSupply(v.first, v.second, ref);
    auto it = std::find_if(ours.voltage_map.begin(), ours.voltage_map.end(),
                           [&](const auto &o) { return o.first == v.first; });
    if (it == ours.voltage_map.end())
      out->push_back("voltage_map " + v.first + " is missing (the kit's " + libertyNumber(want) +
                     " V)");
    else if (!sameNumber(it->second, want, 1e-9))
      out->push_back("voltage_map " + v.first + " " + libertyNumber(it->second) +
                     " V, the kit's " + libertyNumber(want) + " V");
  }
  for (const auto &v : ours.voltage_map) {
    if (kit_names.count(v.first)) continue;
    bool stated_vdd = ref.ccs && v.first == "VDD" && sameNumber(v.second, ref.voltage, 1e-9);
    if (!stated_vdd)
      out->push_back("voltage_map " + v.first + " " + libertyNumber(v.second) +
                     " V is not in the kit's" + (ref.ccs ? " (a CCS library adds VDD at the "
                                                           "corner's voltage only)" : ""));
  }
}

void levelMismatches(const std::vector<SignalLevels> &ours, const std::vector<SignalLevels> &kit,
                     const std::string &group, std::vector<std::string> *out) {
  for (const SignalLevels &k : kit) {
    auto it = std::find_if(ours.begin(), ours.end(),
                           [&](const SignalLevels &o) { return o.name == k.name; });
    if (it == ours.end()) {
      out->push_back(group + " " + k.name + " is missing");
      continue;
    }
    for (const auto &l : k.levels) {
      auto m = std::find_if(it->levels.begin(), it->levels.end(),
                            [&](const auto &x) { return x.first == l.first; });
      if (m == it->levels.end() || !sameNumber(m->second, l.second, 1e-9))
        out->push_back(group + " " + k.name + " " + l.first + " differs from the kit's " +
                       libertyNumber(l.second));
    }
  }
}

}  // namespace

const std::map<std::string, std::string> &headerOmissions() {
  static const std::map<std::string, std::string> omissions = {
      {"default_wire_load",
       "the kit's wire-load models are not written (UNMET.md todo.format.wire_load); naming "
       "one that is absent is an OpenSTA warning"},
      {"default_wire_load_mode", "the mode of the wire-load models, which are not written"},
      {"revision", "the kit file's own revision, not a convention"},
  };
  return omissions;
}

std::vector<std::string> headerMismatches(const Library &ours, const SpecReference &ref) {
  std::vector<std::string> out;
  unitMismatches(ours, *ref.kit, &out);
  attributeMismatches(ours, ref, &out);
  conditionMismatches(ours, ref, &out);
  voltageMapMismatches(ours, ref, &out);
  levelMismatches(ours.input_voltages, ref.kit->input_voltages, "input_voltage", &out);
  levelMismatches(ours.output_voltages, ref.kit->output_voltages, "output_voltage", &out);
  for (std::string &line : out) line = ours.name + ": " + line;
  return out;
}

std::vector<std::string> derateMismatches(const Library &ours, const Library &kit) {
  auto derates = [](const Library &lib) {
    std::set<std::string> k;
    for (const auto &h : lib.header)
      if (h.first.rfind("k_", 0) == 0) k.insert(h.first + " " + h.second);
    return k;
  };
  std::set<std::string> a = derates(ours), b = derates(kit);
  std::vector<std::string> out;
  for (const std::string &x : a)
    if (!b.count(x)) out.push_back(ours.name + ": derate " + x + " is not the kit's");
  for (const std::string &x : b)
    if (!a.count(x)) out.push_back(ours.name + ": the kit's derate " + x + " is missing");
  return out;
}

namespace {

void limitOf(const std::string &where, const char *what, const std::optional<double> &have,
             const std::optional<double> &want, std::vector<std::string> *out) {
  if (!want && !have) return;
  if (!want || !have || !sameNumber(*have, *want, 1e-6))
    out->push_back(where + " " + what + " " + (have ? libertyNumber(*have) : "missing") +
                   " where " + (want ? libertyNumber(*want) : "none") + " is the kit's");
}

}  // namespace

std::vector<std::string> limitMismatches(const Library &ours, const Library &kit) {
  std::vector<std::string> out;
  for (const Cell &c : ours.cells) {
    const Cell *k = kit.cell(c.name);
    if (!k) {
      out.push_back(ours.name + ": cell " + c.name + " is not in the kit's library");
      continue;
    }
    for (const Pin &p : c.pins) {
      const Pin *kp = k->pin(p.name);
      std::string where = ours.name + ": " + c.name + "/" + p.name;
      if (!kp) {
        out.push_back(where + " is not a pin of the kit's cell");
        continue;
      }
      limitOf(where, "max_capacitance", p.max_capacitance, kp->max_capacitance, &out);
      limitOf(where, "max_transition", p.max_transition, kp->max_transition, &out);
    }
  }
  return out;
}

std::vector<std::string> layerRcMismatches(const std::string &layer, double ohm_per_um,
                                           double farad_per_um, const std::string &lef_text,
                                           const std::string &lef_name) {
  std::regex block("LAYER " + layer + "\\b([\\s\\S]*?)END " + layer + "\\b");
  std::smatch m;
  if (!std::regex_search(lef_text, m, block))
    return {lef_name + " has no LAYER " + layer + " block"};
  std::string b = m[1];
  auto value = [&](const std::string &key) {
    std::smatch v;
    if (!std::regex_search(b, v, std::regex("\\n\\s*" + key + "\\s+([0-9.eE+-]+)")))
      return std::nan("");
    return std::strtod(v[1].str().c_str(), nullptr);
  };
  double width = value("WIDTH"), rsq = value("RESISTANCE RPERSQ");
  double csq = value("CAPACITANCE CPERSQDIST"), edge = value("EDGECAPACITANCE");
  std::vector<std::string> out;
  if (std::isnan(width) || std::isnan(rsq) || std::isnan(csq) || std::isnan(edge))
    return {lef_name + " LAYER " + layer + " lacks WIDTH, RPERSQ, CPERSQDIST or EDGECAPACITANCE"};
  double r = rsq / width, c = (csq * width + 2.0 * edge) * 1e-12;
  if (!sameNumber(ohm_per_um, r, 1e-9))
    out.push_back(layer + ": " + libertyNumber(ohm_per_um) + " ohm/um where " + lef_name +
                  " gives " + libertyNumber(r));
  if (!sameNumber(farad_per_um, c, 1e-9))
    out.push_back(layer + ": " + libertyNumber(farad_per_um) + " F/um where " + lef_name +
                  " gives " + libertyNumber(c));
  return out;
}

std::vector<std::string> derateCommands(const std::vector<std::string> &tcl_paths) {
  std::vector<std::string> out;
  for (const std::string &p : tcl_paths)
    if (readFile(p).find("set_timing_derate") != std::string::npos)
      out.push_back(p + " applies set_timing_derate, which the specification does not state");
  return out;
}

}  // namespace aproscal
