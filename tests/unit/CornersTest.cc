// Corners and the level shifter's pure parts: corner names and the corner
// list from the kit's file names, conventions of a corner the kit lacks,
// the floor criterion, signal-level groups through the writer and reader,
// and the report table.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <algorithm>
#include <sstream>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "corners/Corners.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"

namespace aproscal {
namespace {

bool hasKit() { return !Corner::resolve("tt_025C_1v80", pdkRoot()).kit_lib.empty(); }

TEST(Corners, MakeNameFollowsTheKitsPattern) {
  EXPECT_EQ(Corner::makeName("ss", 125, 1.6), "ss_125C_1v60");
  EXPECT_EQ(Corner::makeName("ff", -40, 1.95), "ff_n40C_1v95");
  EXPECT_EQ(Corner::makeName("tt", 25, 1.8), "tt_025C_1v80");
}

TEST(Corners, ResolveParsesNameParts) {
  Corner c = Corner::resolve("ss_n40C_1v28", "/nonexistent");
  EXPECT_EQ(c.section, "ss");
  EXPECT_DOUBLE_EQ(c.temperature, -40.0);
  EXPECT_DOUBLE_EQ(c.voltage, 1.28);
  EXPECT_TRUE(c.kit_lib.empty());
}

TEST(Corners, StudyCornersAddHotSsAndFfWhereTheKitHasNone) {
  ASSERT_TRUE(hasKit()) << "the sky130A kit is not under $PDK_ROOT; set PDK_ROOT";
  std::vector<std::string> kit = Corner::kitCorners(pdkRoot());
  std::vector<std::string> all = Corner::studyCorners(pdkRoot());
  for (const std::string &c : kit) EXPECT_EQ(c.find("ccsnoise"), std::string::npos) << c;
  EXPECT_NE(std::find(kit.begin(), kit.end(), "tt_025C_1v80"), kit.end());
  // The kit ships ss/ff at -40 C and 100 C, none at 125 C.
  for (const char *c : {"ss_125C_1v40", "ss_125C_1v60", "ff_125C_1v65", "ff_125C_1v95"})
    EXPECT_NE(std::find(all.begin(), all.end(), c), all.end()) << c;
  EXPECT_EQ(all.size(), kit.size() + 4);
  Corner hot = Corner::resolve("ss_125C_1v60", pdkRoot());
  EXPECT_TRUE(hot.kit_lib.empty());
  EXPECT_NE(hot.conventions_lib.find("ss_100C_1v60.lib"), std::string::npos);
}

TEST(Corners, ConventionsOfAHotCornerTakeItsOwnTemperature) {
  ASSERT_TRUE(hasKit()) << "the sky130A kit is not under $PDK_ROOT; set PDK_ROOT";
  CornerConventions cc =
      cornerConventions("ff_125C_1v95", {kInv});
  EXPECT_EQ(cc.corner.section, "ff");
  EXPECT_DOUBLE_EQ(cc.corner.temperature, 125.0);
  EXPECT_DOUBLE_EQ(cc.library.headerNumber("nom_temperature"), 125.0);
  EXPECT_DOUBLE_EQ(cc.library.voltage("VPWR"), 1.95);
  EXPECT_DOUBLE_EQ(cc.library.voltage("VGND"), 0.0);
  ASSERT_EQ(cc.library.operating_conditions.size(), 1u);
  EXPECT_EQ(cc.library.operating_conditions[0].name, "ff_125C_1v95");
  EXPECT_NE(cc.note.find("ff_100C_1v95"), std::string::npos);
}

TEST(Corners, ShippedCornerTakesTheHeadersValues) {
  ASSERT_TRUE(hasKit()) << "the sky130A kit is not under $PDK_ROOT; set PDK_ROOT";
  CornerConventions cc =
      cornerConventions("ss_n40C_1v28", {kInv});
  EXPECT_EQ(cc.corner.section, "ss");
  EXPECT_DOUBLE_EQ(cc.corner.temperature, -40.0);
  EXPECT_DOUBLE_EQ(cc.library.voltage("VPWR"), 1.28);
  EXPECT_TRUE(cc.note.empty());
}

ShifterLevels point(double v, bool works) {
  ShifterLevels s;
  s.vsup = v;
  s.works = works;
  return s;
}

TEST(Corners, LowestWorkingSupplyNeedsEveryHigherPointToWork) {
  EXPECT_EQ(lowestWorkingSupply({point(0.8, false), point(0.9, true), point(1.0, true)}), 0.9);
  // A lone working point below a failing one does not count.
  EXPECT_EQ(lowestWorkingSupply({point(0.5, true), point(0.8, false), point(1.0, true)}), 1.0);
  EXPECT_FALSE(lowestWorkingSupply({point(1.0, false)}).has_value());
}

TEST(Corners, SignalLevelsSurviveWriterAndReader) {
  Library lib;
  lib.name = "t";
  lib.voltage_map = {{"VPWR", 1.8}, {"LOWLVPWR", 1.2}, {"VGND", 0.0}};
  Cell c;
  c.name = "ls";
  c.flags = {{"is_level_shifter", "true"}, {"level_shifter_type", "LH"}};
  c.complex_flags = {{"input_voltage_range", "1.2, 2.1"}};
  c.pg_pins = {{"LOWLVPWR", "primary_power", "LOWLVPWR", "", ""},
               {"VPWR", "primary_power", "VPWR", "", ""}};
  Pin a;
  a.name = "A";
  a.direction = "input";
  a.related_power_pin = "LOWLVPWR";
  Pin x;
  x.name = "X";
  x.direction = "output";
  x.function = "(A)";
  x.related_power_pin = "VPWR";
  c.pins = {a, x};
  lib.cells.push_back(c);
  ShifterLevels lv;
  lv.vsup = 1.2;
  lv.vil_up = 0.5;
  lv.vil_dn = 0.45;
  lv.vih_up = 0.7;
  lv.vih_dn = 0.65;
  lv.vol0 = 0.001;
  lv.vol = 0.002;
  lv.voh = 1.799;
  setShifterLevels(lib, lib.cells[0], lv, 1.8);
  std::ostringstream text;
  writeLiberty(lib, text);
  Library back = readLibertyText(text.str(), "mem.lib");
  ASSERT_EQ(back.input_voltages.size(), 1u);
  EXPECT_EQ(back.input_voltages[0].name, "in_LOWLVPWR");
  EXPECT_DOUBLE_EQ(back.input_voltages[0].levels[0].second, 0.45);  // vil: the lower
  EXPECT_DOUBLE_EQ(back.input_voltages[0].levels[1].second, 0.7);   // vih: the higher
  ASSERT_EQ(back.output_voltages.size(), 1u);
  EXPECT_DOUBLE_EQ(back.output_voltages[0].levels[0].second, 0.002);
  const Cell &bc = back.cells.at(0);
  ASSERT_EQ(bc.complex_flags.size(), 1u);
  EXPECT_EQ(bc.complex_flags[0].second, "1.2, 2.1");
  bool in_attr = false;
  for (const auto &f : bc.pin("A")->flags) in_attr = in_attr || f == std::make_pair(
      std::string("input_voltage"), std::string("in_LOWLVPWR"));
  EXPECT_TRUE(in_attr);
}

TEST(Corners, CapacitorOnlyNodesAreDropped) {
  std::string in =
      ".subckt c A VPWR VGND X\n"
      "X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      "C0 VPWR w_n38_261# 0.04896f\n"
      "C1 A w_n38_261# 0.00281f\n"
      "C2 A VGND 0.5f\n"
      ".ends\n";
  std::vector<std::string> removed;
  double farads = 0.0;
  std::string out = dropCapacitorOnlyNodes(in, &removed, &farads);
  ASSERT_EQ(removed.size(), 1u);
  EXPECT_EQ(removed[0], "w_n38_261#");
  EXPECT_NEAR(farads, 0.05177e-15, 1e-21);
  EXPECT_EQ(out.find("w_n38_261#"), std::string::npos);
  EXPECT_NE(out.find("C2 A VGND 0.5f"), std::string::npos);
  EXPECT_NE(out.find("X0 X A VGND VGND"), std::string::npos);
}

TEST(Corners, ReportSaysNoKitFile) {
  CornerRow kit;
  kit.corner = "tt_025C_1v80";
  kit.kit_file = true;
  kit.characterized = true;
  kit.refine = 2;
  kit.median_vs_kit = 0.084;
  kit.offgrid_worst = 0.031;
  kit.validate_pass = true;
  CornerRow hot;
  hot.corner = "ss_125C_1v60";
  hot.note = "no kit file; conventions from ss_100C_1v60";
  std::string md = cornersMarkdown({kit, hot});
  EXPECT_NE(md.find("| tt_025C_1v80 | 8.40 % | 3.10 % | 2 | yes | yes"), std::string::npos) << md;
  EXPECT_NE(md.find("| ss_125C_1v60 | no kit file | not run"), std::string::npos) << md;
  EXPECT_NE(md.find("conventions from ss_100C_1v60"), std::string::npos);
}

TEST(Corners, MethodsTableListsDutsWorstFirstAndTheWorstOverCorners) {
  Json rows = Json::array();
  rows.push(Json::object().set("dut", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1").set("rel_err", 0.006));
  rows.push(Json::object().set("dut", "sky130_fd_sc_hd__lpflow_clkinvkapwr_4").set("rel_err", -0.0375));
  CornerMethods tt{"tt_025C_1v80",
                   Json::object().set("worst_err_gate_corrected_heldout", 0.0125)
                       .set("worst_err_fit_heldout", 0.0132)
                       .set("worst_formula_prediction_diff", 0.0124),
                   Json::object().set("worst_rel_err", 0.0375).set("rows", rows)};
  CornerMethods ss{"ss_125C_1v40",
                   Json::object().set("worst_err_gate_corrected_heldout", 0.031)
                       .set("worst_err_fit_heldout", 0.032)
                       .set("worst_formula_prediction_diff", 0.01),
                   Json()};
  std::string md = cornerMethodsMarkdown({tt, ss});
  EXPECT_NE(md.find("| tt_025C_1v80 | 1.25 % | 1.32 % | 1.24 % | 3.75 % | clkinvkapwr_4 -3.75 %, "
                    "clkinvkapwr_1 +0.60 % |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| ss_125C_1v40 | 3.10 % | 3.20 % | 1.00 % | not run | - |"), std::string::npos)
      << md;
  EXPECT_NE(md.find("ring 2b held-out 3.10 %, beat 3.75 %"), std::string::npos) << md;
}

}  // namespace
}  // namespace aproscal
