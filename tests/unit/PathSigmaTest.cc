// The in-context path sigma (src/mc/PathSigma): the first-order
// propagation against its closed form on a hand-made 3-stage path, and the
// Liberty reading on linear synthetic tables, where the slopes are exact.
#include <gtest/gtest.h>

#include <cmath>

#include "mc/PathSigma.hh"

namespace aproscal {
namespace {

// a: own delay sigma, b: own slew sigma, g: d(delay)/d(slew in),
// c: d(slew out)/d(slew in).
std::vector<LinearStage> threeStages(double rho) {
  std::vector<LinearStage> s(3);
  const double a[] = {2e-12, 0.5e-12, 1.5e-12}, b[] = {3e-12, 0.4e-12, 2e-12};
  const double g[] = {0.2, 0.3, 0.25}, c[] = {0.5, 0.4, 0.6};
  for (int k = 0; k < 3; ++k) s[k] = {a[k], b[k], g[k], c[k], rho};
  return s;
}

TEST(PathSigma, ThreeStagesMatchTheClosedFormWithCorrelatedOwnSlew) {
  std::vector<LinearStage> s = threeStages(1.0);
  LinearPathSigma r = propagateLinear(s);
  double a1 = 2e-12, a2 = 0.5e-12, a3 = 1.5e-12, b1 = 3e-12, b2 = 0.4e-12;
  double g2 = 0.3, g3 = 0.25, c2 = 0.4;
  // Path coefficients of xi_1, xi_2, xi_3.
  double x1 = a1 + b1 * (g2 + g3 * c2), x2 = a2 + g3 * b2, x3 = a3;
  EXPECT_NEAR(r.sigma, std::sqrt(x1 * x1 + x2 * x2 + x3 * x3), 1e-18);
  EXPECT_NEAR(r.sigma_independent, std::sqrt(a1 * a1 + a2 * a2 + a3 * a3), 1e-18);
  double v2 = a2 * a2 + g2 * g2 * b1 * b1;
  EXPECT_NEAR(r.stage_sigma[1], std::sqrt(v2), 1e-18);
  EXPECT_NEAR(r.lag1_corr[0], a1 * g2 * b1 / (a1 * std::sqrt(v2)), 1e-12);
  double v3 = a3 * a3 + g3 * g3 * (b2 * b2 + c2 * c2 * b1 * b1);
  double sum_var = a1 * a1 + v2 + v3;
  EXPECT_NEAR(r.variance_ratio, r.sigma * r.sigma / sum_var, 1e-12);
  EXPECT_GT(r.variance_ratio, 1.0);
}

TEST(PathSigma, UncorrelatedOwnSlewAddsTheInheritedPartInQuadrature) {
  LinearPathSigma r = propagateLinear(threeStages(0.0));
  double a1 = 2e-12, a2 = 0.5e-12, a3 = 1.5e-12, b1 = 3e-12, b2 = 0.4e-12;
  double g2 = 0.3, g3 = 0.25, c2 = 0.4;
  double var = a1 * a1 + b1 * b1 * (g2 + g3 * c2) * (g2 + g3 * c2) + a2 * a2 + g3 * g3 * b2 * b2 +
               a3 * a3;
  EXPECT_NEAR(r.sigma, std::sqrt(var), 1e-18);
  EXPECT_NEAR(r.lag1_corr[0], 0.0, 1e-12);
}

TEST(PathSigma, NoSlewDependenceIsTheIndependentSum) {
  std::vector<LinearStage> s = threeStages(1.0);
  for (LinearStage &x : s) x.ddelay_dslew = 0.0;
  LinearPathSigma r = propagateLinear(s);
  EXPECT_NEAR(r.sigma, r.sigma_independent, 1e-18);
  EXPECT_NEAR(r.variance_ratio, 1.0, 1e-12);
}

TEST(PathSigma, LaunchSlewSpreadEntersTheFirstStage) {
  std::vector<LinearStage> s(1);
  s[0] = {1e-12, 0.0, 0.5, 0.0, 1.0};
  EXPECT_NEAR(propagateLinear(s, 4e-12).sigma, std::hypot(1e-12, 2e-12), 1e-18);
  s[0].rho = 1.5;
  EXPECT_THROW(propagateLinear(s), std::exception);
}

// delay = d0 + g slew + r load, transition = t0 + c slew: the bilinear
// lookup of linear data is exact, so the wrapper's slopes are g and c.
Table linearTable(double v0, double per_slew, double per_load) {
  Table t;
  t.index_1 = {10e-12, 50e-12, 200e-12};
  t.index_2 = {1e-15, 5e-15, 20e-15};
  for (double s : t.index_1)
    for (double l : t.index_2) t.values.push_back(v0 + per_slew * s + per_load * l);
  return t;
}

TEST(PathSigma, LibertyTablesGiveTheSlopesAndTheNominalWalk) {
  TimingArc arc;
  arc.related_pin = "A";
  for (const char *e : {"rise", "fall"}) {
    arc.setTable(std::string("cell_") + e, linearTable(20e-12, 0.3, 2000.0));
    arc.setTable(std::string(e) + "_transition", linearTable(15e-12, 0.5, 3000.0));
    arc.setTable(std::string("ocv_sigma_cell_") + e + ":early_and_late",
                 linearTable(1e-12, 0.0, 0.0));
    arc.setTable(std::string("ocv_sigma_") + e + "_transition:early_and_late",
                 linearTable(2e-12, 0.0, 0.0));
  }
  std::vector<PathStage> path{{"s1", &arc, false, 2e-15}, {"s2", &arc, true, 2e-15}};
  PathSigma p = pathSigma(path, 20e-12);
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_NEAR(p.stages[1].ddelay_dslew, 0.3, 1e-9);
  EXPECT_NEAR(p.stages[1].dslew_dslew, 0.5, 1e-9);
  double slew1 = 15e-12 + 0.5 * 20e-12 + 3000.0 * 2e-15;
  EXPECT_NEAR(p.slew_in[1], slew1, 1e-18);
  EXPECT_NEAR(p.delay_total, 2 * 20e-12 + 0.3 * (20e-12 + slew1) + 2 * 2000.0 * 2e-15, 1e-17);
  // sigma: stage 1 own 1 ps plus 0.3 x its 2 ps slew, then stage 2 own 1 ps.
  EXPECT_NEAR(p.linear.sigma, std::hypot(1e-12 + 0.3 * 2e-12, 1e-12), 1e-17);
  std::vector<PathStage> missing{{"s1", &arc, false, 2e-15}};
  TimingArc bare;
  missing[0].arc = &bare;
  EXPECT_THROW(pathSigma(missing, 20e-12), std::exception);
}

// A setup check at the end: its value adds to the path, its own sigma in
// quadrature, its slope in the data slew times the end slew's spread.
TEST(PathSigma, AppendedCheckAddsItsSigmaAndSlewSlope) {
  TimingArc arc;
  arc.setTable("cell_fall", linearTable(20e-12, 0.3, 2000.0));
  arc.setTable("fall_transition", linearTable(15e-12, 0.5, 3000.0));
  arc.setTable("ocv_sigma_cell_fall:early_and_late", linearTable(1e-12, 0.0, 0.0));
  arc.setTable("ocv_sigma_fall_transition:early_and_late", linearTable(2e-12, 0.0, 0.0));
  TimingArc setup;
  // Constraint tables: index_1 the clock's slew, index_2 the data's.
  Table c = linearTable(0.0, 0.0, 0.0);
  c.index_2 = c.index_1;
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) c.values[i * 3 + j] = 30e-12 + 0.4 * c.index_2[j];
  setup.setTable("fall_constraint", c);
  Table sig = c;
  sig.values.assign(9, 3e-12);
  setup.setTable("ocv_sigma_fall_constraint:early_and_late", sig);
  PathSigma p = pathSigma({{"s1", &arc, false, 2e-15}}, 20e-12);
  double end = p.slew_end, before = p.delay_total;
  appendCheck(p, "setup", setup, false, 20e-12);
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_NEAR(p.stages[1].ddelay_dslew, 0.4, 1e-9);
  EXPECT_NEAR(p.delay_total - before, 30e-12 + 0.4 * end, 1e-17);
  EXPECT_NEAR(p.linear.sigma, std::hypot(1e-12 + 0.4 * 2e-12, 3e-12), 1e-17);
  EXPECT_THROW(appendCheck(p, "setup", setup, true, 20e-12), std::exception);
}

}  // namespace
}  // namespace aproscal
