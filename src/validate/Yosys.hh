// Yosys with a written Liberty alone: map a design, list the cells used,
// prove the mapped netlist equal to the RTL.
#pragma once

#include <map>
#include <string>

namespace aproscal {

struct YosysMapResult {
  std::string mapped_path;            // structural Verilog
  std::map<std::string, int> cells;   // library cell -> count
  int internal_cells = 0;             // Yosys's own gates left unmapped
  int errors = 0;                     // lines with "ERROR" in the log
  bool equivalent = false;            // SAT proof of mapped == RTL
  std::string log_path;
};

// Maps `design` (top module `top`) with `liberty`, then, if `prove`, proves
// the combinational equivalence.
// Scripts come from tcl/yosys_map.ys and tcl/yosys_equiv.ys. A Yosys run that
// fails is reported in `errors`, not thrown, so a fault shows as a value.
YosysMapResult yosysMap(const std::string &tcl_dir, const std::string &work_dir,
                        const std::string &design, const std::string &top,
                        const std::string &liberty, bool prove);

}  // namespace aproscal
