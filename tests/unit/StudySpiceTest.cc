// The Rosc/Inv array decks in ngspice: a structure's mismatch draw depends
// on its seed alone (not on the deck or its place in it), different seeds
// draw differently, and the nominal section draws nothing.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/study/RoscArray.hh"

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

}  // namespace
}  // namespace aproscal
