#include "validate/Spef.hh"

#include <algorithm>

#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

// SPEF values: nine significant digits.
constexpr const char *kSpefNumber = "%.9g";
constexpr double kTieOhms = 1.0;

}  // namespace

std::string lumpedSpef(const GateNetlist &n, const Library &lib,
                       const std::map<std::string, double> &wire_cap) {
  std::string s = "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" + n.top +
                  "\"\n*DATE \"0\"\n*VENDOR \"aproscal\"\n*PROGRAM \"aproscal\"\n"
                  "*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n"
                  "*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n"
                  "*L_UNIT 1 HENRY\n\n";
  for (const std::string &net : n.nets()) {
    if (net.rfind("1'b", 0) == 0) continue;
    auto it = wire_cap.find(net);
    double c = it == wire_cap.end() ? 0.0 : it->second * 1e12;
    std::string conn, driver;
    std::vector<std::string> sinks;
    bool is_in = std::find(n.inputs.begin(), n.inputs.end(), net) != n.inputs.end();
    bool is_out = std::find(n.outputs.begin(), n.outputs.end(), net) != n.outputs.end();
    if (is_in) driver = net;
    if (is_out) sinks.push_back(net);
    if (is_in || is_out) conn += "*P " + net + (is_in ? " I\n" : " O\n");
    for (const auto &ip : n.pinsOn(net)) {
      const GateInstance *g = nullptr;
      for (const GateInstance &x : n.instances)
        if (x.name == ip.first) g = &x;
      const Cell *cell = lib.cell(g->cell);
      if (!cell) throw Error("SPEF: cell " + g->cell + " is not in library " + lib.name);
      const Pin *pin = cell->pin(ip.second);
      if (!pin) throw Error("SPEF: cell " + g->cell + " has no pin " + ip.second);
      std::string node = ip.first + ":" + ip.second;
      conn += "*I " + node + (pin->isInput() ? " I\n" : " O\n");
      if (pin->isInput()) sinks.push_back(node);
      else driver = node;
    }
    if (driver.empty()) throw Error("SPEF: net " + net + " has no driver");
    // The wire capacitance sits on the driver's node; every sink hangs on it
    // by kTieOhms, so the network is connected and the cap is, in effect,
    // lumped (1 ohm x a few fF is a few attoseconds).
    std::string cap = formatNumber(c, kSpefNumber);
    s += "*D_NET " + net + " " + cap + "\n*CONN\n" + conn + "*CAP\n1 " + driver + " " + cap +
         "\n*RES\n";
    int k = 1;
    for (const std::string &sink : sinks)
      s += std::to_string(k++) + " " + driver + " " + sink + " " +
           formatNumber(kTieOhms, kSpefNumber) + "\n";
    s += "*END\n\n";
  }
  return s;
}

}  // namespace aproscal
