// Pure tests of the SPICE layer and the characterization's small parts:
// the measure parser (with the step cap), the step-cap table, deck
// templates, stimuli, searches and the timing-check judges.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <sstream>

#include "TestPaths.hh"

#include "char/Bench.hh"
#include "char/ConstraintChar.hh"
#include "char/Search.hh"
#include "char/Stimulus.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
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

// An error after the last marker belongs to no point the deck reports: it
// fails the whole log.
TEST(MeasureParser, SimulatorErrorAfterTheLastMarkerFailsTheLog) {
  MeasureLog log = parseMeasureLog(readFile(kCases + "/measure_error.out"));
  ASSERT_EQ(log.points.size(), 1u);
  EXPECT_TRUE(log.points[0].errors.empty());
  EXPECT_EQ(log.errors.size(), 1u);
  EXPECT_THROW(requireMeasure(log, 0, "d1", {"d", "c", "a", "p"}), Error);
}

// The message of `f`, which must throw aproscal::Error.
template <typename F>
std::string errorOf(F f) {
  try {
    f();
  } catch (const Error &e) {
    return e.what();
  }
  ADD_FAILURE() << "no error thrown";
  return "";
}

// tests/cases/step_cap_rc.sp at step_cap 500: point 0's transient (117
// points) finished, point 1's (1125 points) stopped at 500, and point 2
// reads point 1's transient. The stop message stands before point 1's
// marker: it is point 1's, and point 2's, never point 0's.
TEST(MeasureParser, StepCapStopBelongsToThePointItInterrupted) {
  MeasureLog log = parseMeasureLog(readFile(kCases + "/measure_capped.out"));
  ASSERT_EQ(log.points.size(), 3u);
  EXPECT_EQ(log.points[0].step_cap, 0);
  EXPECT_TRUE(log.points[0].errors.empty());
  EXPECT_EQ(log.points[1].step_cap, 500);
  EXPECT_EQ(log.points[2].step_cap, 500);
  EXPECT_TRUE(log.errors.empty());
  MeasureContext ctx{"rc.sp", "cellX", "A->Y", "slew 1e-11"};
  EXPECT_NEAR(requireMeasure(log, 0, "v0", ctx), 0.7672317, 1e-7);
  // v1 and v2 were measured (their instants lie before the stop): the cap
  // alone fails them.
  EXPECT_EQ(log.points[1].values.count("v1"), 1u);
  for (int k : {1, 2}) {
    std::string m = errorOf([&] { requireMeasure(log, k, "v" + std::to_string(k), ctx); });
    for (const char *part : {"step cap of 500 accepted time points", "rc.sp", "cellX", "A->Y",
                             "slew 1e-11", "StepCap.cc"})
      EXPECT_NE(m.find(part), std::string::npos) << m;
  }
}

// The same deck at step_cap 1126, one above its longest transient's 1125
// points: every point passes.
TEST(MeasureParser, StepCapJustAboveTheLongestTransientPasses) {
  MeasureLog log = parseMeasureLog(readFile(kCases + "/measure_inside_cap.out"));
  ASSERT_EQ(log.points.size(), 3u);
  MeasureContext ctx{"rc.sp", "-", "-", "-"};
  EXPECT_NEAR(requireMeasure(log, 1, "v1", ctx), 0.7672317, 1e-7);
  EXPECT_NEAR(requireMeasure(log, 2, "v2", ctx), 0.9144408, 1e-7);
  for (const PointMeasures &p : log.points) EXPECT_EQ(p.step_cap, 0);
}

// Attribution of simulator errors: printed during an analysis, they belong
// to the marker echoed after it; a marker echoed again (a second analysis
// of the same point) adds its analysis's; before any analysis, the log's.
TEST(MeasureParser, ErrorsGoToTheNextMarkersPoint) {
  const std::string a = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";
  const std::string stop = "1 : condition met: stop  after 80\n";
  MeasureLog two = parseMeasureLog(a + "@point 0\nd1 = 1e-10\n" + a +
                                   "doAnalyses: TRAN:  Timestep too small\n@point 1\nd1 = 2e-10\n");
  EXPECT_TRUE(two.point(0)->errors.empty());
  EXPECT_EQ(two.point(1)->errors.size(), 1u);
  MeasureLog again = parseMeasureLog(a + "@point 3\nr = 1\n" + a + stop + "@point 3\nf = 2\n" +
                                     a + "@point 4\nr = 3\n");
  ASSERT_EQ(again.points.size(), 2u);
  EXPECT_EQ(again.point(3)->step_cap, 80);
  EXPECT_EQ(again.point(3)->values.size(), 2u);
  EXPECT_EQ(again.point(4)->step_cap, 0);
  MeasureLog before = parseMeasureLog("Error: unknown subckt xdut\n" + a + "@point 0\nd1 = 1\n");
  EXPECT_EQ(before.errors.size(), 1u);
  EXPECT_THROW(requireMeasure(before, 0, "d1", {"d", "c", "a", "p"}), Error);
  MeasureLog after = parseMeasureLog(a + "@point 0\nd1 = 1\n" + a + stop);
  EXPECT_EQ(after.step_cap, 80);
  EXPECT_NE(errorOf([&] { requireMeasure(after, 0, "d1", {"deck.sp", "c", "a", "p"}); })
                .find("step cap of 80"),
            std::string::npos);
}

TEST(StepCap, QuietStepsFollowNgspicesLargestStep) {
  // No tmax: the smaller of tstep and tstop / 50.
  EXPECT_DOUBLE_EQ(largestStep(100e-12, 1.4e-9), 1.4e-9 / 50);
  EXPECT_NEAR(quietSteps(100e-12, 1.4e-9), 50.0, 1e-9);
  EXPECT_NEAR(quietSteps(100e-12, 57e-9), 570.0, 1e-9);
  // tmax given: it is the largest step (the leakage bench: 20 us in 1 ms).
  EXPECT_NEAR(quietSteps(100e-12, 1.001e-3, 20e-6), 50.05, 1e-9);
}

TEST(StepCap, CapIsMarginTimesBudgetTimesTheLongestAnalysis) {
  const StepBudget &b = stepBudget("comb_arc.sp");
  EXPECT_GT(b.measured, 0.0);
  EXPECT_GT(b.margin, 1.0);
  StepCap cap("comb_arc.sp");
  cap.addTran(100e-12, 57e-9).addTran(100e-12, 1.4e-9);
  EXPECT_EQ(cap.count(), static_cast<long>(std::ceil(b.margin * b.measured * 570.0)));
  std::vector<DeckRecord> points = {{{"tstop", "1.4e-09"}}, {{"tstop", "5.7e-08"}}};
  EXPECT_EQ(StepCap("comb_arc.sp").addRecords(points, 100e-12).count(), cap.count());
  DeckValues v;
  cap.set(v);
  EXPECT_EQ(v.scalars.at("step_cap"), std::to_string(cap.count()));
  // Chains per deck multiply the threshold bench's budget.
  const StepBudget &t = stepBudget("threshold_chains.sp");
  EXPECT_EQ(StepCap("threshold_chains.sp", 16).addTran(100e-12, 10e-9).count(),
            static_cast<long>(std::ceil(t.margin * t.measured * 16 * 100.0)));
  EXPECT_THROW(StepCap("no_such_deck.sp"), Error);
  EXPECT_THROW(StepCap("comb_arc.sp").count(), Error);  // no transient added
  EXPECT_THROW(StepCap("comb_arc.sp").addRecords({{{"k", "0"}}}, 100e-12), Error);
}

// Every template that runs a transient sets the cap before its first one
// and again after each `reset` (which clears it), and has a budget.
TEST(StepCap, EveryTransientDeckSetsItsCap) {
  std::string dir = ToolPaths::locate().decks_dir;
  int decks = 0;
  for (const auto &e : std::filesystem::directory_iterator(dir)) {
    if (e.path().extension() != ".sp") continue;
    std::string name = e.path().filename().string(), text = readFile(e.path().string());
    std::istringstream in(text.substr(std::min(text.size(), text.find("\n.control\n"))));
    bool capped = false;
    for (std::string l; std::getline(in, l);) {
      if (l == "reset") capped = false;
      if (l == "stop after {{step_cap}}") capped = true;
      if (l.rfind("tran ", 0) == 0) {
        EXPECT_TRUE(capped) << name << ": " << l;
      }
    }
    if (text.find("\ntran ") == std::string::npos) continue;
    ++decks;
    EXPECT_NO_THROW(stepBudget(name)) << name;
  }
  EXPECT_GE(decks, 19);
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
  Stimulus lo = flopPulseStimulus(false, false, 80e-12, t_cap, t_back, td, v, true);
  EXPECT_NEAR(pwlAt(lo.pwl_en, lo.tclose), 0.9, 1e-6);           // the pulse's second 50 %
  EXPECT_NEAR(pwlAt(lo.pwl_en, lo.tclose - 80e-12), 0.9, 1e-6);  // its first, x before
  EXPECT_NEAR(pwlAt(lo.pwl_en, lo.tclose - 40e-12), 0.0, 1e-6);  // low between them
  // A pulse width is searched for either new value at each level: a high
  // pulse storing a 0 starts with data (and Q) at 1.
  Stimulus hi0 = flopPulseStimulus(true, false, 80e-12, t_cap, t_back, td, v, true);
  EXPECT_NEAR(pwlAt(hi0.pwl_d, 0.0), v, 1e-9);
  EXPECT_NEAR(pwlAt(hi0.pwl_d, hi0.tclose), 0.0, 1e-9);
  EXPECT_NEAR(pwlAt(hi0.pwl_en, hi0.tclose - 40e-12), v, 1e-6);  // high between the 50 %s
}

// An enable flop's enable check: Q first stores the complement of data
// (the enable capturing), then data takes its level and the enable its old
// one, and the enable's new level crosses 50 % x before (setup) or after
// (hold) the capture edge's 50 %.
TEST(FlopStimulus, EnableCheckPlacesTheEnableAroundTheCaptureEdge) {
  const double v = 1.8, t_cap = 50e-12, t_back = 60e-12, td = 40e-12, x = 120e-12;
  Stimulus su = enableCheckStimulus(CheckKind::Setup, true, true, x, t_cap, t_back, td, v,
                                    true, true);
  EXPECT_NEAR(pwlAt(su.pwl_en, 100e-12), v, 1e-6);               // the preparing capture
  EXPECT_NEAR(pwlAt(su.pwl_d, 100e-12), 0.0, 1e-9);              // of data's complement
  EXPECT_NEAR(pwlAt(su.pwl_e, 100e-12), v, 1e-9);                // the enable capturing
  EXPECT_NEAR(pwlAt(su.pwl_en, su.tclose), 0.9, 1e-6);           // capture edge's 50 %
  EXPECT_NEAR(pwlAt(su.pwl_d, su.tedge), v, 1e-9);               // data at its level
  EXPECT_NEAR(pwlAt(su.pwl_e, su.tclose - x), 0.9, 1e-6);        // enable rises x before
  EXPECT_NEAR(pwlAt(su.pwl_e, su.tclose - x - td), 0.0, 1e-9);   // from its old level
  EXPECT_NEAR(pwlAt(su.pwl_e, su.tend), v, 1e-9);
  Stimulus ho = enableCheckStimulus(CheckKind::Hold, false, false, x, t_cap, t_back, td, v,
                                    true, true);
  EXPECT_NEAR(pwlAt(ho.pwl_d, 100e-12), v, 1e-9);                // Q stores a 1
  EXPECT_NEAR(pwlAt(ho.pwl_d, ho.tclose), 0.0, 1e-9);            // data 0 at the capture
  EXPECT_NEAR(pwlAt(ho.pwl_e, ho.tclose), v, 1e-9);              // old enable level 1
  EXPECT_NEAR(pwlAt(ho.pwl_e, ho.tclose + x), 0.9, 1e-6);        // falls x after the edge
  EXPECT_NEAR(pwlAt(ho.pwl_e, ho.tend), 0.0, 1e-9);
}

// A flop's candidate by what Q must do: move (push-out) or keep its value
// (the glitch criterion).
TEST(ConstraintJudge, FlopOutcomeMovesOrKeeps) {
  CheckMeasures m;
  m.qend = 1.79;
  m.has_dq = true;
  m.dq = 100e-12;
  QOutcome rise{false, true};
  EXPECT_TRUE(judgeFlopCheck(CheckKind::Setup, rise, m, 1.8, 95e-12, 0.1));
  EXPECT_FALSE(judgeFlopCheck(CheckKind::Setup, rise, m, 1.8, 80e-12, 0.1));  // degraded
  EXPECT_TRUE(judgeFlopCheck(CheckKind::MinPulseWidth, rise, m, 1.8, 0.0, 0.1));
  // The same as judgeCheck's flop criteria for a plain flop's data pin.
  EXPECT_EQ(judgeFlopCheck(CheckKind::Hold, QOutcome{false, true}, m, 1.8, 95e-12, 0.1),
            judgeCheck(CheckKind::Hold, false, m, 1.8, 95e-12, 0.1, true));
  QOutcome keep_low{false, false};
  m.qend = 0.01;
  m.qmax = 0.1;
  m.has_dq = false;
  EXPECT_TRUE(judgeFlopCheck(CheckKind::Setup, keep_low, m, 1.8, 0.0, 0.1));
  m.qmax = 0.3;  // moved more than 10 % of the supply towards 1
  EXPECT_FALSE(judgeFlopCheck(CheckKind::Setup, keep_low, m, 1.8, 0.0, 0.1));
  QOutcome keep_high{true, true};
  m.qend = 1.79;
  m.qmin = 1.7;
  EXPECT_TRUE(judgeFlopCheck(CheckKind::Hold, keep_high, m, 1.8, 0.0, 0.1));
  m.qend = 0.01;  // captured the other value
  EXPECT_FALSE(judgeFlopCheck(CheckKind::Hold, keep_high, m, 1.8, 0.0, 0.1));
}

TEST(ConstraintDecks, NamesSeparateGridIndices) {
  // (1, 12) and (11, 2) once both gave "_112".
  std::string a = checkDeckName("c", "setup_falling", true, 1, 12, 0);
  std::string b = checkDeckName("c", "setup_falling", true, 11, 2, 0);
  EXPECT_NE(a, b);
  EXPECT_EQ(a, "c__setup_falling_r_1_12_round0");
  EXPECT_EQ(checkDeckName("c", "hold_falling", false, 0, 3, 2), "c__hold_falling_f_0_3_round2");
  EXPECT_EQ(checkDeckName("c", "min_pulse_width", true, 0, 0, 1, "_d0"),
            "c__min_pulse_width_r_d0_0_0_round1");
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
