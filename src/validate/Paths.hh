// Timed paths: a gate netlist with a wire capacitance on every net, or real
// RC wires on some, timed by OpenSTA (under a chosen delay calculator) from a
// written Liberty and SPEF, against the same netlist and wires built from the
// kit's transistor subcircuits and simulated in ngspice.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "validate/DelayCalc.hh"
#include "validate/GateNetlist.hh"
#include "validate/WireRc.hh"

namespace aproscal {

// The timed paths' conditions, in paths.tcl's SDC and in their decks alike
// (validate.json states them): every input's transition and every output's
// load.
constexpr double kPathSlew = 50e-12;    // s
constexpr double kPathOutLoad = 5e-15;  // F

struct PathSpec {
  std::string name;
  std::string from;                  // input port
  bool rise = true;                  // edge at `from`
  std::map<std::string, bool> side;  // the other inputs
  std::string to;                    // output port, or a latch instance's D pin owner
  std::string latch;                 // instance whose D->Q continues the path
  std::string out;                   // output port the SPICE run measures
};

// One pin of a path: OpenSTA's arrival (max path) and ngspice's crossing of
// half the supply, both from the path input's threshold crossing.
struct StageRow {
  std::string pin;  // "u3/Y"
  double sta = 0.0, spice = 0.0;  // s
};

// OpenSTA's figures for a path under one delay calculator.
struct StaFigures {
  double sta_max = 0.0, sta_min = 0.0;  // s
  double rel_err = 0.0;                 // worst of max and min against ngspice
};

struct PathRow {
  std::string design, name;
  bool out_rise = true;        // the edge OpenSTA timed at the output
  bool spice_out_rise = true;  // the edge the transistor-level run made
  double sta_max = 0.0, sta_min = 0.0, spice = 0.0;  // s, first delay calculator
  double worst_rel_err = 0.0;
  std::map<std::string, StaFigures> by_calc;  // every delay calculator run
  std::vector<StageRow> stages;  // RC designs: every probed pin on the path
};

struct PathsResult {
  std::vector<PathRow> rows;
  double worst_rel_err = 0.0;
  std::map<std::string, double> worst_by_calc;
  int edge_mismatches = 0;  // paths whose output edge differs between the two
  int sta_warnings = 0;  // path run plus the read-back of SPEF and SDF
  std::string spef_path, sdf_path;
};

struct PathDesign {
  std::string name;
  std::string netlist_path;  // structural Verilog
  std::vector<PathSpec> paths;
  // Nets with real wires (the others keep the lumped capacitance): per net
  // its pieces from the driver pin to every sink, as SPEF nodes.
  std::map<std::string, std::vector<WirePiece>> wires;
  double max_section_um = 100.0;  // pi sections of the wires
};

// Times `design` with `lib` (at `lib_path`) under each of `delay_calcs`
// (the first gives sta_max/sta_min and the output edge) and simulates each
// path once. Wire capacitance: 1 fF plus 1 fF per sink on every net without
// a wire; 50 ps input edges of the bench's edge shape; 5 fF on outputs.
PathsResult timePaths(Bench &bench, const Library &lib, const std::string &lib_path,
                      const PathDesign &design, const std::string &work_dir,
                      const std::vector<std::string> &delay_calcs = {kDefaultDelayCalc});

// OpenSTA's max and min arrivals of a path against ngspice's delay `spice`
// (s): rel_err is the worse of |sta_max - spice| and |sta_min - spice| over
// spice. Pure.
StaFigures pathFigures(double sta_max, double sta_min, double spice);

// Adds a scored path to `res`: its row, worst_rel_err over the rows (each
// row's, under the first delay calculator), worst_by_calc per calculator,
// and one edge mismatch when OpenSTA's output edge is not ngspice's. Pure.
void addPathRow(PathsResult &res, const PathRow &row);

// Adds a design's paths `one` to `into`: the rows, the worse worst_rel_err,
// the sums of sta_warnings and edge_mismatches (worst_by_calc and the file
// paths stay into's). path_worst_rel_err and path_edge_mismatches of
// validate.json are these over every design, held to 10% and 0 (request,
// CI). Pure.
void addPaths(PathsResult &into, const PathsResult &one);

// Parity paths (several inputs, both edges, alternating side values) for a
// netlist whose inputs are d[0..7] and output p.
std::vector<PathSpec> parityPaths();
// The all-cells chain of tests/cases/chain_all.v, both edges.
std::vector<PathSpec> chainPaths();

}  // namespace aproscal
