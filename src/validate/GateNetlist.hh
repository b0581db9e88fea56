// A flat structural Verilog netlist of library cells (what Yosys writes with
// -noattr, or a hand-written one): ports bit by bit, instances with their
// pin connections, assigns as net aliases.
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace aproscal {

struct GateInstance {
  std::string cell, name;
  std::vector<std::pair<std::string, std::string>> pins;  // pin -> net
};

struct GateNetlist {
  std::string top;
  std::vector<std::string> inputs, outputs;  // bit names: "d[0]", "p"
  std::vector<GateInstance> instances;
  std::map<std::string, std::string> alias;  // assign lhs = rhs

  // The net a name stands for after following assigns; "1'b0"/"1'b1" for
  // constants.
  std::string resolve(const std::string &net) const;
  // Every net touched by an instance or a port, resolved, in first-seen order.
  std::vector<std::string> nets() const;
  // Instances (name, pin) on a net, resolved.
  std::vector<std::pair<std::string, std::string>> pinsOn(const std::string &net) const;
};

// Parses the module `top` (the first module when empty). Throws
// aproscal::Error naming the file and line on syntax it does not handle.
GateNetlist readGateNetlist(const std::string &path, const std::string &top = "");

// A net name safe for SPICE ("d[3]" -> "d_3_").
std::string spiceNet(const std::string &net);

}  // namespace aproscal
