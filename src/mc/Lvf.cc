#include "mc/Lvf.hh"

#include <cmath>

#include "report/Stats.hh"
#include "util/Error.hh"

namespace aproscal {

PointStats pointStats(const std::vector<double> &x, double nominal) {
  PointStats s;
  size_t n = x.size();
  if (n < 2) throw Error("pointStats: need at least two samples");
  s.mean = mean(x);
  s.sigma = stddev(x);
  s.nominal = nominal;
  s.shift = s.mean - nominal;
  double lo = 0.0, hi = 0.0, m3 = 0.0, m2 = 0.0;
  for (double v : x) {
    double d = v - s.mean;
    (d < 0 ? lo : hi) += d * d;
    m2 += d * d;
    m3 += d * d * d;
  }
  s.sigma_early = std::sqrt(2.0 * lo / static_cast<double>(n));
  s.sigma_late = std::sqrt(2.0 * hi / static_cast<double>(n));
  m2 /= static_cast<double>(n);
  m3 /= static_cast<double>(n);
  s.skew = m2 > 0 ? m3 / std::pow(m2, 1.5) : 0.0;
  return s;
}

bool skewedTable(const std::vector<PointStats> &points, int n) {
  double limit = 2.0 * std::sqrt(6.0 / n);
  size_t skewed = 0;
  for (const PointStats &p : points) skewed += std::fabs(p.skew) > limit;
  return 2 * skewed > points.size();
}

std::string sigmaTableName(const std::string &table) { return "ocv_sigma_" + table; }

void addSigmaTables(TimingArc &arc, const std::string &table,
                    const std::vector<PointStats> &points, bool split) {
  const Table *grid = arc.table(table);
  if (!grid) throw Error("arc " + arc.related_pin + " has no table " + table);
  if (grid->values.size() != points.size())
    throw Error("sigma of " + table + ": " + std::to_string(points.size()) +
                " points for a grid of " + std::to_string(grid->values.size()));
  auto make = [&](double PointStats::*field) {
    Table t = *grid;
    for (size_t k = 0; k < points.size(); ++k) t.values[k] = points[k].*field;
    return t;
  };
  std::string name = sigmaTableName(table);
  if (split) {
    arc.setTable(name + ":early", make(&PointStats::sigma_early));
    arc.setTable(name + ":late", make(&PointStats::sigma_late));
  } else {
    arc.setTable(name + ":early_and_late", make(&PointStats::sigma));
  }
}

}  // namespace aproscal
