#include "char/Stimulus.hh"

#include <algorithm>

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

std::vector<double> sortedFractions(std::vector<double> base, const std::vector<double> &extra) {
  base.insert(base.end(), extra.begin(), extra.end());
  std::sort(base.begin(), base.end());
  std::vector<double> out;
  for (double x : base)
    if (out.empty() || x - out.back() > 1e-9) out.push_back(x);
  return out;
}

EdgeShape EdgeShape::ramp(const Thresholds &thr) {
  EdgeShape e;
  e.thr_ = thr;
  return e;
}

namespace {

void checkWaveformRows(const std::vector<double> &slews, const std::vector<double> &fractions,
                       const std::vector<double> &times, const std::string &where) {
  if (times.size() != slews.size() * fractions.size())
    throw Error(where + ": driver waveform has " + std::to_string(times.size()) +
                " times for " + std::to_string(slews.size()) + " slews x " +
                std::to_string(fractions.size()) + " fractions; fix the table");
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < fractions.size(); ++j) {
      double t = times[i * fractions.size() + j];
      bool bad = j == 0 ? t != 0.0 : !(t > times[i * fractions.size() + j - 1]);
      if (bad)
        throw Error(where + ": driver waveform row " + std::to_string(i) +
                    " must start at time 0 and increase; it does not at fraction " +
                    spiceNumber(fractions[j]));
    }
}

}  // namespace

EdgeShape EdgeShape::waveform(const Thresholds &thr, std::vector<double> slews,
                              std::vector<double> fractions, std::vector<double> rise_times,
                              std::vector<double> fall_times, const std::string &where) {
  if (slews.empty() || fractions.size() < 2 || fractions.front() != 0.0 ||
      fractions.back() != 1.0)
    throw Error(where + ": a driver waveform needs slews and fractions running from 0 to 1");
  for (size_t i = 1; i < slews.size(); ++i)
    if (!(slews[i] > slews[i - 1]))
      throw Error(where + ": driver waveform slews must increase");
  checkWaveformRows(slews, fractions, rise_times, where + " (rise)");
  checkWaveformRows(slews, fractions, fall_times, where + " (fall)");
  EdgeShape e;
  e.thr_ = thr;
  e.slews_ = std::move(slews);
  e.fractions_ = std::move(fractions);
  e.rise_ = std::move(rise_times);
  e.fall_ = std::move(fall_times);
  return e;
}

std::vector<std::pair<double, double>> EdgeShape::points(double slew, bool rising) const {
  if (isRamp()) return {{0.0, 0.0}, {1.0, thr_.rampTime(slew, rising)}};
  const std::vector<double> &t = rising ? rise_ : fall_;
  size_t n = fractions_.size();
  auto row = [&](size_t i, double scale, double w, std::vector<std::pair<double, double>> &out) {
    for (size_t j = 0; j < n; ++j) out[j].second += w * scale * t[i * n + j];
  };
  std::vector<std::pair<double, double>> out(n);
  for (size_t j = 0; j < n; ++j) out[j] = {fractions_[j], 0.0};
  if (slew <= slews_.front()) {
    row(0, slew / slews_.front(), 1.0, out);
  } else if (slew >= slews_.back()) {
    row(slews_.size() - 1, slew / slews_.back(), 1.0, out);
  } else {
    size_t i = 1;
    while (slews_[i] < slew) ++i;
    double w = (slew - slews_[i - 1]) / (slews_[i] - slews_[i - 1]);
    row(i - 1, 1.0, 1.0 - w, out);
    row(i, 1.0, w, out);
  }
  return out;
}

double EdgeShape::duration(double slew, bool rising) const {
  return points(slew, rising).back().second;
}

double EdgeShape::crossing(double slew, bool rising, double fraction) const {
  std::vector<std::pair<double, double>> p = points(slew, rising);
  for (size_t j = 1; j < p.size(); ++j)
    if (fraction <= p[j].first) {
      double w = (fraction - p[j - 1].first) / (p[j].first - p[j - 1].first);
      return p[j - 1].second + w * (p[j].second - p[j - 1].second);
    }
  return p.back().second;
}

void EdgeShape::edgeAt(Pwl &pwl, double t, double v, double slew, bool rising) const {
  double v0 = pwl.level();
  pwl.holdUntil(t);
  for (const auto &fp : points(slew, rising))
    if (fp.second > 0.0) pwl.point(t + fp.second, v0 + fp.first * (v - v0));
}

EdgeShape edgeShapeOf(const Library &lib) {
  Thresholds thr = Thresholds::fromLibrary(lib);
  std::string rise, fall, where;
  for (const Cell &c : lib.cells)
    for (const Pin &p : c.pins) {
      if (!p.isInput()) continue;
      std::string r = p.flag("driver_waveform_rise"), f = p.flag("driver_waveform_fall");
      if (where.empty()) {
        rise = r, fall = f, where = c.name + "/" + p.name;
      } else if (r != rise || f != fall) {
        throw Error("library '" + lib.name + "': pin " + c.name + "/" + p.name +
                    " names driver waveforms '" + r + "'/'" + f + "', " + where + " names '" +
                    rise + "'/'" + fall + "'; one waveform per library is supported");
      }
    }
  if (rise.empty() && fall.empty()) return EdgeShape::ramp(thr);
  const DriverWaveform *wr = lib.driverWaveform(rise), *wf = lib.driverWaveform(fall);
  if (!wr || !wf)
    throw Error("library '" + lib.name + "': driver waveform '" + (wr ? fall : rise) +
                "' named by its pins is not defined; add its normalized_driver_waveform");
  if (wr->table.index_1 != wf->table.index_1 || wr->table.index_2 != wf->table.index_2)
    throw Error("library '" + lib.name + "': driver waveforms '" + rise + "' and '" + fall +
                "' have different slews or voltages; give them the same axes");
  return EdgeShape::waveform(thr, wr->table.index_1, wr->table.index_2, wr->table.values,
                             wf->table.values, "library '" + lib.name + "'");
}

Pwl &Pwl::point(double t, double v) {
  if (!(t > end()))
    throw Error("PWL point at " + spiceNumber(t) + " s is not after the last point at " +
                spiceNumber(end()) + " s");
  pts_.push_back({t, v});
  return *this;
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
