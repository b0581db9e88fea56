// Real wires on the RC design's nets, and its paths.
#include "validate/RcPaths.hh"

#include <algorithm>

#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// The largest load of the driver pin's delay tables, F.
double driverMaxLoad(const Library &lib, const GateInstance &g, const std::string &pin) {
  const Cell *c = lib.cell(g.cell);
  const Pin *p = c ? c->pin(pin) : nullptr;
  if (p)
    for (const TimingArc &a : p->timing)
      if (a.table("cell_rise")) return a.table("cell_rise")->index_2.back();
  throw Error("RC wires: library " + lib.name + " has no delay table on " + g.cell + " pin " + pin +
              " (instance " + g.name + "); characterize the cell");
}

// The driver pin ("u3:Y") and sink pins of a net; empty driver when a port
// drives it.
void netPins(const GateNetlist &n, const Library &lib, const std::string &net, std::string *driver,
             double *max_load, std::vector<std::string> *sinks) {
  for (const auto &ip : n.pinsOn(net))
    for (const GateInstance &g : n.instances) {
      if (g.name != ip.first) continue;
      const Cell *c = lib.cell(g.cell);
      const Pin *p = c ? c->pin(ip.second) : nullptr;
      if (!p) throw Error("RC wires: cell " + g.cell + " has no pin " + ip.second);
      if (p->isInput()) {
        sinks->push_back(ip.first + ":" + ip.second);
      } else {
        *driver = ip.first + ":" + ip.second;
        *max_load = driverMaxLoad(lib, g, ip.second);
      }
    }
}

}  // namespace

std::map<std::string, std::vector<WirePiece>> designWires(const GateNetlist &n,
                                                          const Library &lib,
                                                          const std::vector<LayerRc> &layers,
                                                          const RcWireOptions &opt) {
  if (layers.empty()) throw Error("RC wires: no routing layer given");
  double c_max = 0.0;
  for (const LayerRc &l : layers) c_max = std::max(c_max, l.farad_per_um);
  std::vector<std::pair<std::string, WirePiece>> pieces;
  std::vector<double> limits;
  for (const std::string &net : n.nets()) {
    bool port = std::find(n.inputs.begin(), n.inputs.end(), net) != n.inputs.end() ||
                std::find(n.outputs.begin(), n.outputs.end(), net) != n.outputs.end();
    std::string driver;
    double max_load = 0.0;
    std::vector<std::string> sinks;
    if (port || net.rfind("1'b", 0) == 0) continue;
    netPins(n, lib, net, &driver, &max_load, &sinks);
    if (driver.empty() || sinks.empty()) continue;
    std::vector<WirePiece> ps;
    if (sinks.size() == 1) ps.push_back({driver, sinks[0], 0.0, {}});
    else ps.push_back({driver, net + ":0", 0.0, {}});
    for (size_t k = 0; sinks.size() > 1 && k < sinks.size(); ++k)
      ps.push_back({net + ":0", sinks[k], 0.0, {}});
    for (const WirePiece &p : ps) {
      pieces.emplace_back(net, p);
      limits.push_back(opt.load_share * max_load / (c_max * ps.size()));
    }
  }
  std::vector<double> lengths = assignLengths(
      spanLengths(static_cast<int>(pieces.size()), opt.lo_um, opt.hi_um), limits, opt.seed);
  std::map<std::string, std::vector<WirePiece>> out;
  for (size_t i = 0; i < pieces.size(); ++i) {
    WirePiece p = pieces[i].second;
    p.length_um = lengths[i];
    p.layer = layers[i % layers.size()];
    out[pieces[i].first].push_back(p);
  }
  return out;
}

std::vector<LayerRc> kitLayers(const std::string &tech_lef) {
  if (!fileExists(tech_lef))
    throw Error("RC paths: the kit's technology LEF " + tech_lef +
                " is missing; check PDK_ROOT (scripts/setup installs the kit)");
  std::string text = readFile(tech_lef);
  return {readLayerRc(text, "met1", tech_lef), readLayerRc(text, "met2", tech_lef)};
}

PathDesign rcChainDesign(const std::string &netlist_path, const Library &lib,
                         const std::vector<LayerRc> &layers, const RcWireOptions &opt) {
  PathDesign d{"rc_chain", netlist_path, rcChainPaths(), {}, opt.max_section_um};
  d.wires = designWires(readGateNetlist(netlist_path), lib, layers, opt);
  return d;
}

std::vector<PathSpec> rcChainPaths() {
  std::vector<PathSpec> out;
  for (const char *to : {"out", "out_b1", "out_b2"})
    for (bool rise : {true, false}) {
      PathSpec p;
      p.from = "in";
      p.rise = rise;
      p.side = {{"sleep", false}, {"sleep_b", true}, {"en", true}};
      p.out = to;
      if (std::string(to) == "out") {
        p.latch = "u8";
        p.name = std::string("in ") + (rise ? "rise" : "fall") + " -> u8 D->Q -> out";
      } else {
        p.to = to;
        p.name = std::string("in ") + (rise ? "rise" : "fall") + " -> " + to;
      }
      out.push_back(p);
    }
  return out;
}

}  // namespace aproscal
