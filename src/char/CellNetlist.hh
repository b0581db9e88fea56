// A cell's transistor netlist: the .subckt from a SPICE file, its ports,
// which ports its devices use, and the subcircuits of the file it calls.
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

namespace aproscal {

struct CellNetlist {
  std::string cell;
  std::vector<std::string> ports;  // .subckt order
  std::string text;                // .subckt ... .ends
  std::set<std::string> used_nets; // nets that some device line touches
  // The .subckt blocks of the same file that it instantiates, directly or
  // through one another, each once (macro_sparecell's nand2_2, nor2_2,
  // inv_2 and conb_1); empty for a cell of devices only.
  std::string dependencies;

  bool usesPort(const std::string &port) const { return used_nets.count(port) > 0; }
};

// Finds `.subckt <cell>` in a SPICE file (continuation lines joined), and
// the file's subcircuits it calls (names the file does not define, the
// device models, are not looked for). Throws aproscal::Error naming file
// and cell if absent.
CellNetlist readCellNetlist(const std::string &spice_path, const std::string &cell);
// Same from text (tests).
CellNetlist parseCellNetlist(const std::string &text, const std::string &cell,
                             const std::string &where);

// Instance port list: each port mapped by `node_of` (a function of the port
// name). Throws naming the cell and port when the map has no node for it.
std::string instancePorts(const CellNetlist &n,
                          const std::vector<std::pair<std::string, std::string>> &map);

}  // namespace aproscal
