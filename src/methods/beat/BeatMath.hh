// Phase accumulation between two ring oscillators (Matkarimov, Paltashev
// and Churaev, «In-Circuit High-Precision Measurements of Timing Parameters
// of Standard Library Cells», section 2), as pure functions on edge times so
// that unit tests cover them without a simulator.
//
// Each ring's phase, in turns, is its rising-edge index: edge k of a ring
// has phase k, and between two edges the phase grows linearly (exact for a
// periodic waveform). Ring A has period T_A, ring B (A plus one DUT) T_B.
// Their phase difference d(t) = phi_A(t) - phi_B(t) grows at
// 1/T_A - 1/T_B = (T_B - T_A) / (T_A T_B) turns per second, so it crosses
// whole turns every T_beat = T_A T_B / |T_B - T_A|, and
//   dT = T_B - T_A = T_A T_B / T_beat   (sign: d rising means B is slower).
// The same slope is also fitted to d(t) by least squares, which needs less
// than one full turn.
//
// In a ring carrying one edge at a time, every cell's output rises once and
// falls once per period, so an inserted non-inverting DUT adds its rise and
// its fall delay to the period once each: the DUT delay, mean of rise and
// fall, is dT / 2. For an inverter of another size swapped for one ring
// inverter, dT / 2 is mean(DUT) - mean(replaced inverter), each at its own
// in-ring operating point. Either way the neighbours' changed delays (the
// DUT's input load on its driver, its output slew into the next stage) are
// part of dT; the reference counts them the same way.
#pragma once

#include <limits>
#include <vector>

#include "methods/ring/RingMath.hh"

namespace aproscal {

// Least-squares t_k = t0 + k T over the edges (k = 0, 1, ...), with Eigen.
// Throws aproscal::Error with fewer than two edges or non-increasing times.
struct PeriodFit {
  double period = 0.0, t0 = 0.0, rms_residual = 0.0;
  int edges = 0;
};
PeriodFit fitPeriod(const std::vector<double> &edges);

// Phase (turns) of a ring at time t, linear between its edges; edge k has
// phase k. Throws when t lies outside [edges.front(), edges.back()].
double phaseAt(const std::vector<double> &edges, double t);

// The phase difference phi_A - phi_B sampled at each edge of B that lies
// within A's edges.
struct PhasePoint {
  double t = 0.0, d = 0.0;
};
std::vector<PhasePoint> phaseDifference(const std::vector<double> &edges_a,
                                        const std::vector<double> &edges_b);

// Instants where d crosses a whole number of turns (either direction),
// linearly interpolated between samples; `direction` is +1 when d rises
// through them, -1 when it falls, 0 when there are none. A crossing is
// counted once even when a sample lands exactly on the integer.
struct TurnCrossings {
  std::vector<double> t;
  int direction = 0;
};
TurnCrossings turnCrossings(const std::vector<PhasePoint> &d);

// The beat: T_beat from the crossings (least-squares slope of crossing time
// against turn number), dT = direction * T_A T_B / T_beat. Throws when
// fewer than two crossings lie in the record (name the record in `where`
// and ask for a longer run).
struct BeatEstimate {
  double t_a = 0.0, t_b = 0.0;  // from fitPeriod
  double t_beat = 0.0;          // s per whole turn
  int crossings = 0;
  double d_t = 0.0;             // T_B - T_A
};
BeatEstimate beatFromEdges(const std::vector<double> &edges_a,
                           const std::vector<double> &edges_b, const char *where);

// Least-squares line through the phase difference from its first sample
// until it has moved by `max_turns` turns (all samples by default):
// slope s (turns/s), dT = s T_A T_B. Throws with fewer than two samples.
struct PhaseFit {
  double slope = 0.0, d_t = 0.0;
  double turns_spanned = 0.0;   // |d(last used) - d(first)|
  double time_spanned = 0.0;
  double rms_residual = 0.0;    // turns
  int points = 0;
};
PhaseFit fitPhase(const std::vector<PhasePoint> &d, double t_a, double t_b,
                  double max_turns = std::numeric_limits<double>::infinity());

// How many leading samples of `d` lie within `max_turns` of the first
// (what fitPhase would use; it needs two).
size_t phaseSamplesWithin(const std::vector<PhasePoint> &d, double max_turns);

// The DUT's delay from the period difference: dT / 2 for one DUT in the
// ring (see above), dT / (2 copies) when ring B holds `copies` DUTs in a
// row (a pair of the ring's own inverter, which keeps the polarity).
double dutDelayFromPeriodDifference(double d_t, int copies = 1);

// Expected whole-turn time for periods t_a, t_b (infinite when equal).
double beatPeriod(double t_a, double t_b);

}  // namespace aproscal
