// What a Liberty says about an inverter chain: leakage per stage and the
// energy per stage per ring cycle.
#include "methods/chain/ChainPower.hh"

#include "liberty/FuncExpr.hh"
#include "report/Compare.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

bool holds(const Cell &cell, const std::string &when, const std::map<std::string, bool> &state) {
  return FuncExpr::parse(when, "cell " + cell.name + " leakage_power when").eval(state);
}

bool anyWhen(const Cell &cell) {
  for (const LeakagePower &l : cell.leakage_power)
    if (!l.when.empty()) return true;
  return false;
}

// Value of a slew-by-load table, whichever index the template puts first.
double lookupSlewLoad(const Library &lib, const Table &t, double slew, double load) {
  const TableTemplate *tt = lib.tableTemplate(t.template_name);
  bool load_first = tt && !tt->variables.empty() &&
                    tt->variables[0] == "total_output_net_capacitance";
  return load_first ? lookup(t, load, slew) : lookup(t, slew, load);
}

}  // namespace

double stateLeakage(const Cell &cell, const std::map<std::string, bool> &state) {
  bool with_when = anyWhen(cell);
  double p = 0.0;
  bool found = false;
  for (const LeakagePower &l : cell.leakage_power) {
    if (with_when ? (!l.when.empty() && holds(cell, l.when, state)) : l.when.empty()) {
      p += l.value;
      found = true;
    }
  }
  if (!found)
    throw Error("cell " + cell.name + " has no leakage_power for the chain's state; "
                "characterize its leakage first");
  return p;
}

double stateAveragedLeakage(const Cell &cell) {
  if (!anyWhen(cell)) return stateLeakage(cell, {});
  std::map<std::string, double> by_when;  // rails of one state add up
  for (const LeakagePower &l : cell.leakage_power)
    if (!l.when.empty()) by_when[l.when] += l.value;
  double s = 0.0;
  for (const auto &w : by_when) s += w.second;
  return s / by_when.size();
}

double chainLeakagePerStage(const Cell &inv, const std::string &in_pin,
                            const std::vector<bool> &levels) {
  if (levels.empty()) throw Error("chain leakage: no stages");
  double p = 0.0;
  for (bool v : levels) p += stateLeakage(inv, {{in_pin, v}});
  return p / levels.size();
}

std::vector<StagePoint> ringStagePoints(const RingTiming &timing, const Cell &inv,
                                        const Cell &gate, const RingSpec &ring,
                                        const InRingLoad *load) {
  auto cap = [](const Cell &c, const std::string &pin) {
    const Pin *p = c.pin(pin);
    if (!p || !p->capacitance)
      throw Error("cell " + c.name + " pin " + pin + " has no capacitance in the Liberty");
    return *p->capacitance;
  };
  std::vector<StagePoint> pts;
  for (int k = 1; k <= ring.n; ++k) {
    StagePoint s;
    s.slew_in_rise = timing.inputSlew(k, true);
    s.slew_in_fall = timing.inputSlew(k, false);
    if (load)
      s.load = k < ring.n ? load->stage : 0.5 * (load->gate_rise + load->gate_fall);
    else
      s.load = k < ring.n ? cap(inv, ring.inv.in) : cap(gate, ring.gate.data_pin);
    pts.push_back(s);
  }
  return pts;
}

StageEnergy stageEnergy(const Library &lib, const Cell &inv, const InverterPins &pins,
                        const StagePoint &point, double volts) {
  const Pin *out = inv.pin(pins.out);
  if (!out) throw Error("cell " + inv.name + " has no pin " + pins.out);
  StageEnergy e;
  int groups = 0;
  for (const InternalPower &ip : out->internal_power) {
    if (ip.related_pin != pins.in) continue;
    // An inverter's output rises when its input falls.
    if (!ip.rise_power.empty())
      e.internal_rise += lookupSlewLoad(lib, ip.rise_power, point.slew_in_fall, point.load);
    if (!ip.fall_power.empty())
      e.internal_fall += lookupSlewLoad(lib, ip.fall_power, point.slew_in_rise, point.load);
    ++groups;
  }
  if (groups == 0)
    throw Error("cell " + inv.name + " pin " + pins.out + " has no internal_power related to " +
                pins.in + "; characterize its power first");
  e.load = point.load * volts * volts;
  return e;
}

StageEnergy chainEnergy(const Library &lib, const Cell &inv, const InverterPins &pins,
                        const std::vector<StagePoint> &points, double volts) {
  StageEnergy sum;
  for (const StagePoint &p : points) {
    StageEnergy e = stageEnergy(lib, inv, pins, p, volts);
    sum.internal_rise += e.internal_rise;
    sum.internal_fall += e.internal_fall;
    sum.load += e.load;
  }
  return sum;
}

}  // namespace aproscal
