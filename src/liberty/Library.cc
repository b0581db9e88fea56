#include "liberty/Library.hh"

#include <cstdlib>

#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// The element of `items` called `name`, or nullptr (const or not as `items`).
template <class Items>
auto findNamed(Items &items, const std::string &name) -> decltype(&*items.begin()) {
  for (auto &x : items)
    if (x.name == name) return &x;
  return nullptr;
}

}  // namespace

const Table *TimingArc::table(const std::string &table_name) const {
  for (const auto &t : tables)
    if (t.first == table_name) return &t.second;
  return nullptr;
}

Table &TimingArc::setTable(const std::string &table_name, Table t) {
  for (auto &existing : tables)
    if (existing.first == table_name) return existing.second = std::move(t);
  tables.emplace_back(table_name, std::move(t));
  return tables.back().second;
}

bool TimingArc::isConstraint() const {
  return timing_type.rfind("setup", 0) == 0 ||
         timing_type.rfind("hold", 0) == 0 ||
         timing_type.rfind("recovery", 0) == 0 ||
         timing_type.rfind("removal", 0) == 0 ||
         timing_type == "min_pulse_width";
}

std::string TimingArc::id(const std::string &pin) const {
  std::string s;
  if (isConstraint())
    s = pin + " " + timing_type + " " + related_pin;
  else if (timing_type == "combinational")
    s = related_pin + "->" + pin;
  else
    s = related_pin + "->" + pin + " " + timing_type;
  if (!when.empty()) s += " [" + when + "]";
  return s;
}

std::string Pin::flag(const std::string &attr) const {
  for (const auto &f : flags)
    if (f.first == attr) {
      std::string v;
      for (char c : f.second)
        if (c != '"') v += c;
      return trim(v);
    }
  return "";
}

const Pin *Cell::pin(const std::string &pin_name) const { return findNamed(pins, pin_name); }

Pin *Cell::pin(const std::string &pin_name) { return findNamed(pins, pin_name); }

const PgPin *Cell::pgPin(const std::string &pin_name) const {
  return findNamed(pg_pins, pin_name);
}

std::vector<const Pin *> Cell::inputs() const {
  std::vector<const Pin *> out;
  for (const Pin &p : pins)
    if (p.isInput()) out.push_back(&p);
  return out;
}

std::vector<const Pin *> Cell::outputs() const {
  std::vector<const Pin *> out;
  for (const Pin &p : pins)
    if (p.isOutput()) out.push_back(&p);
  return out;
}

double Library::headerNumber(const std::string &attr) const {
  std::string text = headerText(attr);
  char *end = nullptr;
  double v = std::strtod(text.c_str(), &end);
  if (end == text.c_str())
    throw Error("library '" + name + "': header attribute '" + attr +
                "' is '" + text + "', not a number; fix the header");
  return v;
}

std::string Library::headerText(const std::string &attr) const {
  for (const auto &h : header)
    if (h.first == attr) return h.second;
  throw Error("library '" + name + "': header attribute '" + attr +
              "' is missing; the reference Liberty must define it");
}

void Library::setHeader(const std::string &attr, const std::string &value) {
  for (auto &h : header)
    if (h.first == attr) {
      h.second = value;
      return;
    }
  header.emplace_back(attr, value);
}

double Library::voltage(const std::string &voltage_name) const {
  for (const auto &v : voltage_map)
    if (v.first == voltage_name) return v.second;
  throw Error("library '" + name + "': no voltage_map entry for '" +
              voltage_name + "'; add it to the header");
}

void Library::setVoltage(const std::string &voltage_name, double volts) {
  for (auto &v : voltage_map)
    if (v.first == voltage_name) {
      v.second = volts;
      return;
    }
  voltage_map.emplace_back(voltage_name, volts);
}

const Cell *Library::cell(const std::string &cell_name) const {
  return findNamed(cells, cell_name);
}

Cell *Library::cell(const std::string &cell_name) { return findNamed(cells, cell_name); }

const TableTemplate *Library::tableTemplate(const std::string &t) const {
  return findNamed(templates, t);
}

const DriverWaveform *Library::driverWaveform(const std::string &n) const {
  for (const DriverWaveform &w : driver_waveforms)
    if (w.name == n) return &w;
  return nullptr;
}

Quantity tableQuantity(const std::string &table_name) {
  return table_name.rfind("receiver_capacitance", 0) == 0 ? Quantity::Capacitance
                                                          : Quantity::Time;
}

}  // namespace aproscal
