// The study's arithmetic: chain delay, resolution, spreads and the normal range (StudyMath.hh).
#include "methods/study/StudyMath.hh"

#include <algorithm>
#include <cmath>
#include <string>

#include "fit/Distributions.hh"
#include "report/Stats.hh"
#include "util/Error.hh"

namespace aproscal {

double chainDelay(int stages, double t_stage) { return stages * t_stage; }

double instrumentResolution(double resolution, double chain_delay) {
  if (!(resolution > 0.0) || !(chain_delay > 0.0))
    throw Error("instrument resolution " + std::to_string(resolution) + " s on a chain of " +
                std::to_string(chain_delay) + " s: both must be positive");
  return resolution / chain_delay;
}

namespace {

void checkExtremes(double min, double max) {
  if (!(min > 0.0) || !(max >= min) || !std::isfinite(max))
    throw Error("spread from min " + std::to_string(min) + " and max " + std::to_string(max) +
                ": the paper's statistics need 0 < min <= max");
}

}  // namespace

double spreadOf(double min, double max) {
  checkExtremes(min, max);
  return (max - min) / min;
}

double ratioOf(double min, double max) {
  checkExtremes(min, max);
  return max / min;
}

SpreadStats spreadStats(const std::vector<double> &v, const char *what) {
  if (v.size() < 2)
    throw Error(std::string("statistics of ") + what + " need at least two structures, got " +
                std::to_string(v.size()));
  for (double x : v)
    if (!std::isfinite(x))
      throw Error(std::string("statistics of ") + what + ": a structure gave a non-finite value");
  SpreadStats s;
  s.count = static_cast<int>(v.size());
  s.mean = mean(v);
  s.sigma = stddev(v);
  s.min = minOf(v);
  s.max = maxOf(v);
  if (!(s.min > 0.0))
    throw Error(std::string("statistics of ") + what + ": the minimum " + std::to_string(s.min) +
                " is not positive, so (max - min) / min and max / min mean nothing; read the "
                "structures' values in the JSON");
  s.spread = spreadOf(s.min, s.max);
  s.ratio = ratioOf(s.min, s.max);
  return s;
}

double expectedNormalRange(int count) {
  if (count < 2) throw Error("the range of " + std::to_string(count) + " draws needs count >= 2");
  // Simpson's rule on [-12, 12]; the integrand vanishes beyond.
  const int steps = 24000;
  const double a = -12.0, h = 24.0 / steps;
  auto f = [&](double x) {
    double p = normalCdf(x);
    return 1.0 - std::pow(p, count) - std::pow(1.0 - p, count);
  };
  double s = f(a) + f(a + steps * h);
  for (int i = 1; i < steps; ++i) s += (i % 2 ? 4.0 : 2.0) * f(a + i * h);
  return s * h / 3.0;
}

double fractionBelow(const std::vector<double> &v, double x) {
  if (v.empty()) throw Error("fractionBelow: no values");
  double n = 0.0;
  for (double e : v) n += e < x ? 1.0 : 0.0;
  return n / static_cast<double>(v.size());
}

double fractionInside(const std::vector<double> &v, double a, double b) {
  if (v.empty()) throw Error("fractionInside: no values");
  double lo = std::min(a, b), hi = std::max(a, b), n = 0.0;
  for (double e : v) n += e >= lo && e <= hi ? 1.0 : 0.0;
  return n / static_cast<double>(v.size());
}

}  // namespace aproscal
