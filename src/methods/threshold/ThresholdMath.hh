// The threshold-counting method (Yang, Gao and Yu, «Research on a
// Measurement Circuit for UDSM CMOS Process Parameter Variation», section 3,
// Fig. 3 and 4) as pure functions: counting the flops that caught a launch,
// the clock-period sweep, the fit of the count curve to a normal CDF and the
// mismatch-only prediction of the chain sigma from per-stage sigmas.
//
// Model. Chain i (driver, S stages, flop) catches a launch at clock period P
// when P >= T_i, T_i = T_path,i + t_setup,i. The count of ones n(P) is then
// the empirical CDF of the M thresholds T_i: for deterministic chains it is
// non-decreasing in P, and a sweep brackets every T_i between two sampled
// periods. A common setup offset shifts mu; its chain-to-chain spread adds to
// sigma in quadrature.
#pragma once

#include <limits>
#include <string>
#include <vector>

namespace aproscal {

// Not a number: a figure the counts cannot give (written as null).
inline constexpr double kNan = std::numeric_limits<double>::quiet_NaN();

// One sampled clock period and how many of the M flops caught the launch
// (a whole number as counted; fractional after pooling, see monotoneCounts).
struct CountPoint {
  double period = 0.0;  // s
  double count = 0.0;
};

// Flops whose output at the read instant is neither below `low_frac` nor
// above `high_frac` of `vdd` are unresolved (metastable at the read).
struct ArrivalCount {
  int count = 0;
  std::vector<int> unresolved;  // indices into the input
};

// Counts the outputs `q` (volts, one per flop) that hold the launched value:
// high when `new_high`, else low.
ArrivalCount countArrivals(const std::vector<double> &q, double vdd, bool new_high,
                           double low_frac = 0.1, double high_frac = 0.9);

// Where the counted curve fell as the period grew.
struct MonotoneStats {
  int falls = 0;             // neighbouring periods whose count fell
  double largest_fall = 0.0; // in counts
};

// Sorts by period, averages counts of equal periods and pools adjacent
// violators (isotonic regression, the nonparametric maximum-likelihood CDF)
// so that the count never falls as the period grows. Deterministic chains
// give a non-decreasing count; a fall comes from the simulator's numerical
// noise between decks (a chain's threshold moves by a fraction of a ps) and
// is reported in `stats`. Throws aproscal::Error on a count outside 0..M.
std::vector<CountPoint> monotoneCounts(std::vector<CountPoint> points, int chains,
                                       MonotoneStats *stats = nullptr);

// The periods that bracket the transition: the largest period with count 0
// and the smallest with count M (NaN when absent), and how many sampled
// periods lie strictly inside (0 < count < M).
struct CountBracket {
  double low = 0.0, high = 0.0;  // NaN when missing
  int inside = 0;
  bool hasLow() const;
  bool hasHigh() const;
};
CountBracket bracketOf(const std::vector<CountPoint> &sorted, int chains);

// The next sweep of one launch edge, as a bench operator would run it:
// no data: `n` periods evenly from 0.95 * estimate to 1.30 * estimate (the
// estimate is the launch path's delay from the library: a flop's setup adds
// to it; measured at 16 x 20: thresholds at +6 % and +14 % of it, spread
// +-5 %); a sweep that misses goes on outward as below;
// no count-0 period yet: `n` periods geometrically from lowest/2 up to below
// the lowest; no count-M period: above the highest up to 2 * highest;
// fewer than `min_inside` periods inside the bracket: `n` periods evenly
// spaced strictly inside it. Empty when the edge needs nothing more.
std::vector<double> nextSweep(const std::vector<CountPoint> &sorted, int chains, int n,
                              int min_inside, double estimate);

// The next sweep of one edge placed from each chain's own launch-path delay
// (driver plus chain, measured in the decks' first launch): chain i's
// threshold is taken as path[i] + s, with an offset s (the flops' setup)
// from the range of offsets that best explain every catch so far
// (`caught[launch][chain]` at `periods[launch]`: caught means the threshold
// lies at or below the period); the `n` periods sit at the (k - 0.5) / n
// quantiles, k = 1..n, of the predicted thresholds over that range of
// offsets, where the counts step. When that range is wide against the
// paths' spread, more periods (up to 2n) so that about `need` of them land
// inside. Only placement: the fit reads the counts alone. Empty when `path`
// or the catches are empty.
std::vector<double> sweepFromPaths(const std::vector<double> &path,
                                   const std::vector<double> &periods,
                                   const std::vector<std::vector<bool>> &caught, int n,
                                   int need);

// Fit of the count curve to M * Phi((P - mu) / sigma).
// NaN until a fit sets them.
struct CdfFit {
  double mu = std::numeric_limits<double>::quiet_NaN();        // s
  double sigma_ml = std::numeric_limits<double>::quiet_NaN();  // ML sigma (divides by M), s
  // sigma_ml * sqrt(M / (M - 1)): the sample-sd scale the chi-square
  // interval is stated for.
  double sigma = std::numeric_limits<double>::quiet_NaN();
  double log_likelihood = 0.0;
  int iterations = 0;
  bool ok = false;
  std::string status;  // what went wrong when !ok
};

// Maximum likelihood for interval-censored normal data: the count rises by
// dn between two sampled periods, so dn thresholds lie in that interval
// (below the lowest and above the highest period: the open tails). Newton
// on (mu, log sigma) with Eigen, from the moments of interval midpoints.
// `sorted` as from monotoneCounts.
CdfFit fitCountsMl(const std::vector<CountPoint> &sorted, int chains);

// Probit regression, the textbook alternative: P = mu + sigma * z with
// z = normalQuantile(n / M) over the points with 0 < n < M, least squares
// (Eigen). sigma_ml = sigma (no correction). Needs two such points.
CdfFit fitCountsProbit(const std::vector<CountPoint> &sorted, int chains);

// The mismatch-only prediction of the chain sigma: independent stages, each
// contributing the sigma of the arc it takes. An inverter chain alternates
// edges: for a rising chain input, stage k's output falls for odd k, so
// ceil(S/2) stages take the cell_fall arc and floor(S/2) the cell_rise arc
// (the reverse for a falling input):
//   sigma_chain^2 = n_fall * sigma_fall^2 + n_rise * sigma_rise^2.
// For even S this is sqrt(S) * sqrt((sigma_rise^2 + sigma_fall^2) / 2).
struct ChainPrediction {
  int n_rise = 0, n_fall = 0;  // stages taking each arc
  double sigma = 0.0;          // s
};
ChainPrediction predictChainSigma(double sigma_stage_rise, double sigma_stage_fall, int stages,
                                  bool rising_input);

// The resolution statement of «Measurement Circuit for UDSM CMOS Process
// Parameter Variation», section 3: a chain of S stages resolves a
// variation of one stage delay in the chain, 1 / S of its delay
// (200 stages: 0.5 %).
double stageResolution(int stages);

// Per-chain threshold read from each flop separately (a diagnostic the
// simulation allows; the method itself sees only the count): the midpoint
// between the largest period the flop missed and the smallest it caught.
// `caught[k]` for `periods[k]`, any order. NaN when the flop never missed
// or never caught.
double chainThreshold(const std::vector<double> &periods, const std::vector<bool> &caught);

// How the stages of M chains vary, from each stage's own delay in each
// chain (d[chain][stage], stage 1 first, one launch edge): what the
// independent-stage prediction assumes, measured.
struct StageSpread {
  // Across-chain sigma of one stage position, rms over the interior
  // positions (2 .. S-1: not the driver-fed first, not the flop-loaded last)
  // of odd and of even positions (they take opposite output edges).
  double sigma_odd = 0.0, sigma_even = 0.0;
  double lag1_correlation = 0.0;  // mean corr(d_k, d_k+1) over chains, interior k
  // Var(sum of stage delays) / sum of Var(stage delay): 1 for independent stages.
  double variance_ratio = 0.0;
};
// Needs at least 3 chains and 4 stages; throws otherwise.
StageSpread stageSpread(const std::vector<std::vector<double>> &d);

}  // namespace aproscal
