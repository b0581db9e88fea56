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

class Pwl;

// How an input edge of a given library slew looks: a linear ramp (the
// kit's driver_model "ramp") or a measured normalized driver waveform (a
// Liberty normalized_driver_waveform table: index_1 slews, index_2
// fractions of the swing from 0 to 1, values times from the edge's start).
// A waveform row between two slews is interpolated linearly; outside the
// table the nearest row is scaled in time to the slew (the same shape).
class EdgeShape {
public:
  static EdgeShape ramp(const Thresholds &thr);
  // Throws naming `where` unless each table's fractions run from 0 to 1,
  // its times start at 0 and increase along each row.
  static EdgeShape waveform(const Thresholds &thr, std::vector<double> slews,
                            std::vector<double> fractions, std::vector<double> rise_times,
                            std::vector<double> fall_times, const std::string &where);

  bool isRamp() const { return fractions_.empty(); }
  // Time from the edge's start to its end.
  double duration(double slew, bool rising) const;
  // Time from the edge's start to the crossing of `fraction` of the swing.
  double crossing(double slew, bool rising, double fraction) const;
  // Appends the edge to `pwl`: from its present level to v, starting at t.
  void edgeAt(Pwl &pwl, double t, double v, double slew, bool rising) const;
  const Thresholds &thresholds() const { return thr_; }

private:
  // (fraction, time) points of one edge.
  std::vector<std::pair<double, double>> points(double slew, bool rising) const;

  Thresholds thr_;
  std::vector<double> slews_, fractions_, rise_, fall_;  // rise_/fall_: row-major
};

// `base` with `extra` added, sorted, values closer than 1e-9 merged: the
// fractions of a swing a deck measures at, thresholds included.
std::vector<double> sortedFractions(std::vector<double> base, const std::vector<double> &extra);

// The input edges a library's tables were characterized with: the
// normalized_driver_waveform its input pins name (driver_waveform_rise /
// driver_waveform_fall), or linear ramps when they name none. Throws when
// pins name different waveforms or one the library does not define.
EdgeShape edgeShapeOf(const Library &lib);

// A piecewise-linear waveform as (time, volts) points.
class Pwl {
public:
  explicit Pwl(double v0) { pts_.push_back({0.0, v0}); }
  // Holds the present level until t, then ramps linearly to v over `ramp`.
  // Throws if t is before the last point.
  Pwl &rampAt(double t, double v, double ramp);
  // Holds the present level until t.
  Pwl &holdUntil(double t);
  // Appends a point (time after the last one).
  Pwl &point(double t, double v);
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
