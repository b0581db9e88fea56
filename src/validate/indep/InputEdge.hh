// How the independent checks drive an input edge: the driver waveform the
// library states for the pin (normalized_driver_waveform, the row of the
// edge's slew), or a linear ramp when it states none. Reading the
// library's stated stimulus is not measuring: the checks share this, and
// nothing with the characterization.
#pragma once

#include <string>
#include <vector>

#include "liberty/Library.hh"

namespace aproscal {

// Times from an edge's start at which an input edge reaches each fraction
// of its swing (from 0 to 1).
struct InputEdge {
  std::vector<double> t, f;
  double duration() const { return t.back(); }
};

// The waveform the library states for `pin`'s rising or falling edges: the
// one its driver_waveform_rise/fall names, else the library's unnamed one,
// else nullptr (linear ramps). Throws when the pin names a waveform the
// library does not define.
const DriverWaveform *statedWaveform(const Library &lib, const Cell &cell, const Pin &pin,
                                     bool rising);

// The row of a normalized_driver_waveform at `slew`: its own, or its two
// neighbours' interpolated linearly in the slew. Throws, naming `where`,
// outside its slews.
std::vector<double> waveformRow(const DriverWaveform &w, double slew, const std::string &where);

// An edge of `pin` at library slew `slew` as the library states it, from
// 0 to 1 in increasing voltage and time; a linear ramp of the library's
// slew convention when it states no waveform. Errors name `where`.
InputEdge inputEdge(const Library &lib, const Cell &cell, const Pin &pin, bool rising,
                    double slew, const std::string &where);

}  // namespace aproscal
