// SPEF text of a gate netlist's wires: lumped caps tied to every sink, or
// distributed RC networks.
#include "validate/Spef.hh"

#include <algorithm>

#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

// SPEF values: nine significant digits.
constexpr const char *kSpefNumber = "%.9g";
constexpr double kTieOhms = 1.0;

std::string spefHeader(const std::string &top) {
  return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" + top +
         "\"\n*DATE \"0\"\n*VENDOR \"aproscal\"\n*PROGRAM \"aproscal\"\n"
         "*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n"
         "*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n"
         "*L_UNIT 1 HENRY\n\n";
}

// The *CONN section of a net, its driver node and its sink nodes.
struct NetConn {
  std::string conn, driver;
  std::vector<std::string> sinks;
};

NetConn netConn(const GateNetlist &n, const Library &lib, const std::string &net) {
  NetConn c;
  bool is_in = std::find(n.inputs.begin(), n.inputs.end(), net) != n.inputs.end();
  bool is_out = std::find(n.outputs.begin(), n.outputs.end(), net) != n.outputs.end();
  if (is_in) c.driver = net;
  if (is_out) c.sinks.push_back(net);
  if (is_in || is_out) c.conn += "*P " + net + (is_in ? " I\n" : " O\n");
  for (const auto &ip : n.pinsOn(net)) {
    const GateInstance *g = nullptr;
    for (const GateInstance &x : n.instances)
      if (x.name == ip.first) g = &x;
    const Cell *cell = lib.cell(g->cell);
    if (!cell) throw Error("SPEF: cell " + g->cell + " is not in library " + lib.name);
    const Pin *pin = cell->pin(ip.second);
    if (!pin) throw Error("SPEF: cell " + g->cell + " has no pin " + ip.second);
    std::string node = ip.first + ":" + ip.second;
    c.conn += "*I " + node + (pin->isInput() ? " I\n" : " O\n");
    if (pin->isInput()) c.sinks.push_back(node);
    else c.driver = node;
  }
  if (c.driver.empty()) throw Error("SPEF: net " + net + " has no driver");
  return c;
}

// The wire capacitance sits on the driver's node; every sink hangs on it by
// kTieOhms, so the network is connected and the cap is, in effect, lumped
// (1 ohm x a few fF is a few attoseconds).
RcNet lumpedNet(const NetConn &c, double farads) {
  RcNet rc;
  rc.caps.emplace_back(c.driver, farads);
  for (const std::string &sink : c.sinks) rc.res.push_back({c.driver, sink, kTieOhms});
  return rc;
}

std::string dNet(const std::string &net, const NetConn &c, const RcNet &rc) {
  std::string s = "*D_NET " + net + " " + formatNumber(rc.totalCap() * 1e12, kSpefNumber) +
                  "\n*CONN\n" + c.conn + "*CAP\n";
  int k = 1;
  for (const auto &cap : rc.caps)
    s += std::to_string(k++) + " " + cap.first + " " + formatNumber(cap.second * 1e12, kSpefNumber) +
         "\n";
  s += "*RES\n";
  k = 1;
  for (const RcRes &r : rc.res)
    s += std::to_string(k++) + " " + r.a + " " + r.b + " " + formatNumber(r.ohms, kSpefNumber) +
         "\n";
  return s + "*END\n\n";
}

}  // namespace

std::string rcSpef(const GateNetlist &n, const Library &lib,
                   const std::map<std::string, double> &wire_cap,
                   const std::map<std::string, RcNet> &rc_nets) {
  std::string s = spefHeader(n.top);
  for (const std::string &net : n.nets()) {
    if (net.rfind("1'b", 0) == 0) continue;
    NetConn c = netConn(n, lib, net);
    auto rc = rc_nets.find(net);
    if (rc != rc_nets.end()) {
      s += dNet(net, c, rc->second);
      continue;
    }
    auto it = wire_cap.find(net);
    s += dNet(net, c, lumpedNet(c, it == wire_cap.end() ? 0.0 : it->second));
  }
  return s;
}

std::string lumpedSpef(const GateNetlist &n, const Library &lib,
                       const std::map<std::string, double> &wire_cap) {
  return rcSpef(n, lib, wire_cap, {});
}

}  // namespace aproscal
