// Random sampling of a periodic DUT waveform (request, Priority 1, item 4;
// Matkarimov, Paltashev and Churaev, «In-Circuit High-Precision Measurements
// of Timing Parameters of Standard Library Cells», sections 1-3, after
// Maggioni et al. 2003). Pure functions: waveforms and counters in, times
// and statistics out; no simulator.
//
// Names: «In-Circuit Timing Measurements of Standard Library Cells» writes
// N for two things (section 2, Trr = C1/(C1+C2+C3+C4)*T/N). Here `n_elements` is the number
// of identical cells in the DUT chain and `n_samples` (N_s) the number of
// random sampling instants.
//
// States of a non-inverting DUT at an instant, from the logic levels of its
// input `in` and output `out` (each high after it crossed its rising
// threshold upwards, low after it crossed its falling threshold downwards):
//   C1 rising  (rr): in high, out low   -- a rising edge is in flight
//   C2 high    (hh): in high, out high
//   C3 falling (ff): in low,  out high  -- a falling edge is in flight
//   C4 low     (ll): in low,  out low
// C5 counts every sample; C5 = C1 + C2 + C3 + C4. With a period T and
// n_elements cells, Trr = C1 / (C1 + C2 + C3 + C4) * T / n_elements per
// element, likewise Thh (C2), Tff (C3), Tll (C4). For an inverting DUT the
// output level is read inverted. The classification is unambiguous while
// the chain delay of each edge is shorter than the input's high and low
// times (Thh > 0 and Tll > 0), which the calibration of T ensures.
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace aproscal {

enum class DutState { Rising = 0, High = 1, Falling = 2, Low = 3 };

// State from the logic levels at one instant.
DutState dutState(bool in_high, bool out_high, bool inverting = false);

struct Counters {
  uint64_t c[4] = {0, 0, 0, 0};  // C1..C4: rising, high, falling, low
  uint64_t c5 = 0;               // every sample
  void add(DutState s) {
    ++c[static_cast<int>(s)];
    ++c5;
  }
  uint64_t sum() const { return c[0] + c[1] + c[2] + c[3]; }
};

// Times per element from counters, the period and the chain length.
struct StateTimes {
  double trr = 0.0, thh = 0.0, tff = 0.0, tll = 0.0;
};
// Throws aproscal::Error when C5 != C1 + C2 + C3 + C4 (a lost sample: the
// counters' consistency check of «In-Circuit Timing Measurements of
// Standard Library Cells», section 2) or no sample was taken.
StateTimes stateTimes(const Counters &c, double period, int n_elements);

// One threshold crossing of a sampled waveform, by linear interpolation
// between neighbouring points (as ngspice's .measure does).
struct Crossing {
  double t = 0.0;
  bool rising = true;
};
// Rising crossings of `rise_level` and falling crossings of `fall_level`
// within [t_from, t_to), in time order. A crossing is counted where the
// waveform goes from below to at-or-above the level (or the reverse).
std::vector<Crossing> crossings(const std::vector<double> &t, const std::vector<double> &v,
                                double rise_level, double fall_level, double t_from,
                                double t_to);
// Level by linear interpolation at time x (clamped at the ends).
double interpolate(const std::vector<double> &t, const std::vector<double> &v, double x);

// The DUT's state as a piecewise-constant function of time over a window of
// whole periods: state k holds on [bounds[k], bounds[k + 1]).
struct StateTimeline {
  double t0 = 0.0, period = 0.0;
  int periods = 0;
  std::vector<double> bounds;     // bounds.front() = t0, bounds.back() = t0 + periods * period
  std::vector<DutState> states;   // one fewer than bounds
  // Crossings of the window, per signal and edge.
  std::vector<double> in_rise, in_fall, out_rise, out_fall;

  double span() const { return periods * period; }
  // State at t0 + x for 0 <= x < span().
  DutState at(double x) const;
  // Time in each state over the window, per period (not per element).
  StateTimes occupancy() const;
};

// Threshold levels in volts.
struct Levels {
  double in_rise = 0.9, in_fall = 0.9, out_rise = 0.9, out_fall = 0.9;
};

// Builds the timeline of `periods` whole periods starting at t0 from the
// waveforms of in and out. Throws aproscal::Error naming `where` unless each
// signal crosses exactly once up and once down per period (a glitch or a
// swallowed pulse makes the classification by crossings inexact).
StateTimeline stateTimeline(const std::vector<double> &t, const std::vector<double> &in,
                            const std::vector<double> &out, const Levels &lv, double t0,
                            double period, int periods, bool inverting,
                            const std::string &where);

// Per-element chain delays from crossings: mean over the window's periods of
// out rise - in rise (rr), in fall - out rise (hh), out fall - in fall (ff),
// next in rise - out fall (ll), divided by n_elements. Non-inverting only.
StateTimes crossingTimes(const StateTimeline &tl, int n_elements);

// Draws `n_samples` uniform instants over the timeline's whole window (53
// random bits of one rng() call each, scaled to [0, span)) and counts the
// states; C5 counts the strobes separately.
Counters sampleCounts(const StateTimeline &tl, uint64_t n_samples, std::mt19937_64 &rng);

// The rms error of Trr per element of «In-Circuit Timing Measurements of
// Standard Library Cells», section 1: sqrt(T * Trr_chain / N_s) / N, with
// Trr_chain = n_elements * trr_element.
double predictedRms(double period, double trr_element, uint64_t n_samples, int n_elements);

// Seed of one repeat: a std::seed_seq of (seed, row, repeat).
std::mt19937_64 repeatRng(uint64_t seed, uint64_t row, uint64_t repeat);

// The error law at one N_s. A repeat "exceeds 3x" when its |error| is
// beyond 3 predicted rms; with C1 ~ Binomial(N_s, Trr n / T) that has the
// probability p_exceed_3x (binomialBeyond), so the count over the repeats
// is Binomial(repeats, p_exceed_3x): a probability, not a bound.
struct ErrorLawRow {
  uint64_t n_samples = 0;
  int repeats = 0;
  double rms_err = 0.0;        // rms of (sampled - exact) Trr per element, s
  double predicted_rms = 0.0;  // sqrt(T Trr / N_s) / N, s
  double max_abs_err = 0.0;    // s
  double mean_err = 0.0;       // s (bias)
  double worst_ratio = 0.0;    // max |err| / predicted_rms (per-repeat maximum)
  int exceed_3x = 0;           // repeats with |err| > 3 predicted_rms
  double p_exceed_3x = 0.0;    // P(one repeat exceeds 3x), exact binomial
  double exceed_3x_expected = 0.0;  // repeats * p_exceed_3x
  double exceed_3x_p_value = 1.0;   // two-sided, exceed_3x under Binomial(repeats, p)
  double rms_err_tff = 0.0, predicted_rms_tff = 0.0, worst_ratio_tff = 0.0;
  double first_trr = 0.0, first_tff = 0.0;  // repeat 0's estimates, s
  double rmsRatio() const { return rms_err / predicted_rms; }
};

// Runs `repeats` seeded repeats of N_s samples for every N_s. `exact`
// holds the per-element times the errors are taken against.
std::vector<ErrorLawRow> errorLaw(const StateTimeline &tl, int n_elements,
                                  const StateTimes &exact,
                                  const std::vector<uint64_t> &n_samples_list, int repeats,
                                  uint64_t seed);

// Least-squares slope of log(y) against log(x) (Eigen). Throws below two
// points or on a non-positive value.
double logLogSlope(const std::vector<double> &x, const std::vector<double> &y);

// Probability that a Binomial(n, p) count lands more than z * sqrt(n p)
// from its mean n p: the chance that one repeat's Trr error exceeds z times
// the predicted rms of «In-Circuit Timing Measurements of Standard Library
// Cells», section 1 (which omits the binomial factor 1 - p).
double binomialBeyond(uint64_t n, double p, double z);

// Exact distribution of the number of successes of independent trials with
// success probabilities `p` (Poisson-binomial; Binomial(n, p) when all are
// equal), by convolution: element k is P(K = k), k = 0 .. p.size().
std::vector<double> poissonBinomialPmf(const std::vector<double> &p);

// Two-sided p-value of `observed` under a discrete distribution `pmf`: the
// total probability of the outcomes no more likely than the observed one
// (relative tolerance 1e-7, as R's binom.test). At most 1. Throws when
// `observed` lies outside the distribution.
double twoSidedPValue(const std::vector<double> &pmf, size_t observed);

// The ratio furthest from 1 in log terms (max of ratio and 1 / ratio
// decides); the ratio itself is returned. Throws on an empty list or a
// non-positive ratio.
double worstLogRatio(const std::vector<double> &ratios);

// The exceed-3x counts pooled over rows: the observed total, its
// expectation, and the two-sided p-value of the total under the
// Poisson-binomial distribution of every repeat's p_exceed_3x.
struct PooledExceed {
  int count = 0, trials = 0;
  double expected = 0.0, p_value = 1.0;
};
PooledExceed pooledExceed(const std::vector<ErrorLawRow> &rows);

// The error law's figures over a set of rows (one configuration's, or
// every configuration's pooled): the per-repeat worst ratio, the rms ratio
// furthest from 1 (worstLogRatio) and the pooled exceed-3x count
// (pooledExceed). Throws as worstLogRatio does.
struct LawFigures {
  double worst_ratio = 0.0;      // per-repeat max |err| / predicted rms
  double worst_rms_ratio = 1.0;  // rms / predicted, furthest from 1 in log terms
  PooledExceed exceed;
};
LawFigures lawFigures(const std::vector<ErrorLawRow> &rows);

// The slope of the error law: log rms error against log N_s over the rows
// (logLogSlope; -0.5 when the error follows sqrt(T Trr / N_s)).
double errorLawSlope(const std::vector<ErrorLawRow> &rows);

// One configuration (cell, chain length) as the acceptance pools it: its
// error-law rows (the first seed's) and its Trr and Tff per element against
// the reference, reference-relative and signed (x / reference - 1): the
// sampled ones at the largest N_s and the deck's exact crossings.
struct ConfigFigures {
  std::string name;  // "<cell> x<N>"
  std::vector<ErrorLawRow> rows;
  double err_trr = 0.0, err_tff = 0.0;
  double err_exact_trr = 0.0, err_exact_tff = 0.0;
};

// The acceptance figures over every configuration (sampling.json): every
// row pooled (worst_rms_ratio, exceed_3x_p_value), the slope furthest from
// -0.5 (slope) and the worst |sampled / reference - 1| of Trr and Tff
// (err_vs_reference; err_exact the same of the exact crossings); `*_of`
// names where the worst rms ratio and the slope come from. Pure. Throws
// aproscal::Error on an empty list, or as lawFigures and errorLawSlope do.
struct SamplingFigures {
  LawFigures law;
  std::string worst_rms_of, slope_of;
  double slope = 0.0, err_ref = 0.0, err_exact = 0.0;
};
SamplingFigures samplingFigures(const std::vector<ConfigFigures> &configs);

// One simulated period of the calibration sweep (chain times, not per
// element).
struct CalibrationPoint {
  double period = 0.0;
  double trr = 0.0, thh = 0.0, tff = 0.0, tll = 0.0;
};
struct CalibrationChoice {
  int index = -1;      // chosen point, -1 when none passes
  std::string reason;  // why the next shorter period was refused
};
// The calibration of «In-Circuit Timing Measurements of Standard Library
// Cells», section 3: walk the periods from the longest down and keep
// shrinking while min(Thh, Tll) >= margin * max(Trr, Tff) and Trr and Tff
// stay within `settle_tol` (relative) of their values at the longest period
// (the cell has settled before the next edge). Returns the last period that
// passes. `points` must be ordered by decreasing period.
CalibrationChoice choosePeriod(const std::vector<CalibrationPoint> &points, double margin,
                               double settle_tol);

}  // namespace aproscal
