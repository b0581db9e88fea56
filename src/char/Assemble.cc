#include "char/Assemble.hh"

#include <algorithm>

#include "liberty/FuncExpr.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

Table gridTable(const ArcGridResult &r, const std::string &template_name,
                const std::vector<EdgeMeasure> &edges, double EdgeMeasure::*field) {
  Table t;
  t.template_name = template_name;
  t.index_1 = r.slews;
  t.index_2 = r.loads;
  for (const EdgeMeasure &m : edges) t.values.push_back(m.*field);
  return t;
}

bool isPowerType(const std::string &pg_type) {
  return pg_type == "primary_power" || pg_type == "backup_power" ||
         pg_type == "internal_power";
}

double railSum(const std::map<std::string, double> &energy,
               const std::vector<std::string> &pins) {
  double e = 0.0;
  for (const std::string &p : pins) {
    auto it = energy.find(p);
    if (it != energy.end()) e += it->second;
  }
  return e;
}

}  // namespace

TimingArc timingFromResult(const ArcGridResult &r, const std::string &template_name) {
  TimingArc t;
  t.related_pin = r.arc.related_pin;
  t.timing_type = r.arc.timing_type;
  t.timing_sense = r.arc.timing_sense;
  t.when = r.arc.when;
  t.setTable("cell_rise", gridTable(r, template_name, r.out_rise, &EdgeMeasure::delay));
  t.setTable("rise_transition", gridTable(r, template_name, r.out_rise, &EdgeMeasure::transition));
  t.setTable("cell_fall", gridTable(r, template_name, r.out_fall, &EdgeMeasure::delay));
  t.setTable("fall_transition", gridTable(r, template_name, r.out_fall, &EdgeMeasure::transition));
  return t;
}

void addCcs(TimingArc &t, const ArcGridResult &r, const std::string &template_name,
            const std::string &ccs_template) {
  bool edge = r.arc.timing_type == "rising_edge" || r.arc.timing_type == "falling_edge";
  const std::vector<EdgeMeasure> &in_rise =
      r.input_rises_for_out_rise ? r.out_rise : r.out_fall;
  const std::vector<EdgeMeasure> &in_fall =
      r.input_rises_for_out_rise ? r.out_fall : r.out_rise;
  for (int which = 1; which <= 2; ++which) {
    std::string n = "receiver_capacitance" + std::to_string(which);
    double EdgeMeasure::*field =
        which == 1 ? &EdgeMeasure::receiver_c1 : &EdgeMeasure::receiver_c2;
    if (edge) {
      Table m = gridTable(r, template_name, r.out_rise, field);
      for (size_t k = 0; k < m.values.size(); ++k)
        m.values[k] = 0.5 * (r.out_rise[k].*field + r.out_fall[k].*field);
      t.setTable(n + (r.arc.timing_type == "rising_edge" ? "_rise" : "_fall"), m);
      continue;
    }
    t.setTable(n + "_rise", gridTable(r, template_name, in_rise, field));
    t.setTable(n + "_fall", gridTable(r, template_name, in_fall, field));
  }
  t.output_current_rise.template_name = ccs_template;
  t.output_current_fall.template_name = ccs_template;
  for (const EdgeMeasure &m : r.out_rise) t.output_current_rise.vectors.push_back(m.current);
  for (const EdgeMeasure &m : r.out_fall) t.output_current_fall.vectors.push_back(m.current);
}

std::vector<std::pair<std::string, std::vector<std::string>>> powerRails(const Cell &cell) {
  std::vector<std::pair<std::string, std::vector<std::string>>> rails;
  for (const PgPin &pg : cell.pg_pins) {
    if (!isPowerType(pg.pg_type)) continue;
    std::vector<std::string> pins{pg.name};
    if (!pg.related_bias_pin.empty()) pins.push_back(pg.related_bias_pin);
    rails.emplace_back(pg.name, pins);
  }
  return rails;
}

std::vector<InternalPower> outputPowerFromResult(const Cell &cell, const ArcGridResult &r,
                                                 const std::string &template_name,
                                                 double vout) {
  const Pin *out = cell.pin(r.arc.pin);
  std::vector<InternalPower> groups;
  for (const auto &rail : powerRails(cell)) {
    InternalPower p;
    p.related_pin = r.arc.related_pin;
    p.related_pg_pin = rail.first;
    p.when = r.arc.when;
    bool load_rail = out && out->related_power_pin == rail.first;
    for (int e = 0; e < 2; ++e) {
      const std::vector<EdgeMeasure> &edges = e == 0 ? r.out_rise : r.out_fall;
      Table t;
      t.template_name = template_name;
      t.index_1 = r.slews;
      t.index_2 = r.loads;
      for (size_t k = 0; k < edges.size(); ++k) {
        double c = r.loads[k % r.loads.size()];
        double energy = railSum(edges[k].rail_energy, rail.second);
        if (load_rail) energy -= 0.5 * c * vout * vout;
        t.values.push_back(energy);
      }
      (e == 0 ? p.rise_power : p.fall_power) = t;
    }
    groups.push_back(p);
  }
  return groups;
}

std::vector<InternalPower> inputPowerFromResult(const Cell &cell, const InputPinResult &r,
                                                const std::string &template_name) {
  std::vector<std::string> order;
  for (const Pin *p : cell.inputs())
    if (p->name != r.pin) order.push_back(p->name);
  std::vector<InternalPower> groups;
  for (const auto &rail : powerRails(cell)) {
    InternalPower p;
    p.related_pg_pin = rail.first;
    p.when = whenString(order, r.side);
    for (int e = 0; e < 2; ++e) {
      Table t;
      t.template_name = template_name;
      t.index_1 = r.slews;
      for (const InputEdgeMeasure &m : e == 0 ? r.rise : r.fall)
        t.values.push_back(railSum(m.rail_energy, rail.second));
      (e == 0 ? p.rise_power : p.fall_power) = t;
    }
    groups.push_back(p);
  }
  return groups;
}

void setLeakage(Cell &cell, const std::vector<LeakageResult> &results) {
  cell.leakage_power.clear();
  double sum = 0.0;
  for (const LeakageResult &r : results) {
    sum += r.total;
    if (r.when.empty()) continue;  // the one state of a cell without inputs
    LeakagePower lp;
    lp.when = r.when;
    lp.value = r.total;
    cell.leakage_power.push_back(lp);
  }
  if (!results.empty()) cell.cell_leakage_power = sum / static_cast<double>(results.size());
}

TimingArc constraintFromResult(const ConstraintTables &c) {
  TimingArc t;
  t.related_pin = c.arc.related_pin;
  t.timing_type = c.arc.timing_type;
  t.related_output_pin = c.arc.related_output_pin;
  t.setTable(c.open_low ? "fall_constraint" : "rise_constraint", c.rise);
  if (!c.fall.empty()) t.setTable("fall_constraint", c.fall);
  return t;
}

namespace {

double meanDelay(const TimingArc &t) {
  double sum = 0.0;
  size_t n = 0;
  for (const char *name : {"cell_rise", "cell_fall"})
    if (const Table *x = t.table(name))
      for (double v : x->values) sum += v, ++n;
  return n ? sum / static_cast<double>(n) : 0.0;
}

// (max - min) / min of a table's middle value over the states.
double midSpread(const std::vector<const TimingArc *> &states, const char *table) {
  double lo = 0.0, hi = 0.0;
  bool first = true;
  for (const TimingArc *t : states) {
    const Table *x = t->table(table);
    if (!x) continue;
    double v = x->at(x->rows() / 2, x->cols() / 2);
    lo = first ? v : std::min(lo, v);
    hi = first ? v : std::max(hi, v);
    first = false;
  }
  return lo > 0.0 ? (hi - lo) / lo : 0.0;
}

}  // namespace

std::vector<DefaultArc> addDefaultArcs(Cell &cell, const std::vector<DerivedArc> &defaults) {
  std::vector<DefaultArc> out;
  for (const DerivedArc &d : defaults) {
    Pin *p = cell.pin(d.pin);
    if (!p) throw Error("cell " + cell.name + " has no pin " + d.pin);
    std::vector<const TimingArc *> states;
    for (const TimingArc &t : p->timing)
      if (t.related_pin == d.related_pin && t.timing_type == d.timing_type &&
          t.timing_sense == d.timing_sense && !t.when.empty())
        states.push_back(&t);
    if (states.size() < 2)
      throw Error("cell " + cell.name + " arc " + d.id() + ": " + std::to_string(states.size()) +
                  " conditional arc(s) characterized; the default needs every state");
    const TimingArc *worst = states.front();
    for (const TimingArc *t : states)
      if (meanDelay(*t) > meanDelay(*worst)) worst = t;
    DefaultArc info{d.id(), worst->when, static_cast<int>(states.size()),
                    midSpread(states, "cell_rise"), midSpread(states, "cell_fall")};
    TimingArc def = *worst;
    def.when.clear();
    p->timing.push_back(def);
    out.push_back(info);
  }
  return out;
}

}  // namespace aproscal
