// The stimulus timelines of the delay decks: when each input edge starts,
// how long each output window lasts, and the input waveforms.
#pragma once

#include <string>

#include "char/Stimulus.hh"

namespace aproscal {

// The first input edge of a delay or input deck starts here.
constexpr double kFirstEdgeTime = 50e-12;
// A delay deck runs this long past its last measured instant.
constexpr double kRunTail = 20e-12;
// An output has settled when within this fraction of its supply of its rail.
constexpr double kSettleTolerance = 0.01;

struct Timeline {
  double t1 = 0.0, t3 = 0.0, t4 = 0.0, t5 = 0.0;  // window 1 [t1,t3], window 2 [t4,t5]
  std::string pwl_in, pwl_d, pwl_en;
};

// How long the output windows after the input's rising and falling edge
// last (each from the start of its input ramp).
struct Windows {
  double after_rise = 0.0, after_fall = 0.0;
};

// The characterization's windows: settleWindow of each input edge at
// `load_fraction` (the load over the grid's largest).
Windows gridWindows(const EdgeShape &shape, double slew, double load_fraction, bool active_high);

// A combinational arc: the input rises at t1, falls at t3 (= t4), the run
// ends at t5. Both edges have the shape's waveform.
Timeline combTimeline(const EdgeShape &shape, double slew, const Windows &w, double vin);

// A latch's enable arc: the latch opens with data low (Q low), closes, data
// rises, the enable opens at t1 (Q rises), closes at t3, data falls, opens at
// t4 (Q falls), the run ends at t5. The measured (opening) enable edges have
// `slew`; the data edges and the closing edges, which only prepare the
// latch's state, `data_slew` (linear ramps); both measured windows last
// w.after_rise. The measured edges have the shape's waveform. A flop's
// clock (`flop`) starts inactive and first captures the low data (Q low);
// then the same sequence: its measured active edges capture high, then low
// data. With `invert_data` every data level is the other one: the
// complementary output (Q_N) then rises at t1 and falls at t4, as Q does
// without it.
Timeline latchTimeline(const EdgeShape &shape, double slew, double data_slew, const Windows &w,
                       double vin, bool active_high, bool flop = false,
                       bool invert_data = false);

}  // namespace aproscal
