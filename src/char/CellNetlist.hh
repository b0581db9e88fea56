// A cell's transistor netlist: the .subckt from a SPICE file, its ports and
// which ports its devices use.
#pragma once

#include <set>
#include <string>
#include <vector>

namespace aproscal {

struct CellNetlist {
  std::string cell;
  std::vector<std::string> ports;  // .subckt order
  std::string text;                // .subckt ... .ends
  std::set<std::string> used_nets; // nets that some device line touches

  bool usesPort(const std::string &port) const { return used_nets.count(port) > 0; }
};

// Finds `.subckt <cell>` in a SPICE file (continuation lines joined).
// Throws aproscal::Error naming file and cell if absent.
CellNetlist readCellNetlist(const std::string &spice_path, const std::string &cell);
// Same from text (tests).
CellNetlist parseCellNetlist(const std::string &text, const std::string &cell,
                             const std::string &where);

// Instance port list: each port mapped by `node_of` (a function of the port
// name). Throws naming the cell and port when the map has no node for it.
std::string instancePorts(const CellNetlist &n,
                          const std::vector<std::pair<std::string, std::string>> &map);

}  // namespace aproscal
