#include "validate/Paths.hh"

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/Spef.hh"

namespace aproscal {

namespace {

constexpr double kSlew = 50e-12;     // input transition, s
constexpr double kOutLoad = 5e-15;   // F on every output
constexpr double kWireBase = 1e-15;  // F per net
constexpr double kWirePerSink = 1e-15;
constexpr double kPathEdgeTime = 100e-12;
constexpr double kRun = 5e-9;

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
};

// Arrival and end edge of one report_checks block.
bool readArrival(const std::string &block, double *arrival, char *edge) {
  static const std::regex line_re(R"(^\s*(?:[-0-9.]+\s+)+([\^v])\s+\S+)");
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
    if (std::regex_search(l, m, line_re)) *edge = m[1].str()[0];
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
    if (!readArrival(text.substr(a, b - a), &p.max_ns, &e_max) ||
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
                     const std::string &sdf, const std::string &work) {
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
  v.set("spef", spef).set("sdf", sdf).set("slew", kSlew * 1e9).set("load", kOutLoad * 1e12);
  v.setList("paths", recs);
  return runSta(work, d.name + "_paths", DeckTemplate(bench.tools().tcl_dir, "paths.tcl").fill(v));
}

// The deck node of the net an instance pin connects to (constants tie to
// the rails).
std::string instanceNode(const GateNetlist &n, const std::string &pin_net) {
  std::string net = n.resolve(pin_net);
  if (net == "1'b0") net = "vgnd";
  else if (net == "1'b1") net = "vpwr";
  return spiceNet(net);
}

SpiceJob pathDeck(Bench &bench, const Library &lib, const GateNetlist &n, const PathSpec &p,
                  bool out_rise, const std::map<std::string, double> &caps,
                  const std::string &job) {
  const Thresholds &thr = bench.thresholds();
  double v = lib.voltage("VPWR");
  DeckValues dv;
  dv.set("models", bench.tools().modelInclude(bench.corner().section));
  dv.set("chgtol", bench.accuracy().chgtol).set("reltol", bench.accuracy().reltol);
  dv.set("trtol", bench.accuracy().trtol).set("tstep", bench.accuracy().tstep);
  dv.set("temp", bench.corner().temperature).set("slew", kSlew).set("load", kOutLoad);
  std::set<std::string> cells;
  std::vector<DeckRecord> rails, insts, srcs, cap_recs, files;
  std::map<std::string, double> rail_v;
  for (const GateInstance &g : n.instances) {
    const Cell *c = lib.cell(g.cell);
    if (!c) throw Error("netlist uses cell " + g.cell + " that library " + lib.name + " lacks");
    if (cells.insert(g.cell).second) files.push_back({{"path", bench.netlistFile(g.cell)}});
    for (const PgPin &pg : c->pg_pins) rail_v[pg.name] = lib.voltage(pg.voltage_name);
    auto node_of = [&](const Pin &p) {
      for (const auto &pn : g.pins)
        if (pn.first == p.name) return instanceNode(n, pn.second);
      throw Error("instance " + g.name + " (" + g.cell + ") leaves pin " + p.name +
                  " unconnected; connect every pin in the design's netlist");
    };
    insts.push_back({{"name", spiceNet(g.name)}, {"cell", g.cell},
                     {"ports", instancePorts(bench.netlist(g.cell), Bench::portMap(*c, node_of))}});
  }
  for (const auto &r : rail_v)
    rails.push_back({{"name", Bench::railNode(r.first)}, {"node", Bench::railNode(r.first)},
                     {"volts", spiceNumber(r.second)}});
  double ramp = thr.rampTime(kSlew, p.rise);
  for (const std::string &in : n.inputs) {
    Pwl pwl(in == p.from ? (p.rise ? 0.0 : v) : (p.side.count(in) && p.side.at(in) ? v : 0.0));
    if (in == p.from) pwl.rampAt(kPathEdgeTime, p.rise ? v : 0.0, ramp);
    srcs.push_back({{"name", "in_" + spiceNet(in)}, {"node", spiceNet(in)},
                    {"pwl", pwl.holdUntil(kRun).text()}});
  }
  for (const auto &c : caps)
    cap_recs.push_back({{"name", "w_" + spiceNet(c.first)}, {"node", spiceNet(c.first)},
                        {"value", spiceNumber(c.second)}});
  for (const std::string &o : n.outputs)
    cap_recs.push_back({{"name", "load_" + spiceNet(o)}, {"node", spiceNet(o)},
                        {"value", spiceNumber(kOutLoad)}});
  dv.setList("cells", files).setList("rails", rails).setList("sources", srcs);
  dv.setList("instances", insts).setList("caps", cap_recs);
  dv.set("from", spiceNet(p.from)).set("to", spiceNet(p.out));
  dv.set("vin_th", (p.rise ? thr.input_rise : thr.input_fall) * v);
  dv.set("vout_th", (out_rise ? thr.output_rise : thr.output_fall) * v);
  dv.set("in_edge", p.rise ? "rise" : "fall");
  dv.set("tstop", kRun).set("tend", kRun - 10e-12);
  return {job, bench.deck("path_timing.sp").fill(dv)};
}

}  // namespace

PathsResult timePaths(Bench &bench, const Library &lib, const std::string &lib_path_in,
                      const PathDesign &design_in, const std::string &work_dir_in) {
  std::string lib_path = absolutePath(lib_path_in), work_dir = absolutePath(work_dir_in);
  PathDesign design = design_in;
  design.netlist_path = absolutePath(design.netlist_path);
  makeDirs(work_dir);
  GateNetlist n = readGateNetlist(design.netlist_path);
  std::map<std::string, double> caps = wireCaps(n, lib);
  PathsResult res;
  res.spef_path = work_dir + "/" + design.name + ".spef";
  res.sdf_path = work_dir + "/" + design.name + ".sdf";
  writeFileAtomic(res.spef_path, lumpedSpef(n, lib, caps));
  StaOutput sta = runPathSta(bench, design, n, lib_path, res.spef_path, res.sdf_path, work_dir);
  std::map<int, StaPath> sp = parsePaths(sta.text, design.paths, sta.script_path);
  DeckValues rb;
  rb.set("liberty", lib_path).set("netlist", design.netlist_path).set("top", n.top);
  rb.set("spef", res.spef_path).set("sdf", res.sdf_path);
  StaOutput back = runSta(work_dir, design.name + "_read_back",
                          DeckTemplate(bench.tools().tcl_dir, "read_back.tcl").fill(rb));
  res.sta_warnings = sta.warnings + sta.errors + back.warnings + back.errors;

  std::vector<SpiceJob> jobs;
  for (size_t k = 0; k < design.paths.size(); ++k)
    jobs.push_back(pathDeck(bench, lib, n, design.paths[k], sp[static_cast<int>(k)].out_rise,
                            caps, design.name + "_path" + std::to_string(k)));
  std::vector<SpiceResult> results = bench.runner("paths").run(jobs, "timed paths " + design.name);
  double v = lib.voltage("VPWR");
  for (size_t k = 0; k < design.paths.size(); ++k) {
    const PathSpec &p = design.paths[k];
    const StaPath &s = sp[static_cast<int>(k)];
    MeasureLog log = parseMeasureLog(results[k].output);
    MeasureContext ctx{results[k].deck_path, design.name, p.name, "path"};
    double vend = requireMeasure(log, 0, "vend", ctx);
    bool spice_rise = vend > 0.5 * v;
    if (std::fabs(vend - (spice_rise ? v : 0.0)) > 0.01 * v)
      throw Error("path output did not settle (" + spiceNumber(vend) + " V) at " +
                  ctx.describe() + "; lengthen the run");
    PathRow row{design.name, p.name, s.out_rise, spice_rise, s.max_ns * 1e-9, s.min_ns * 1e-9,
                requireMeasure(log, 0, "delay", ctx), 0.0};
    res.edge_mismatches += row.out_rise != row.spice_out_rise;
    row.worst_rel_err = std::max(std::fabs(row.sta_max - row.spice), std::fabs(row.sta_min - row.spice)) /
                        row.spice;
    res.worst_rel_err = std::max(res.worst_rel_err, row.worst_rel_err);
    res.rows.push_back(row);
  }
  return res;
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
