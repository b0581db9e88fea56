// A hierarchical structural Verilog netlist (what OpenROAD writes when a
// design keeps a module, as ORFS's routed gcd keeps its ALU) read and
// flattened into a GateNetlist: leaf instances named by their hierarchical
// path ("_119_/_200_"), escaped names written plain ("dpath.a_reg.out[15]"),
// bus pins and concatenations expanded bit by bit, every net named by its
// top-most name and its other names (a module's port, an assign's left
// side) kept as aliases that GateNetlist::resolve follows.
#pragma once

#include <string>

#include "validate/GateNetlist.hh"

namespace aproscal {

// Reads `path` and flattens module `top` (when empty, the module no other
// module instantiates). A cell no module of the file defines is a leaf.
// Throws aproscal::Error naming the file and line on syntax it does not
// read (positional connections, parameters, a leaf pin on several bits).
GateNetlist readFlatNetlist(const std::string &path, const std::string &top = "");
// The same from text; `where` names it in errors.
GateNetlist parseFlatNetlist(const std::string &text, const std::string &where,
                             const std::string &top = "");

}  // namespace aproscal
