// Transistor-level replay of a design's timed paths: the deck of each path
// (cells, RC nets, loads, sources, measures), the runs, and the comparison
// with OpenSTA's arrivals.
#include "validate/PathSpice.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "char/CellNetlist.hh"
#include "char/Stimulus.hh"
#include "liberty/FuncExpr.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/FlatVerilog.hh"
#include "validate/indep/Common.hh"

namespace aproscal {

namespace {

constexpr const char *kDeck = "path_replay.sp";
// An ideal edge (OpenSTA's slew 0 at an ideal clock or port) becomes a
// ramp of this full swing: PWL times must increase.
constexpr double kMinRamp = 1e-12;
constexpr double kPrepareAt = 0.2e-9;  // the preparing clock edge's (or the port edge's) start
constexpr double kClockActive = 0.5e-9;  // the clock stays active this long after an edge
constexpr double kDataGap = 0.2e-9;    // data switch after the clock returns idle
constexpr double kSetup = 0.5e-9;      // data settle before the launching edge
// After an edge the path settles within 1 ns plus twice OpenSTA's delay.
constexpr double kSettleBase = 1e-9;
constexpr double kSettleFactor = 2.0;
constexpr double kEndGuard = 10e-12;   // the end checks read this before the run's end
constexpr double kStageLevelTol = 0.1; // a stage output within 10 % of the swing of its level
constexpr double kEndLevelTol = 0.01;  // the capture pin within 1 %

// Plain names of the design's instances.
class DesignIndex {
public:
  explicit DesignIndex(const DesignNets &d) : d_(d) {
    if (!d.lib) throw Error("path replay: no library given for design " + d.netlist.top);
    for (const GateInstance &g : d.netlist.instances) inst_[plainName(g.name)] = &g;
  }
  const DesignNets &design() const { return d_; }
  const Library &lib() const { return *d_.lib; }
  const GateInstance &instance(const std::string &name, const std::string &where) const {
    auto it = inst_.find(plainName(name));
    if (it == inst_.end())
      throw Error(where + ": instance " + name + " is not in design " + d_.netlist.top +
                  "; the paths and the Verilog must come from the same design");
    return *it->second;
  }
  const Cell &cell(const GateInstance &g, const std::string &where) const {
    const Cell *c = d_.lib->cell(g.cell);
    if (!c)
      throw Error(where + ": cell " + g.cell + " of instance " + g.name + " is not in library " +
                  d_.lib->name + "; read the design's libraries");
    return *c;
  }
  // The plain net on an instance pin, or "".
  std::string pinNet(const GateInstance &g, const std::string &pin) const {
    for (const auto &pn : g.pins)
      if (pn.first == pin) return plainName(d_.netlist.resolve(pn.second));
    return "";
  }

private:
  const DesignNets &d_;
  std::map<std::string, const GateInstance *> inst_;
};

// The kit's subcircuits, read once, each written to <work>/cells/<cell>.sp.
class Subckts {
public:
  Subckts(const std::string &spice, const std::string &dir) : spice_(spice), dir_(dir) {}
  const CellNetlist &netlist(const std::string &cell) {
    auto it = cells_.find(cell);
    if (it != cells_.end()) return it->second;
    if (text_.empty()) text_ = readFile(spice_);
    CellNetlist n = parseCellNetlist(text_, cell, spice_);
    makeDirs(dir_);
    writeFileAtomic(file(cell), n.text);
    return cells_.emplace(cell, std::move(n)).first->second;
  }
  std::string file(const std::string &cell) const { return dir_ + "/" + cell + ".sp"; }

private:
  std::string spice_, dir_, text_;
  std::map<std::string, CellNetlist> cells_;
};

// The deck of one path while it is built.
struct PathDeck {
  std::string design, path;  // "gcd", "path 3 (_415_ -> _420_)"
  std::string where;         // "design gcd, path 3 (_415_ -> _420_)"
  std::vector<DeckRecord> sources, insts, caps, res, stages;
  std::set<std::string> cells;
  std::map<std::string, double> rails;       // rail node -> volts
  std::map<std::string, std::string> nodes;  // SPEF node -> deck node
  std::set<std::string> taken;               // deck node names in use
  std::map<std::string, std::string> alias;  // SPEF node -> the node it is merged into
  int loads = 0;
  std::string capture_node;  // the SPEF node of the capture pin
  bool hold = false;         // a hold path (the capture flop's clock high)
  std::vector<PinValues> sides;
  std::vector<std::pair<double, double>> levels;  // per stage output: its low and high volts
  std::pair<double, double> end_levels;           // the capture node's
};

// The deck node of a SPEF node: its name with every character SPICE may
// misread replaced, made unique.
std::string deckNode(PathDeck &pd, const std::string &spef_node) {
  auto a = pd.alias.find(spef_node);
  const std::string &key = a == pd.alias.end() ? spef_node : a->second;
  auto it = pd.nodes.find(key);
  if (it != pd.nodes.end()) return it->second;
  std::string s = "n_";
  for (char c : key) s += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
  std::string name = s;
  for (int k = 1; pd.taken.count(name); ++k) name = s + "_" + std::to_string(k);
  pd.taken.insert(name);
  return pd.nodes[key] = name;
}

// A private node (an output nothing on the path reads, a source).
std::string privateNode(PathDeck &pd, const std::string &name) {
  std::string n = name;
  for (int k = 1; pd.taken.count(n); ++k) n = name + "_" + std::to_string(k);
  pd.taken.insert(n);
  return n;
}

void addRails(PathDeck &pd, const Library &lib, const Cell &cell) {
  for (const PgPin &pg : cell.pg_pins)
    pd.rails[Bench::railNode(pg.name)] = lib.voltage(pg.voltage_name);
}

// The rail a pin is tied to for `value`: its related power or ground pin.
std::string tieRail(const Cell &cell, const Pin &pin, bool value, const std::string &where) {
  const std::string &pg = value ? pin.related_power_pin : pin.related_ground_pin;
  if (pg.empty() || !cell.pgPin(pg))
    throw Error(where + ": pin " + pin.name + " of " + cell.name + " names no related " +
                (value ? "power" : "ground") + " pg_pin to tie it to; fix the library");
  return Bench::railNode(pg);
}

std::string valuesText(const PinValues &v) {
  std::string s;
  for (const auto &x : v) s += (s.empty() ? "" : " ") + x.first + "=" + (x.second ? "1" : "0");
  return s.empty() ? "none" : s;
}

std::string edgeWord(bool rises) { return rises ? "rise" : "fall"; }

// Adds an instance: pg pins to their rails, each signal pin to node_of's node.
void addInstance(PathDeck &pd, Subckts &sub, const Library &lib, const Cell &cell,
                 const std::string &name, const std::string &note,
                 const std::function<std::string(const Pin &)> &node_of) {
  const CellNetlist &n = sub.netlist(cell.name);
  pd.cells.insert(cell.name);
  addRails(pd, lib, cell);
  pd.insts.push_back({{"name", name}, {"cell", cell.name}, {"note", note},
                      {"ports", instancePorts(n, Bench::portMap(cell, node_of))}});
}

// The capacitance a receiving pin presents to an edge, from the library.
double pinCap(const Cell &cell, const Pin &pin, bool rises, const std::string &where) {
  const std::optional<double> &c = rises ? pin.rise_capacitance : pin.fall_capacitance;
  if (c) return *c;
  if (pin.capacitance) return *pin.capacitance;
  throw Error(where + ": library gives no capacitance for " + cell.name + " pin " + pin.name +
              "; load it with its subcircuit (PathLoads::Subcircuits)");
}

// A receiving pin of a path net that is not the path's: the receiving
// cell's subcircuit with its other inputs tied, or the pin's capacitance.
void addLoad(PathDeck &pd, Subckts &sub, const DesignIndex &ix, const std::string &spef_node,
             bool rises) {
  size_t c = spef_node.rfind(':');
  std::string inst = spef_node.substr(0, c), pin = spef_node.substr(c + 1);
  std::string where = pd.where + ", load " + inst + "/" + pin;
  const GateInstance &g = ix.instance(inst, where);
  const Cell &cell = ix.cell(g, where);
  const Pin *p = cell.pin(pin);
  if (!p) throw Error(where + ": cell " + cell.name + " has no pin " + pin + "; check the SPEF");
  std::string node = deckNode(pd, spef_node);
  std::string tag = "l" + std::to_string(++pd.loads);
  if (ix.design().loads == PathLoads::PinCaps) {
    pd.caps.push_back({{"name", tag}, {"node", node},
                       {"value", spiceNumber(pinCap(cell, *p, rises, where))}});
    return;
  }
  PinValues ties = spef_node == pd.capture_node ? captureTies(cell, pin, pd.hold, where)
                                                : loadTies(cell, pin, where);
  ties.erase(pin);
  addInstance(pd, sub, ix.lib(), cell, tag,
              "load " + inst + "/" + pin + " (" + cell.name + "), " + valuesText(ties),
              [&](const Pin &q) {
                if (q.name == pin) return node;
                bool high = ties.count(q.name) && ties.at(q.name);
                if (q.isInput()) return tieRail(cell, q, high, where);
                return privateNode(pd, tag + "_" + q.name);
              });
}

// The nodes that belong to a SPEF net (a coupling capacitor names one of
// another net too).
std::set<std::string> ownNodes(const SpefNet &n) {
  std::set<std::string> own;
  for (const SpefConn &c : n.conns) own.insert(c.node);
  for (const SpefRes &r : n.res) own.insert({r.a, r.b});
  for (const SpefCap &c : n.caps)
    if (c.b.empty() || c.a.rfind(n.name + ":", 0) == 0) own.insert(c.a);
  return own;
}

// Every connection of an RC net is reached from its driver through its
// resistors.
void checkConnected(const SpefNet &n, const std::string &driver, const std::string &where) {
  std::set<std::string> reached = {driver};
  for (bool grew = true; grew;) {
    grew = false;
    for (const SpefRes &r : n.res)
      if (reached.count(r.a) != reached.count(r.b)) {
        reached.insert({r.a, r.b});
        grew = true;
      }
  }
  for (const SpefConn &c : n.conns)
    if (!reached.count(c.node))
      throw Error(where + ": net " + n.name + "'s pin " + c.node + " is not connected to its "
                  "driver " + driver + " by the SPEF's resistors; re-extract the net");
}

// A net of the path: its RC network, and its receiving pins other than
// `next_in` (the next stage's input) as loads.
void addNet(PathDeck &pd, Subckts &sub, const DesignIndex &ix, const SpefNet &n,
            const std::string &driver, const std::string &next_in, bool rises) {
  if (n.res.empty())
    for (const std::string &node : ownNodes(n)) pd.alias[node] = n.name;  // lumped: one node
  else
    checkConnected(n, driver, pd.where);
  std::set<std::string> own = ownNodes(n);
  for (const SpefCap &c : n.caps) {
    const std::string &node = own.count(c.a) || c.b.empty() ? c.a : c.b;
    pd.caps.push_back({{"name", "w" + std::to_string(pd.caps.size())},
                       {"node", deckNode(pd, node)}, {"value", spiceNumber(c.farads)}});
  }
  for (const SpefRes &r : n.res)
    pd.res.push_back({{"name", std::to_string(pd.res.size())}, {"a", deckNode(pd, r.a)},
                      {"b", deckNode(pd, r.b)}, {"value", spiceNumber(r.ohms)}});
  for (const SpefConn &c : n.conns)
    if (!c.port && c.node != driver && c.node != next_in && c.direction != 'O')
      addLoad(pd, sub, ix, c.node, rises);
}

// Where a path runs in the design: per stage its instance, cell, input and
// output SPEF nodes and the net it drives; for a path from an input port
// the port's net and node; the capture node.
struct PathPlan {
  bool from_flop = false;
  std::vector<const Cell *> cells;
  std::vector<std::string> in_nodes, out_nodes;  // a flop's in_nodes[0] is not used
  std::vector<const SpefNet *> nets;
  const SpefNet *port_net = nullptr;
  std::string port_node, end_node;
};

// The SPEF's D_NET of a net: under its own name or one of its aliases.
const SpefNet &spefNet(const DesignIndex &ix, const std::string &net, const std::string &where) {
  const SpefNet *n = ix.design().spef.net(net);
  for (const auto &a : ix.design().netlist.alias)
    if (!n && a.second == net) n = ix.design().spef.net(a.first);
  if (!n)
    throw Error(where + ": net " + net + " has no D_NET in the SPEF of " +
                ix.design().netlist.top + "; extract the parasitics of every routed net");
  return *n;
}

void requireConn(const SpefNet &n, const std::string &node, const std::string &where) {
  if (!n.conn(node))
    throw Error(where + ": net " + n.name + " does not connect " + node + " in the SPEF; the "
                "path, the Verilog and the SPEF must come from the same routed design");
}

// The capture pin on the last net: "inst/pin", an instance's input, or a port.
std::string endNode(const SpefNet &last, const TimedPath &p, const std::string &where) {
  std::string e = plainName(p.endpoint);
  size_t slash = e.rfind('/');
  if (last.conn(e)) return e;
  if (slash != std::string::npos && last.conn(e.substr(0, slash) + ":" + e.substr(slash + 1)))
    return e.substr(0, slash) + ":" + e.substr(slash + 1);
  for (const SpefConn &c : last.conns)
    if (!c.port && c.direction != 'O' && c.node.rfind(e + ":", 0) == 0) return c.node;
  throw Error(where + ": endpoint " + p.endpoint + " is not on the last stage's net " + last.name +
              " in the SPEF; check the path's last stage and endpoint");
}

bool clocksFlop(const Cell &cell, const std::string &pin) {
  if (!cell.ff) return false;
  std::vector<std::string> v = FuncExpr::parse(cell.ff->clocked_on, cell.name).variables();
  return std::find(v.begin(), v.end(), pin) != v.end();
}

// A path from an input port: the port's net and node.
void planPort(PathPlan &plan, const DesignIndex &ix, const TimedPath &p, const std::string &where) {
  const TimedStage &s = p.stages[0];
  const GateNetlist &n = ix.design().netlist;
  std::string net = ix.pinNet(ix.instance(s.instance, where), s.in_pin);
  bool port = std::any_of(n.inputs.begin(), n.inputs.end(),
                          [&](const std::string &in) { return plainName(n.resolve(in)) == net; });
  if (!port)
    throw Error(where + ": the path starts at " + s.instance + "/" + s.in_pin + ", neither a "
                "flop's clock pin nor on an input port's net (" + net + "); only those launch");
  plan.port_net = &spefNet(ix, net, where);
  for (const SpefConn &c : plan.port_net->conns)
    if (c.port) plan.port_node = c.node;
  if (plan.port_node.empty())
    throw Error(where + ": the SPEF's net " + net + " names no port; re-extract the design");
  requireConn(*plan.port_net, plan.in_nodes[0], where);
}

PathPlan planPath(const DesignIndex &ix, const TimedPath &p, const std::string &where) {
  if (p.stages.empty()) throw Error(where + ": the path has no stages");
  PathPlan plan;
  for (size_t k = 0; k < p.stages.size(); ++k) {
    const TimedStage &s = p.stages[k];
    std::string at = where + ", stage " + std::to_string(k) + " (" + s.instance + ")";
    const GateInstance &g = ix.instance(s.instance, at);
    const Cell &cell = ix.cell(g, at);
    if (!cell.pin(s.in_pin) || !cell.pin(s.out_pin))
      throw Error(at + ": cell " + cell.name + " has no pin " + s.in_pin + " or " + s.out_pin);
    plan.cells.push_back(&cell);
    std::string net = ix.pinNet(g, s.out_pin);
    if (!s.out_net.empty() && ix.design().netlist.resolve(plainName(s.out_net)) != net)
      throw Error(at + ": the path's net " + s.out_net + " is not the net " + net + " on " +
                  s.out_pin + " in the Verilog; the path and the netlist must be one design");
    plan.nets.push_back(&spefNet(ix, net, at));
    plan.out_nodes.push_back(plainName(g.name) + ":" + s.out_pin);
    plan.in_nodes.push_back(plainName(g.name) + ":" + s.in_pin);
    requireConn(*plan.nets[k], plan.out_nodes[k], at);
    if (k > 0) requireConn(*plan.nets[k - 1], plan.in_nodes[k], at);
  }
  plan.from_flop = clocksFlop(*plan.cells[0], p.stages[0].in_pin);
  if (!plan.from_flop) planPort(plan, ix, p, where);
  plan.end_node = endNode(*plan.nets.back(), p, where);
  if (p.end_rises != p.stages.back().out_rises)
    throw Error(where + ": the endpoint's edge differs from the last stage's output edge; a wire "
                "does not invert, check the path");
  return plan;
}

// The threshold a pin's crossing is measured at, volts.
double threshold(const Library &lib, const Cell &cell, const Pin &pin, bool rises, bool input) {
  Conventions c = Conventions::read(lib);
  std::pair<double, double> lv = pinLevels(lib, cell, pin);
  double f = input ? (rises ? c.in_rise : c.in_fall) : (rises ? c.out_rise : c.out_fall);
  return lv.first + f * (lv.second - lv.first);
}

// The stage's instance and its measures. `driven` gives pins driven by a
// source (the launching flop's switching data inputs).
void addStage(PathDeck &pd, Subckts &sub, const DesignIndex &ix, const TimedStage &s,
              const Cell &cell, size_t k, const std::string &in_node, const std::string &out_node,
              const PinValues &side, const std::map<std::string, std::string> &driven) {
  std::string tag = "s" + std::to_string(k);
  std::string where = pd.where + ", stage " + std::to_string(k) + " (" + s.instance + ")";
  std::string note = "stage " + std::to_string(k) + ": " + s.instance + " (" + cell.name + ") " +
                     s.in_pin + " " + edgeWord(s.in_rises) + " -> " + s.out_pin + " " +
                     edgeWord(s.out_rises) + ", " + valuesText(side);
  addInstance(pd, sub, ix.lib(), cell, tag, note, [&](const Pin &q) {
    if (q.name == s.in_pin) return in_node;
    if (q.name == s.out_pin) return out_node;
    auto d = driven.find(q.name);
    if (d != driven.end()) return d->second;
    if (q.isInput()) return tieRail(cell, q, side.count(q.name) && side.at(q.name), where);
    return privateNode(pd, tag + "_" + q.name);
  });
  const Pin &in = *cell.pin(s.in_pin), &out = *cell.pin(s.out_pin);
  pd.sides.push_back(side);
  pd.levels.push_back(pinLevels(ix.lib(), cell, out));
  pd.stages.push_back({{"k", std::to_string(k)}, {"in", in_node}, {"out", out_node},
                       {"in_th", spiceNumber(threshold(ix.lib(), cell, in, s.in_rises, true))},
                       {"out_th", spiceNumber(threshold(ix.lib(), cell, out, s.out_rises, false))},
                       {"in_edge", edgeWord(s.in_rises)}, {"out_edge", edgeWord(s.out_rises)}});
}

// When the path's edge starts and the run ends, and where the start is
// measured.
struct Timeline {
  double t_launch = 0.0, tstop = 0.0;
  std::string start;
  double start_th = 0.0;
  bool start_rises = true;
};

double settleTime(const TimedPath &p) {
  return kSettleBase + kSettleFactor * std::max(0.0, p.delay_s());
}

// A linear ramp of library slew `slew`, never shorter than kMinRamp.
double rampOf(const Library &lib, double slew, bool rises) {
  return std::max(Conventions::read(lib).ramp(slew, rises), kMinRamp);
}

// The launching flop: its clock pin gets a preparing edge (the data inputs
// at their preparing values), returns idle, the data inputs that differ
// switch to their launching values, and the launching edge follows once
// the path has settled.
Timeline launchFlop(PathDeck &pd, Subckts &sub, const DesignIndex &ix, const TimedPath &p,
                    const PathPlan &plan) {
  const TimedStage &s = p.stages[0];
  const Cell &cell = *plan.cells[0];
  const Library &lib = ix.lib();
  LaunchValues lv = sensitizeLaunch(cell, s.in_pin, s.in_rises, s.out_pin, s.out_rises,
                                    pd.where + ", launching flop " + s.instance);
  std::pair<double, double> clk = pinLevels(lib, cell, *cell.pin(s.in_pin));
  double idle = s.in_rises ? clk.first : clk.second, active = s.in_rises ? clk.second : clk.first;
  double ramp = rampOf(lib, s.in_slew_s, s.in_rises), back = rampOf(lib, s.in_slew_s, !s.in_rises);
  double t_back = kPrepareAt + ramp + kClockActive, t_switch = t_back + back + kDataGap;
  Timeline tl;
  tl.t_launch = std::max(t_switch + ramp + kSetup, kPrepareAt + ramp + settleTime(p));
  tl.tstop = tl.t_launch + ramp + settleTime(p);
  tl.start = privateNode(pd, "clk_launch");
  tl.start_th = threshold(lib, cell, *cell.pin(s.in_pin), s.in_rises, true);
  tl.start_rises = s.in_rises;
  Pwl pwl(idle);
  pwl.rampAt(kPrepareAt, active, ramp).rampAt(t_back, idle, back).rampAt(tl.t_launch, active, ramp);
  pwl.holdUntil(tl.tstop);
  pd.sources.push_back({{"name", "clk"}, {"node", tl.start}, {"pwl", pwl.text()}});
  std::map<std::string, std::string> driven;
  for (const auto &x : lv.launch) {
    if (lv.prepare.at(x.first) == x.second) continue;
    std::pair<double, double> lvl = pinLevels(lib, cell, *cell.pin(x.first));
    Pwl d(x.second ? lvl.first : lvl.second);
    d.rampAt(t_switch, x.second ? lvl.second : lvl.first, ramp).holdUntil(tl.tstop);
    driven[x.first] = privateNode(pd, "d_" + x.first);
    pd.sources.push_back({{"name", driven[x.first]}, {"node", driven[x.first]}, {"pwl", d.text()}});
  }
  addStage(pd, sub, ix, s, cell, 0, tl.start, deckNode(pd, plan.out_nodes[0]), lv.launch, driven);
  return tl;
}

// A path from an input port: the port's node makes the first stage's
// input edge as a ramp of the SDC's input transition (or OpenSTA's slew at
// the first stage's input).
Timeline launchPort(PathDeck &pd, const DesignIndex &ix, const TimedPath &p, const PathPlan &plan) {
  const TimedStage &s = p.stages[0];
  const Cell &cell = *plan.cells[0];
  const Pin &pin = *cell.pin(s.in_pin);
  std::pair<double, double> lvl = pinLevels(ix.lib(), cell, pin);
  double slew = ix.design().input_slew_s >= 0.0 ? ix.design().input_slew_s : s.in_slew_s;
  double ramp = rampOf(ix.lib(), slew, s.in_rises);
  Timeline tl;
  tl.t_launch = kPrepareAt;
  tl.tstop = kPrepareAt + ramp + settleTime(p);
  tl.start = deckNode(pd, plan.port_node);
  tl.start_th = threshold(ix.lib(), cell, pin, s.in_rises, true);
  tl.start_rises = s.in_rises;
  Pwl pwl(s.in_rises ? lvl.first : lvl.second);
  pwl.rampAt(kPrepareAt, s.in_rises ? lvl.second : lvl.first, ramp).holdUntil(tl.tstop);
  pd.sources.push_back({{"name", "port"}, {"node", tl.start}, {"pwl", pwl.text()}});
  return tl;
}

// The capture node's threshold and levels: an input pin's, or for an
// output port the last stage's output's.
void endValues(PathDeck &pd, const DesignIndex &ix, const TimedPath &p, const PathPlan &plan,
               DeckValues &dv) {
  const std::string &e = plan.end_node;
  size_t c = e.rfind(':');
  bool rises = p.end_rises;
  double th = 0.0;
  if (c == std::string::npos) {
    const Cell &cell = *plan.cells.back();
    th = threshold(ix.lib(), cell, *cell.pin(p.stages.back().out_pin), rises, false);
    pd.end_levels = pinLevels(ix.lib(), cell, *cell.pin(p.stages.back().out_pin));
  } else {
    std::string at = pd.where + ", capture pin " + e;
    const Cell &cell = ix.cell(ix.instance(e.substr(0, c), at), at);
    const Pin *pin = cell.pin(e.substr(c + 1));
    if (!pin) throw Error(at + ": cell " + cell.name + " has no such pin; check the SPEF");
    th = threshold(ix.lib(), cell, *pin, rises, true);
    pd.end_levels = pinLevels(ix.lib(), cell, *pin);
  }
  dv.set("end", deckNode(pd, e)).set("end_th", th).set("end_edge", edgeWord(rises));
}

DeckValues deckValues(PathDeck &pd, const DesignIndex &ix, const Subckts &sub, const Timeline &tl) {
  const DesignNets &d = ix.design();
  DeckValues dv;
  dv.set("models", d.tools.modelInclude(d.corner.section)).set("temp", d.corner.temperature);
  dv.set("chgtol", d.accuracy.chgtol).set("reltol", d.accuracy.reltol);
  dv.set("trtol", d.accuracy.trtol).set("tstep", d.accuracy.tstep);
  std::vector<DeckRecord> files, rails;
  for (const std::string &c : pd.cells) files.push_back({{"path", sub.file(c)}});
  for (const auto &r : pd.rails)
    rails.push_back({{"name", r.first}, {"node", r.first}, {"volts", spiceNumber(r.second)}});
  dv.setList("cells", files).setList("rails", rails).setList("sources", pd.sources);
  dv.setList("instances", pd.insts).setList("caps", pd.caps).setList("resistors", pd.res);
  dv.setList("stages", pd.stages);
  dv.set("start", tl.start).set("start_th", tl.start_th);
  dv.set("start_edge", edgeWord(tl.start_rises));
  dv.set("t_launch", tl.t_launch).set("tstop", tl.tstop).set("tend", tl.tstop - kEndGuard);
  StepCap(kDeck).addTran(d.accuracy.tstep, tl.tstop).set(dv);
  return dv;
}

SpiceJob pathJob(const TimedPath &p, size_t index, const DesignIndex &ix, Subckts &sub,
                 PathDeck &pd) {
  pd.design = ix.design().netlist.top;
  pd.path = "path " + std::to_string(index) + " (" + p.startpoint + " -> " + p.endpoint + ")";
  pd.where = "design " + pd.design + ", " + pd.path;
  PathPlan plan = planPath(ix, p, pd.where);
  size_t n = p.stages.size();
  pd.hold = p.check == "hold";
  pd.capture_node = endNode(*plan.nets[n - 1], p, pd.where);
  if (plan.port_net)
    addNet(pd, sub, ix, *plan.port_net, plan.port_node, plan.in_nodes[0], p.stages[0].in_rises);
  for (size_t k = 0; k < n; ++k)
    addNet(pd, sub, ix, *plan.nets[k], plan.out_nodes[k], k + 1 < n ? plan.in_nodes[k + 1] : "",
           p.stages[k].out_rises);
  Timeline tl = plan.from_flop ? launchFlop(pd, sub, ix, p, plan) : launchPort(pd, ix, p, plan);
  for (size_t k = plan.from_flop ? 1 : 0; k < n; ++k) {
    const TimedStage &s = p.stages[k];
    std::string at = pd.where + ", stage " + std::to_string(k) + " (" + s.instance + ")";
    PinValues side =
        sensitizeStage(*plan.cells[k], s.in_pin, s.in_rises, s.out_pin, s.out_rises, at, s.when);
    addStage(pd, sub, ix, s, *plan.cells[k], k, deckNode(pd, plan.in_nodes[k]),
             deckNode(pd, plan.out_nodes[k]), side, {});
  }
  DeckValues dv = deckValues(pd, ix, sub, tl);
  endValues(pd, ix, p, plan, dv);
  return {"path" + std::to_string(index),
          DeckTemplate(ix.design().tools.decks_dir, kDeck).fill(dv)};
}

// Throws unless `v` lies within `tol` of the swing of the level `high`
// names.
void checkLevel(double v, std::pair<double, double> lvl, bool high, double tol,
                const MeasureContext &ctx, const std::string &what) {
  double want = high ? lvl.second : lvl.first;
  if (std::fabs(v - want) <= tol * (lvl.second - lvl.first)) return;
  throw Error("the " + what + " is " + spiceNumber(v) + " V, not " + spiceNumber(want) +
              " V, at " + ctx.describe() + "; read the deck: the side values, the preparing edge "
              "or the run's length do not pass the path's edge");
}

PathReplay readReplay(const SpiceResult &r, const TimedPath &p, const PathDeck &pd) {
  MeasureLog log = parseMeasureLog(r.output);
  MeasureContext ctx{r.deck_path, "design " + pd.design, pd.path, "start"};
  PathReplay out;
  out.startpoint = p.startpoint;
  out.endpoint = p.endpoint;
  out.deck = r.deck_path;
  out.load_cells = pd.loads;
  out.ngspice_seconds = r.seconds;
  double t0 = requireMeasure(log, 0, "t_start", ctx);
  for (size_t k = 0; k < p.stages.size(); ++k) {
    const TimedStage &s = p.stages[k];
    std::string i = std::to_string(k);
    ctx.point = "stage " + i + " (" + s.instance + " " + s.out_pin + ")";
    checkLevel(requireMeasure(log, 0, "v0_" + i, ctx), pd.levels[k], !s.out_rises,
               kStageLevelTol, ctx, "stage output at the launch");
    checkLevel(requireMeasure(log, 0, "v1_" + i, ctx), pd.levels[k], s.out_rises,
               kStageLevelTol, ctx, "stage output at the run's end");
    out.stages.push_back({requireMeasure(log, 0, "ti_" + i, ctx) - t0,
                          requireMeasure(log, 0, "to_" + i, ctx) - t0, pd.sides[k]});
  }
  ctx.point = "capture pin " + p.endpoint;
  checkLevel(requireMeasure(log, 0, "vend", ctx), pd.end_levels, p.end_rises, kEndLevelTol, ctx,
             "capture pin at the run's end");
  out.delay_s = requireMeasure(log, 0, "t_end", ctx) - t0;
  return out;
}

double relErr(double sta, double spice) { return (sta - spice) / spice; }

std::string percent(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%+.1f %%", 100.0 * x);
  return b;
}

}  // namespace

DesignNets readDesignNets(const std::string &verilog, const std::string &spef,
                          const Library &lib, const std::string &cell_spice,
                          const ToolPaths &tools, const Corner &corner, const std::string &top) {
  DesignNets d;
  d.netlist = readFlatNetlist(verilog, top);
  d.spef = readSpef(spef);
  d.lib = &lib;
  d.cell_spice = cell_spice;
  d.tools = tools;
  d.corner = corner;
  return d;
}

std::vector<PathReplay> replayPaths(const std::vector<TimedPath> &paths, const DesignNets &design,
                                    const std::string &work_dir_in, int workers) {
  std::string work_dir = absolutePath(work_dir_in);
  makeDirs(work_dir);
  DesignIndex ix(design);
  Subckts sub(design.cell_spice, work_dir + "/cells");
  std::vector<PathDeck> decks(paths.size());
  std::vector<SpiceJob> jobs;
  for (size_t k = 0; k < paths.size(); ++k) jobs.push_back(pathJob(paths[k], k, ix, sub, decks[k]));
  NgspiceRunner runner(work_dir, design.tools.spiceinit(), workers);
  std::vector<SpiceResult> results = runner.run(jobs, "path replay " + design.netlist.top);
  std::vector<PathReplay> out;
  for (size_t k = 0; k < paths.size(); ++k)
    out.push_back(readReplay(results[k], paths[k], decks[k]));
  return out;
}

PathComparison comparePath(const TimedPath &path, const PathReplay &r, size_t worst) {
  size_t n = path.stages.size();
  if (r.stages.size() != n)
    throw Error("path " + path.startpoint + " -> " + path.endpoint + ": the replay has " +
                std::to_string(r.stages.size()) + " stages, the path " + std::to_string(n) +
                "; compare a path with its own replay");
  PathComparison c;
  c.startpoint = path.startpoint;
  c.endpoint = path.endpoint;
  c.sta_s = path.delay_s();
  c.spice_s = r.delay_s;
  c.rel_err = relErr(c.sta_s, c.spice_s);
  for (size_t k = 0; k < n; ++k) {
    const TimedStage &s = path.stages[k];
    StageError e;
    e.instance = s.instance;
    e.cell = s.cell;
    e.arc = s.in_pin + " " + edgeWord(s.in_rises) + " -> " + s.out_pin + " " +
            edgeWord(s.out_rises);
    e.sta_cell_s = s.out_arrival_s - s.in_arrival_s;
    e.spice_cell_s = r.stages[k].out_s - r.stages[k].in_s;
    e.cell_rel_err = relErr(e.sta_cell_s, e.spice_cell_s);
    double sta_next = k + 1 < n ? path.stages[k + 1].in_arrival_s : path.end_arrival_s;
    double spice_next = k + 1 < n ? r.stages[k + 1].in_s : r.delay_s;
    e.sta_wire_s = sta_next - s.out_arrival_s;
    e.spice_wire_s = spice_next - r.stages[k].out_s;
    e.wire_err_s = e.sta_wire_s - e.spice_wire_s;
    c.stages.push_back(e);
  }
  std::vector<size_t> order(n);
  for (size_t k = 0; k < n; ++k) order[k] = k;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
    return std::fabs(c.stages[a].cell_rel_err) > std::fabs(c.stages[b].cell_rel_err);
  });
  for (size_t k = 0; k < std::min(worst, n); ++k) {
    const StageError &e = c.stages[order[k]];
    c.worst_stages.push_back(e.instance + " (" + e.arc + "): " + percent(e.cell_rel_err));
  }
  return c;
}

}  // namespace aproscal
