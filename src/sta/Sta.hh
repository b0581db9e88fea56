// Runs OpenSTA (`sta`) on a Tcl script and reads what it reports.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace aproscal {

struct StaOutput {
  std::string text;  // stdout and stderr
  int warnings = 0;  // lines holding "Warning"
  int errors = 0;    // lines holding "Error"
  std::string script_path;
};

// Writes `script` to <work_dir>/<name>.tcl and runs `sta -no_splash -exit`
// on it there. Throws aproscal::Error if sta cannot start or exits non-zero.
StaOutput runSta(const std::string &work_dir, const std::string &name,
                 const std::string &script);

// Reads the @point-marked output of `report_dcalc` (tcl/dcalc_points.tcl):
// per point, per output edge ("rise"/"fall"), the delay and slew in the
// command units (ns).
struct DcalcValue {
  double delay = 0.0, slew = 0.0;
};
std::map<int, std::map<std::string, DcalcValue>> parseDcalc(const std::string &text);

// A one-level Verilog netlist: module `top` with one instance per cell, each
// pin on its own port named <instance>_<pin>.
struct VerilogInstance {
  std::string cell, name;
  std::vector<std::string> inputs, outputs;
};
std::string oneLevelVerilog(const std::vector<VerilogInstance> &instances);

}  // namespace aproscal
