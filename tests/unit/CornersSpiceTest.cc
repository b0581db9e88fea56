// Corners with ngspice: the level shifter's signal-level deck shifts at
// LOWLVPWR 1.2 V and stops at 0.5 V (Magic-extracted netlist; the kit's
// schematic SPICE of this cell leaves its pull-down sources floating), and
// a hot corner's decks take the corner's temperature and supply.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cstdlib>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "corners/Corners.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {

const char *kLs = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4";

TEST(CornersSpice, LevelShifterShiftsAt1v2AndNotAt0v5) {
  ASSERT_EQ(std::system("command -v magic >/dev/null 2>&1"), 0) << "magic not on PATH; install Magic 8.3";
  std::string out = kOut + "/corners_ls";
  std::string netlist = extractCell(kLs, out + "/extract");
  FloorOptions fo;
  fo.netlist_path = netlist;
  fo.from = 0.5;
  fo.to = 1.2;
  fo.step = 0.7;
  fo.work_dir = out + "/floor";
  FloorResult r = shifterFloor(fo);
  ASSERT_EQ(r.sweep.size(), 2u);
  EXPECT_FALSE(r.sweep[0].works);
  EXPECT_TRUE(r.sweep[1].works);
  EXPECT_TRUE(r.sweep[1].thresholds);
  EXPECT_GT(r.sweep[1].vil_up, 0.0);
  EXPECT_LT(r.sweep[1].vih_up, 1.2);
  ASSERT_TRUE(r.lowest_working.has_value());
  EXPECT_DOUBLE_EQ(*r.lowest_working, 1.2);
}

TEST(CornersSpice, HotCornerDeckUsesItsTemperatureAndSupply) {
  CornerConventions cc = cornerConventions("ss_125C_1v60", {kInv});
  std::string out = kOut + "/corners_hot";
  Bench bench(ToolPaths::locate(), cc.corner, Accuracy(), KitPaths{pdkRoot()}.spice(), out,
              cc.library);
  DeckValues v = bench.commonValues(*cc.library.cell(kInv));
  EXPECT_EQ(v.scalars.at("temp"), spiceNumber(125.0));
  EXPECT_NE(v.scalars.at("models").find("/ss.inc"), std::string::npos);
  bool vpwr = false;
  for (const DeckRecord &r : v.lists.at("rails"))
    if (r.at("name") == "vpwr") vpwr = r.at("volts") == spiceNumber(1.6);
  EXPECT_TRUE(vpwr);
}

}  // namespace
}  // namespace aproscal
