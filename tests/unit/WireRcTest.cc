// Tests of the RC wires of the timed paths: the per-um RC read from a LEF
// technology block, pi sections, the RC network of a net, its SPEF text,
// and the seeded wire lengths.
#include <gtest/gtest.h>

#include "TestPaths.hh"
#include "liberty/LibertyReader.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/RcPaths.hh"
#include "validate/Spef.hh"
#include "validate/WireRc.hh"

namespace aproscal {
namespace {

const char *kLefText =
    "LAYER met1\n  TYPE ROUTING ;\n  WIDTH 0.14 ;                     # Met1 1\n"
    "  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n     WIDTH 0 0.14\n     WIDTH 3 0.28 ;\n"
    "  EDGECAPACITANCE 40.567E-6 ;\n  CAPACITANCE CPERSQDIST 25.7784E-6 ;\n"
    "  RESISTANCE RPERSQ 0.125 ;\nEND met1\n"
    "LAYER met2\n  WIDTH 0.14 ;\n  RESISTANCE RPERSQ 0.125 ;\nEND met2\n";

TEST(WireRc, LayerRcFromLefBlock) {
  LayerRc m1 = readLayerRc(kLefText, "met1", "test.tlef");
  EXPECT_NEAR(m1.ohm_per_um, 0.125 / 0.14, 1e-12);
  EXPECT_NEAR(m1.farad_per_um, (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12, 1e-24);
}

TEST(WireRc, LayerWithoutCapacitanceIsAnError) {
  EXPECT_THROW(readLayerRc(kLefText, "met2", "test.tlef"), Error);
  EXPECT_THROW(readLayerRc(kLefText, "met3", "test.tlef"), Error);
}

TEST(WireRc, KitTechLefHasMet1AndMet2) {
  std::vector<LayerRc> l = kitLayers(kitTechLef(pdkRoot()));
  ASSERT_EQ(l.size(), 2u);
  EXPECT_NEAR(l[0].ohm_per_um, 0.893, 0.01);
  EXPECT_GT(l[0].farad_per_um, 5e-17);
  EXPECT_LT(l[0].farad_per_um, 2e-16);
}

TEST(WireRc, PiSectionsPerHundredMicrons) {
  EXPECT_EQ(piSections(50, 100), 1);
  EXPECT_EQ(piSections(100, 100), 1);
  EXPECT_EQ(piSections(101, 100), 2);
  EXPECT_EQ(piSections(2000, 100), 20);
  EXPECT_THROW(piSections(0, 100), Error);
}

TEST(WireRc, NetOfPiecesSplitsRAndCEvenly) {
  LayerRc l{"met1", 1.0, 1e-16};
  std::vector<WirePiece> ps = {{"u1:Y", "n:0", 150, l}, {"n:0", "u2:A", 50, l},
                               {"n:0", "u3:A", 100, l}};
  RcNet rc = rcNetOf("n", ps, 100);
  ASSERT_EQ(rc.res.size(), 4u);
  EXPECT_EQ(rc.res[0].a, "u1:Y");
  EXPECT_EQ(rc.res[0].b, "n:1");
  EXPECT_EQ(rc.res[1].b, "n:0");
  EXPECT_DOUBLE_EQ(rc.res[0].ohms, 75.0);
  EXPECT_DOUBLE_EQ(rc.res[2].ohms, 50.0);
  EXPECT_NEAR(rc.totalCap(), 300 * 1e-16, 1e-24);
  // The junction holds half of each adjoining section: 37.5 + 25 + 50 um.
  for (const auto &c : rc.caps) {
    if (c.first == "n:0") {
      EXPECT_NEAR(c.second, 112.5e-16, 1e-24);
    }
  }
  EXPECT_EQ(spiceNode("u1:Y"), "u1__Y");
  EXPECT_EQ(spiceNode("d[3]"), "d_3_");
}

TEST(WireRc, SpefWritesRcNetsAndTiesTheOthers) {
  Library lib = readLiberty(kCases + "/small.lib");
  GateNetlist n;
  n.top = "t";
  n.inputs = {"a"};
  n.outputs = {"y"};
  n.instances = {{"inv", "u1", {{"A", "a"}, {"Y", "n1"}}}, {"inv", "u2", {{"A", "n1"}, {"Y", "y"}}}};
  RcNet rc;
  rc.addCap("u1:Y", 1e-15);
  rc.addCap("u2:A", 2e-15);
  rc.res.push_back({"u1:Y", "u2:A", 100});
  std::string s = rcSpef(n, lib, {{"a", 1e-15}, {"y", 2e-15}}, {{"n1", rc}});
  EXPECT_NE(s.find("*D_NET n1 0.003\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 u1:Y 0.001\n"
                   "2 u2:A 0.002\n*RES\n1 u1:Y u2:A 100\n*END\n"),
            std::string::npos);
  EXPECT_NE(s.find("*D_NET a 0.001\n*CONN\n*P a I\n*I u1:A I\n*CAP\n1 a 0.001\n*RES\n"
                   "1 a u1:A 1\n*END\n"),
            std::string::npos);
  EXPECT_EQ(lumpedSpef(n, lib, {{"n1", 1e-15}}), rcSpef(n, lib, {{"n1", 1e-15}}, {}));
}

TEST(WireRc, LengthsSpanAndRespectLimits) {
  std::vector<double> l = spanLengths(4, 50, 2000);
  ASSERT_EQ(l.size(), 4u);
  EXPECT_DOUBLE_EQ(l.front(), 50);
  EXPECT_DOUBLE_EQ(l.back(), 2000);
  std::vector<double> a = assignLengths(l, {100, 5000, 5000, 5000}, 1);
  EXPECT_LE(a[0], 100);
  EXPECT_EQ(a, assignLengths(l, {100, 5000, 5000, 5000}, 1));  // seeded, fixed
  EXPECT_THROW(assignLengths(l, {100, 100, 5000, 5000}, 1), Error);
}

TEST(WireRc, DesignWiresFanOutThroughAJunction) {
  Library lib = readLiberty(kCases + "/small.lib");
  GateNetlist n;
  n.top = "t";
  n.inputs = {"a"};
  n.outputs = {"y", "z"};
  n.instances = {{"inv", "u1", {{"A", "a"}, {"Y", "n1"}}}, {"inv", "u2", {{"A", "n1"}, {"Y", "y"}}},
                 {"inv", "u3", {{"A", "n1"}, {"Y", "z"}}}};
  // small.lib's inverter tables end at 0.01 pF: a half of it over three
  // pieces holds 2000 um at 0.5 aF/um.
  LayerRc m1{"met1", 1.0, 2e-19}, m2{"met2", 1.0, 5e-19};
  auto w = designWires(n, lib, {m1, m2}, RcWireOptions());
  ASSERT_EQ(w.size(), 1u);
  const std::vector<WirePiece> &ps = w.at("n1");
  ASSERT_EQ(ps.size(), 3u);
  EXPECT_EQ(ps[0].from, "u1:Y");
  EXPECT_EQ(ps[0].to, "n1:0");
  EXPECT_EQ(ps[1].to, "u2:A");
  EXPECT_EQ(ps[2].to, "u3:A");
  EXPECT_EQ(ps[1].layer.layer, "met2");
  double lo = 1e9, hi = 0;
  for (const WirePiece &p : ps) lo = std::min(lo, p.length_um), hi = std::max(hi, p.length_um);
  EXPECT_DOUBLE_EQ(lo, 50);
  EXPECT_DOUBLE_EQ(hi, 2000);
}

}  // namespace
}  // namespace aproscal
