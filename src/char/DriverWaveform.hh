// The library's driver waveform (Liberty normalized_driver_waveform): the
// shape of a real input edge, measured in a chain of a driver cell of the
// library (decks/driver_waveform.sp), so that tables characterized with it
// describe a cell driven as it is in a netlist rather than by a linear
// ramp. The deck sweeps the driver's net load; the reduction to one row per
// slew is pure.
#pragma once

#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "spice/NgspiceRunner.hh"

namespace aproscal {

// Fractions of the swing the deck measures (the slew and delay thresholds
// are added by driverWaveformFractions); the table adds 0 and 1.
std::vector<double> driverWaveformFractions(const Thresholds &thr);

// The sweep of the driver's extra net load, F: 0 and log-spaced values up
// to `max_cap`.
std::vector<double> driverLoadSweep(double max_cap, int n);

// One deck: the chain at every load of the sweep.
SpiceJob driverWaveformJob(Bench &bench, const Cell &driver, const std::vector<double> &caps,
                           const std::vector<double> &fractions, const std::string &name);

// Per load of the sweep: the times at which the rising and the falling edge
// cross each fraction (absolute deck times).
struct SweptEdges {
  std::vector<double> caps;
  std::vector<std::vector<double>> rise, fall;  // [cap][fraction]
};
// Throws naming the deck, the driver and the load on a failed measure.
SweptEdges readDriverWaveform(const Cell &driver, const std::vector<double> &caps,
                              const std::vector<double> &fractions, const SpiceResult &result);

// One edge's normalized rows: for each target slew, the times (from 0) at
// which it crosses 0, the fractions, and 1. Pure.
struct WaveformRows {
  std::vector<double> slews;      // the targets
  std::vector<double> fractions;  // 0, fractions..., 1
  std::vector<double> times;      // row-major [slew][fraction]
  std::vector<double> loads;      // the interpolated driver net load per row (0: scaled)
};
// The sweep's shapes interpolated to each target slew (between the two
// loads whose slews bracket it) and scaled in time so the edge crosses the
// slew thresholds exactly slew * derate apart. A target below the unloaded
// driver's slew takes the unloaded shape scaled. The ends (0 and 1) extend
// the first and last measured segments. Throws when a target is above the
// sweep's slowest edge.
WaveformRows normalizeWaveform(const Thresholds &thr, const std::vector<double> &fractions,
                               const std::vector<double> &caps,
                               const std::vector<std::vector<double>> &times, bool rising,
                               const std::vector<double> &target_slews);

// Measures the driver waveform of `driver` and returns the two named
// waveforms "<driver>_rise" / "<driver>_fall" (normalized_driver_waveform
// tables on `template_name`), for every slew in `slews`.
struct MeasuredDriverWaveform {
  DriverWaveform rise, fall;
  WaveformRows rise_rows, fall_rows;
  EdgeShape shape(const Thresholds &thr) const;
};
MeasuredDriverWaveform measureDriverWaveform(Bench &bench, const Cell &driver,
                                             const std::vector<double> &slews,
                                             const std::string &template_name);

}  // namespace aproscal
