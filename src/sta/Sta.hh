// Runs OpenSTA (`sta`) on a Tcl script and reads what it reports.
#pragma once

#include <functional>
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

// Writes `script` to <work_dir>/<name>.tcl and runs `sta -no_init -no_splash -exit`
// on it there. Throws aproscal::Error if sta cannot start or exits non-zero.
StaOutput runSta(const std::string &work_dir, const std::string &name,
                 const std::string &script);

// runSta under the policy of every OpenSTA run that produces a figure: any
// warning or error line is an error (a warning means the Liberty or the
// design was not read as meant).
StaOutput runStaSilent(const std::string &work_dir, const std::string &name,
                       const std::string &script);

// Reads the @point-marked output of `report_dcalc` (tcl/dcalc_points.tcl):
// per point, per output edge ("rise"/"fall"), the delay and slew in the
// command units (ns).
struct DcalcValue {
  double delay = 0.0, slew = 0.0;
};
std::map<int, std::map<std::string, DcalcValue>> parseDcalc(const std::string &text);

// The one OpenSTA delay-calculation read-out: runs `script` (a Tcl template
// printing "@point k" before each report_dcalc, in ns) as <work_dir>/<name>
// and returns points 0..count-1, rise and fall output edges, in seconds.
// It runs through runStaSilent; a point without both edges is an error too,
// named by `point_name(k)`.
struct DcalcPoint {
  double rise_delay = 0.0, fall_delay = 0.0, rise_slew = 0.0, fall_slew = 0.0;
};
struct DcalcRun {
  std::vector<DcalcPoint> points;
  std::string script_path;
};
DcalcRun runDcalc(const std::string &work_dir, const std::string &name,
                  const std::string &script, int count,
                  const std::function<std::string(int)> &point_name);

// A one-level Verilog netlist: module `top` with one instance per cell, each
// pin on its own port named <instance>_<pin>.
struct VerilogInstance {
  std::string cell, name;
  std::vector<std::string> inputs, outputs;
};
std::string oneLevelVerilog(const std::vector<VerilogInstance> &instances);

}  // namespace aproscal
