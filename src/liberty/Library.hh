// The library model: what a Liberty file says, in SI units (seconds, farads,
// volts, watts, joules). LibertyReader fills it from a file, the
// characterizer from ngspice runs, and LibertyWriter formats it.
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/Units.hh"

namespace aproscal {

// A lookup table. index_2 is empty for one-dimensional tables; values are
// row-major (index_1 rows, index_2 columns).
struct Table {
  std::string template_name;
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<double> values;

  size_t rows() const { return index_1.size(); }
  size_t cols() const { return index_2.empty() ? 1 : index_2.size(); }
  double at(size_t i, size_t j) const { return values.at(i * cols() + j); }
  double &at(size_t i, size_t j) { return values.at(i * cols() + j); }
  bool empty() const { return values.empty(); }
};

// One CCS vector (Liberty `vector` group of output_current_rise/fall): the
// current into the load against time at one (input slew, load) point.
// Times are absolute on the vector's own axis; reference_time is when the
// input crossed its delay threshold on that axis, so a crossing time minus
// reference_time is a delay.
struct CurrentVector {
  double slew = 0.0;            // index_1, s
  double load = 0.0;            // index_2, F
  double reference_time = 0.0;  // s
  std::vector<double> times;    // index_3, s, increasing
  std::vector<double> currents; // values, A: rise > 0, fall < 0
};

// output_current_rise/fall of a timing group: one vector per grid point.
struct CurrentTable {
  std::string template_name;  // an output_current_template
  std::vector<CurrentVector> vectors;
  bool empty() const { return vectors.empty(); }
};

// One timing() group of an output or constrained pin.
struct TimingArc {
  std::string related_pin;
  std::string timing_type = "combinational";
  std::string timing_sense;         // empty for constraints
  std::string when;                 // empty when unconditional
  std::string related_output_pin;   // min_pulse_width
  // Named tables in write order: cell_rise, rise_transition, ...,
  // rise_constraint, ... An LVF table's key carries its sigma_type after a
  // colon: "ocv_sigma_cell_rise:early_and_late". CCS receiver tables
  // (receiver_capacitance1_rise, ...) are kept here too; their values are
  // farads (tableQuantity).
  std::vector<std::pair<std::string, Table>> tables;
  // CCS timing; empty for an NLDM-only arc.
  CurrentTable output_current_rise, output_current_fall;

  const Table *table(const std::string &name) const;
  Table &setTable(const std::string &name, Table t);
  bool isConstraint() const;
  // "A->Y", "SLEEP_B->Q rising_edge", "D setup_falling SLEEP_B", with the
  // `when` condition appended in brackets.
  std::string id(const std::string &pin) const;
};

// One internal_power() group.
struct InternalPower {
  std::string related_pin;     // empty on input pins
  std::string related_pg_pin;  // empty when not split per rail
  std::string when;
  Table rise_power;            // J per transition
  Table fall_power;
};

struct LeakagePower {
  std::string when;
  std::string related_pg_pin;
  double value = 0.0;  // W
};

struct PgPin {
  std::string name;
  std::string pg_type;
  std::string voltage_name;
  std::string related_bias_pin;
  std::string physical_connection;
};

struct Pin {
  std::string name;
  std::string direction;
  std::string function;
  std::string related_power_pin;
  std::string related_ground_pin;
  std::string power_down_function;
  std::string three_state;     // the tri-state output's disable condition
  std::string state_function;  // an output given by a statetable's state
  std::optional<double> capacitance, rise_capacitance, fall_capacitance;  // F
  std::optional<double> max_capacitance;  // F
  std::optional<double> max_transition;   // s
  std::optional<std::string> clock;       // "true"/"false" as written
  // Attributes carried as they stand (isolation_cell_data_pin,
  // input_signal_level, input_voltage, output_voltage, ...).
  std::vector<std::pair<std::string, std::string>> flags;
  std::vector<TimingArc> timing;
  std::vector<InternalPower> internal_power;

  bool isInput() const { return direction == "input"; }
  bool isOutput() const { return direction == "output"; }
  // The text of the carried attribute `attr` (a member of flags) without
  // quotes or surrounding white space; empty when the pin has none.
  std::string flag(const std::string &attr) const;
};

// latch("IQ", "IQ_N") { data_in; enable; clear; preset;
// clear_preset_var1; clear_preset_var2; } (empty strings where absent)
struct Latch {
  std::string state, state_n, data_in, enable;
  std::string clear, preset, clear_preset_var1, clear_preset_var2;
};

// ff("IQ", "IQ_N") { clocked_on; next_state; clear; preset;
// clear_preset_var1; clear_preset_var2; } (empty strings where absent)
struct Flop {
  std::string state, state_n, clocked_on, next_state;
  std::string clear, preset, clear_preset_var1, clear_preset_var2;
};

struct Cell {
  std::string name;
  std::optional<double> area;  // um^2
  std::vector<std::pair<std::string, std::string>> flags;  // is_isolation_cell, ...
  // Complex attributes carried as they stand: name and argument text, e.g.
  // ("input_voltage_range", "1.2, 2.1") for a level shifter.
  std::vector<std::pair<std::string, std::string>> complex_flags;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::optional<Latch> latch;
  std::optional<Flop> ff;
  // Read so that the derivation can name what it does not build: a
  // statetable's arguments ("CLK GATE", "M0"), the clock gate's kind
  // (clock_gating_integrated_cell), and whether a test_cell group (a scan
  // cell) is present.
  std::string statetable;
  std::string clock_gating_integrated_cell;
  bool test_cell = false;
  std::vector<LeakagePower> leakage_power;
  std::optional<double> cell_leakage_power;  // W

  const Pin *pin(const std::string &name) const;
  Pin *pin(const std::string &name);
  const PgPin *pgPin(const std::string &name) const;
  std::vector<const Pin *> inputs() const;
  std::vector<const Pin *> outputs() const;
};

// lu_table_template / power_lut_template / output_current_template:
// variables and placeholder indices (none for output_current_template).
struct TableTemplate {
  std::string kind;  // lu_table_template, power_lut_template, ...
  std::string name;
  std::vector<std::string> variables;
  std::vector<std::string> indices;  // as written, e.g. "1, 2, 3"
};

// input_voltage / output_voltage group: the signal levels of a pin class
// (vil, vih, vimin, vimax or vol, voh, vomin, vomax), in volts.
struct SignalLevels {
  std::string name;
  std::vector<std::pair<std::string, double>> levels;
};

// normalized_driver_waveform group: the input waveform the tables were
// characterized with. table.index_1: input_net_transition (s); index_2:
// normalized_voltage (0 .. 1); values: time (s) at which the waveform of
// that slew reaches that fraction of the swing, starting at 0.
struct DriverWaveform {
  std::string name;  // driver_waveform_name; empty: the library's default
  Table table;
};

struct OperatingConditions {
  std::string name;
  double process = 1.0, voltage = 0.0, temperature = 25.0;
  std::string tree_type;
};

struct Library {
  std::string name;
  Units units;
  // Header attributes in file order, kept as text (delay_model,
  // thresholds, nom_*, default_*, ...).
  std::vector<std::pair<std::string, std::string>> header;
  std::vector<OperatingConditions> operating_conditions;
  std::string default_operating_conditions;
  std::vector<std::pair<std::string, double>> voltage_map;  // V
  std::vector<SignalLevels> input_voltages, output_voltages;
  std::vector<TableTemplate> templates;
  std::vector<DriverWaveform> driver_waveforms;
  std::vector<Cell> cells;

  // A header attribute as a number; throws naming the attribute if absent.
  double headerNumber(const std::string &attr) const;
  std::string headerText(const std::string &attr) const;
  void setHeader(const std::string &attr, const std::string &value);
  double voltage(const std::string &voltage_name) const;
  // Sets a voltage_map entry (adds it when absent).
  void setVoltage(const std::string &voltage_name, double volts);
  const Cell *cell(const std::string &name) const;
  Cell *cell(const std::string &name);
  const TableTemplate *tableTemplate(const std::string &name) const;
  // The normalized_driver_waveform of this driver_waveform_name, or nullptr.
  const DriverWaveform *driverWaveform(const std::string &name) const;
};

// Quantity of a timing group's table by its name: Capacitance for
// receiver_capacitance*, Time for the rest (delays, transitions,
// constraints, LVF sigmas).
Quantity tableQuantity(const std::string &table_name);

}  // namespace aproscal
