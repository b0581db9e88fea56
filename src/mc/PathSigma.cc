// In-context path sigma: the linear propagation and its reading of a
// Liberty's NLDM and LVF tables.
#include "mc/PathSigma.hh"

#include <Eigen/Dense>
#include <cmath>

#include "report/Compare.hh"
#include "util/Error.hh"

namespace aproscal {

LinearPathSigma propagateLinear(const std::vector<LinearStage> &stages, double input_slew_sigma) {
  const Eigen::Index n = static_cast<Eigen::Index>(stages.size());
  // Noise sources: zeta (the launch slew), then xi_k and eta_k per stage.
  const Eigen::Index m = 1 + 2 * n;
  Eigen::VectorXd slew = Eigen::VectorXd::Zero(m);
  slew(0) = input_slew_sigma;
  Eigen::MatrixXd delay = Eigen::MatrixXd::Zero(m, n);  // column k: d_k's coefficients
  for (Eigen::Index k = 0; k < n; ++k) {
    const LinearStage &s = stages[static_cast<size_t>(k)];
    if (!(s.rho >= -1.0 && s.rho <= 1.0))
      throw Error("propagateLinear: stage " + std::to_string(k) + " has rho " +
                  std::to_string(s.rho) + "; a correlation lies in [-1, 1]");
    Eigen::Index xi = 1 + 2 * k, eta = xi + 1;
    delay.col(k) = s.ddelay_dslew * slew;
    delay(xi, k) += s.sigma_delay;
    Eigen::VectorXd next = s.dslew_dslew * slew;
    next(xi) += s.sigma_slew * s.rho;
    next(eta) += s.sigma_slew * std::sqrt(1.0 - s.rho * s.rho);
    slew = next;
  }
  LinearPathSigma out;
  Eigen::VectorXd total = delay.rowwise().sum();
  out.sigma = total.norm();
  double sum_var = 0.0, sum_own = 0.0;
  for (Eigen::Index k = 0; k < n; ++k) {
    double v = delay.col(k).squaredNorm();
    sum_var += v;
    out.stage_sigma.push_back(std::sqrt(v));
    double own = stages[static_cast<size_t>(k)].sigma_delay;
    sum_own += own * own;
  }
  for (Eigen::Index k = 0; k + 1 < n; ++k) {
    double a = delay.col(k).norm(), b = delay.col(k + 1).norm();
    out.lag1_corr.push_back(a > 0 && b > 0 ? delay.col(k).dot(delay.col(k + 1)) / (a * b) : 0.0);
  }
  Eigen::VectorXd tail = Eigen::VectorXd::Zero(m);
  out.sigma_from.assign(static_cast<size_t>(n), 0.0);
  for (Eigen::Index k = n - 1; k >= 0; --k) {
    tail += delay.col(k);
    out.sigma_from[static_cast<size_t>(k)] = tail.norm();
  }
  out.sigma_independent = std::sqrt(sum_own);
  out.variance_ratio = sum_var > 0 ? out.sigma * out.sigma / sum_var : 0.0;
  return out;
}

double lvfSigmaAt(const TimingArc &arc, const std::string &table, double slew, double load,
                  const std::string &where) {
  if (const Table *t = arc.table(table + ":early_and_late")) return lookup(*t, slew, load);
  const Table *e = arc.table(table + ":early"), *l = arc.table(table + ":late");
  if (!e || !l)
    throw Error(where + " has no " + table + " table (early_and_late, or early and late) in "
                "the LVF library; rerun `aproscal mc` on its cell");
  double a = lookup(*e, slew, load), b = lookup(*l, slew, load);
  return std::sqrt(0.5 * (a * a + b * b));
}

namespace {

const Table &nldm(const PathStage &s, const std::string &name) {
  const Table *t = s.arc->table(name);
  if (!t)
    throw Error("path stage " + s.name + " has no " + name + " table; the path needs the "
                "NLDM tables of every stage");
  return *t;
}

// Central difference of the bilinear lookup in index_1 (`in_x1`) or
// index_2 at (x1, x2), +-5 % of that coordinate.
double slope(const Table &t, double x1, double x2, bool in_x1) {
  double h = 0.05 * (in_x1 ? x1 : x2);
  double up = in_x1 ? lookup(t, x1 + h, x2) : lookup(t, x1, x2 + h);
  double down = in_x1 ? lookup(t, x1 - h, x2) : lookup(t, x1, x2 - h);
  return (up - down) / (2.0 * h);
}

}  // namespace

PathSigma pathSigma(const std::vector<PathStage> &path, double input_slew, double rho) {
  PathSigma out;
  double slew = input_slew;
  for (const PathStage &s : path) {
    if (!s.arc) throw Error("path stage " + s.name + " has no arc");
    const std::string edge = s.output_rises ? "rise" : "fall";
    const Table &d = nldm(s, "cell_" + edge), &t = nldm(s, edge + "_transition");
    LinearStage ls;
    ls.sigma_delay = lvfSigmaAt(*s.arc, "ocv_sigma_cell_" + edge, slew, s.load, s.name);
    ls.sigma_slew = lvfSigmaAt(*s.arc, "ocv_sigma_" + edge + "_transition", slew, s.load, s.name);
    ls.ddelay_dslew = slope(d, slew, s.load, true);
    ls.dslew_dslew = slope(t, slew, s.load, true);
    ls.rho = rho;
    out.stages.push_back(ls);
    out.slew_in.push_back(slew);
    out.delay.push_back(lookup(d, slew, s.load));
    out.delay_total += out.delay.back();
    slew = lookup(t, slew, s.load);
  }
  out.slew_end = slew;
  out.linear = propagateLinear(out.stages);
  return out;
}

void appendCheck(PathSigma &p, const std::string &name, const TimingArc &check, bool data_rises,
                 double clock_slew) {
  const std::string table = std::string(data_rises ? "rise" : "fall") + "_constraint";
  const Table *t = check.table(table);
  if (!t)
    throw Error("path check " + name + " has no " + table + " table; characterize its timing "
                "checks first");
  double d = p.slew_end;
  LinearStage ls;
  ls.sigma_delay = lvfSigmaAt(check, "ocv_sigma_" + table, clock_slew, d, name);
  ls.ddelay_dslew = slope(*t, clock_slew, d, false);
  p.stages.push_back(ls);
  p.slew_in.push_back(d);
  p.delay.push_back(lookup(*t, clock_slew, d));
  p.delay_total += p.delay.back();
  p.linear = propagateLinear(p.stages);
}

}  // namespace aproscal
