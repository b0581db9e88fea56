// The extraction checks over small hand-written netlists in the forms the
// kit (schematic, w=840000u) and Magic's ext2spice (w=0.84, extresist
// subnodes Y.t0) write. No Magic, no ngspice.
#include <gtest/gtest.h>

#include "char/CellNetlist.hh"
#include "methods/extract/ExtractCheck.hh"
#include "methods/extract/ExtractReport.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

const char *kSchematic =
    ".subckt inv A VGND VNB VPB VPWR Y\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n"
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
    ".ends\n";

// Lumped C: ports in another order, source/drain swapped on X1.
const char *kLumped =
    ".subckt inv VGND A VNB VPB VPWR Y\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.11 as=0.2184 ps=2.2 w=0.84 "
    "l=0.15\n"
    "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1092\n"
    "+ ps=1.36 w=0.42 l=0.15\n"
    "C0 Y A 0.1f\n"
    "C1 Y VNB 0.05f\n"
    "C2 A VNB 0.2f\n"
    ".ends\n";

// extresist: subnodes; the substrate capacitance of Y and its subnodes
// adds up to Y's whole lumped total (0.15 fF), coupling written again.
const char *kResistive =
    ".subckt inv VGND A VNB VPB VPWR Y\n"
    "X0 Y.t0 A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
    "X1 VGND A.t1 Y.t1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "R0 Y Y.t0 30.5\n"
    "R1 Y Y.t1 240\n"
    "R2 A A.t0 200\n"
    "R3 A A.t1 100\n"
    "C0 Y A 0.1f\n"
    "C1 Y VNB 0.1f\n"
    "C2 Y.t0 VNB 0.03f\n"
    "C3 Y.t1 VNB 0.02f\n"
    "C4 A VNB 0.3f\n"
    "C5 Y.t0 Y 0.5f\n"
    ".ends\n";

ExtNetlist parse(const char *text) {
  return parseExtNetlist(parseCellNetlist(text, "inv", "test"));
}

TEST(ExtractCheck, SpiceValues) {
  EXPECT_DOUBLE_EQ(spiceValue("840000u", "t"), 0.84);
  EXPECT_DOUBLE_EQ(spiceValue("0.84", "t"), 0.84);
  EXPECT_DOUBLE_EQ(spiceValue("1e+06u", "t"), 1.0);
  EXPECT_NEAR(spiceValue("0.17745f", "t"), 0.17745e-15, 1e-30);
  EXPECT_DOUBLE_EQ(spiceValue("2meg", "t"), 2e6);
  EXPECT_DOUBLE_EQ(spiceValue("3.5k", "t"), 3500.0);
  EXPECT_THROW(spiceValue("abc", "t"), Error);
}

TEST(ExtractCheck, BaseNet) {
  EXPECT_EQ(baseNet("Y.t2"), "Y");
  EXPECT_EQ(baseNet("KAPWR.n13"), "KAPWR");
  EXPECT_EQ(baseNet("a_27_47#"), "a_27_47#");
  EXPECT_EQ(baseNet("a_27_47#.t0"), "a_27_47#");
  EXPECT_EQ(baseNet("Y.x"), "Y.x");
}

TEST(ExtractCheck, PortsByName) {
  PortCheck p = comparePorts(parse(kSchematic).cell.ports, parse(kLumped).cell.ports);
  EXPECT_TRUE(p.same_set);
  EXPECT_FALSE(p.same_order);
  PortCheck q = comparePorts({"A", "VGND", "Y"}, {"A", "VGND", "Z"});
  EXPECT_FALSE(q.same_set);
  EXPECT_EQ(q.missing, std::vector<std::string>{"Y"});
  EXPECT_EQ(q.extra, std::vector<std::string>{"Z"});
  EXPECT_TRUE(comparePorts({"A", "Y"}, {"A", "Y"}).same_order);
}

TEST(ExtractCheck, DevicesMatchAcrossUnitConventions) {
  ExtNetlist s = parse(kSchematic), c = parse(kLumped), rc = parse(kResistive);
  ASSERT_EQ(c.devices.size(), 2u);
  EXPECT_DOUBLE_EQ(c.devices[1].w, 0.42);  // continuation line joined
  EXPECT_TRUE(compareDevices(s, c).match);
  EXPECT_TRUE(compareDevices(s, rc).match);  // subnodes mapped to nets
  ExtNetlist doubled = c;
  doubled.devices[1].l = 0.30;
  DeviceCheck d = compareDevices(s, doubled);
  EXPECT_FALSE(d.match);
  EXPECT_EQ(d.differences.size(), 2u);
}

TEST(ExtractCheck, NetCapacitanceAndDoubleCount) {
  ExtNetlist c = parse(kLumped), rc = parse(kResistive);
  std::map<std::string, NetCap> mc = netCapacitance(c, "VNB");
  EXPECT_NEAR(mc["Y"].total, 0.15e-15, 1e-30);
  EXPECT_NEAR(mc["Y"].coupling, 0.1e-15, 1e-30);
  EXPECT_NEAR(mc["Y"].substrate, 0.05e-15, 1e-30);
  std::map<std::string, NetCap> mr = netCapacitance(rc, "VNB");
  EXPECT_NEAR(mr["Y"].substrate, 0.15e-15, 1e-30);  // Y.t0 Y cap ignored
  EXPECT_NEAR(mr["Y"].total, 0.25e-15, 1e-30);
  std::vector<StyleComparison> v = compareStyles(c, rc, "VNB");
  ASSERT_EQ(v.size(), 2u);  // A and Y, not the substrate
  EXPECT_EQ(v[1].net, "Y");
  EXPECT_NEAR(v[1].excess_over_coupling, 1.0, 1e-12);
  EXPECT_NEAR(netResistance(rc)["Y"], 270.5, 1e-9);
}

TEST(ExtractCheck, RejectsUnknownElements) {
  const char *bad = ".subckt inv A Y\nL0 A Y 1n\n.ends\n";
  EXPECT_THROW(parse(bad), Error);
}

Json compareJson(double median, double table_err, double cap, double cap_err,
                 bool with_table = true) {
  Json t = Json::object();
  t.set("cell", "sky130_fd_sc_hd__inv").set("arc", "A->Y").set("table", "cell_rise");
  t.set("median_rel_err", table_err);
  Json tables = Json::array();
  if (with_table) tables.push(t);
  Json c = Json::object();
  c.set("cell", "sky130_fd_sc_hd__inv").set("what", "A capacitance");
  c.set("ours", cap).set("reference", 2e-15).set("rel_err", cap_err);
  Json leak = Json::object();
  leak.set("cell", "sky130_fd_sc_hd__inv").set("what", "cell_leakage_power");
  leak.set("ours", 1.0).set("reference", 1.0).set("rel_err", 0.0);
  Json scalars = Json::array();
  scalars.push(c).push(leak);
  Json j = Json::object();
  j.set("median_rel_err", median).set("tables", tables).set("scalars", scalars);
  return j;
}

TEST(ExtractReport, RunDeltaTable) {
  std::string md = runDeltaMarkdown(compareJson(0.06, 0.05, 2.1e-15, 0.05),
                                    compareJson(0.14, 0.20, 1.5e-15, -0.25),
                                    compareJson(0.16, 0.15, 0.0, 0.0));
  EXPECT_NE(md.find("extracted 6.0 %, schematic 14.0 %"), std::string::npos) << md;
  EXPECT_NE(md.find("| inv | A->Y | cell_rise | 5.0 | 20.0 | -15.0 | 15.0 |"),
            std::string::npos) << md;
  EXPECT_NE(md.find("| inv | A capacitance | 2.000 | 1.500 (-25.0) | 2.100 (+5.0) |"),
            std::string::npos) << md;
  EXPECT_EQ(md.find("leakage"), std::string::npos);
  EXPECT_THROW(runDeltaMarkdown(compareJson(0.06, 0.05, 2.1e-15, 0.05),
                                compareJson(0.14, 0.2, 1.5e-15, -0.25, false),
                                compareJson(0.16, 0.15, 0.0, 0.0)),
               Error);
}

}  // namespace
}  // namespace aproscal
