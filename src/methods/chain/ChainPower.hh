// What a Liberty says about an inverter chain: leakage per stage in the
// chain's static state, and the energy each stage draws per ring cycle.
// Pure functions over the Library model (SI units).
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/ring/RingSta.hh"

namespace aproscal {

// Leakage of a cell in one input state: the sum of its leakage_power groups
// whose `when` holds (groups split per related_pg_pin add up). Groups
// without `when` count only when no group has one. Throws naming the cell
// when no group applies.
double stateLeakage(const Cell &cell, const std::map<std::string, bool> &state);

// Mean of the leakage_power groups over the states their `when` names
// (each state weighted equally), summed over rails.
double stateAveragedLeakage(const Cell &cell);

// Mean leakage per stage of a chain of `inv` whose stage inputs sit at
// `levels` (what the chain holds with the enable off).
double chainLeakagePerStage(const Cell &inv, const std::string &in_pin,
                            const std::vector<bool> &levels);

// One stage's in-ring operating point.
struct StagePoint {
  double slew_in_rise = 0.0, slew_in_fall = 0.0;  // s
  double load = 0.0;                              // F
};

// The points of stages 1 ... n: input slews from the STA timing, load the
// next stage's input pin capacitance (the gate's data pin for stage n), as
// `inv` and `gate` state it (their `capacitance`), or with `load` the load
// measured in the ring (stage, and the mean of the gate's edges).
std::vector<StagePoint> ringStagePoints(const RingTiming &timing, const Cell &inv,
                                        const Cell &gate, const RingSpec &ring,
                                        const InRingLoad *load = nullptr);

// Energy per ring cycle of one inverter stage from a Liberty: internal power
// of the output rising (input falling) and falling (input rising), summed
// over internal_power groups (all related_pg_pins), plus the load's C V^2.
struct StageEnergy {
  double internal_rise = 0.0, internal_fall = 0.0, load = 0.0;  // J
  double total() const { return internal_rise + internal_fall + load; }
};
// `lib` holds the table templates (which index is the slew).
StageEnergy stageEnergy(const Library &lib, const Cell &inv, const InverterPins &pins,
                        const StagePoint &point, double volts);

// Sum of stageEnergy over all stages.
StageEnergy chainEnergy(const Library &lib, const Cell &inv, const InverterPins &pins,
                        const std::vector<StagePoint> &points, double volts);

}  // namespace aproscal
