// Timed paths: a gate netlist with a wire capacitance on every net, timed by
// OpenSTA from a written Liberty and SPEF, against the same netlist built from
// the kit's transistor subcircuits and simulated in ngspice.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "validate/GateNetlist.hh"

namespace aproscal {

struct PathSpec {
  std::string name;
  std::string from;                  // input port
  bool rise = true;                  // edge at `from`
  std::map<std::string, bool> side;  // the other inputs
  std::string to;                    // output port, or a latch instance's D pin owner
  std::string latch;                 // instance whose D->Q continues the path
  std::string out;                   // output port the SPICE run measures
};

struct PathRow {
  std::string design, name;
  bool out_rise = true;        // the edge OpenSTA timed at the output
  bool spice_out_rise = true;  // the edge the transistor-level run made
  double sta_max = 0.0, sta_min = 0.0, spice = 0.0;  // s
  double worst_rel_err = 0.0;
};

struct PathsResult {
  std::vector<PathRow> rows;
  double worst_rel_err = 0.0;
  int edge_mismatches = 0;  // paths whose output edge differs between the two
  int sta_warnings = 0;  // path run plus the read-back of SPEF and SDF
  std::string spef_path, sdf_path;
};

struct PathDesign {
  std::string name;
  std::string netlist_path;  // structural Verilog
  std::vector<PathSpec> paths;
};

// Times `design` with `lib` (at `lib_path`) and simulates each path. Wire
// capacitance: 1 fF plus 1 fF per sink on every net; 50 ps input ramps;
// 5 fF on outputs.
PathsResult timePaths(Bench &bench, const Library &lib, const std::string &lib_path,
                      const PathDesign &design, const std::string &work_dir);

// Parity paths (several inputs, both edges, alternating side values) for a
// netlist whose inputs are d[0..7] and output p.
std::vector<PathSpec> parityPaths();
// The all-cells chain of tests/cases/chain_all.v, both edges.
std::vector<PathSpec> chainPaths();

}  // namespace aproscal
