// Input edges of the independent checks from the library's stated driver
// waveforms or its slew convention.
#include "validate/indep/InputEdge.hh"

#include <algorithm>

#include "spice/DeckTemplate.hh"
#include "util/Error.hh"
#include "validate/indep/Common.hh"

namespace aproscal {

const DriverWaveform *statedWaveform(const Library &lib, const Cell &cell, const Pin &pin,
                                     bool rising) {
  std::string name = pin.flag(rising ? "driver_waveform_rise" : "driver_waveform_fall");
  const DriverWaveform *w = lib.driverWaveform(name);
  if (!w && !name.empty())
    throw Error(cell.name + " pin " + pin.name + " names driver waveform '" + name +
                "', which the library does not define; add its normalized_driver_waveform");
  return w;
}

std::vector<double> waveformRow(const DriverWaveform &w, double slew, const std::string &where) {
  const Table &t = w.table;
  const std::vector<double> &s = t.index_1;
  if (s.empty() || t.values.size() != s.size() * t.cols() || slew < s.front() * (1 - 1e-9) ||
      slew > s.back() * (1 + 1e-9))
    throw Error(where + ": slew " + spiceNumber(slew) + " s is outside driver waveform '" +
                w.name + "' (its slews " + (s.empty() ? "none" : spiceNumber(s.front()) + " to " +
                spiceNumber(s.back())) + " s); extend the waveform to the checked slews");
  size_t k = 0;
  while (k + 2 < s.size() && slew > s[k + 1]) ++k;
  double x = s.size() == 1 ? 0.0 : std::clamp((slew - s[k]) / (s[k + 1] - s[k]), 0.0, 1.0);
  size_t next = std::min(k + 1, s.size() - 1);
  std::vector<double> row;
  for (size_t c = 0; c < t.cols(); ++c)
    row.push_back(x == 0.0 ? t.at(k, c) : (1 - x) * t.at(k, c) + x * t.at(next, c));
  return row;
}

InputEdge inputEdge(const Library &lib, const Cell &cell, const Pin &pin, bool rising,
                    double slew, const std::string &where) {
  const DriverWaveform *w = statedWaveform(lib, cell, pin, rising);
  if (!w) return {{0.0, Conventions::read(lib).ramp(slew, rising)}, {0.0, 1.0}};
  InputEdge e{waveformRow(*w, slew, where), w->table.index_2};
  bool ordered = e.t.size() == e.f.size() && e.f.size() >= 2 && e.f.front() == 0.0 &&
                 e.f.back() == 1.0 && e.t.front() == 0.0;
  for (size_t k = 1; ordered && k < e.t.size(); ++k)
    ordered = e.t[k] > e.t[k - 1] && e.f[k] > e.f[k - 1];
  if (!ordered)
    throw Error(where + ": driver waveform '" + w->name + "' does not run from 0 to 1 in "
                "increasing voltage and time from 0; fix the library's waveform");
  return e;
}

}  // namespace aproscal
