#include <gtest/gtest.h>

#include "TestPaths.hh"

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "mc/McBench.hh"

namespace aproscal {
namespace {


// The same seed redraws the same mismatch: bit-identical measures; another
// seed draws another one.
TEST(McSpice, SameSeedGivesBitIdenticalResults) {
  CharacterizeOptions opt;
  opt.cells = {kInv};
  opt.out_dir = kOut + "/mc_nominal";
  opt.constraints = false;
  CharacterizeResult nominal = characterize(opt);
  KitPaths kit{pdkRoot()};
  Bench bench(ToolPaths::locate(), Corner::resolve("tt_025C_1v80", kit.pdk_root), Accuracy(),
              kit.spice(), kOut + "/mc_seed", nominal.lib);
  std::vector<McArc> arcs = mcArcs(nominal.lib);
  ASSERT_EQ(arcs.size(), 1u);
  std::vector<SpiceJob> jobs = {mcCellJob(bench, nominal.lib, arcs, "tt_mm", 5, "seed5_a"),
                                mcCellJob(bench, nominal.lib, arcs, "tt_mm", 5, "seed5_b"),
                                mcCellJob(bench, nominal.lib, arcs, "tt_mm", 6, "seed6")};
  std::vector<SpiceResult> res = bench.runner("seeds").run(jobs, "seed test");
  McArcValues a = readMcCell(bench, nominal.lib, arcs, res[0])[0];
  McArcValues b = readMcCell(bench, nominal.lib, arcs, res[1])[0];
  McArcValues c = readMcCell(bench, nominal.lib, arcs, res[2])[0];
  size_t differ = 0;
  for (size_t k = 0; k < a.size(); ++k)
    for (size_t t = 0; t < 4; ++t) {
      EXPECT_EQ(a[k][t], b[k][t]) << "point " << k << " table " << t;
      differ += a[k][t] != c[k][t];
    }
  EXPECT_EQ(differ, a.size() * 4) << "seed 6 must draw another realization";
}

}  // namespace
}  // namespace aproscal
