// A timed path of a placed-and-routed design as OpenSTA reports it, stage by
// stage: what the design timing (src/sta/DesignTiming) writes and the
// transistor-level replay (src/validate/PathSpice) reads.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

// One stage: an instance's arc from an input pin to its output pin, with
// OpenSTA's arrivals and slews at both pins (the wire before the input pin
// belongs to the stage before).
struct TimedStage {
  std::string instance;         // as the netlist names it
  std::string cell;             // its library cell
  std::string in_pin, out_pin;  // cell pin names ("A", "Y"; a launching flop "CLK", "Q")
  bool in_rises = true, out_rises = true;
  double in_arrival_s = 0.0, out_arrival_s = 0.0;  // from the clock's source edge
  double in_slew_s = 0.0, out_slew_s = 0.0;        // as the library states slews
  std::string out_net;          // the net out_pin drives
  double out_load_f = 0.0;      // OpenSTA's capacitance on out_net (its Cap column)
  // The side state the replay runs (a Liberty `when` over the cell's other
  // inputs): the conditional arc OpenSTA times the stage by; empty when
  // the cell has one arc here (any state that sensitizes it).
  std::string when;
};

// A path from a launching flop's clock pin (or an input port) to a capture
// pin (or an output port).
struct TimedPath {
  std::string check;            // "setup" or "hold"
  std::string startpoint, endpoint;  // as OpenSTA names them
  bool end_rises = true;
  double slack_s = 0.0;
  double start_arrival_s = 0.0;  // at the launching clock pin (or input port)
  double end_arrival_s = 0.0;    // at the capture pin (or output port)
  std::vector<TimedStage> stages; // the launching flop's CLK->Q first

  // The delay the replay compares: capture pin's arrival less the launching
  // clock pin's.
  double delay_s() const { return end_arrival_s - start_arrival_s; }
};

}  // namespace aproscal
