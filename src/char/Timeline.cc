#include "char/Timeline.hh"

#include <algorithm>

namespace aproscal {

namespace {

constexpr double kDataRampSettle = 300e-12;

}  // namespace

Windows gridWindows(const EdgeShape &shape, double slew, double load_fraction,
                    bool active_high) {
  return {settleWindow(shape.duration(slew, active_high), load_fraction, 1.0),
          settleWindow(shape.duration(slew, !active_high), load_fraction, 1.0)};
}

Timeline combTimeline(const EdgeShape &shape, double slew, const Windows &w, double vin) {
  Timeline t;
  t.t1 = kFirstEdgeTime;
  t.t3 = t.t1 + w.after_rise;
  t.t4 = t.t3;
  t.t5 = t.t3 + w.after_fall;
  Pwl in(0.0);
  shape.edgeAt(in, t.t1, vin, slew, true);
  shape.edgeAt(in, t.t3, 0.0, slew, false);
  t.pwl_in = in.holdUntil(t.t5).text();
  return t;
}

Timeline latchTimeline(const EdgeShape &shape, double slew, double data_slew, const Windows &w,
                       double vin, bool active_high, bool flop, bool invert_data) {
  const Thresholds &thr = shape.thresholds();
  Timeline t;
  double on = active_high ? vin : 0.0, off = active_high ? 0.0 : vin;
  // Only the opening edges are measured; the closing edges only prepare the
  // state, at the data edges' (fast) slew.
  double t_close = thr.rampTime(data_slew, !active_high);
  double td_r = thr.rampTime(data_slew, true), td_f = thr.rampTime(data_slew, false);
  double settle_close = 2 * t_close + kDataRampSettle;
  double lo = invert_data ? vin : 0.0, hi = invert_data ? 0.0 : vin;
  double to_hi = invert_data ? td_f : td_r, to_lo = invert_data ? td_r : td_f;
  Pwl en(flop ? off : on), d(lo);
  double ta = kFirstEdgeTime;
  if (flop) {
    // The flop captures the low data first (Q low), as the open latch does;
    // Q may start high (the operating point of a closed flop is bistable),
    // so it gets a measured window's time to fall at this load.
    en.rampAt(ta, on, thr.rampTime(data_slew, active_high));
    ta += std::max(settle_close, std::max(w.after_rise, w.after_fall));
  }
  en.rampAt(ta, off, t_close);
  double tb = ta + settle_close;
  d.rampAt(tb, hi, to_hi);
  t.t1 = tb + to_hi + kDataRampSettle;
  shape.edgeAt(en, t.t1, on, slew, active_high);
  t.t3 = t.t1 + w.after_rise;
  en.rampAt(t.t3, off, t_close);
  double tc = t.t3 + settle_close;
  d.rampAt(tc, lo, to_lo);
  t.t4 = tc + to_lo + kDataRampSettle;
  shape.edgeAt(en, t.t4, on, slew, active_high);
  t.t5 = t.t4 + w.after_rise;
  t.pwl_en = en.holdUntil(t.t5).text();
  t.pwl_d = d.holdUntil(t.t5).text();
  return t;
}

}  // namespace aproscal
