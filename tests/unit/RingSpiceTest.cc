// The ring deck against a 1 ps / reltol 1e-6 reference run (ngspice).
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>
#include <cstdio>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "methods/ring/RingCircuit.hh"

namespace aproscal {
namespace {


RingSim simulate(const Library &lib, const Accuracy &acc, const std::string &tag) {
  Corner corner = Corner::resolve("tt_025C_1v80", pdkRoot());
  Bench bench(ToolPaths::locate(), corner, acc, KitPaths{pdkRoot()}.spice(),
              kOut + "/ring_accuracy_" + tag, lib);
  const Cell &inv = *lib.cell(kInv), &gate = *lib.cell(kGate);
  RingSpec ring{inverterOf(inv), enableGateOf(gate), 11};
  RingWindow window;
  SpiceJob job = ringJob(bench, inv, gate, ring, 0.9e-9, window, "ring_n11_" + tag);
  std::vector<SpiceResult> r = bench.runner("decks").run({job}, "ring accuracy " + tag);
  return readRingSim(bench, inv, gate, ring, window, r.at(0));
}

// The ring decks' accuracy (ringAccuracy: reltol 1e-4, 100 ps step) keeps
// t_c within 0.1 % of a 1 ps-step, reltol 1e-6 reference.
TEST(RingSpice, PeriodWithinTenthPercentOfOnePicosecondReference) {
  Corner corner = Corner::resolve("tt_025C_1v80", pdkRoot());
  ASSERT_FALSE(corner.kit_lib.empty()) << "the kit's tt Liberty is needed for conventions";
  Library lib = readLiberty(corner.kit_lib, {kInv, kGate});
  Accuracy ref;
  ref.tstep = 1e-12;
  ref.reltol = 1e-6;
  RingSim fast = simulate(lib, ringAccuracy(), "chosen");
  RingSim slow = simulate(lib, ref, "ref1ps");
  double err = (fast.t_c - slow.t_c) / slow.t_c;
  std::printf("ring n=11: t_c %.6g s (chosen) vs %.6g s (1 ps reference): %+.4f %%\n", fast.t_c,
              slow.t_c, 100 * err);
  EXPECT_LT(std::fabs(err), 1e-3);
  // Chain-mode leakage does not depend on the transient step.
  EXPECT_NEAR(fast.leak_w.at("i_kapwr"), slow.leak_w.at("i_kapwr"),
              1e-3 * std::fabs(slow.leak_w.at("i_kapwr")));
}

}  // namespace
}  // namespace aproscal
