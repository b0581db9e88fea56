// The threshold bench's arithmetic: counts against period, the sweep's next
// periods, the CDF fits (maximum likelihood and probit) and the mismatch
// prediction of a chain's sigma.
#include "methods/threshold/ThresholdMath.hh"

#include <algorithm>
#include <cmath>
#include <limits>

#include <Eigen/Dense>

#include "fit/Distributions.hh"
#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();

// Standard normal density; 0 at +-infinity.
double phi(double z) {
  if (std::isinf(z)) return 0.0;
  return std::exp(-0.5 * z * z) / std::sqrt(2.0 * M_PI);
}

// z * phi(z); 0 at +-infinity.
double zPhi(double z) { return std::isinf(z) ? 0.0 : z * phi(z); }

// Phi(b) - Phi(a) for a < b without cancellation in the upper tail.
double massBetween(double a, double b) {
  if (a > 0.0) return 0.5 * (std::erfc(a / std::sqrt(2.0)) - std::erfc(b / std::sqrt(2.0)));
  return 0.5 * (std::erfc(-b / std::sqrt(2.0)) - std::erfc(-a / std::sqrt(2.0)));
}

// Interval-censored data in scaled units x = (P - center) / scale.
struct Group {
  double lo, hi;  // -inf / +inf for the tails
  double weight;
};

std::vector<Group> groupsOf(const std::vector<CountPoint> &s, int chains, double center,
                            double scale) {
  std::vector<Group> g;
  auto x = [&](double p) { return (p - center) / scale; };
  if (s.front().count > 0) g.push_back({-kInf, x(s.front().period), s.front().count});
  for (size_t j = 0; j + 1 < s.size(); ++j) {
    double dn = s[j + 1].count - s[j].count;
    if (dn > 0) g.push_back({x(s[j].period), x(s[j + 1].period), dn});
  }
  if (s.back().count < chains) g.push_back({x(s.back().period), kInf, chains - s.back().count});
  return g;
}

// Log-likelihood and gradient in (m, t = log sigma), scaled units.
double logLikelihood(const std::vector<Group> &g, double m, double t, Eigen::Vector2d *grad) {
  double sd = std::exp(t), ll = 0.0;
  Eigen::Vector2d gr = Eigen::Vector2d::Zero();
  for (const Group &k : g) {
    double a = (k.lo - m) / sd, b = (k.hi - m) / sd;
    double d = std::max(massBetween(a, b), 1e-300);
    ll += k.weight * std::log(d);
    gr(0) += k.weight * (phi(a) - phi(b)) / sd / d;
    gr(1) += k.weight * (zPhi(a) - zPhi(b)) / d;
  }
  if (grad) *grad = gr;
  return ll;
}

// Starting point: mean and sd of interval midpoints (tails: one adjacent
// interval width beyond the sampled period).
void midpointMoments(const std::vector<Group> &g, double *m, double *sd) {
  double width = kInf;
  for (const Group &k : g)
    if (std::isfinite(k.lo) && std::isfinite(k.hi)) width = std::min(width, k.hi - k.lo);
  if (!std::isfinite(width)) width = 1.0;
  double n = 0, s1 = 0, s2 = 0;
  for (const Group &k : g) {
    double x = std::isinf(k.lo) ? k.hi - width : std::isinf(k.hi) ? k.lo + width
                                                                   : 0.5 * (k.lo + k.hi);
    n += k.weight;
    s1 += k.weight * x;
    s2 += k.weight * x * x;
  }
  *m = s1 / n;
  double var = s2 / n - (*m) * (*m);
  *sd = std::sqrt(std::max(var, 0.0));
  if (!(*sd > 0.0)) *sd = 0.5 * width;
}

}  // namespace

ArrivalCount countArrivals(const std::vector<double> &q, double vdd, bool new_high,
                           double low_frac, double high_frac) {
  ArrivalCount r;
  for (size_t i = 0; i < q.size(); ++i) {
    bool high = q[i] >= high_frac * vdd, low = q[i] <= low_frac * vdd;
    if (!high && !low) r.unresolved.push_back(static_cast<int>(i));
    else if (high == new_high) ++r.count;
  }
  return r;
}

std::vector<CountPoint> monotoneCounts(std::vector<CountPoint> points, int chains,
                                       MonotoneStats *stats) {
  std::stable_sort(points.begin(), points.end(),
                   [](const CountPoint &a, const CountPoint &b) { return a.period < b.period; });
  MonotoneStats st;
  // Blocks of (period, summed count, weight); equal periods share a block.
  struct Block {
    double period, sum, weight;
  };
  std::vector<Block> blocks;
  for (const CountPoint &p : points) {
    if (p.count < 0 || p.count > chains)
      throw Error("count " + std::to_string(p.count) + " at period " +
                  formatPs(p.period, "%.4f ps") + " is outside 0.." + std::to_string(chains) +
                  "; check the flop reads");
    if (!blocks.empty() && blocks.back().period == p.period) {
      blocks.back().sum += p.count;
      blocks.back().weight += 1;
    } else {
      blocks.push_back({p.period, p.count, 1.0});
    }
  }
  for (size_t k = 0; k + 1 < blocks.size(); ++k) {
    double fall = blocks[k].sum / blocks[k].weight - blocks[k + 1].sum / blocks[k + 1].weight;
    if (fall > 0) {
      ++st.falls;
      st.largest_fall = std::max(st.largest_fall, fall);
    }
  }
  // Pool adjacent violators; each original period keeps its pooled value.
  std::vector<Block> pool;
  std::vector<size_t> first;  // first block index of each pool
  for (size_t k = 0; k < blocks.size(); ++k) {
    pool.push_back(blocks[k]);
    first.push_back(k);
    while (pool.size() > 1 && pool[pool.size() - 2].sum / pool[pool.size() - 2].weight >
                                  pool.back().sum / pool.back().weight) {
      pool[pool.size() - 2].sum += pool.back().sum;
      pool[pool.size() - 2].weight += pool.back().weight;
      pool.pop_back();
      first.pop_back();
    }
  }
  std::vector<CountPoint> out;
  for (size_t j = 0; j < pool.size(); ++j) {
    size_t end = j + 1 < pool.size() ? first[j + 1] : blocks.size();
    for (size_t k = first[j]; k < end; ++k)
      out.push_back({blocks[k].period, pool[j].sum / pool[j].weight});
  }
  if (stats) *stats = st;
  return out;
}

bool CountBracket::hasLow() const { return !std::isnan(low); }
bool CountBracket::hasHigh() const { return !std::isnan(high); }

CountBracket bracketOf(const std::vector<CountPoint> &sorted, int chains) {
  CountBracket b;
  b.low = b.high = kNan;
  for (const CountPoint &p : sorted) {
    if (p.count == 0) b.low = p.period;
    if (p.count == chains && std::isnan(b.high)) b.high = p.period;
    if (p.count > 0 && p.count < chains) ++b.inside;
  }
  return b;
}

namespace {

// n periods geometrically from lo to hi, both included.
std::vector<double> geometric(double lo, double hi, int n) {
  std::vector<double> v;
  for (int k = 0; k < n; ++k)
    v.push_back(n == 1 ? lo : lo * std::pow(hi / lo, static_cast<double>(k) / (n - 1)));
  return v;
}

}  // namespace

namespace {
constexpr double kFirstFrom = 0.95, kFirstTo = 1.30;  // the first sweep, x estimate
}  // namespace

std::vector<double> nextSweep(const std::vector<CountPoint> &sorted, int chains, int n,
                              int min_inside, double estimate) {
  if (n < 1) throw Error("a sweep needs at least one period per pass");
  if (sorted.empty()) {  // the path's estimate plus a flop's setup: -5 % to +30 %
    std::vector<double> v;
    for (int k = 0; k < n; ++k)
      v.push_back(estimate * (kFirstFrom + (kFirstTo - kFirstFrom) * k / std::max(1, n - 1)));
    return v;
  }
  CountBracket b = bracketOf(sorted, chains);
  if (!b.hasLow()) {
    std::vector<double> v = geometric(0.5 * sorted.front().period, sorted.front().period, n + 1);
    v.pop_back();
    return v;
  }
  if (!b.hasHigh()) {
    std::vector<double> v = geometric(sorted.back().period, 2.0 * sorted.back().period, n + 1);
    v.erase(v.begin());
    return v;
  }
  if (b.inside >= min_inside) return {};
  std::vector<double> v;
  for (int k = 1; k <= n; ++k) v.push_back(b.low + (b.high - b.low) * k / (n + 1));
  return v;
}

namespace {

// Catches that offset s gets wrong (chain i caught at P iff path[i] + s <= P).
int misses(const std::vector<double> &path, const std::vector<double> &periods,
           const std::vector<std::vector<bool>> &caught, double s) {
  int m = 0;
  for (size_t k = 0; k < periods.size(); ++k)
    for (size_t i = 0; i < path.size(); ++i)
      m += (path[i] + s <= periods[k]) != caught[k][i];
  return m;
}

}  // namespace

std::vector<double> sweepFromPaths(const std::vector<double> &path,
                                   const std::vector<double> &periods,
                                   const std::vector<std::vector<bool>> &caught, int n,
                                   int need) {
  if (path.empty() || periods.empty() || n < 1) return {};
  // The boundaries P - path[i] cut the offset axis into intervals of
  // constant misses; [lo, hi] spans the run of intervals with the fewest
  // (the outermost intervals end at the outermost boundaries).
  std::vector<double> b;
  for (double p : periods)
    for (double d : path) b.push_back(p - d);
  std::sort(b.begin(), b.end());
  int best = std::numeric_limits<int>::max();
  size_t j0 = 0, j1 = 0;
  for (size_t j = 0; j <= b.size(); ++j) {  // interval j: (b[j - 1], b[j])
    double c = j == 0 ? b.front() - 1e-12
                      : j == b.size() ? b.back() + 1e-12 : 0.5 * (b[j - 1] + b[j]);
    int m = misses(path, periods, caught, c);
    if (m < best) best = m, j0 = j1 = j;
    else if (m == best) j1 = j;
  }
  double lo = b[j0 == 0 ? 0 : j0 - 1], hi = b[std::min(j1, b.size() - 1)];
  // Every offset in [lo, hi] explains the catches equally well: the
  // predicted thresholds are those of offsets spread evenly over it.
  std::vector<double> t;
  const int k_offsets = lo == hi ? 1 : 21;
  for (int j = 0; j < k_offsets; ++j) {
    double s = k_offsets == 1 ? lo : lo + (hi - lo) * j / (k_offsets - 1);
    for (double d : path) t.push_back(d + s);
  }
  std::sort(t.begin(), t.end());
  // About need * (spread + ambiguity) / spread periods land `need` inside.
  double w0 = *std::max_element(path.begin(), path.end()) -
              *std::min_element(path.begin(), path.end());
  if (w0 > 0.0)
    n = std::min(2 * n, std::max(n, static_cast<int>(std::ceil(need * (w0 + hi - lo) / w0)) + 1));
  std::vector<double> out;
  for (int k = 1; k <= n; ++k) {
    double q = (k - 0.5) / n * (t.size() - 1);
    size_t i = static_cast<size_t>(q);
    double f = q - i;
    out.push_back(i + 1 < t.size() ? t[i] + f * (t[i + 1] - t[i]) : t[i]);
  }
  return out;
}

namespace {

// The log-likelihood's Hessian in (m, t = log sd) by central differences of
// its gradient, symmetrized.
Eigen::Matrix2d hessian(const std::vector<Group> &g, double m, double t) {
  Eigen::Matrix2d h;
  for (int c = 0; c < 2; ++c) {
    double step = c == 0 ? 1e-5 * std::exp(t) : 1e-5;
    Eigen::Vector2d gp, gm;
    logLikelihood(g, m + (c == 0 ? step : 0), t + (c == 1 ? step : 0), &gp);
    logLikelihood(g, m - (c == 0 ? step : 0), t - (c == 1 ? step : 0), &gm);
    h.col(c) = (gp - gm) / (2 * step);
  }
  return 0.5 * (h + h.transpose());
}

}  // namespace

CdfFit fitCountsMl(const std::vector<CountPoint> &sorted, int chains) {
  CdfFit f;
  if (chains < 2 || sorted.empty()) {
    f.status = "needs at least two chains and one sampled period";
    return f;
  }
  CountBracket br = bracketOf(sorted, chains);
  double span = sorted.back().period - sorted.front().period;
  double center = 0.5 * (sorted.front().period + sorted.back().period);
  double scale = span > 0 ? span : 1e-12;
  std::vector<Group> g = groupsOf(sorted, chains, center, scale);
  bool finite_data = false;
  for (const Group &k : g) finite_data = finite_data || (std::isfinite(k.lo) && std::isfinite(k.hi));
  if (!finite_data || br.inside == 0) {
    f.status = br.inside == 0 && finite_data
                   ? "every threshold fell between two neighbouring periods: sigma is below "
                     "the sweep step; sweep finer"
                   : "no threshold is bracketed by two sampled periods; widen the sweep";
    return f;
  }
  double m, sd;
  midpointMoments(g, &m, &sd);
  double t = std::log(sd);
  Eigen::Vector2d grad;
  double ll = logLikelihood(g, m, t, &grad);
  for (f.iterations = 1; f.iterations <= 200; ++f.iterations) {
    Eigen::Matrix2d h = hessian(g, m, t);
    Eigen::Vector2d dir;
    if (h.determinant() > 0 && h(0, 0) < 0) dir = -h.ldlt().solve(grad);
    else dir = grad * std::exp(2 * t) / std::max(1.0, grad.norm());
    double lambda = 1.0, ll_new = ll;
    Eigen::Vector2d grad_new;
    for (int k = 0; k < 60; ++k, lambda *= 0.5) {
      ll_new = logLikelihood(g, m + lambda * dir(0), t + lambda * dir(1), &grad_new);
      if (ll_new >= ll - 1e-12) break;
    }
    m += lambda * dir(0);
    t += lambda * dir(1);
    bool small = std::fabs(lambda * dir(0)) < 1e-10 * std::exp(t) &&
                 std::fabs(lambda * dir(1)) < 1e-10;
    ll = ll_new;
    grad = grad_new;
    if (small || grad.norm() < 1e-10) {
      f.ok = true;
      break;
    }
  }
  f.mu = center + m * scale;
  f.sigma_ml = std::exp(t) * scale;
  f.sigma = f.sigma_ml * std::sqrt(static_cast<double>(chains) / (chains - 1));
  f.log_likelihood = ll;
  if (!f.ok) f.status = "Newton did not converge in 200 iterations";
  return f;
}

CdfFit fitCountsProbit(const std::vector<CountPoint> &sorted, int chains) {
  CdfFit f;
  std::vector<double> z, p;
  for (const CountPoint &c : sorted)
    if (c.count > 0 && c.count < chains) {
      z.push_back(normalQuantile(c.count / chains));
      p.push_back(c.period);
    }
  if (z.size() < 2) {
    f.status = "probit needs two periods with 0 < count < M";
    return f;
  }
  Eigen::MatrixXd a(z.size(), 2);
  Eigen::VectorXd y(z.size());
  for (size_t k = 0; k < z.size(); ++k) {
    a(k, 0) = 1.0;
    a(k, 1) = z[k];
    y(k) = p[k];
  }
  Eigen::Vector2d x = a.colPivHouseholderQr().solve(y);
  f.mu = x(0);
  f.sigma = f.sigma_ml = x(1);
  f.iterations = 1;
  f.ok = x(1) > 0;
  if (!f.ok) f.status = "probit slope is not positive";
  return f;
}

ChainPrediction predictChainSigma(double sigma_stage_rise, double sigma_stage_fall, int stages,
                                  bool rising_input) {
  if (stages < 1) throw Error("a chain needs at least one stage");
  ChainPrediction p;
  int odd = (stages + 1) / 2, even = stages / 2;  // stages 1, 3, ... and 2, 4, ...
  p.n_fall = rising_input ? odd : even;
  p.n_rise = rising_input ? even : odd;
  p.sigma = std::sqrt(p.n_fall * sigma_stage_fall * sigma_stage_fall +
                      p.n_rise * sigma_stage_rise * sigma_stage_rise);
  return p;
}

double stageResolution(int stages) {
  if (stages < 1) throw Error("a chain needs at least one stage");
  return 1.0 / stages;
}

double chainThreshold(const std::vector<double> &periods, const std::vector<bool> &caught) {
  double missed = -kInf, got = kInf;
  for (size_t k = 0; k < periods.size() && k < caught.size(); ++k) {
    if (caught[k]) got = std::min(got, periods[k]);
    else missed = std::max(missed, periods[k]);
  }
  if (std::isinf(missed) || std::isinf(got) || missed > got) return kNan;
  return 0.5 * (missed + got);
}

namespace {

double sampleCov(const std::vector<double> &a, const std::vector<double> &b) {
  double ma = 0, mb = 0, c = 0;
  for (size_t i = 0; i < a.size(); ++i) {
    ma += a[i];
    mb += b[i];
  }
  ma /= a.size();
  mb /= b.size();
  for (size_t i = 0; i < a.size(); ++i) c += (a[i] - ma) * (b[i] - mb);
  return c / (a.size() - 1);
}

}  // namespace

StageSpread stageSpread(const std::vector<std::vector<double>> &d) {
  size_t m = d.size(), n = m ? d[0].size() : 0;
  if (m < 3 || n < 4) throw Error("stageSpread needs at least 3 chains of 4 stages");
  std::vector<std::vector<double>> col(n, std::vector<double>(m));
  std::vector<double> total(m, 0.0);
  for (size_t i = 0; i < m; ++i) {
    if (d[i].size() != n) throw Error("stageSpread: chains of unequal length");
    for (size_t k = 0; k < n; ++k) {
      col[k][i] = d[i][k];
      total[i] += d[i][k];
    }
  }
  StageSpread s;
  double v_odd = 0, v_even = 0, sum_var = 0, corr = 0;
  int n_odd = 0, n_even = 0, n_corr = 0;
  for (size_t k = 0; k < n; ++k) {
    double v = sampleCov(col[k], col[k]);
    sum_var += v;
    if (k == 0 || k + 1 == n) continue;
    ((k + 1) % 2 ? v_odd : v_even) += v;  // position k + 1
    ++((k + 1) % 2 ? n_odd : n_even);
    if (k + 2 < n) {
      corr += sampleCov(col[k], col[k + 1]) /
              std::sqrt(v * sampleCov(col[k + 1], col[k + 1]));
      ++n_corr;
    }
  }
  s.sigma_odd = std::sqrt(v_odd / n_odd);
  s.sigma_even = std::sqrt(v_even / n_even);
  s.lag1_correlation = n_corr ? corr / n_corr : 0.0;
  s.variance_ratio = sampleCov(total, total) / sum_var;
  return s;
}

}  // namespace aproscal
