// Off-grid playback for any corner: the same points, OpenSTA script and
// scoring as validate/Playback (offGridPoints, tcl/dcalc_points.tcl,
// kNearZeroFraction), with the direct ngspice runs' output windows doubled
// for an arc whose output did not settle (a slow corner at low supply), as
// the characterization does.
#pragma once

#include <cstdint>
#include <string>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "validate/Playback.hh"

namespace aproscal {

PlaybackResult cornerPlayback(Bench &bench, const Library &lib, const std::string &lib_path,
                              const std::string &work_dir, int n_random, uint64_t seed);

}  // namespace aproscal
