#include "liberty/LibertyReader.hh"

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "liberty/LibertyAst.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

class Reader {
public:
  Reader(const std::string &file) : file_(file) {}

  Library read(const LibGroup &top, const std::set<std::string> &wanted) {
    if (top.type != "library")
      fail(top.line, "expected a 'library' group, found '" + top.type + "'");
    lib_.name = top.name();
    readUnits(top);
    readHeader(top);
    for (const LibGroup *g : top.children("cell")) {
      if (!wanted.empty() && !wanted.count(g->name())) continue;
      lib_.cells.push_back(readCell(*g));
    }
    for (const std::string &c : wanted)
      if (!lib_.cell(c))
        throw Error(file_ + ": cell '" + c +
                    "' is not in this library; check the cell name");
    return std::move(lib_);
  }

private:
  [[noreturn]] void fail(int line, const std::string &what) const {
    throw Error(file_ + ":" + std::to_string(line) + ": " + what);
  }

  double number(const LibAttr &a) const {
    char *end = nullptr;
    double v = std::strtod(a.value.c_str(), &end);
    if (end == a.value.c_str() || *end != '\0')
      fail(a.line, "expected a number for '" + a.name + "', found '" +
                       a.value + "'");
    return v;
  }

  std::string where(int line) const { return file_ + ":" + std::to_string(line); }

  void readUnits(const LibGroup &top) {
    struct U { const char *attr; Quantity q; };
    static const U simple[] = {{"time_unit", Quantity::Time},
                               {"voltage_unit", Quantity::Voltage},
                               {"current_unit", Quantity::Current},
                               {"pulling_resistance_unit", Quantity::Resistance},
                               {"leakage_power_unit", Quantity::LeakagePower}};
    for (const U &u : simple)
      if (const LibAttr *a = top.attr(u.attr))
        lib_.units.setUnit(u.q, a->value, where(a->line));
    if (const LibComplexAttr *c = top.complexAttr("capacitive_load_unit")) {
      if (c->args.size() != 2)
        fail(c->line, "expected capacitive_load_unit(number, unit)");
      lib_.units.setCapacitiveLoadUnit(std::strtod(c->args[0].c_str(), nullptr),
                                       c->args[1], where(c->line));
    }
  }

  void readHeader(const LibGroup &top) {
    static const std::set<std::string> unit_attrs = {
        "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
        "leakage_power_unit"};
    for (const LibAttr &a : top.attrs)
      if (!unit_attrs.count(a.name)) lib_.header.emplace_back(a.name, a.value);
    for (const LibComplexAttr &c : top.complex_attrs) {
      if (c.name != "voltage_map") continue;
      if (c.args.size() != 2) fail(c.line, "expected voltage_map(name, volts)");
      lib_.voltage_map.emplace_back(
          c.args[0], lib_.units.toSi(Quantity::Voltage,
                                     std::strtod(c.args[1].c_str(), nullptr)));
    }
    readSignalLevels(top, "input_voltage", {"vil", "vih", "vimin", "vimax"},
                     lib_.input_voltages);
    readSignalLevels(top, "output_voltage", {"vol", "voh", "vomin", "vomax"},
                     lib_.output_voltages);
    lib_.default_operating_conditions =
        top.attrValue("default_operating_conditions");
    for (const LibGroup *g : top.children("operating_conditions")) {
      OperatingConditions oc;
      oc.name = g->name();
      if (const LibAttr *a = g->attr("process")) oc.process = number(*a);
      if (const LibAttr *a = g->attr("voltage")) oc.voltage = number(*a);
      if (const LibAttr *a = g->attr("temperature")) oc.temperature = number(*a);
      oc.tree_type = g->attrValue("tree_type");
      lib_.operating_conditions.push_back(oc);
    }
    readTemplates(top);
    readDriverWaveforms(top);
  }

  void readTemplates(const LibGroup &top) {
    static const std::set<std::string> kinds = {
        "lu_table_template", "power_lut_template", "output_current_template"};
    for (const auto &g : top.groups) {
      if (!kinds.count(g->type)) continue;
      TableTemplate t;
      t.kind = g->type;
      t.name = g->name();
      for (int i = 1; i <= 3; ++i) {
        std::string k = std::to_string(i);
        if (const LibAttr *v = g->attr("variable_" + k)) t.variables.push_back(v->value);
        if (const LibComplexAttr *ix = g->complexAttr("index_" + k))
          t.indices.push_back(ix->args.empty() ? "" : ix->args[0]);
      }
      lib_.templates.push_back(t);
    }
  }

  // normalized_driver_waveform groups: tables whose values are times.
  void readDriverWaveforms(const LibGroup &top) {
    for (const LibGroup *g : top.children("normalized_driver_waveform")) {
      DriverWaveform w;
      w.name = g->attrValue("driver_waveform_name");
      w.table = readTable(*g, Quantity::Time);
      lib_.driver_waveforms.push_back(w);
    }
  }

  // input_voltage / output_voltage groups with numeric levels (an
  // expression such as "VDD + 0.3" is an error naming the line).
  void readSignalLevels(const LibGroup &top, const std::string &type,
                        const std::vector<std::string> &names,
                        std::vector<SignalLevels> &out) {
    for (const LibGroup *g : top.children(type)) {
      SignalLevels s;
      s.name = g->name();
      for (const std::string &n : names)
        if (const LibAttr *a = g->attr(n))
          s.levels.emplace_back(n, lib_.units.toSi(Quantity::Voltage, number(*a)));
      out.push_back(s);
    }
  }

  Table readTable(const LibGroup &g, Quantity value_q) const {
    Table t;
    t.template_name = g.name();
    const TableTemplate *tt = lib_.tableTemplate(t.template_name);
    if (!tt && t.template_name != "scalar")
      fail(g.line, "table template '" + t.template_name + "' is not defined");
    auto index = [&](int k, std::vector<double> &dst) {
      const LibComplexAttr *ix = g.complexAttr("index_" + std::to_string(k));
      if (!ix) return;
      if (!tt || static_cast<int>(tt->variables.size()) < k)
        fail(ix->line, "index_" + std::to_string(k) + " has no template variable");
      Quantity q = templateVariableQuantity(tt->variables[k - 1], where(ix->line));
      for (double v : parseNumberList(ix->args.empty() ? "" : ix->args[0],
                                      where(ix->line)))
        dst.push_back(lib_.units.toSi(q, v));
    };
    index(1, t.index_1);
    index(2, t.index_2);
    const LibComplexAttr *vals = g.complexAttr("values");
    if (!vals) fail(g.line, "table '" + g.type + "' has no values");
    for (const std::string &row : vals->args)
      for (double v : parseNumberList(row, where(vals->line)))
        t.values.push_back(lib_.units.toSi(value_q, v));
    if (t.index_1.empty() && tt && !tt->indices.empty())
      fail(g.line, "table '" + g.type + "' lacks index_1");
    size_t expect = std::max<size_t>(1, t.index_1.size()) * t.cols();
    if (t.values.size() != expect)
      fail(vals->line, "table '" + g.type + "' has " +
                           std::to_string(t.values.size()) + " values, expected " +
                           std::to_string(expect));
    return t;
  }

  TimingArc readTiming(const LibGroup &g) const {
    TimingArc arc;
    arc.related_pin = g.attrValue("related_pin");
    arc.timing_type = g.attrValue("timing_type", "combinational");
    arc.timing_sense = g.attrValue("timing_sense");
    arc.when = g.attrValue("when");
    arc.related_output_pin = g.attrValue("related_output_pin");
    if (arc.related_pin.empty()) fail(g.line, "timing group without related_pin");
    for (const auto &t : g.groups) {
      if (t->type == "output_current_rise") {
        arc.output_current_rise = readCurrentTable(*t);
        continue;
      }
      if (t->type == "output_current_fall") {
        arc.output_current_fall = readCurrentTable(*t);
        continue;
      }
      std::string key = t->type;
      if (const LibAttr *st = t->attr("sigma_type")) key += ":" + st->value;
      arc.setTable(key, readTable(*t, tableQuantity(t->type)));
    }
    return arc;
  }

  // output_current_rise/fall: one `vector` group per (slew, load) point, all
  // on the same output_current_template.
  CurrentTable readCurrentTable(const LibGroup &g) const {
    CurrentTable table;
    for (const LibGroup *v : g.children("vector")) {
      if (table.template_name.empty()) table.template_name = v->name();
      if (v->name() != table.template_name)
        fail(v->line, "vector of '" + g.type + "' uses template '" + v->name() +
                          "' but an earlier one uses '" + table.template_name +
                          "'; use one output_current_template per table");
      table.vectors.push_back(readVector(*v));
    }
    if (table.vectors.empty())
      fail(g.line, "'" + g.type + "' has no vector groups; add them or remove it");
    return table;
  }

  // The one number of a vector's index_1 or index_2.
  double vectorPoint(const LibGroup &v, int k, Quantity q) const {
    std::string name = "index_" + std::to_string(k);
    const LibComplexAttr *ix = v.complexAttr(name);
    if (!ix) fail(v.line, "vector lacks " + name);
    std::vector<double> xs =
        parseNumberList(ix->args.empty() ? "" : ix->args[0], where(ix->line));
    if (xs.size() != 1)
      fail(ix->line, "vector " + name + " has " + std::to_string(xs.size()) +
                         " values; a CCS vector holds exactly one");
    return lib_.units.toSi(q, xs[0]);
  }

  CurrentVector readVector(const LibGroup &v) const {
    const TableTemplate *tt = lib_.tableTemplate(v.name());
    static const std::vector<std::string> vars = {
        "input_net_transition", "total_output_net_capacitance", "time"};
    if (!tt || tt->kind != "output_current_template")
      fail(v.line, "vector template '" + v.name() +
                       "' is not an output_current_template of this library; define it");
    if (tt->variables != vars)
      fail(v.line, "output_current_template '" + tt->name +
                       "' must have variables input_net_transition, "
                       "total_output_net_capacitance, time in that order");
    CurrentVector cv;
    cv.slew = vectorPoint(v, 1, Quantity::Time);
    cv.load = vectorPoint(v, 2, Quantity::Capacitance);
    const LibAttr *ref = v.attr("reference_time");
    if (!ref) fail(v.line, "vector lacks reference_time");
    cv.reference_time = lib_.units.toSi(Quantity::Time, number(*ref));
    const LibComplexAttr *ix3 = v.complexAttr("index_3");
    const LibComplexAttr *vals = v.complexAttr("values");
    if (!ix3 || !vals) fail(v.line, "vector lacks index_3 (times) or values (currents)");
    for (const std::string &row : ix3->args)
      for (double x : parseNumberList(row, where(ix3->line)))
        cv.times.push_back(lib_.units.toSi(Quantity::Time, x));
    for (const std::string &row : vals->args)
      for (double x : parseNumberList(row, where(vals->line)))
        cv.currents.push_back(lib_.units.toSi(Quantity::Current, x));
    if (cv.times.empty() || cv.times.size() != cv.currents.size())
      fail(vals->line, "vector has " + std::to_string(cv.times.size()) + " times and " +
                           std::to_string(cv.currents.size()) +
                           " currents; give one current per time");
    return cv;
  }

  InternalPower readPower(const LibGroup &g) const {
    InternalPower p;
    p.related_pin = g.attrValue("related_pin");
    p.related_pg_pin = g.attrValue("related_pg_pin");
    p.when = g.attrValue("when");
    for (const LibGroup *t : g.children("rise_power"))
      p.rise_power = readTable(*t, Quantity::Energy);
    for (const LibGroup *t : g.children("fall_power"))
      p.fall_power = readTable(*t, Quantity::Energy);
    return p;
  }

  std::optional<double> cap(const LibGroup &g, const char *name) const {
    if (const LibAttr *a = g.attr(name))
      return lib_.units.toSi(Quantity::Capacitance, number(*a));
    return std::nullopt;
  }

  Pin readPin(const LibGroup &g) const {
    Pin p;
    p.name = g.name();
    p.direction = g.attrValue("direction");
    if (p.direction.empty()) fail(g.line, "pin '" + p.name + "' has no direction");
    p.function = g.attrValue("function");
    p.related_power_pin = g.attrValue("related_power_pin");
    p.related_ground_pin = g.attrValue("related_ground_pin");
    p.power_down_function = g.attrValue("power_down_function");
    p.three_state = g.attrValue("three_state");
    p.state_function = g.attrValue("state_function");
    p.capacitance = cap(g, "capacitance");
    p.rise_capacitance = cap(g, "rise_capacitance");
    p.fall_capacitance = cap(g, "fall_capacitance");
    p.max_capacitance = cap(g, "max_capacitance");
    if (const LibAttr *a = g.attr("max_transition"))
      p.max_transition = lib_.units.toSi(Quantity::Time, number(*a));
    if (const LibAttr *a = g.attr("clock")) p.clock = a->value;
    for (const char *flag : {"isolation_cell_data_pin", "isolation_cell_enable_pin",
                             "level_shifter_data_pin", "input_signal_level",
                             "input_voltage", "output_voltage",
                             "driver_waveform_rise", "driver_waveform_fall"})
      if (const LibAttr *a = g.attr(flag)) p.flags.emplace_back(flag, a->value);
    for (const LibGroup *t : g.children("timing")) p.timing.push_back(readTiming(*t));
    for (const LibGroup *t : g.children("internal_power"))
      p.internal_power.push_back(readPower(*t));
    return p;
  }

  Cell readCell(const LibGroup &g) const {
    Cell c;
    c.name = g.name();
    if (const LibAttr *a = g.attr("area")) c.area = number(*a);
    for (const char *flag : {"always_on", "is_isolation_cell", "is_level_shifter",
                             "level_shifter_type", "cell_footprint"})
      if (const LibAttr *a = g.attr(flag)) c.flags.emplace_back(flag, a->value);
    for (const char *flag : {"input_voltage_range", "output_voltage_range"})
      if (const LibComplexAttr *a = g.complexAttr(flag)) {
        std::string args;
        for (const std::string &s : a->args) args += (args.empty() ? "" : ", ") + s;
        c.complex_flags.emplace_back(flag, args);
      }
    for (const LibGroup *pg : g.children("pg_pin")) {
      PgPin p;
      p.name = pg->name();
      p.pg_type = pg->attrValue("pg_type");
      p.voltage_name = pg->attrValue("voltage_name");
      p.related_bias_pin = pg->attrValue("related_bias_pin");
      p.physical_connection = pg->attrValue("physical_connection");
      c.pg_pins.push_back(p);
    }
    for (const LibGroup *pin : g.children("pin")) c.pins.push_back(readPin(*pin));
    // latch/ff ("IQ", "IQ_N"): the state variables are the group's arguments.
    auto arg = [](const LibGroup *l, size_t i) { return i < l->args.size() ? l->args[i] : ""; };
    for (const LibGroup *l : g.children("latch"))
      c.latch = Latch{arg(l, 0), arg(l, 1), l->attrValue("data_in"), l->attrValue("enable"),
                      l->attrValue("clear"), l->attrValue("preset"),
                      l->attrValue("clear_preset_var1"), l->attrValue("clear_preset_var2")};
    for (const LibGroup *st : g.children("statetable"))
      c.statetable = arg(st, 0) + (st->args.size() > 1 ? ", " + arg(st, 1) : "");
    c.clock_gating_integrated_cell = g.attrValue("clock_gating_integrated_cell");
    c.test_cell = !g.children("test_cell").empty();
    for (const LibGroup *l : g.children("ff")) {
      Flop f;
      f.state = arg(l, 0);
      f.state_n = arg(l, 1);
      f.clocked_on = l->attrValue("clocked_on");
      f.next_state = l->attrValue("next_state");
      f.clear = l->attrValue("clear");
      f.preset = l->attrValue("preset");
      f.clear_preset_var1 = l->attrValue("clear_preset_var1");
      f.clear_preset_var2 = l->attrValue("clear_preset_var2");
      c.ff = f;
    }
    for (const LibGroup *lp : g.children("leakage_power")) {
      LeakagePower p;
      p.when = lp->attrValue("when");
      p.related_pg_pin = lp->attrValue("related_pg_pin");
      const LibAttr *v = lp->attr("value");
      if (!v) fail(lp->line, "leakage_power without value");
      p.value = lib_.units.toSi(Quantity::LeakagePower, number(*v));
      c.leakage_power.push_back(p);
    }
    if (const LibAttr *a = g.attr("cell_leakage_power"))
      c.cell_leakage_power = lib_.units.toSi(Quantity::LeakagePower, number(*a));
    return c;
  }

  std::string file_;
  Library lib_;
};

}  // namespace

Library readLibertyText(const std::string &text, const std::string &file_name,
                        const std::set<std::string> &cells) {
  auto top = parseLiberty(text, file_name);
  return Reader(file_name).read(*top, cells);
}

Library readLiberty(const std::string &path, const std::set<std::string> &cells) {
  auto top = parseLibertyFile(path);
  return Reader(path).read(*top, cells);
}

}  // namespace aproscal
