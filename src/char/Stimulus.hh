// Input waveforms and measurement thresholds from the library header's
// conventions. Pure functions.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace aproscal {

class Library;

// The header's threshold and derate conventions, as fractions.
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;    // input_threshold_pct_*
  double output_rise = 0.5, output_fall = 0.5;  // output_threshold_pct_*
  double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
  double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
  double slew_derate = 1.0;  // slew_derate_from_library

  // Reads every convention from a library header; throws if one is absent.
  static Thresholds fromLibrary(const Library &lib);

  // Full-swing time of a linear ramp whose library slew is `slew`:
  // the ramp crosses the slew thresholds in slew * derate.
  double rampTime(double slew, bool rising) const;
  // Library transition from a measured threshold-to-threshold time.
  double libraryTransition(double measured, bool rising) const;
};

// A piecewise-linear waveform as (time, volts) points.
class Pwl {
public:
  explicit Pwl(double v0) { pts_.push_back({0.0, v0}); }
  // Holds the present level until t, then ramps linearly to v over `ramp`.
  // Throws if t is before the last point.
  Pwl &rampAt(double t, double v, double ramp);
  // Holds the present level until t.
  Pwl &holdUntil(double t);
  double level() const { return pts_.back().second; }
  double end() const { return pts_.back().first; }
  // "t0 v0 t1 v1 ..." for a deck. Throws if times do not increase.
  std::string text() const;
  const std::vector<std::pair<double, double>> &points() const { return pts_; }

private:
  std::vector<std::pair<double, double>> pts_;
};

// Output window after an input ramp of `ramp` seconds at load `load`:
// 600 ps, four ramps and 12 ns at the grid's largest load. The grids scale
// the load with drive strength, so this bounds the slowest output; the
// decks check that the output settled.
double settleWindow(double ramp, double load, double max_load);

// Time a ramp starting at t0 over `ramp` from v0 to v1 crosses fraction f.
double rampCrossing(double t0, double ramp, double f);

}  // namespace aproscal
