#include "char/Stimulus.hh"

#include "liberty/Library.hh"
#include "spice/DeckTemplate.hh"
#include "util/Error.hh"

namespace aproscal {

Thresholds Thresholds::fromLibrary(const Library &lib) {
  Thresholds t;
  t.input_rise = lib.headerNumber("input_threshold_pct_rise") / 100.0;
  t.input_fall = lib.headerNumber("input_threshold_pct_fall") / 100.0;
  t.output_rise = lib.headerNumber("output_threshold_pct_rise") / 100.0;
  t.output_fall = lib.headerNumber("output_threshold_pct_fall") / 100.0;
  t.slew_lower_rise = lib.headerNumber("slew_lower_threshold_pct_rise") / 100.0;
  t.slew_upper_rise = lib.headerNumber("slew_upper_threshold_pct_rise") / 100.0;
  t.slew_lower_fall = lib.headerNumber("slew_lower_threshold_pct_fall") / 100.0;
  t.slew_upper_fall = lib.headerNumber("slew_upper_threshold_pct_fall") / 100.0;
  t.slew_derate = lib.headerNumber("slew_derate_from_library");
  if (t.slew_upper_rise <= t.slew_lower_rise || t.slew_upper_fall <= t.slew_lower_fall ||
      t.slew_derate <= 0.0)
    throw Error("library '" + lib.name +
                "': slew thresholds or derate are inconsistent; fix the header");
  return t;
}

double Thresholds::rampTime(double slew, bool rising) const {
  double span = rising ? slew_upper_rise - slew_lower_rise : slew_upper_fall - slew_lower_fall;
  return slew * slew_derate / span;
}

double Thresholds::libraryTransition(double measured, bool rising) const {
  (void)rising;
  return measured / slew_derate;
}

Pwl &Pwl::holdUntil(double t) {
  if (t > end()) pts_.push_back({t, level()});
  return *this;
}

Pwl &Pwl::rampAt(double t, double v, double ramp) {
  if (t < end())
    throw Error("PWL ramp at " + spiceNumber(t) + " s starts before the waveform's last point at " +
                spiceNumber(end()) + " s");
  holdUntil(t);
  pts_.push_back({t + ramp, v});
  return *this;
}

std::string Pwl::text() const {
  std::string s;
  for (size_t i = 0; i < pts_.size(); ++i) {
    if (i > 0 && !(pts_[i].first > pts_[i - 1].first))
      throw Error("PWL times must increase; point " + std::to_string(i) + " at " +
                  spiceNumber(pts_[i].first) + " s is not after the one before");
    s += (i ? " " : "") + spiceNumber(pts_[i].first) + " " + spiceNumber(pts_[i].second);
  }
  return s;
}

double settleWindow(double ramp, double load, double max_load) {
  return 600e-12 + 4.0 * ramp + 12e-9 * (load / max_load);
}

double rampCrossing(double t0, double ramp, double f) { return t0 + f * ramp; }

}  // namespace aproscal
