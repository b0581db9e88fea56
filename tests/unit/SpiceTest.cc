#include <gtest/gtest.h>

#include <sstream>

#include "TestPaths.hh"

#include "char/ConstraintChar.hh"
#include "char/Search.hh"
#include "char/Stimulus.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {


TEST(MeasureParser, GroupsByPointAndRecordsFailures) {
  MeasureLog log = parseMeasureLog(readFile(kCases + "/measure_ok.out"));
  ASSERT_EQ(log.points.size(), 2u);
  EXPECT_DOUBLE_EQ(log.points[0].values.at("d1"), 6.545997e-11);
  EXPECT_DOUBLE_EQ(log.points[0].values.at("qin1"), -3.07570e-15);
  ASSERT_EQ(log.points[0].failed.size(), 1u);
  EXPECT_EQ(log.points[0].failed[0], "d2");
  EXPECT_TRUE(log.errors.empty());
  MeasureContext ctx{"deck.sp", "cellX", "A->Y", "slew 1e-11"};
  EXPECT_DOUBLE_EQ(requireMeasure(log, 1, "d1", ctx), 1.5e-10);
  try {
    requireMeasure(log, 0, "d2", ctx);
    FAIL();
  } catch (const Error &e) {
    std::string m = e.what();
    for (const char *part : {"d2", "deck.sp", "cellX", "A->Y", "slew 1e-11"})
      EXPECT_NE(m.find(part), std::string::npos) << m;
  }
  EXPECT_THROW(requireMeasure(log, 1, "s1", ctx), Error);   // missing
  EXPECT_THROW(requireMeasure(log, 7, "d1", ctx), Error);   // no such point
}

TEST(MeasureParser, SimulatorErrorFailsThePoint) {
  MeasureLog log = parseMeasureLog(readFile(kCases + "/measure_error.out"));
  ASSERT_EQ(log.points.size(), 1u);
  EXPECT_EQ(log.points[0].errors.size(), 1u);
  EXPECT_THROW(requireMeasure(log, 0, "d1", {"d", "c", "a", "p"}), Error);
}

TEST(DeckTemplate, FillsScalarsAndNestedLists) {
  DeckTemplate t = DeckTemplate::fromText(
      "t.sp", "* {{title}}\n*@for p in points\nV{{p.k}} n 0 {{p.v}}\n*@for r in rails\n"
              "m{{p.k}}{{r.name}}\n*@end\n*@end\n.end\n");
  DeckValues v;
  v.set("title", "hello");
  v.setList("points", {{{"k", "1"}, {"v", "0.5"}}, {{"k", "2"}, {"v", "1.5"}}});
  v.setList("rails", {{{"name", "a"}}, {{"name", "b"}}});
  EXPECT_EQ(t.fill(v), "* hello\nV1 n 0 0.5\nm1a\nm1b\nV2 n 0 1.5\nm2a\nm2b\n.end\n");
}

TEST(DeckTemplate, UnfilledOrUnusedKeysAreErrors) {
  DeckTemplate t = DeckTemplate::fromText("t.sp", "R1 a b {{r}}\n");
  EXPECT_THROW(t.fill(DeckValues()), Error);
  DeckValues v;
  v.set("r", 1.0).set("extra", 2.0);
  EXPECT_THROW(t.fill(v), Error);
  EXPECT_THROW(DeckTemplate::fromText("u.sp", "*@for x in l\n").fill(
                   DeckValues().setList("l", {})),
               Error);
}

TEST(Stimulus, RampFromThresholdsAndDerate) {
  Thresholds t;  // 20/80 %, derate 1
  EXPECT_NEAR(t.rampTime(0.06e-9, true), 0.1e-9, 1e-22);
  t.slew_lower_rise = 0.3;
  t.slew_upper_rise = 0.7;
  t.slew_derate = 0.5;
  // The ramp crosses 30 % -> 70 % in slew * derate: full swing 1.25 slew.
  EXPECT_NEAR(t.rampTime(1e-9, true), 1.25e-9, 1e-21);
  EXPECT_NEAR(t.libraryTransition(0.5e-9, true), 1e-9, 1e-21);
  Pwl p(0.0);
  p.rampAt(1e-9, 1.8, 0.5e-9).holdUntil(3e-9);
  EXPECT_EQ(p.text(), "0 0 1e-09 0 1.5e-09 1.8 3e-09 1.8");
  Pwl bad(0.0);
  bad.rampAt(1e-9, 1.0, 1e-9);
  EXPECT_THROW(bad.rampAt(1.5e-9, 0.0, 1e-9), Error);
}

TEST(Search, NarrowsAMonotonicBracket) {
  Bracket b{0.0, 8.0};
  std::vector<double> xs = {0, 1, 2, 3, 4, 5, 6, 7, 8};
  std::vector<bool> pass = {false, false, false, true, true, true, true, true, true};
  Bracket n;
  std::string why;
  ASSERT_TRUE(narrowBracket(b, xs, pass, &n, &why));
  EXPECT_DOUBLE_EQ(n.lo, 2.0);
  EXPECT_DOUBLE_EQ(n.hi, 3.0);
  pass[5] = false;  // pass, fail, pass: not monotonic
  EXPECT_FALSE(narrowBracket(b, xs, pass, &n, &why));
  EXPECT_NE(why.find("not monotonic"), std::string::npos);
  std::vector<bool> all(9, true);
  EXPECT_FALSE(narrowBracket(b, xs, all, &n, &why));  // low end passes
  EXPECT_EQ(interiorPoints(Bracket{0, 4}, 3), (std::vector<double>{1, 2, 3}));
}

TEST(ConstraintJudge, Criteria) {
  CheckMeasures m;
  m.qend = 1.79;
  m.has_dq = true;
  m.dq = 100e-12;
  EXPECT_TRUE(judgeCheck(CheckKind::Setup, true, m, 1.8, 95e-12, 0.1));
  EXPECT_FALSE(judgeCheck(CheckKind::Setup, true, m, 1.8, 80e-12, 0.1));  // degraded
  m.qend = 0.01;
  m.qmax = 0.1;
  EXPECT_TRUE(judgeCheck(CheckKind::Hold, true, m, 1.8, 0, 0.1));
  m.qmax = 0.3;  // glitched more than 10 % of the supply
  EXPECT_FALSE(judgeCheck(CheckKind::Hold, true, m, 1.8, 0, 0.1));
  EXPECT_FALSE(judgeCheck(CheckKind::MinPulseWidth, true, m, 1.8, 0, 0.1));
}

// A flop's hold: Q must end at the old data with an undegraded clock-to-Q.
TEST(ConstraintJudge, FlopHoldIsAPushOut) {
  CheckMeasures m;
  m.qend = 0.01;  // data rose after the edge; old data (0) captured
  m.has_dq = true;
  m.dq = 100e-12;
  EXPECT_TRUE(judgeCheck(CheckKind::Hold, true, m, 1.8, 95e-12, 0.1, true));
  EXPECT_FALSE(judgeCheck(CheckKind::Hold, true, m, 1.8, 80e-12, 0.1, true));  // degraded
  m.qend = 1.79;  // the new data got in
  EXPECT_FALSE(judgeCheck(CheckKind::Hold, true, m, 1.8, 95e-12, 0.1, true));
}

// The value of a PWL source's text at time t.
double pwlAt(const std::string &text, double t) {
  std::istringstream in(text);
  std::vector<double> x;
  for (double v; in >> v;) x.push_back(v);
  for (size_t i = 2; i + 1 < x.size(); i += 2)
    if (t <= x[i]) return x[i - 1] + (x[i + 1] - x[i - 1]) * (t - x[i - 2]) / (x[i] - x[i - 2]);
  return x.back();
}

TEST(FlopStimulus, SetupAndHoldPlaceDataAroundTheCaptureEdge) {
  const double v = 1.8, t_cap = 50e-12, t_back = 60e-12, td = 40e-12, x = 120e-12;
  Stimulus su = flopCheckStimulus(CheckKind::Setup, true, x, t_cap, t_back, td, v, true);
  EXPECT_NEAR(pwlAt(su.pwl_en, su.tclose), 0.9, 1e-6);           // capture edge's 50 %
  EXPECT_NEAR(pwlAt(su.pwl_d, su.tclose - x), 0.9, 1e-6);        // data x before it
  EXPECT_NEAR(pwlAt(su.pwl_d, 0.0), 0.0, 1e-9);                  // Q prepared at old (0)
  EXPECT_NEAR(pwlAt(su.pwl_en, 100e-12), v, 1e-6);               // the preparing capture
  EXPECT_NEAR(pwlAt(su.pwl_en, su.tedge), 0.0, 1e-6);            // measures start here
  Stimulus ho = flopCheckStimulus(CheckKind::Hold, true, x, t_cap, t_back, td, v, true);
  EXPECT_NEAR(pwlAt(ho.pwl_d, 0.0), v, 1e-9);                    // Q prepared at new (1)
  EXPECT_NEAR(pwlAt(ho.pwl_d, ho.tclose), 0.0, 1e-9);            // old (0) at the capture
  EXPECT_NEAR(pwlAt(ho.pwl_d, ho.tclose + x), 0.9, 1e-6);        // new data x after it
  Stimulus lo = flopPulseStimulus(false, 80e-12, t_cap, t_back, td, v, true);
  EXPECT_NEAR(pwlAt(lo.pwl_en, lo.tclose), 0.9, 1e-6);           // the pulse's second 50 %
  EXPECT_NEAR(pwlAt(lo.pwl_en, lo.tclose - 80e-12), 0.9, 1e-6);  // its first, x before
  EXPECT_NEAR(pwlAt(lo.pwl_en, lo.tclose - 40e-12), 0.0, 1e-6);  // low between them
}

TEST(ConstraintDecks, NamesSeparateGridIndices) {
  // (1, 12) and (11, 2) once both gave "_112".
  std::string a = checkDeckName("c", "setup_falling", true, 1, 12, 0);
  std::string b = checkDeckName("c", "setup_falling", true, 11, 2, 0);
  EXPECT_NE(a, b);
  EXPECT_EQ(a, "c__setup_falling_r_1_12_round0");
  EXPECT_EQ(checkDeckName("c", "hold_falling", false, 0, 3, 2), "c__hold_falling_f_0_3_round2");
}

TEST(ConstraintDecks, BracketsSpanTheRamps) {
  CheckBench::Ramps r;
  r.t_close = 1e-9;
  r.t_open = 2e-9;
  r.td = 0.5e-9;
  Bracket setup = checkBracket(CheckKind::Setup, r);
  EXPECT_DOUBLE_EQ(setup.lo, -2e-9);
  EXPECT_DOUBLE_EQ(setup.hi, 5e-9);
  Bracket hold = checkBracket(CheckKind::Hold, r);
  EXPECT_DOUBLE_EQ(hold.lo, -2.5e-9);
  EXPECT_DOUBLE_EQ(hold.hi, 2.5e-9);
  Bracket mpw = checkBracket(CheckKind::MinPulseWidth, r);
  EXPECT_DOUBLE_EQ(mpw.lo, 0.0);
  EXPECT_DOUBLE_EQ(mpw.hi, 8e-9);
}

}  // namespace
}  // namespace aproscal
