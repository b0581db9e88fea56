// The CCS and driver-waveform pure functions: edge shapes, the normalized
// driver waveform, CCS vectors from crossings, table lookup, the transition
// split and the receiver-model loop.
#include <gtest/gtest.h>

#include <cmath>

#include "char/ArcChar.hh"
#include "char/DriverWaveform.hh"
#include "char/Stimulus.hh"
#include "sta/InContext.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

TEST(EdgeShape, RampIsTheLinearRamp) {
  Thresholds t;
  EdgeShape r = EdgeShape::ramp(t);
  EXPECT_TRUE(r.isRamp());
  EXPECT_NEAR(r.duration(0.06e-9, true), 0.1e-9, 1e-22);
  EXPECT_NEAR(r.crossing(0.06e-9, false, 0.5), 0.05e-9, 1e-22);
  Pwl a(0.0), b(0.0);
  a.rampAt(1e-9, 1.8, t.rampTime(0.06e-9, true));
  r.edgeAt(b, 1e-9, 1.8, 0.06e-9, true);
  EXPECT_EQ(a.text(), b.text());
}

// A waveform of two rows (10 and 20 ps) that is a ramp at 10 ps and has a
// slow tail at 20 ps.
EdgeShape twoRowWaveform() {
  Thresholds t;
  std::vector<double> slews{10e-12, 20e-12}, f{0.0, 0.2, 0.8, 1.0};
  std::vector<double> rise{0.0, 10e-12 / 3, 10e-12 / 3 + 10e-12, 50e-12 / 3,  // ramp
                           0.0, 5e-12, 25e-12, 45e-12};
  return EdgeShape::waveform(t, slews, f, rise, rise, "test");
}

TEST(EdgeShape, WaveformInterpolatesBetweenRowsAndScalesOutside) {
  EdgeShape w = twoRowWaveform();
  EXPECT_FALSE(w.isRamp());
  // Between the rows: linear in slew, so the 20 -> 80 % time is the slew.
  double s = 15e-12;
  EXPECT_NEAR(w.crossing(s, true, 0.8) - w.crossing(s, true, 0.2), s, 1e-18);
  // Below the first row: the first row scaled.
  EXPECT_NEAR(w.duration(5e-12, true), 0.5 * 50e-12 / 3, 1e-18);
  // Above the last row: the last row scaled.
  EXPECT_NEAR(w.duration(40e-12, false), 90e-12, 1e-18);
  Pwl p(1.8);
  w.edgeAt(p, 1e-9, 0.0, 20e-12, false);
  ASSERT_EQ(p.points().size(), 5u);  // start, then fractions 0.2, 0.8, 1
  EXPECT_NEAR(p.points()[2].second, 1.8 * 0.8, 1e-12);
  EXPECT_NEAR(p.points()[4].first, 1e-9 + 45e-12, 1e-18);
}

TEST(EdgeShape, RejectsRowsThatDoNotStartAtZeroOrIncrease) {
  Thresholds t;
  std::vector<double> f{0.0, 0.5, 1.0};
  EXPECT_THROW(EdgeShape::waveform(t, {1e-11}, f, {1e-12, 2e-12, 3e-12}, {0, 1e-12, 2e-12}, "x"),
               Error);
  EXPECT_THROW(EdgeShape::waveform(t, {1e-11}, f, {0, 2e-12, 1e-12}, {0, 1e-12, 2e-12}, "x"),
               Error);
  EXPECT_THROW(EdgeShape::waveform(t, {1e-11}, {0.0, 0.5}, {0, 1e-12}, {0, 1e-12}, "x"), Error);
}

// Crossing times of fractions for an exponential (RC) edge of time
// constant tau starting at t0.
std::vector<double> rcCrossings(const std::vector<double> &f, double t0, double tau) {
  std::vector<double> t;
  for (double x : f) t.push_back(t0 - tau * std::log(1.0 - x));
  return t;
}

TEST(DriverWaveform, NormalizesEachTargetToItsSlew) {
  Thresholds thr;  // 20/80 %, derate 1
  std::vector<double> f = driverWaveformFractions(thr);
  for (double x : {0.2, 0.5, 0.8}) {
    bool found = false;
    for (double y : f) found = found || std::fabs(x - y) < 1e-12;
    EXPECT_TRUE(found) << x;
  }
  std::vector<double> caps{0.0, 1e-15, 2e-15};
  std::vector<std::vector<double>> rows;
  for (double tau : {10e-12, 20e-12, 40e-12}) rows.push_back(rcCrossings(f, 1e-9, tau));
  double ln4 = std::log(4.0);
  WaveformRows w = normalizeWaveform(thr, f, caps, rows, true, {5e-12, 20e-12 * ln4, 30e-12 * ln4});
  ASSERT_EQ(w.slews.size(), 3u);
  size_t n = w.fractions.size();
  EXPECT_EQ(w.fractions.front(), 0.0);
  EXPECT_EQ(w.fractions.back(), 1.0);
  for (size_t i = 0; i < 3; ++i) {
    auto at = [&](double frac) {
      for (size_t j = 0; j < n; ++j)
        if (std::fabs(w.fractions[j] - frac) < 1e-12) return w.times[i * n + j];
      return -1.0;
    };
    EXPECT_NEAR(at(0.8) - at(0.2), w.slews[i], 1e-17) << i;
    EXPECT_EQ(w.times[i * n], 0.0);
  }
  EXPECT_DOUBLE_EQ(w.loads[0], 0.0);       // below the unloaded slew: scaled
  EXPECT_NEAR(w.loads[1], 1e-15, 1e-24);  // exactly the second sweep point
  EXPECT_THROW(normalizeWaveform(thr, f, caps, rows, true, {1e-9}), Error);
}

TEST(CcsVector, EndSegmentsCarryTheChargeOutsideTheFractions) {
  std::vector<double> f{0.1, 0.5, 0.9};
  double c = 2e-15, v = 1.8;
  std::vector<double> t{1e-10, 1.2e-10, 1.5e-10}, i{4e-5, 6e-5, 3e-5};
  CurrentVector cv = ccsVector(f, t, i, c, v, 0.5e-10, 1.1e-10, "test");
  ASSERT_EQ(cv.times.size(), 5u);
  EXPECT_EQ(cv.currents.front(), 0.0);
  EXPECT_EQ(cv.currents.back(), 0.0);
  EXPECT_NEAR(cv.reference_time, 0.6e-10, 1e-22);
  double head = 0.5 * i[0] * (cv.times[1] - cv.times[0]);
  double tail = 0.5 * i[2] * (cv.times[4] - cv.times[3]);
  EXPECT_NEAR(head, 0.1 * c * v, 1e-24);
  EXPECT_NEAR(tail, 0.1 * c * v, 1e-24);
  // A falling edge: negative swing and currents.
  CurrentVector fall = ccsVector(f, t, {-4e-5, -6e-5, -3e-5}, c, -v, 0.0, 0.0, "test");
  EXPECT_LT(fall.times[0], fall.times[1]);
  EXPECT_THROW(ccsVector(f, t, {4e-5, -1e-6, 3e-5}, c, v, 0, 0, "test"), Error);
  EXPECT_THROW(ccsVector(f, {1e-10, 0.9e-10, 1.5e-10}, i, c, v, 0, 0, "test"), Error);
}

Table grid2x2(double a, double b, double c, double d) {
  Table t;
  t.template_name = "del";
  t.index_1 = {1e-11, 3e-11};
  t.index_2 = {1e-15, 3e-15};
  t.values = {a, b, c, d};
  return t;
}

TEST(TableLookup, BilinearInsideLinearOutside) {
  Table t = grid2x2(1.0, 3.0, 5.0, 7.0);  // 1 + 2 i + ... : v = f(x1) + g(x2), linear
  EXPECT_DOUBLE_EQ(tableLookup(t, 1e-11, 1e-15), 1.0);
  EXPECT_NEAR(tableLookup(t, 2e-11, 2e-15), 4.0, 1e-12);
  EXPECT_NEAR(tableLookup(t, 5e-11, 1e-15), 9.0, 1e-12);  // extrapolated
  EXPECT_NEAR(tableLookup(t, 1e-11, 0.0), 0.0, 1e-12);
  Table one;
  one.index_1 = {1e-11, 2e-11};
  one.values = {1.0, 2.0};
  EXPECT_NEAR(tableLookup(one, 1.5e-11, 0.0), 1.5, 1e-12);
}

// A vector of constant current from t = 0 to t = 1 (arbitrary units): the
// charge grows linearly, so the 20 -> 50 % part of 20 -> 80 % is 1/2.
CurrentVector constantVector(double slew, double load, double amps) {
  CurrentVector v;
  v.slew = slew;
  v.load = load;
  v.times = {0.0, 1e-12, 100e-12, 101e-12};
  v.currents = {0.0, amps, amps, 0.0};
  return v;
}

TEST(SplitTable, ChargeFractionsFromTheVectors) {
  Table g = grid2x2(1, 1, 1, 1);
  CurrentTable ct;
  for (double s : g.index_1)
    for (double c : g.index_2) ct.vectors.push_back(constantVector(s, c, 1e-4));
  Table split = splitTable(ct, g, Thresholds(), true, "test");
  for (double v : split.values) EXPECT_NEAR(v, 0.5, 1e-9);
  ct.vectors.pop_back();
  EXPECT_THROW(splitTable(ct, g, Thresholds(), true, "test"), Error);
}

// An inverter arc whose delay grows with load (10 ps + 10 ps per fF) and
// whose transition is 20 ps + 5 ps per fF, with receiver caps c1 = 1 fF,
// c2 = 3 fF everywhere.
TimingArc syntheticInverter() {
  TimingArc a;
  a.related_pin = "A";
  a.timing_sense = "negative_unate";
  Table d = grid2x2(20e-12, 40e-12, 20e-12, 40e-12);
  Table tr = grid2x2(25e-12, 35e-12, 25e-12, 35e-12);
  for (const char *e : {"rise", "fall"}) {
    a.setTable(std::string("cell_") + e, d);
    a.setTable(std::string(e) + "_transition", tr);
    a.setTable(std::string("receiver_capacitance1_") + e, grid2x2(1e-15, 1e-15, 1e-15, 1e-15));
    a.setTable(std::string("receiver_capacitance2_") + e, grid2x2(3e-15, 3e-15, 3e-15, 3e-15));
  }
  for (double s : d.index_1)
    for (double c : d.index_2) {
      a.output_current_rise.vectors.push_back(constantVector(s, c, 1e-4));
      a.output_current_fall.vectors.push_back(constantVector(s, c, -1e-4));
    }
  return a;
}

TEST(InContext, LoopLoadsEachNetWithItsReceiversCaps) {
  TimingArc inv = syntheticInverter();
  std::vector<InContextStage> loop;
  for (int k = 0; k < 5; ++k) loop.push_back({"i" + std::to_string(k), &inv, true, 0.0, {}});
  InContextResult r = solveLoop(loop, Thresholds());
  for (int k = 0; k < 5; ++k) {
    EXPECT_NEAR(r.nets[k].c1.rise, 1e-15, 1e-27);
    EXPECT_NEAR(r.nets[k].c2.fall, 3e-15, 1e-27);
    EXPECT_NEAR(r.delays[k].rise, 20e-12, 1e-20);  // the delay at c1
    // Half the transition at c1 (25 ps), half at c2 (35 ps).
    EXPECT_NEAR(r.slews[k].fall, 30e-12, 1e-20);
  }
  // An extra lumped load adds to both.
  loop[2].extra_load = 1e-15;
  InContextResult x = solveLoop(loop, Thresholds());
  EXPECT_NEAR(x.delays[2].rise, 30e-12, 1e-20);
}

TEST(InContext, StageArcPicksTheSensitizedWhen) {
  Cell c;
  c.name = "and2";
  Pin y;
  y.name = "X";
  y.direction = "output";
  TimingArc a1, a2;
  a1.related_pin = a2.related_pin = "A";
  a1.when = "B";
  a2.when = "!B";
  y.timing = {a1, a2};
  c.pins.push_back(y);
  EXPECT_EQ(&stageArc(c, "A", "X", {{"B", true}}), &c.pins[0].timing[0]);
  EXPECT_EQ(&stageArc(c, "A", "X", {{"B", false}}), &c.pins[0].timing[1]);
  EXPECT_THROW(stageArc(c, "C", "X", {}), Error);
}

}  // namespace
}  // namespace aproscal
