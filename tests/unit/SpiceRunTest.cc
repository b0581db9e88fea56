// Tests that run ngspice: the runner (resume, worker folders, the step
// cap) and the characterization's accuracy against independent decks.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "TestPaths.hh"

#include "char/Characterizer.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {


const Table &cellFall(const CharacterizeResult &r) {
  return *r.lib.cell(kInv)->pin("Y")->timing.at(0).table("cell_fall");
}

CharacterizeResult characterizeInverter(const std::string &dir, const Accuracy &acc) {
  CharacterizeOptions opt;
  opt.cells = {kInv};
  opt.out_dir = kOut + "/" + dir;
  opt.constraints = false;
  opt.rows_per_deck = 1;
  opt.accuracy = acc;
  return characterize(opt);
}

// Resume: a finished deck of the same text is read back, not run; a deck
// of other text, or one whose run left no marker (killed), runs again.
TEST(SpiceRun, ResumeReadsBackOnlyFinishedDecksOfTheSameText) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate deck = DeckTemplate::fromText("resume_divider.sp",
                                             readFile(kCases + "/resume_divider.sp"));
  std::string dir = kOut + "/resume";
  std::remove((dir + "/divider.done").c_str());
  auto job = [&](const char *r2) {
    DeckValues v;
    v.set("r2", r2);
    return SpiceJob{"divider", deck.fill(v)};
  };
  NgspiceRunner first(dir, tools.spiceinit(), 1);
  SpiceResult a = first.run({job("1k")}, "resume test").at(0);
  EXPECT_FALSE(a.reused);
  ASSERT_TRUE(fileExists(dir + "/divider.done"));
  NgspiceRunner again(dir, tools.spiceinit(), 1);
  again.setResume(true);
  SpiceResult b = again.run({job("1k")}, "resume test").at(0);
  EXPECT_TRUE(b.reused);
  EXPECT_EQ(b.output, a.output);
  SpiceResult c = again.run({job("3k")}, "resume test").at(0);  // other text
  EXPECT_FALSE(c.reused);
  EXPECT_NEAR(requireMeasure(parseMeasureLog(c.output), 0, "vmid", {"divider", "-", "-", "-"}),
              1.35, 1e-6);
  std::remove((dir + "/divider.done").c_str());  // as a killed run leaves it
  EXPECT_FALSE(again.run({job("3k")}, "resume test").at(0).reused);
}

// A deck that reaches its step cap fails the point whose transient it
// stopped, by a count, and the error names the deck; the same deck one
// point above its longest transient passes. Each worker runs in its own
// folder with its own .spiceinit; decks and logs stay under their job names.
TEST(SpiceRun, ADeckThatReachesItsStepCapFailsNamingTheDeck) {
  ToolPaths tools = ToolPaths::locate();
  DeckTemplate deck =
      DeckTemplate::fromText("step_cap_rc.sp", readFile(kCases + "/step_cap_rc.sp"));
  auto job = [&](const std::string &name, long cap) {
    DeckValues v;
    v.set("step_cap", std::to_string(cap)).set("tstop0", "10n").set("tstop1", "100n");
    return SpiceJob{name, deck.fill(v)};
  };
  std::string dir = kOut + "/step_cap";
  NgspiceRunner runner(dir, tools.spiceinit(), 2);
  std::vector<SpiceResult> res =
      runner.run({job("capped", 500), job("inside", 1126)}, "step cap test");
  EXPECT_EQ(res[0].deck_path, dir + "/capped.sp");
  EXPECT_EQ(res[0].log_path, dir + "/capped.log");
  MeasureLog capped = parseMeasureLog(res[0].output);
  MeasureContext ctx{res[0].deck_path, "RC", "in->out", "tstop 100 ns"};
  EXPECT_NEAR(requireMeasure(capped, 0, "v0", ctx), 0.7672317, 1e-6);
  try {
    requireMeasure(capped, 1, "v1", ctx);
    ADD_FAILURE() << "the capped point passed";
  } catch (const Error &e) {
    std::string m = e.what();
    for (const std::string &part : {res[0].deck_path, std::string("step cap of 500"),
                                    std::string("tstop 100 ns")})
      EXPECT_NE(m.find(part), std::string::npos) << m;
  }
  EXPECT_THROW(requireMeasure(capped, 2, "v2", ctx), Error);  // reads the same transient
  MeasureLog inside = parseMeasureLog(res[1].output);
  EXPECT_NEAR(requireMeasure(inside, 1, "v1", ctx), 0.7672317, 1e-6);
  EXPECT_NEAR(requireMeasure(inside, 2, "v2", ctx), 0.9144408, 1e-6);
  for (int k = 0; k < 2; ++k) EXPECT_TRUE(fileExists(runner.workerDir(k) + "/.spiceinit"));
  for (const SpiceResult &r : res)  // decks/spiceinit's ngbehavior, read in the worker folder
    EXPECT_NE(r.output.find("Compatibility modes selected: hs a"), std::string::npos);
}

TEST(SpiceRun, CellFallAgreesWithAnIndependentSinglePointDeck) {
  CharacterizeResult r = characterizeInverter("inv_default", Accuracy());
  const Table &t = cellFall(r);
  size_t i = 3, j = 3;
  DeckTemplate deck = DeckTemplate::fromText("single_point_fall.sp",
                                             readFile(kCases + "/single_point_fall.sp"));
  ToolPaths tools = ToolPaths::locate();
  DeckValues v;
  v.set("models", tools.modelInclude("tt"));
  v.set("netlist", kOut + "/inv_default/work/cells/" + kInv + ".sp");
  v.set("temp", 25.0).set("vdd", 1.8).set("half", 0.9).set("cell", kInv);
  v.set("ramp", t.index_1[i] / 0.6).set("load", t.index_2[j]);
  NgspiceRunner runner(kOut + "/single_point", tools.spiceinit(), 1);
  std::vector<SpiceResult> res = runner.run({{"single", deck.fill(v)}}, "single point");
  MeasureLog log = parseMeasureLog(res[0].output);
  ASSERT_TRUE(log.errors.empty());
  // A netlist .measure prints before any @point marker: it is point -1.
  double independent = requireMeasure(log, -1, "tphl", {"single_point_fall.sp", kInv, "A->Y", "3,3"});
  EXPECT_NEAR(t.at(i, j), independent, 0.005 * independent)
      << "characterized " << t.at(i, j) << " s, single-point deck " << independent << " s";
}

TEST(SpiceRun, TighterAccuracyMovesNoDelayByMoreThanPointTwoPercent) {
  CharacterizeResult base = characterizeInverter("inv_base", Accuracy());
  Accuracy tight;
  tight.reltol = 1e-6;
  tight.chgtol = 1e-17;
  tight.tstep = 1e-12;
  CharacterizeResult fine = characterizeInverter("inv_tight", tight);
  double worst = 0.0;
  for (const char *name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    const Table *a = base.lib.cell(kInv)->pin("Y")->timing[0].table(name);
    const Table *b = fine.lib.cell(kInv)->pin("Y")->timing[0].table(name);
    for (size_t k = 0; k < a->values.size(); ++k)
      worst = std::max(worst, std::fabs(a->values[k] - b->values[k]) / std::fabs(b->values[k]));
  }
  RecordProperty("worst_rel_change", std::to_string(worst));
  std::printf("worst relative change with tighter accuracy: %.5f\n", worst);
  EXPECT_LE(worst, 0.002);
}

}  // namespace
}  // namespace aproscal
