// The reference side of the ring: OpenSTA reads a Liberty (by default our
// reference characterization) on the ring netlist broken at the enable gate
// and gives every stage's delay at its in-ring input slew and load, and the
// power the Liberty predicts at the ring's activity.
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/ring/RingMath.hh"
#include "sta/Sta.hh"

namespace aproscal {

// Where OpenSTA finds things.
struct RingStaSetup {
  std::string tcl_dir;   // tcl/ring_dcalc.tcl, tcl/ring_power.tcl
  std::string lib_path;  // the Liberty OpenSTA reads
  const Library *lib = nullptr;  // the same file, read (pin capacitances)
  std::string work_dir;  // scripts, Verilog and logs
};

// The load the ring presents, measured by ngspice (RingSim), to replace the
// Liberty's pin capacitances: every inverter net carries `stage` (the mean
// of the probed stage's rising and falling edge charge over V; OpenSTA takes
// one load per net), ring_out the gate's data input per edge.
// A pin's capacitance from the Liberty for an input edge: rise_/fall_
// capacitance, else capacitance. Throws when it has neither.
double libertyPinCap(const Cell &cell, const std::string &pin, bool rising);

// One ring broken at its enable gate's data pin, read by OpenSTA (runDcalc:
// any sta warning is an error) until the slew into the gate's data pin
// equals the last cell's output slew (1e-4 relative; at most 6 runs).
// `script(slew_rise, slew_fall)` gives the Tcl for those input slews (s);
// its points are the ring's cells in order, 0 the gate, count - 1 the last.
// `what` names the ring in errors. Throws when sta fails or never settles.
struct SettledRing {
  std::vector<DcalcPoint> points;
  double in_slew_rise = 0.0, in_slew_fall = 0.0;
  int iterations = 0;
};
SettledRing settleRingSlews(const std::string &work_dir, const std::string &name, int count,
                            const std::function<std::string(double, double)> &script,
                            const std::function<std::string(int)> &point_name,
                            const std::string &what);

struct InRingLoad {
  double stage = 0.0;
  double gate_rise = 0.0, gate_fall = 0.0;
};
InRingLoad inRingLoad(const RingSim &sim);

struct RingTiming {
  int n = 0;
  std::vector<StageDelay> stages, stage_slews;  // per stage, output edges
  StageDelay gate, gate_slew;
  double in_slew_rise = 0.0, in_slew_fall = 0.0;  // at the gate's data pin
  int iterations = 0;

  double tInvRef() const { return meanStageDelay(stages); }
  // A middle stage's mean(rise, fall), far from both ends of the chain: the
  // stage the deck probes (probeStage, (n + 1) / 2 + 1).
  const StageDelay &midStage() const { return stages.at((stages.size() + 1) / 2); }
  double tInvMid() const { return midStage().mean(); }
  double tGate() const { return gate.mean(); }
  double period() const { return periodFromDelays(stages, gate); }
  // Input slew of stage k (1-based) for an input edge.
  double inputSlew(int k, bool input_rising) const;
};

// Runs OpenSTA until the slew into the gate's data pin equals the last
// stage's output slew (settleRingSlews). Times in s.
// Throws if sta fails, reports a warning or an error, or a stage is missing.
// With `load`, the nets carry the measured in-ring load (set_load
// -subtract_pin_load) instead of the Liberty's pin capacitances.
RingTiming staRingTiming(const RingStaSetup &setup, const RingSpec &ring,
                         const InRingLoad *load = nullptr);

// The same ring by the CCS receiver model (src/sta/InContext.hh) on a CCS
// library: every net loaded by its receiver's receiver_capacitance1/2, the
// loop settled. Throws when the library has no CCS receiver tables.
RingTiming ccsRingTiming(const Library &lib, const RingSpec &ring, const Thresholds &thr);

struct InstancePower {
  std::string name;
  double internal = 0.0, switching = 0.0, leakage = 0.0;  // W
};

// report_power at a ring period `t_c` with every ring net toggling twice per
// period. Throws if sta fails or reports a warning or an error.
struct RingStaPower {
  std::vector<InstancePower> instances;
  // Internal + switching power of the inverter instances (i1 ... in).
  double inverterDynamic() const;
  double inverterLeakage() const;
};
RingStaPower staRingPower(const RingStaSetup &setup, const RingSpec &ring,
                          const RingTiming &timing, double t_c,
                          const InRingLoad *load = nullptr);

// Reads the instance rows of `report_power -instances`: internal, switching,
// leakage, total and the instance name. Pure.
std::vector<InstancePower> parseInstancePower(const std::string &text);

}  // namespace aproscal
