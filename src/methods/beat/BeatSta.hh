// The reference of the phase-accumulation method: OpenSTA on a Liberty
// (by default our reference characterization) gives every cell's delay in
// each beat ring at its in-ring input slew and load (Liberty pin
// capacitances), so the DUT's load on its driver and its output slew into
// the next stage count the same way as in the simulated period difference.
#pragma once

#include <string>
#include <vector>

#include "methods/beat/BeatCircuit.hh"
#include "methods/ring/RingSta.hh"

namespace aproscal {

struct BeatRingTiming {
  std::vector<StageDelay> delays, slews;  // per cell of the ring, output edges
  double in_slew_rise = 0.0, in_slew_fall = 0.0;
  int iterations = 0;
  // Sum of rise + fall over every cell: the period the Liberty predicts
  // for a ring carrying one edge at a time.
  double period() const;
};

// Runs tcl/beat_dcalc.tcl until the slew into the gate's data pin equals
// the last cell's output slew (settleRingSlews). Throws if sta fails,
// reports a warning or an error, or misses a cell. `tag` names the files.
// `input_loads`, when given, holds one load per cell k >= 1 of the ring
// (index k - 1): the net into cell k carries it in place of the Liberty's
// pin capacitance (set_load -subtract_pin_load).
BeatRingTiming staBeatRing(const RingStaSetup &setup, const BeatRing &ring,
                           const std::string &tag,
                           const std::vector<double> *input_loads = nullptr);

// The same ring by the CCS receiver model (src/sta/InContext.hh) on a CCS
// library. Throws when the library has no CCS receiver tables.
BeatRingTiming ccsBeatRing(const Library &lib, const BeatRing &ring, const Thresholds &thr);

}  // namespace aproscal
