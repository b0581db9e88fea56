// Timed paths of a placed-and-routed design replayed at transistor level
// (request, CI: "against direct transistor-level runs ... 10% over whole
// timed paths"): one ngspice deck per path (decks/path_replay.sp) with
// every stage's cell as the kit's subcircuit, every net of the path as its
// SPEF RC network, the nets' other fanout as loads, side inputs set from
// the cells' functions, and the launching flop clocked by a ramp of
// OpenSTA's slew at its clock pin. The replay's times against the path's
// own arrivals (comparePath) is a pure function.
#pragma once

#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "sta/TimedPath.hh"
#include "validate/GateNetlist.hh"
#include "validate/PathSensitize.hh"
#include "validate/SpefReader.hh"

namespace aproscal {

// How a path net's other fanout (every receiving pin but the next stage's
// input) loads it.
enum class PathLoads {
  Subcircuits,  // the receiving cell's subcircuit, its other inputs tied (loadTies)
  PinCaps,      // the receiving pin's Liberty capacitance for the net's edge
};

// The design a path runs in and how the decks are made.
struct DesignNets {
  GateNetlist netlist;           // the routed Verilog, flattened (FlatVerilog.hh)
  Spef spef;                     // its parasitics
  const Library *lib = nullptr;  // functions, pin directions and capacitances, thresholds, rails
  std::string cell_spice;        // the kit's subcircuits (KitPaths::spice)
  ToolPaths tools;               // decks/ and the model includes
  Corner corner;                 // model section and temperature
  Accuracy accuracy;
  PathLoads loads = PathLoads::Subcircuits;
  // A path from an input port: the port's ramp has the SDC's input
  // transition when given (>= 0), else OpenSTA's slew at the first stage's
  // input pin.
  double input_slew_s = -1.0;
};

// Reads and flattens the Verilog (module `top`; when empty, the module no
// other instantiates) and reads the SPEF; the library is the caller's and
// must outlive the result.
DesignNets readDesignNets(const std::string &verilog, const std::string &spef,
                          const Library &lib, const std::string &cell_spice,
                          const ToolPaths &tools, const Corner &corner,
                          const std::string &top = "");

// One stage as ngspice ran it: the input and output pins' threshold
// crossings, from the start crossing (the launching clock pin's, or the
// input port's), and the input values it ran with (for the launching flop
// its data inputs at the launching edge).
struct StageSpice {
  double in_s = 0.0, out_s = 0.0;
  PinValues side;
};

struct PathReplay {
  std::string startpoint, endpoint;
  std::string deck;       // the deck ngspice ran
  double delay_s = 0.0;   // start crossing to the capture pin's crossing
  std::vector<StageSpice> stages;
  int load_cells = 0;     // receiving cells that load the path's nets (subcircuits or caps)
  double ngspice_seconds = 0.0;
};

// Replays every path, one deck each, `workers` ngspice processes at a time
// (<= 0: one per core), decks and logs in `work_dir`. Throws aproscal::Error
// naming the path, the stage and the deck on a path the design does not
// hold, a stage no side values sensitize, a failed run or measure, or a
// node that did not settle.
std::vector<PathReplay> replayPaths(const std::vector<TimedPath> &paths, const DesignNets &design,
                                    const std::string &work_dir, int workers);

// One stage of OpenSTA against ngspice: the cell's delay (output pin less
// input pin) and the wire after it (the next stage's input pin, or the
// capture pin, less the output pin). Errors are OpenSTA's less ngspice's;
// relative ones over ngspice's.
struct StageError {
  std::string instance, cell, arc;  // arc: "A1 rise -> Y fall"
  double sta_cell_s = 0.0, spice_cell_s = 0.0, cell_rel_err = 0.0;
  double sta_wire_s = 0.0, spice_wire_s = 0.0, wire_err_s = 0.0;
};

struct PathComparison {
  std::string startpoint, endpoint;
  double sta_s = 0.0, spice_s = 0.0, rel_err = 0.0;  // the path's delay_s() against the replay
  std::vector<StageError> stages;
  // "instance (arc): +12.3 %", the stages of largest |cell_rel_err|, worst first.
  std::vector<std::string> worst_stages;
};

// The path's arrivals against its replay; names the `worst` worst stages.
// Throws when the replay's stage count is not the path's. Pure.
PathComparison comparePath(const TimedPath &path, const PathReplay &replay, size_t worst = 3);

}  // namespace aproscal
