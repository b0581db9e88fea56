// The Rosc/Inv array decks in ngspice: a structure's mismatch draw depends
// on its seed alone (not on the deck or its place in it), different seeds
// draw differently, and the nominal section draws nothing. The die study:
// one process draw per die, read back by every structure, and the same seed
// gives the same JSON bytes.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/study/Dies.hh"
#include "methods/study/RoscArray.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {


TEST(StudySpice, MismatchDrawDependsOnTheSeedAlone) {
  Corner corner = Corner::resolve("tt_025C_1v80", pdkRoot());
  ASSERT_FALSE(corner.kit_lib.empty()) << "the kit's tt Liberty is needed for conventions";
  Library lib = readLiberty(corner.kit_lib, {kInv, kGate});
  Bench bench(ToolPaths::locate(), corner, ringAccuracy(), KitPaths{pdkRoot()}.spice(),
              kOut + "/study_rosc", lib);
  const Cell &inv = *lib.cell(kInv), &gate = *lib.cell(kGate);
  RingSpec ring{inverterOf(inv), enableGateOf(gate), 5};
  const double t_c = 0.5e-9;
  std::vector<SpiceJob> jobs = {
      roscArrayJob(bench, inv, gate, ring, "tt_mm", 11, 0, 2, t_c, "mm_a"),
      roscArrayJob(bench, inv, gate, ring, "tt_mm", 11, 1, 1, t_c, "mm_b"),
      roscArrayJob(bench, inv, gate, ring, "tt", 11, 0, 2, t_c, "nominal")};
  std::vector<SpiceResult> res = bench.runner("decks").run(jobs, "study rosc test");
  std::vector<RoscRaw> a = readRoscArray(bench, inv, gate, ring, 11, 0, 2, res[0]);
  std::vector<RoscRaw> b = readRoscArray(bench, inv, gate, ring, 11, 1, 1, res[1]);
  std::vector<RoscRaw> n = readRoscArray(bench, inv, gate, ring, 11, 0, 2, res[2]);
  ASSERT_EQ(a.size(), 2u);
  EXPECT_EQ(a[1].seed, 12);
  EXPECT_EQ(b[0].seed, 12);
  // Seed 12 drawn second in one deck and first in another: identical.
  EXPECT_EQ(a[1].t_c, b[0].t_c);
  EXPECT_EQ(a[1].leak_w.at("i_kapwr"), b[0].leak_w.at("i_kapwr"));
  // Seeds 11 and 12 differ; the nominal section does not draw.
  EXPECT_NE(a[0].t_c, a[1].t_c);
  EXPECT_NE(a[0].leak_w.at("i_kapwr"), a[1].leak_w.at("i_kapwr"));
  EXPECT_EQ(n[0].t_c, n[1].t_c);
  std::vector<RingRail> rails = ringRails(bench, inv, gate);
  for (const RoscRaw &r : a) {
    RoscSample s = deriveRosc(r, 5, 90e-12, rails);
    EXPECT_GT(s.p_leak, 0.0);
    EXPECT_GT(s.p_dyn, 1000 * s.p_leak);
    EXPECT_GT(s.t_inv_meas, 10e-12);
    EXPECT_LT(s.t_inv_meas, 60e-12);
    // The sample sits within a few percent of the nominal structure.
    EXPECT_LT(std::fabs(r.t_c - n[0].t_c) / n[0].t_c, 0.1);
  }
}

TEST(StudySpice, DiesShareOneDrawAndReproduce) {
  CharacterizeOptions c;
  c.out_dir = kOut + "/dies/tt";
  c.cells = {kInv, kGate};
  c.constraints = false;
  CharacterizeResult tt = characterize(c);
  DiesOptions o;
  o.lib_path = tt.lib_path;
  o.dies = 2;
  o.structures = 2;
  o.stages = 5;
  o.seed = 3;
  o.work_dir = kOut + "/dies/a";
  DiesResult a = runDies(o);  // throws unless every structure read its die's draw
  ASSERT_EQ(a.dies.size(), 2u);
  EXPECT_NE(a.dies[0].values, a.dies[1].values);
  EXPECT_NE(a.dies[0].t_ref, a.dies[1].t_ref);
  // Within a die the structures differ by mismatch alone.
  EXPECT_NE(a.dies[0].samples[0].t_c, a.dies[0].samples[1].t_c);
  for (const CornerPrediction &p : a.corners) o.corner_libs[p.name] = p.lib;
  o.work_dir = kOut + "/dies/b";
  DiesResult b = runDies(o);
  EXPECT_EQ(diesJson(o, b).dump(2), diesJson(o, a).dump(2));
  // ss is slower and leaks less than ff.
  EXPECT_GT(a.corners[0].t_c, a.corners[2].t_c);
  EXPECT_LT(a.corners[0].leak_stage, a.corners[2].leak_stage);
}

}  // namespace
}  // namespace aproscal
