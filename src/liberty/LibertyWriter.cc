#include "liberty/LibertyWriter.hh"

#include <cstdio>
#include <set>
#include <sstream>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

std::string quote(const std::string &s) { return "\"" + s + "\""; }

// Header attributes written unquoted (numbers and keywords).
bool bareHeaderValue(const std::string &name, const std::string &value) {
  static const std::set<std::string> keywords = {"delay_model",
                                                 "default_wire_load_mode"};
  if (keywords.count(name)) return true;
  char *end = nullptr;
  std::strtod(value.c_str(), &end);
  return end != value.c_str() && *end == '\0';
}

class Writer {
public:
  Writer(const Library &lib, std::ostream &out) : lib_(lib), out_(out) {}

  void write() {
    out_ << "library (" << quote(lib_.name) << ") {\n";
    writeUnits();
    for (const auto &h : lib_.header)
      line(1, h.first + " : " +
                  (bareHeaderValue(h.first, h.second) ? h.second : quote(h.second)) +
                  ";");
    for (const OperatingConditions &oc : lib_.operating_conditions) {
      line(1, "operating_conditions (" + quote(oc.name) + ") {");
      line(2, "process : " + libertyNumber(oc.process) + ";");
      line(2, "temperature : " + libertyNumber(oc.temperature) + ";");
      line(2, "voltage : " + libertyNumber(lib_.units.fromSi(Quantity::Voltage, oc.voltage)) + ";");
      if (!oc.tree_type.empty()) line(2, "tree_type : " + quote(oc.tree_type) + ";");
      line(1, "}");
    }
    for (const auto &v : lib_.voltage_map)
      line(1, "voltage_map (" + quote(v.first) + ", " +
                  libertyNumber(lib_.units.fromSi(Quantity::Voltage, v.second)) + ");");
    for (const SignalLevels &s : lib_.input_voltages) writeSignalLevels("input_voltage", s);
    for (const SignalLevels &s : lib_.output_voltages) writeSignalLevels("output_voltage", s);
    for (const TableTemplate &t : lib_.templates) writeTemplate(t);
    for (const DriverWaveform &w : lib_.driver_waveforms)
      writeTable(1, "normalized_driver_waveform", w.table, Quantity::Time,
                 w.name.empty() ? "" : "driver_waveform_name : " + quote(w.name) + ";");
    for (const Cell &c : lib_.cells) writeCell(c);
    out_ << "}\n";
  }

private:
  void line(int depth, const std::string &text) {
    out_ << std::string(static_cast<size_t>(depth) * 4, ' ') << text << "\n";
  }

  void writeUnits() {
    const Units &u = lib_.units;
    line(1, "time_unit : " + quote(u.text(Quantity::Time)) + ";");
    line(1, "voltage_unit : " + quote(u.text(Quantity::Voltage)) + ";");
    line(1, "current_unit : " + quote(u.text(Quantity::Current)) + ";");
    line(1, "leakage_power_unit : " + quote(u.text(Quantity::LeakagePower)) + ";");
    line(1, "pulling_resistance_unit : " + quote(u.text(Quantity::Resistance)) + ";");
    line(1, "capacitive_load_unit (" + libertyNumber(u.capMultiplier()) + ", " +
                quote(u.capUnit()) + ");");
  }

  void writeSignalLevels(const std::string &type, const SignalLevels &s) {
    line(1, type + " (" + quote(s.name) + ") {");
    for (const auto &l : s.levels)
      line(2, l.first + " : " +
                  libertyNumber(lib_.units.fromSi(Quantity::Voltage, l.second)) + ";");
    line(1, "}");
  }

  void writeTemplate(const TableTemplate &t) {
    line(1, t.kind + " (" + quote(t.name) + ") {");
    for (size_t i = 0; i < t.variables.size(); ++i)
      line(2, "variable_" + std::to_string(i + 1) + " : " + t.variables[i] + ";");
    for (size_t i = 0; i < t.indices.size(); ++i)
      line(2, "index_" + std::to_string(i + 1) + " (" + quote(t.indices[i]) + ");");
    line(1, "}");
  }

  std::string list(const std::vector<double> &v, size_t from, size_t n, Quantity q) {
    std::string s;
    for (size_t i = from; i < from + n; ++i) {
      if (i > from) s += ", ";
      s += libertyNumber(lib_.units.fromSi(q, v[i]));
    }
    return quote(s);
  }

  // "library 'l', cell 'c', pin 'p'": where the writer is, for errors.
  std::string place() const {
    std::string s = "library '" + lib_.name + "'";
    if (!cell_.empty()) s += ", cell '" + cell_ + "'";
    if (!pin_.empty()) s += ", pin '" + pin_ + "'";
    return s;
  }

  // `attr_line` (sigma_type, driver_waveform_name) goes first when not empty.
  void writeTable(int depth, const std::string &type, const Table &t, Quantity q,
                  const std::string &attr_line = "") {
    line(depth, type + " (" + quote(t.template_name) + ") {");
    if (!attr_line.empty()) line(depth + 1, attr_line);
    const TableTemplate *tt = lib_.tableTemplate(t.template_name);
    if (!tt)
      throw Error(place() + ": table '" + type + "' uses template '" +
                  t.template_name +
                  "' that the library does not define; add the template");
    auto index = [&](size_t k, const std::vector<double> &ix) {
      if (ix.empty()) return;
      Quantity iq = templateVariableQuantity(tt->variables.at(k - 1),
                                             "template " + tt->name);
      line(depth + 1, "index_" + std::to_string(k) + " (" +
                          list(ix, 0, ix.size(), iq) + ");");
    };
    index(1, t.index_1);
    index(2, t.index_2);
    // A one-dimensional table is one row; a two-dimensional one a row per
    // index_1 value.
    size_t n_rows = t.index_2.empty() ? 1 : t.rows();
    size_t n_cols = t.index_2.empty() ? t.values.size() : t.cols();
    std::string rows;
    for (size_t r = 0; r < n_rows; ++r) {
      if (r > 0) rows += ", \\\n" + std::string(static_cast<size_t>(depth + 2) * 4, ' ');
      rows += list(t.values, r * n_cols, n_cols, q);
    }
    line(depth + 1, "values (" + rows + ");");
    line(depth, "}");
  }

  void writeTiming(const TimingArc &arc) {
    line(3, "timing () {");
    line(4, "related_pin : " + quote(arc.related_pin) + ";");
    if (!arc.related_output_pin.empty())
      line(4, "related_output_pin : " + quote(arc.related_output_pin) + ";");
    line(4, "timing_type : " + quote(arc.timing_type) + ";");
    if (!arc.timing_sense.empty())
      line(4, "timing_sense : " + quote(arc.timing_sense) + ";");
    if (!arc.when.empty()) line(4, "when : " + quote(arc.when) + ";");
    for (const auto &t : arc.tables) {
      size_t colon = t.first.find(':');
      std::string sigma = colon == std::string::npos ? "" : t.first.substr(colon + 1);
      writeTable(4, t.first.substr(0, colon), t.second, tableQuantity(t.first),
                 sigma.empty() ? "" : "sigma_type : " + quote(sigma) + ";");
    }
    writeCurrentTable("output_current_rise", arc.output_current_rise);
    writeCurrentTable("output_current_fall", arc.output_current_fall);
    line(3, "}");
  }

  void writeCurrentTable(const std::string &type, const CurrentTable &t) {
    if (t.empty()) return;
    const TableTemplate *tt = lib_.tableTemplate(t.template_name);
    if (!tt || tt->kind != "output_current_template")
      throw Error(place() + ": table '" + type + "' uses template '" +
                  t.template_name +
                  "' that is not an output_current_template of the library; "
                  "add the template");
    line(4, type + " () {");
    for (const CurrentVector &v : t.vectors) writeVector(type, t.template_name, v);
    line(4, "}");
  }

  void writeVector(const std::string &type, const std::string &tmpl,
                   const CurrentVector &v) {
    if (v.times.empty() || v.times.size() != v.currents.size())
      throw Error(place() + ": a vector of '" + type + "' (template '" + tmpl +
                  "') has " + std::to_string(v.times.size()) + " times and " +
                  std::to_string(v.currents.size()) +
                  " currents; each vector needs one current per time, at least one");
    const Units &u = lib_.units;
    line(5, "vector (" + quote(tmpl) + ") {");
    line(6, "reference_time : " + libertyNumber(u.fromSi(Quantity::Time, v.reference_time)) +
                ";");
    line(6, "index_1 (" + list({v.slew}, 0, 1, Quantity::Time) + ");");
    line(6, "index_2 (" + list({v.load}, 0, 1, Quantity::Capacitance) + ");");
    line(6, "index_3 (" + list(v.times, 0, v.times.size(), Quantity::Time) + ");");
    line(6, "values (" + list(v.currents, 0, v.currents.size(), Quantity::Current) + ");");
    line(5, "}");
  }

  void writePower(const InternalPower &p) {
    line(3, "internal_power () {");
    if (!p.related_pin.empty()) line(4, "related_pin : " + quote(p.related_pin) + ";");
    if (!p.related_pg_pin.empty())
      line(4, "related_pg_pin : " + quote(p.related_pg_pin) + ";");
    if (!p.when.empty()) line(4, "when : " + quote(p.when) + ";");
    if (!p.rise_power.empty()) writeTable(4, "rise_power", p.rise_power, Quantity::Energy);
    if (!p.fall_power.empty()) writeTable(4, "fall_power", p.fall_power, Quantity::Energy);
    line(3, "}");
  }

  void capAttr(const char *name, const std::optional<double> &v) {
    if (v) line(3, std::string(name) + " : " +
                       libertyNumber(lib_.units.fromSi(Quantity::Capacitance, *v)) + ";");
  }

  void writePin(const Pin &p) {
    pin_ = p.name;
    line(2, "pin (" + quote(p.name) + ") {");
    line(3, "direction : " + quote(p.direction) + ";");
    if (!p.function.empty()) line(3, "function : " + quote(p.function) + ";");
    if (p.clock) line(3, "clock : " + quote(*p.clock) + ";");
    if (!p.related_power_pin.empty())
      line(3, "related_power_pin : " + quote(p.related_power_pin) + ";");
    if (!p.related_ground_pin.empty())
      line(3, "related_ground_pin : " + quote(p.related_ground_pin) + ";");
    if (!p.power_down_function.empty())
      line(3, "power_down_function : " + quote(p.power_down_function) + ";");
    for (const auto &f : p.flags) line(3, f.first + " : " + quote(f.second) + ";");
    capAttr("capacitance", p.capacitance);
    capAttr("rise_capacitance", p.rise_capacitance);
    capAttr("fall_capacitance", p.fall_capacitance);
    capAttr("max_capacitance", p.max_capacitance);
    if (p.max_transition)
      line(3, "max_transition : " +
                  libertyNumber(lib_.units.fromSi(Quantity::Time, *p.max_transition)) + ";");
    for (const TimingArc &arc : p.timing) writeTiming(arc);
    for (const InternalPower &ip : p.internal_power) writePower(ip);
    line(2, "}");
    pin_.clear();
  }

  void writeCell(const Cell &c) {
    cell_ = c.name;
    line(1, "cell (" + quote(c.name) + ") {");
    if (c.area) line(2, "area : " + libertyNumber(*c.area) + ";");
    for (const auto &f : c.flags) line(2, f.first + " : " + quote(f.second) + ";");
    for (const auto &f : c.complex_flags) line(2, f.first + " (" + f.second + ");");
    for (const PgPin &pg : c.pg_pins) {
      line(2, "pg_pin (" + quote(pg.name) + ") {");
      line(3, "pg_type : " + quote(pg.pg_type) + ";");
      line(3, "voltage_name : " + quote(pg.voltage_name) + ";");
      if (!pg.related_bias_pin.empty())
        line(3, "related_bias_pin : " + quote(pg.related_bias_pin) + ";");
      if (!pg.physical_connection.empty())
        line(3, "physical_connection : " + quote(pg.physical_connection) + ";");
      line(2, "}");
    }
    if (c.latch) {
      line(2, "latch (" + quote(c.latch->state) + ", " + quote(c.latch->state_n) + ") {");
      line(3, "data_in : " + quote(c.latch->data_in) + ";");
      line(3, "enable : " + quote(c.latch->enable) + ";");
      line(2, "}");
    }
    if (c.ff) {
      line(2, "ff (" + quote(c.ff->state) + ", " + quote(c.ff->state_n) + ") {");
      for (const auto &a : {std::make_pair("clocked_on", &c.ff->clocked_on),
                            std::make_pair("next_state", &c.ff->next_state),
                            std::make_pair("clear", &c.ff->clear),
                            std::make_pair("preset", &c.ff->preset),
                            std::make_pair("clear_preset_var1", &c.ff->clear_preset_var1),
                            std::make_pair("clear_preset_var2", &c.ff->clear_preset_var2)})
        if (!a.second->empty()) line(3, std::string(a.first) + " : " + quote(*a.second) + ";");
      line(2, "}");
    }
    for (const LeakagePower &lp : c.leakage_power) {
      line(2, "leakage_power () {");
      if (!lp.when.empty()) line(3, "when : " + quote(lp.when) + ";");
      if (!lp.related_pg_pin.empty())
        line(3, "related_pg_pin : " + quote(lp.related_pg_pin) + ";");
      line(3, "value : " +
                  libertyNumber(lib_.units.fromSi(Quantity::LeakagePower, lp.value)) + ";");
      line(2, "}");
    }
    if (c.cell_leakage_power)
      line(2, "cell_leakage_power : " +
                  libertyNumber(lib_.units.fromSi(Quantity::LeakagePower, *c.cell_leakage_power)) +
                  ";");
    for (const Pin &p : c.pins) writePin(p);
    line(1, "}");
    cell_.clear();
  }

  const Library &lib_;
  std::ostream &out_;
  std::string cell_, pin_;  // being written, for error messages
};

}  // namespace

std::string libertyNumber(double v) { return formatNumber(v, "%.10g"); }

void writeLiberty(const Library &lib, std::ostream &out) { Writer(lib, out).write(); }

void writeLibertyFile(const Library &lib, const std::string &path) {
  std::ostringstream text;
  writeLiberty(lib, text);
  writeFileAtomic(path, text.str());
}

}  // namespace aproscal
