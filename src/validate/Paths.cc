// Timed paths: OpenSTA from a Liberty and a SPEF (lumped caps or RC wires)
// under one or more delay calculators, against ngspice on the same netlist.
#include "validate/Paths.hh"

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/Spef.hh"

namespace aproscal {

namespace {

constexpr double kWireBase = 1e-15;  // F per net
constexpr double kWirePerSink = 1e-15;
constexpr double kPathEdgeTime = 100e-12;
constexpr double kRun = 5e-9;
constexpr double kRcRun = 10e-9;  // RC paths: wire delays on top of the cells'

std::string tclName(const std::string &n) { return "{" + n + "}"; }

std::map<std::string, double> wireCaps(const GateNetlist &n, const Library &lib) {
  std::map<std::string, double> caps;
  for (const std::string &net : n.nets()) {
    if (net.rfind("1'b", 0) == 0) continue;
    int sinks = 0;
    for (const auto &ip : n.pinsOn(net))
      for (const GateInstance &g : n.instances)
        if (g.name == ip.first && lib.cell(g.cell) && lib.cell(g.cell)->pin(ip.second) &&
            lib.cell(g.cell)->pin(ip.second)->isInput())
          ++sinks;
    caps[net] = kWireBase + kWirePerSink * sinks;
  }
  return caps;
}

struct StaPath {
  double max_ns = 0.0, min_ns = 0.0;
  bool out_rise = true;
  std::vector<std::pair<std::string, double>> pins;  // max path: pin, arrival ns
};

// Arrival and end edge of one report_checks block; `pins` (if given) gets
// every pin of the path with its arrival.
bool readArrival(const std::string &block, double *arrival, char *edge,
                 std::vector<std::pair<std::string, double>> *pins = nullptr) {
  static const std::regex line_re(R"(^\s*(?:[-0-9.]+\s+)*([-0-9.]+)\s+([\^v])\s+(\S+))");
  static const std::regex arr_re(R"(^\s*([-0-9.]+)\s+data arrival time)");
  std::istringstream in(block);
  std::smatch m;
  bool found = false;
  for (std::string l; std::getline(in, l);) {
    if (std::regex_search(l, m, arr_re)) {
      *arrival = std::stod(m[1]);
      found = true;
      break;
    }
    if (std::regex_search(l, m, line_re)) {
      *edge = m[2].str()[0];
      if (pins) pins->emplace_back(m[3].str(), std::stod(m[1]));
    }
  }
  return found;
}

std::map<int, StaPath> parsePaths(const std::string &text, const std::vector<PathSpec> &specs,
                                  const std::string &script) {
  std::map<int, StaPath> out;
  for (size_t k = 0; k < specs.size(); ++k) {
    std::string tag = "@path " + std::to_string(k) + " ";
    size_t a = text.find(tag + "max"), b = text.find(tag + "min");
    size_t c = text.find("@latch " + std::to_string(k));
    if (a == std::string::npos || b == std::string::npos || c == std::string::npos)
      throw Error("OpenSTA output lacks path " + specs[k].name + "; read " + script);
    StaPath p;
    char e_max = 0, e_min = 0;
    if (!readArrival(text.substr(a, b - a), &p.max_ns, &e_max, &p.pins) ||
        !readArrival(text.substr(b, c - b), &p.min_ns, &e_min))
      throw Error("OpenSTA found no path for " + specs[k].name + " (" + script +
                  "); the side values may block it");
    char edge = e_max;
    if (!specs[k].latch.empty()) {
      size_t end = text.find("@path " + std::to_string(k + 1) + " ", c);
      auto dc = parseDcalc("@point 0\n" + text.substr(c, end == std::string::npos ? end : end - c));
      std::string d_edge = edge == '^' ? "rise" : "fall";
      // The latch's D->Q arc is positive unate: Q makes D's edge.
      if (!dc[0].count(d_edge))
        throw Error("OpenSTA gave no D->Q delay for latch " + specs[k].latch + "; read " + script);
      p.max_ns += dc[0].at(d_edge).delay;
      p.min_ns += dc[0].at(d_edge).delay;
    }
    p.out_rise = edge == '^';
    out[static_cast<int>(k)] = p;
  }
  return out;
}

StaOutput runPathSta(Bench &bench, const PathDesign &d, const GateNetlist &n,
                     const std::string &lib_path, const std::string &spef,
                     const std::string &sdf, const std::string &work,
                     const std::string &delay_calc, const std::string &name) {
  std::vector<DeckRecord> recs;
  for (size_t k = 0; k < d.paths.size(); ++k) {
    const PathSpec &p = d.paths[k];
    std::string cases;
    for (const auto &s : p.side) cases += tclName(s.first) + " " + (s.second ? "1 " : "0 ");
    bool to_pin = !p.latch.empty();
    recs.push_back({{"k", std::to_string(k)}, {"cases", cases}, {"edge", p.rise ? "rise" : "fall"},
                    {"from", tclName(p.from)}, {"to_kind", to_pin ? "get_pins" : "get_ports"},
                    {"to", tclName(to_pin ? p.latch + "/D" : p.to)}, {"latch", p.latch}});
  }
  DeckValues v;
  v.set("liberty", lib_path).set("netlist", d.netlist_path).set("top", n.top);
  v.set("spef", spef).set("sdf", sdf).set("slew", kPathSlew * 1e9)
      .set("load", kPathOutLoad * 1e12);
  v.set("delay_calc", delay_calc).set("readout", bench.tools().tcl_dir + "/arc_readout.tcl");
  v.setList("paths", recs);
  return runSta(work, name, DeckTemplate(bench.tools().tcl_dir, "paths.tcl").fill(v));
}

// The wires of a design: lumped capacitance on the nets without a wire, RC
// networks on the others.
struct Wiring {
  std::map<std::string, double> caps;
  std::map<std::string, RcNet> rc;
};

Wiring designWiring(const PathDesign &d, const GateNetlist &n, const Library &lib) {
  Wiring w;
  for (const auto &kv : wireCaps(n, lib))
    if (!d.wires.count(kv.first)) w.caps.insert(kv);
  std::vector<std::string> nets = n.nets();
  for (const auto &kv : d.wires) {
    if (std::find(nets.begin(), nets.end(), kv.first) == nets.end())
      throw Error("design " + d.name + " has no net " + kv.first + " to put a wire on");
    w.rc[kv.first] = rcNetOf(kv.first, kv.second, d.max_section_um);
  }
  return w;
}

// The deck node of the net an instance pin connects to (constants tie to
// the rails); on an RC net the pin's own node.
std::string instanceNode(const GateNetlist &n, const Wiring &w, const std::string &inst,
                         const std::string &pin, const std::string &pin_net) {
  std::string net = n.resolve(pin_net);
  if (w.rc.count(net)) return spiceNode(inst + ":" + pin);
  if (net == "1'b0") net = "vgnd";
  else if (net == "1'b1") net = "vpwr";
  return spiceNet(net);
}

// Cell files, rails and instances of a path deck.
void pathInstanceRecords(Bench &bench, const Library &lib, const GateNetlist &n, const Wiring &w,
                     DeckValues &dv) {
  std::set<std::string> cells;
  std::vector<DeckRecord> rails, insts, files;
  std::map<std::string, double> rail_v;
  for (const GateInstance &g : n.instances) {
    const Cell *c = lib.cell(g.cell);
    if (!c) throw Error("netlist uses cell " + g.cell + " that library " + lib.name + " lacks");
    if (cells.insert(g.cell).second) files.push_back({{"path", bench.netlistFile(g.cell)}});
    for (const PgPin &pg : c->pg_pins) rail_v[pg.name] = lib.voltage(pg.voltage_name);
    auto node_of = [&](const Pin &p) {
      for (const auto &pn : g.pins)
        if (pn.first == p.name) return instanceNode(n, w, g.name, p.name, pn.second);
      throw Error("instance " + g.name + " (" + g.cell + ") leaves pin " + p.name +
                  " unconnected; connect every pin in the design's netlist");
    };
    insts.push_back({{"name", spiceNet(g.name)}, {"cell", g.cell},
                     {"ports", instancePorts(bench.netlist(g.cell), Bench::portMap(*c, node_of))}});
  }
  for (const auto &r : rail_v)
    rails.push_back({{"name", Bench::railNode(r.first)}, {"node", Bench::railNode(r.first)},
                     {"volts", spiceNumber(r.second)}});
  dv.setList("cells", files).setList("rails", rails).setList("instances", insts);
}

// Lumped caps, RC networks and output loads; for an RC design also the
// resistors and the probes (every instance pin on an RC net).
void wireRecords(const GateNetlist &n, const Wiring &w, DeckValues &dv,
                 std::vector<std::string> *probe_pins) {
  std::vector<DeckRecord> caps, res, probes;
  for (const auto &c : w.caps)
    caps.push_back({{"name", "w_" + spiceNet(c.first)}, {"node", spiceNet(c.first)},
                    {"value", spiceNumber(c.second)}});
  for (const auto &net : w.rc) {
    for (const auto &c : net.second.caps)
      caps.push_back({{"name", "rc_" + spiceNode(c.first)}, {"node", spiceNode(c.first)},
                      {"value", spiceNumber(c.second)}});
    for (size_t k = 0; k < net.second.res.size(); ++k) {
      const RcRes &r = net.second.res[k];
      res.push_back({{"name", "rc_" + spiceNet(net.first) + "_" + std::to_string(k)},
                     {"a", spiceNode(r.a)}, {"b", spiceNode(r.b)}, {"value", spiceNumber(r.ohms)}});
      for (const std::string &node : {r.a, r.b}) {
        std::string pin = node.substr(0, node.find(':')) + "/" + node.substr(node.find(':') + 1);
        bool is_pin = false;
        for (const GateInstance &g : n.instances) is_pin = is_pin || node.rfind(g.name + ":", 0) == 0;
        if (!is_pin || std::find(probe_pins->begin(), probe_pins->end(), pin) != probe_pins->end())
          continue;
        probes.push_back({{"k", std::to_string(probe_pins->size())}, {"node", spiceNode(node)}});
        probe_pins->push_back(pin);
      }
    }
  }
  for (const std::string &o : n.outputs)
    caps.push_back({{"name", "load_" + spiceNet(o)}, {"node", spiceNet(o)},
                    {"value", spiceNumber(kPathOutLoad)}});
  dv.setList("caps", caps);
  if (!w.rc.empty()) dv.setList("resistors", res).setList("probes", probes);
}

SpiceJob pathDeck(Bench &bench, const Library &lib, const GateNetlist &n, const PathSpec &p,
                  bool out_rise, const Wiring &w, const std::string &job,
                  std::vector<std::string> *probe_pins) {
  const Thresholds &thr = bench.thresholds();
  double v = lib.voltage("VPWR");
  bool rc = !w.rc.empty();
  double run = rc ? kRcRun : kRun;
  DeckValues dv;
  dv.set("models", bench.tools().modelInclude(bench.corner().section));
  dv.set("chgtol", bench.accuracy().chgtol).set("reltol", bench.accuracy().reltol);
  dv.set("trtol", bench.accuracy().trtol).set("tstep", bench.accuracy().tstep);
  dv.set("temp", bench.corner().temperature).set("slew", kPathSlew).set("load", kPathOutLoad);
  pathInstanceRecords(bench, lib, n, w, dv);
  std::vector<DeckRecord> srcs;
  for (const std::string &in : n.inputs) {
    Pwl pwl(in == p.from ? (p.rise ? 0.0 : v) : (p.side.count(in) && p.side.at(in) ? v : 0.0));
    if (in == p.from)
      bench.edgeShape().edgeAt(pwl, kPathEdgeTime, p.rise ? v : 0.0, kPathSlew, p.rise);
    srcs.push_back({{"name", "in_" + spiceNet(in)}, {"node", spiceNet(in)},
                    {"pwl", pwl.holdUntil(run).text()}});
  }
  dv.setList("sources", srcs);
  wireRecords(n, w, dv, probe_pins);
  if (rc) dv.set("vmid", 0.5 * v);
  dv.set("from", spiceNet(p.from)).set("to", spiceNet(p.out));
  dv.set("vin_th", (p.rise ? thr.input_rise : thr.input_fall) * v);
  dv.set("vout_th", (out_rise ? thr.output_rise : thr.output_fall) * v);
  dv.set("in_edge", p.rise ? "rise" : "fall");
  dv.set("tstop", run).set("tend", run - 10e-12);
  std::string deck = rc ? "rc_path_timing.sp" : "path_timing.sp";
  StepCap(deck).addTran(bench.accuracy().tstep, run).set(dv);
  return {job, bench.deck(deck).fill(dv)};
}

// OpenSTA's paths under every delay calculator; the first run is the one
// whose SDF is read back.
std::vector<std::map<int, StaPath>> staPaths(Bench &bench, const PathDesign &d,
                                             const GateNetlist &n, const std::string &lib_path,
                                             const std::string &work_dir,
                                             const std::vector<std::string> &delay_calcs,
                                             PathsResult &res) {
  if (delay_calcs.empty()) throw Error("timed paths of " + d.name + ": no delay calculator given");
  std::vector<std::map<int, StaPath>> out;
  for (size_t c = 0; c < delay_calcs.size(); ++c) {
    std::string suffix = c == 0 ? "" : "_" + delay_calcs[c];
    std::string sdf = c == 0 ? res.sdf_path : work_dir + "/" + d.name + suffix + ".sdf";
    StaOutput sta = runPathSta(bench, d, n, lib_path, res.spef_path, sdf, work_dir,
                               delay_calcs[c], d.name + "_paths" + suffix);
    res.sta_warnings += sta.warnings + sta.errors;
    out.push_back(parsePaths(sta.text, d.paths, sta.script_path));
  }
  return out;
}

// The STA-to-ngspice stage rows of a path: the probed pins on OpenSTA's max
// path, in path order.
std::vector<StageRow> stageRows(const StaPath &s, const std::vector<std::string> &probe_pins,
                                const MeasureLog &log, const MeasureContext &ctx) {
  std::vector<StageRow> out;
  for (const auto &pin : s.pins) {
    auto it = std::find(probe_pins.begin(), probe_pins.end(), pin.first);
    if (it == probe_pins.end()) continue;
    std::string m = "at_" + std::to_string(it - probe_pins.begin());
    out.push_back({pin.first, pin.second * 1e-9, requireMeasure(log, 0, m, ctx)});
  }
  return out;
}

PathRow scorePath(const std::string &design, const PathSpec &p,
                  const std::vector<std::map<int, StaPath>> &sp,
                  const std::vector<std::string> &delay_calcs, int k, const SpiceResult &r,
                  double v, const std::vector<std::string> &probe_pins) {
  const StaPath &s = sp[0].at(k);
  MeasureLog log = parseMeasureLog(r.output);
  MeasureContext ctx{r.deck_path, design, p.name, "path"};
  double vend = requireMeasure(log, 0, "vend", ctx);
  bool spice_rise = vend > 0.5 * v;
  if (std::fabs(vend - (spice_rise ? v : 0.0)) > 0.01 * v)
    throw Error("path output did not settle (" + spiceNumber(vend) + " V) at " +
                ctx.describe() + "; lengthen the run");
  PathRow row{design, p.name, s.out_rise, spice_rise, s.max_ns * 1e-9, s.min_ns * 1e-9,
              requireMeasure(log, 0, "delay", ctx), 0.0, {}, {}};
  for (size_t c = 0; c < delay_calcs.size(); ++c) {
    const StaPath &x = sp[c].at(k);
    row.by_calc[delay_calcs[c]] = pathFigures(x.max_ns * 1e-9, x.min_ns * 1e-9, row.spice);
  }
  row.worst_rel_err = row.by_calc.at(delay_calcs[0]).rel_err;
  if (!probe_pins.empty()) row.stages = stageRows(s, probe_pins, log, ctx);
  return row;
}

}  // namespace

PathsResult timePaths(Bench &bench, const Library &lib, const std::string &lib_path_in,
                      const PathDesign &design_in, const std::string &work_dir_in,
                      const std::vector<std::string> &delay_calcs) {
  std::string lib_path = absolutePath(lib_path_in), work_dir = absolutePath(work_dir_in);
  PathDesign design = design_in;
  design.netlist_path = absolutePath(design.netlist_path);
  makeDirs(work_dir);
  GateNetlist n = readGateNetlist(design.netlist_path);
  Wiring w = designWiring(design, n, lib);
  PathsResult res;
  res.spef_path = work_dir + "/" + design.name + ".spef";
  res.sdf_path = work_dir + "/" + design.name + ".sdf";
  writeFileAtomic(res.spef_path, rcSpef(n, lib, w.caps, w.rc));
  std::vector<std::map<int, StaPath>> sp = staPaths(bench, design, n, lib_path, work_dir,
                                                    delay_calcs, res);
  DeckValues rb;
  rb.set("liberty", lib_path).set("netlist", design.netlist_path).set("top", n.top);
  rb.set("spef", res.spef_path).set("sdf", res.sdf_path);
  StaOutput back = runSta(work_dir, design.name + "_read_back",
                          DeckTemplate(bench.tools().tcl_dir, "read_back.tcl").fill(rb));
  res.sta_warnings += back.warnings + back.errors;

  std::vector<SpiceJob> jobs;
  std::vector<std::string> probe_pins;
  for (size_t k = 0; k < design.paths.size(); ++k) {
    probe_pins.clear();
    jobs.push_back(pathDeck(bench, lib, n, design.paths[k], sp[0][static_cast<int>(k)].out_rise,
                            w, design.name + "_path" + std::to_string(k), &probe_pins));
  }
  std::vector<SpiceResult> results = bench.runner("paths").run(jobs, "timed paths " + design.name);
  for (size_t k = 0; k < design.paths.size(); ++k) {
    PathRow row = scorePath(design.name, design.paths[k], sp, delay_calcs, static_cast<int>(k),
                            results[k], lib.voltage("VPWR"), probe_pins);
    addPathRow(res, row);
  }
  return res;
}

StaFigures pathFigures(double sta_max, double sta_min, double spice) {
  StaFigures f{sta_max, sta_min, 0.0};
  f.rel_err = std::max(std::fabs(sta_max - spice), std::fabs(sta_min - spice)) / spice;
  return f;
}

void addPathRow(PathsResult &res, const PathRow &row) {
  res.edge_mismatches += row.out_rise != row.spice_out_rise;
  res.worst_rel_err = std::max(res.worst_rel_err, row.worst_rel_err);
  for (const auto &f : row.by_calc)
    res.worst_by_calc[f.first] = std::max(res.worst_by_calc[f.first], f.second.rel_err);
  res.rows.push_back(row);
}

void addPaths(PathsResult &into, const PathsResult &one) {
  into.rows.insert(into.rows.end(), one.rows.begin(), one.rows.end());
  into.worst_rel_err = std::max(into.worst_rel_err, one.worst_rel_err);
  into.sta_warnings += one.sta_warnings;
  into.edge_mismatches += one.edge_mismatches;
}

std::vector<PathSpec> parityPaths() {
  std::vector<PathSpec> out;
  for (int b : {0, 3, 7})
    for (bool rise : {true, false}) {
      PathSpec p;
      p.from = "d[" + std::to_string(b) + "]";
      p.name = p.from + (rise ? " rise" : " fall") + " -> p";
      p.rise = rise;
      for (int i = 0; i < 8; ++i)
        if (i != b) p.side["d[" + std::to_string(i) + "]"] = (i % 2) == 1;
      p.to = p.out = "p";
      out.push_back(p);
    }
  return out;
}

std::vector<PathSpec> chainPaths() {
  std::vector<PathSpec> out;
  for (bool rise : {true, false}) {
    PathSpec p;
    p.from = "in";
    p.name = std::string("in ") + (rise ? "rise" : "fall") + " -> u8 D->Q -> out";
    p.rise = rise;
    p.side = {{"sleep", false}, {"sleep_b", true}, {"en", true}};
    p.latch = "u8";
    p.out = "out";
    out.push_back(p);
  }
  return out;
}

}  // namespace aproscal
