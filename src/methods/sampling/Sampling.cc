// Random sampling's pure functions (Sampling.hh): states, crossings and
// timelines, the sampled counters, the error law and its figures.
#include "methods/sampling/Sampling.hh"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

// Keeps the crossings of one signal in [t_from, t_to) and checks that each
// period holds one rising and one falling crossing.
void splitEdges(const std::vector<Crossing> &xs, const std::string &signal, double t0,
                double period, int periods, const std::string &where,
                std::vector<double> *rise, std::vector<double> *fall) {
  std::vector<int> n_rise(periods, 0), n_fall(periods, 0);
  for (const Crossing &x : xs) {
    int j = std::min(periods - 1, static_cast<int>(std::floor((x.t - t0) / period)));
    (x.rising ? n_rise : n_fall)[j]++;
    (x.rising ? rise : fall)->push_back(x.t);
  }
  for (int j = 0; j < periods; ++j)
    if (n_rise[j] != 1 || n_fall[j] != 1)
      throw Error(where + ": " + signal + " crosses its thresholds " + std::to_string(n_rise[j]) +
                  " times up and " + std::to_string(n_fall[j]) + " times down in period " +
                  std::to_string(j) + " (from " + formatNumber(t0 + j * period, "%.6g") +
                  " s); expected one of each. The waveform glitches or a pulse is lost: "
                  "lengthen the period or check the deck");
}

// The binomial expectation of a row's exceed-3x count, from the rising
// state's share of the period.
void setExceedExpectation(ErrorLawRow *row, double p_rising) {
  row->p_exceed_3x = binomialBeyond(row->n_samples, p_rising, 3.0);
  row->exceed_3x_expected = row->repeats * row->p_exceed_3x;
  std::vector<double> p(static_cast<size_t>(row->repeats), row->p_exceed_3x);
  row->exceed_3x_p_value =
      twoSidedPValue(poissonBinomialPmf(p), static_cast<size_t>(row->exceed_3x));
}

}  // namespace

DutState dutState(bool in_high, bool out_high, bool inverting) {
  bool out_follows = inverting ? !out_high : out_high;
  if (in_high) return out_follows ? DutState::High : DutState::Rising;
  return out_follows ? DutState::Falling : DutState::Low;
}

StateTimes stateTimes(const Counters &c, double period, int n_elements) {
  if (c.c5 != c.sum())
    throw Error("sampling counters disagree: C5 = " + std::to_string(c.c5) +
                " but C1 + C2 + C3 + C4 = " + std::to_string(c.sum()) +
                "; a sample was lost or counted twice");
  if (c.c5 == 0) throw Error("sampling counters are empty; take at least one sample");
  if (n_elements < 1 || !(period > 0.0))
    throw Error("stateTimes needs n_elements >= 1 and a positive period (got " +
                std::to_string(n_elements) + ", " + formatNumber(period, "%.6g") + " s)");
  double scale = period / static_cast<double>(n_elements) / static_cast<double>(c.sum());
  StateTimes s;
  s.trr = static_cast<double>(c.c[0]) * scale;
  s.thh = static_cast<double>(c.c[1]) * scale;
  s.tff = static_cast<double>(c.c[2]) * scale;
  s.tll = static_cast<double>(c.c[3]) * scale;
  return s;
}

double interpolate(const std::vector<double> &t, const std::vector<double> &v, double x) {
  if (t.empty()) return 0.0;
  if (x <= t.front()) return v.front();
  if (x >= t.back()) return v.back();
  size_t i = static_cast<size_t>(std::upper_bound(t.begin(), t.end(), x) - t.begin());
  double t0 = t[i - 1], t1 = t[i];
  if (t1 == t0) return v[i];
  return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0);
}

std::vector<Crossing> crossings(const std::vector<double> &t, const std::vector<double> &v,
                                double rise_level, double fall_level, double t_from,
                                double t_to) {
  std::vector<Crossing> out;
  for (size_t i = 1; i < t.size() && i < v.size(); ++i) {
    double v0 = v[i - 1], v1 = v[i];
    auto at = [&](double level) {
      return t[i - 1] + (t[i] - t[i - 1]) * (level - v0) / (v1 - v0);
    };
    if (v0 < rise_level && v1 >= rise_level) {
      double x = at(rise_level);
      if (x >= t_from && x < t_to) out.push_back({x, true});
    }
    if (v0 > fall_level && v1 <= fall_level) {
      double x = at(fall_level);
      if (x >= t_from && x < t_to) out.push_back({x, false});
    }
  }
  std::stable_sort(out.begin(), out.end(),
                   [](const Crossing &a, const Crossing &b) { return a.t < b.t; });
  return out;
}

DutState StateTimeline::at(double x) const {
  double t = t0 + x;
  size_t k = static_cast<size_t>(std::upper_bound(bounds.begin(), bounds.end(), t) -
                                 bounds.begin());
  k = std::min(std::max<size_t>(k, 1), states.size());
  return states[k - 1];
}

StateTimes StateTimeline::occupancy() const {
  double acc[4] = {0, 0, 0, 0};
  for (size_t k = 0; k < states.size(); ++k)
    acc[static_cast<int>(states[k])] += bounds[k + 1] - bounds[k];
  StateTimes s;
  s.trr = acc[0] / periods;
  s.thh = acc[1] / periods;
  s.tff = acc[2] / periods;
  s.tll = acc[3] / periods;
  return s;
}

StateTimeline stateTimeline(const std::vector<double> &t, const std::vector<double> &in,
                            const std::vector<double> &out, const Levels &lv, double t0,
                            double period, int periods, bool inverting,
                            const std::string &where) {
  if (periods < 1 || !(period > 0.0))
    throw Error(where + ": the sampling window needs at least one period of positive length");
  double t1 = t0 + periods * period;
  if (t.empty() || t.front() > t0 || t.back() < t1)
    throw Error(where + ": the waveform (" +
                formatNumber(t.empty() ? 0.0 : t.front(), "%.6g") + " .. " +
                formatNumber(t.empty() ? 0.0 : t.back(), "%.6g") +
                " s) does not cover the sampling window " + formatNumber(t0, "%.6g") + " .. " +
                formatNumber(t1, "%.6g") + " s; lengthen the transient");
  StateTimeline tl;
  tl.t0 = t0;
  tl.period = period;
  tl.periods = periods;
  std::vector<Crossing> xi = crossings(t, in, lv.in_rise, lv.in_fall, t0, t1);
  std::vector<Crossing> xo = crossings(t, out, lv.out_rise, lv.out_fall, t0, t1);
  splitEdges(xi, "the input", t0, period, periods, where, &tl.in_rise, &tl.in_fall);
  splitEdges(xo, "the output", t0, period, periods, where, &tl.out_rise, &tl.out_fall);
  // Levels at t0: the side of the threshold the first crossing leaves.
  bool in_high = !xi.front().rising, out_high = !xo.front().rising;
  std::vector<std::pair<Crossing, bool>> events;  // crossing, is input
  for (const Crossing &x : xi) events.push_back({x, true});
  for (const Crossing &x : xo) events.push_back({x, false});
  std::stable_sort(events.begin(), events.end(),
                   [](const auto &a, const auto &b) { return a.first.t < b.first.t; });
  tl.bounds.push_back(t0);
  tl.states.push_back(dutState(in_high, out_high, inverting));
  for (const auto &e : events) {
    (e.second ? in_high : out_high) = e.first.rising;
    tl.bounds.push_back(e.first.t);
    tl.states.push_back(dutState(in_high, out_high, inverting));
  }
  tl.bounds.push_back(t1);
  return tl;
}

StateTimes crossingTimes(const StateTimeline &tl, int n_elements) {
  StateTimes s = tl.occupancy();
  double n = static_cast<double>(n_elements);
  return {s.trr / n, s.thh / n, s.tff / n, s.tll / n};
}

Counters sampleCounts(const StateTimeline &tl, uint64_t n_samples, std::mt19937_64 &rng) {
  // Boundaries relative to t0, and per bucket of the window the segment
  // that holds the bucket's start, so a sample finds its segment in O(1).
  const size_t n_states = tl.states.size();
  std::vector<double> rel(tl.bounds.size());
  for (size_t k = 0; k < rel.size(); ++k) rel[k] = tl.bounds[k] - tl.t0;
  rel.back() = tl.span();
  const size_t n_buckets = 64 * n_states;
  const double span = tl.span(), per_bucket = n_buckets / span;
  std::vector<uint32_t> first(n_buckets);
  for (size_t b = 0, k = 0; b < n_buckets; ++b) {
    double x = b / per_bucket;
    while (k + 1 < n_states && rel[k + 1] <= x) ++k;
    first[b] = static_cast<uint32_t>(k);
  }
  uint64_t count[4] = {0, 0, 0, 0}, strobes = 0;
  const double scale = span * 0x1.0p-53;  // 53 random bits -> [0, span)
  for (uint64_t i = 0; i < n_samples; ++i) {
    double x = static_cast<double>(rng() >> 11) * scale;
    size_t k = first[std::min(n_buckets - 1, static_cast<size_t>(x * per_bucket))];
    while (k + 1 < n_states && rel[k + 1] <= x) ++k;
    ++count[static_cast<int>(tl.states[k])];
    ++strobes;  // counter 5 counts every strobe on its own
  }
  Counters c;
  for (int s = 0; s < 4; ++s) c.c[s] = count[s];
  c.c5 = strobes;
  return c;
}

double predictedRms(double period, double trr_element, uint64_t n_samples, int n_elements) {
  double trr_chain = trr_element * n_elements;
  return std::sqrt(period * trr_chain / static_cast<double>(n_samples)) / n_elements;
}

std::mt19937_64 repeatRng(uint64_t seed, uint64_t row, uint64_t repeat) {
  std::seed_seq seq{static_cast<uint32_t>(seed), static_cast<uint32_t>(seed >> 32),
                    static_cast<uint32_t>(row), static_cast<uint32_t>(repeat)};
  return std::mt19937_64(seq);
}

std::vector<ErrorLawRow> errorLaw(const StateTimeline &tl, int n_elements,
                                  const StateTimes &exact,
                                  const std::vector<uint64_t> &n_samples_list, int repeats,
                                  uint64_t seed) {
  std::vector<ErrorLawRow> rows;
  for (size_t r = 0; r < n_samples_list.size(); ++r) {
    ErrorLawRow row;
    row.n_samples = n_samples_list[r];
    row.repeats = repeats;
    row.predicted_rms = predictedRms(tl.period, exact.trr, row.n_samples, n_elements);
    row.predicted_rms_tff = predictedRms(tl.period, exact.tff, row.n_samples, n_elements);
    double sum2 = 0.0, sum = 0.0, sum2_f = 0.0;
    for (int k = 0; k < repeats; ++k) {
      std::mt19937_64 rng = repeatRng(seed, r, static_cast<uint64_t>(k));
      StateTimes s = stateTimes(sampleCounts(tl, row.n_samples, rng), tl.period, n_elements);
      double e = s.trr - exact.trr, ef = s.tff - exact.tff;
      if (k == 0) row.first_trr = s.trr, row.first_tff = s.tff;
      sum += e;
      sum2 += e * e;
      sum2_f += ef * ef;
      row.max_abs_err = std::max(row.max_abs_err, std::fabs(e));
      row.exceed_3x += std::fabs(e) > 3.0 * row.predicted_rms;
      row.worst_ratio_tff = std::max(row.worst_ratio_tff, std::fabs(ef) / row.predicted_rms_tff);
    }
    row.rms_err = std::sqrt(sum2 / repeats);
    row.mean_err = sum / repeats;
    row.rms_err_tff = std::sqrt(sum2_f / repeats);
    row.worst_ratio = row.max_abs_err / row.predicted_rms;
    setExceedExpectation(&row, exact.trr * n_elements / tl.period);
    rows.push_back(row);
  }
  return rows;
}

double logLogSlope(const std::vector<double> &x, const std::vector<double> &y) {
  if (x.size() != y.size() || x.size() < 2)
    throw Error("log-log slope needs two or more (x, y) pairs of equal count");
  Eigen::MatrixXd a(x.size(), 2);
  Eigen::VectorXd b(x.size());
  for (size_t i = 0; i < x.size(); ++i) {
    if (!(x[i] > 0.0) || !(y[i] > 0.0))
      throw Error("log-log slope: value " + std::to_string(i) + " is not positive (" +
                  formatNumber(x[i], "%.6g") + ", " + formatNumber(y[i], "%.6g") + ")");
    a(static_cast<long>(i), 0) = std::log(x[i]);
    a(static_cast<long>(i), 1) = 1.0;
    b(static_cast<long>(i)) = std::log(y[i]);
  }
  Eigen::Vector2d c = a.colPivHouseholderQr().solve(b);
  return c(0);
}

double binomialBeyond(uint64_t n, double p, double z) {
  if (n == 0 || !(p > 0.0) || !(p < 1.0)) return 0.0;
  double nd = static_cast<double>(n), mu = nd * p, dev = z * std::sqrt(mu);
  double sd = std::sqrt(nd * p * (1.0 - p));
  double lo = std::max(0.0, std::floor(mu - 40.0 * sd - 1.0));
  double hi = std::min(nd, std::ceil(mu + 40.0 * sd + 1.0));
  double lg_n = std::lgamma(nd + 1.0), lp = std::log(p), lq = std::log1p(-p);
  double tail = 0.0;
  for (double k = lo; k <= hi; k += 1.0) {
    if (std::fabs(k - mu) <= dev) continue;
    tail += std::exp(lg_n - std::lgamma(k + 1.0) - std::lgamma(nd - k + 1.0) + k * lp +
                     (nd - k) * lq);
  }
  return tail;
}

std::vector<double> poissonBinomialPmf(const std::vector<double> &p) {
  std::vector<double> pmf(p.size() + 1, 0.0);
  pmf[0] = 1.0;
  for (size_t i = 0; i < p.size(); ++i) {
    if (!(p[i] >= 0.0 && p[i] <= 1.0))
      throw Error("Poisson-binomial: probability " + std::to_string(i) + " is " +
                  formatNumber(p[i], "%.6g") +
                  ", outside [0, 1]; check the per-repeat exceed probabilities");
    for (size_t k = i + 1; k > 0; --k) pmf[k] = pmf[k] * (1.0 - p[i]) + pmf[k - 1] * p[i];
    pmf[0] *= 1.0 - p[i];
  }
  return pmf;
}

double twoSidedPValue(const std::vector<double> &pmf, size_t observed) {
  if (observed >= pmf.size())
    throw Error("two-sided p-value: observed count " + std::to_string(observed) +
                " is outside the distribution's support 0.." + std::to_string(pmf.size() - 1) +
                "; the count and the trials disagree");
  double limit = pmf[observed] * (1.0 + 1e-7), p = 0.0;
  for (double q : pmf)
    if (q <= limit) p += q;
  return std::min(1.0, p);
}

double worstLogRatio(const std::vector<double> &ratios) {
  if (ratios.empty()) throw Error("worst ratio of an empty list; run at least one N_s");
  double worst = ratios.front();
  for (double r : ratios) {
    if (!(r > 0.0))
      throw Error("rms ratio " + formatNumber(r, "%.6g") +
                  " is not positive; the error law has a zero or non-finite row");
    if (std::fabs(std::log(r)) > std::fabs(std::log(worst))) worst = r;
  }
  return worst;
}

PooledExceed pooledExceed(const std::vector<ErrorLawRow> &rows) {
  PooledExceed out;
  std::vector<double> p;
  for (const ErrorLawRow &r : rows) {
    out.count += r.exceed_3x;
    out.trials += r.repeats;
    out.expected += r.exceed_3x_expected;
    p.insert(p.end(), static_cast<size_t>(r.repeats), r.p_exceed_3x);
  }
  out.p_value = twoSidedPValue(poissonBinomialPmf(p), static_cast<size_t>(out.count));
  return out;
}

LawFigures lawFigures(const std::vector<ErrorLawRow> &rows) {
  LawFigures f;
  std::vector<double> ratios;
  for (const ErrorLawRow &r : rows) {
    f.worst_ratio = std::max(f.worst_ratio, r.worst_ratio);
    ratios.push_back(r.rmsRatio());
  }
  f.worst_rms_ratio = worstLogRatio(ratios);
  f.exceed = pooledExceed(rows);
  return f;
}

double errorLawSlope(const std::vector<ErrorLawRow> &rows) {
  std::vector<double> xs, ys;
  for (const ErrorLawRow &row : rows) {
    xs.push_back(static_cast<double>(row.n_samples));
    ys.push_back(row.rms_err);
  }
  return logLogSlope(xs, ys);
}

SamplingFigures samplingFigures(const std::vector<ConfigFigures> &configs) {
  if (configs.empty())
    throw Error("sampling figures over no configuration; give at least one cell and one "
                "chain length");
  SamplingFigures o;
  std::vector<ErrorLawRow> all;
  o.slope = errorLawSlope(configs.front().rows);
  o.slope_of = configs.front().name;
  for (const ConfigFigures &c : configs) {
    all.insert(all.end(), c.rows.begin(), c.rows.end());
    double slope = errorLawSlope(c.rows);
    if (std::fabs(slope + 0.5) > std::fabs(o.slope + 0.5)) o.slope = slope, o.slope_of = c.name;
    o.err_ref = std::max(o.err_ref, std::max(std::fabs(c.err_trr), std::fabs(c.err_tff)));
    o.err_exact =
        std::max(o.err_exact, std::max(std::fabs(c.err_exact_trr), std::fabs(c.err_exact_tff)));
  }
  o.law = lawFigures(all);
  for (const ConfigFigures &c : configs)
    for (const ErrorLawRow &row : c.rows)
      if (row.rmsRatio() == o.law.worst_rms_ratio)
        o.worst_rms_of = c.name + " at N_s = " + std::to_string(row.n_samples);
  return o;
}

CalibrationChoice choosePeriod(const std::vector<CalibrationPoint> &points, double margin,
                               double settle_tol) {
  CalibrationChoice c;
  if (points.empty()) {
    c.reason = "no period was simulated";
    return c;
  }
  const CalibrationPoint &ref = points.front();
  for (size_t i = 0; i < points.size(); ++i) {
    const CalibrationPoint &p = points[i];
    if (i > 0 && !(p.period < points[i - 1].period))
      throw Error("calibration periods must decrease; point " + std::to_string(i) + " (" +
                  formatNumber(p.period, "%.6g") + " s) does not");
    double need = margin * std::max(p.trr, p.tff);
    double drift = std::max(std::fabs(p.trr / ref.trr - 1.0), std::fabs(p.tff / ref.tff - 1.0));
    std::string why;
    if (std::min(p.thh, p.tll) < need)
      why = "at T = " + formatNumber(p.period, "%.6g") + " s min(Thh, Tll) = " +
            formatNumber(std::min(p.thh, p.tll), "%.6g") + " s is below the margin " +
            formatNumber(margin, "%.6g") + " x max(Trr, Tff) = " + formatNumber(need, "%.6g") +
            " s";
    else if (drift > settle_tol)
      why = "at T = " + formatNumber(p.period, "%.6g") + " s Trr or Tff moved by " +
            formatNumber(100 * drift, "%.6g") + " % from the longest period (limit " +
            formatNumber(100 * settle_tol, "%.6g") + " %)";
    if (!why.empty()) {
      c.reason = why;
      return c;
    }
    c.index = static_cast<int>(i);
  }
  c.reason = "every simulated period passed; the sweep's shortest was kept";
  return c;
}

}  // namespace aproscal
