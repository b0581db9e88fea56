// aproscal coverage on tests/cases/coverage_kinds.lib: each cell kind the
// engine refuses is refused with the reason its code path gives, the
// missing items carry UNMET.md's ids, and the format catalogue matches what
// the project writes; the kit's cells without timing planned as coverage
// plans them.
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <set>
#include <string>

#include "TestPaths.hh"

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "char/Coverage.hh"
#include "liberty/Formats.hh"
#include "liberty/LibertyReader.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Json.hh"

namespace aproscal {
namespace {

const std::string kKinds = kCases + "/coverage_kinds.lib";

CoverageOptions kindsOptions(const std::vector<std::string> &written) {
  CoverageOptions o;
  o.reference = kKinds;
  o.corner = "tt_025C_1v80";
  o.written = written;
  o.work_dir = (std::filesystem::temp_directory_path() / "aproscal_coverage_test").string();
  return o;
}

std::set<std::string> missingIds(const Json &j) {
  std::set<std::string> ids;
  for (size_t i = 0; i < j["missing"].size(); ++i) ids.insert(j["missing"][i]["id"].str());
  return ids;
}

TEST(Coverage, DerivationRefusesEachUnbuiltKindWithItsReason) {
  Library lib = readLiberty(kKinds);
  const std::map<std::string, std::string> want = {
      {"ebufn_1", "three_state"},       {"dlclkp_1", "clock_gating_integrated_cell"},
      {"sdfxtp_1", "test_cell"},        {"dfrtp_1", "clear_preset"},
      {"dlrtp_1", "clear_preset"}};
  for (const auto &[cell, reason] : want) {
    const Cell *c = lib.cell("sky130_fd_sc_hd__" + cell);
    ASSERT_NE(c, nullptr) << cell;
    try {
      deriveArcs(*c);
      ADD_FAILURE() << cell << " was not refused";
    } catch (const Unsupported &u) {
      EXPECT_EQ(u.reason(), reason) << cell << ": " << u.what();
    }
  }
  EXPECT_NO_THROW(deriveArcs(*lib.cell("sky130_fd_sc_hd__inv_1")));
  // The enable flop is derived (its next_state muxes D and the state by
  // DE); this file lists only its CLK->Q arc, so planning it stops on the
  // arc comparison (below).
  EXPECT_NO_THROW(deriveArcs(*lib.cell("sky130_fd_sc_hd__edfxtp_1")));
}

TEST(Coverage, ReportsCellsReasonsTimingTypesAndFormats) {
  CoverageReport r = coverage(kindsOptions({}));
  Json j = coverageJson(r);
  EXPECT_EQ(j["cells_total"].number(), 10);
  EXPECT_EQ(j["cells_supported"].number(), 2);  // inv_1, and conb_1 without timing
  EXPECT_EQ(j["timing_types_total"].number(), 5);
  EXPECT_EQ(j["timing_types_supported"].number(), 1);  // combinational
  std::map<std::string, double> counts;
  for (size_t i = 0; i < j["reasons"].size(); ++i)
    counts[j["reasons"][i]["id"].str()] = j["reasons"][i]["count"].number();
  EXPECT_EQ(counts, (std::map<std::string, double>{{"arcs_differ_from_reference", 2},
                                                   {"clear_preset", 2},
                                                   {"clock_gating_integrated_cell", 1},
                                                   {"no_delay_arc", 1},
                                                   {"test_cell", 1},
                                                   {"three_state", 1}}));
  std::set<std::string> want = {
      "todo.cells.arcs_differ_from_reference", "todo.cells.clear_preset",
      "todo.cells.clock_gating_integrated_cell", "todo.cells.no_delay_arc",
      "todo.cells.test_cell", "todo.cells.three_state",
      "todo.timing.clear", "todo.timing.rising_edge", "todo.timing.three_state_enable",
      "todo.timing.three_state_disable", "todo.format.ccs_noise", "todo.format.ccs_power",
      "todo.format.lvf_moments", "todo.format.wire_load"};
  EXPECT_EQ(missingIds(j), want);
  EXPECT_EQ(j["owns"].size(), 3u);  // no written library: uncompared cells not judged
  EXPECT_TRUE(unfoundFormats(r).empty());
}

TEST(Coverage, CellsWithoutTimingArePlannedOrRefusedWithTheReason) {
  CoverageReport r = coverage(kindsOptions({}));
  std::map<std::string, const CellCoverage *> by_name;
  for (const CellCoverage &c : r.cells) by_name[c.cell] = &c;
  const CellCoverage &conb = *by_name.at("sky130_fd_sc_hd__conb_1");
  EXPECT_TRUE(conb.supported()) << conb.message;
  EXPECT_EQ(conb.decks, 1u);  // its one leakage state
  const CellCoverage &bleeder = *by_name.at("sky130_fd_sc_hd__lpflow_bleeder_1");
  EXPECT_EQ(bleeder.reason, "no_delay_arc");
  EXPECT_NE(bleeder.message.find("pin SHORT"), std::string::npos) << bleeder.message;
  EXPECT_NE(bleeder.message.find("input-transition grid"), std::string::npos);
}

// One cell of the kit's tt Liberty planned as coverage plans it, its
// netlist read from `netlist`.
size_t planKitCell(const std::string &cell, const std::string &netlist, std::string *cell_file) {
  Library kit = readLiberty(kitTtLib(), {cell});
  Corner corner = Corner::resolve("tt_025C_1v80", pdkRoot());
  std::string work = ::testing::TempDir() + "aproscal_untimed_plan";
  Bench bench(ToolPaths::locate(), corner, Accuracy{}, netlist, work, kit);
  size_t decks = planCellDecks(bench, *kit.cell(cell), CharacterizeOptions{});
  if (cell_file) *cell_file = readFile(bench.netlistFile(cell));
  return decks;
}

TEST(Coverage, KitCellsWithoutTimingPlanTheirPinsAndStates) {
  const std::string kit_spice = KitPaths{pdkRoot()}.spice();
  std::string text;
  EXPECT_EQ(planKitCell("sky130_fd_sc_hd__conb_1", kit_spice, nullptr), 1u);
  EXPECT_EQ(planKitCell("sky130_fd_sc_hd__lpflow_decapkapwr_3", kit_spice, nullptr), 1u);
  // SHORT's capacitance deck and its two states.
  EXPECT_EQ(planKitCell("sky130_fd_sc_hd__lpflow_bleeder_1", kit_spice, nullptr), 3u);
  // The spare cell's netlist carries the cells it instantiates.
  EXPECT_EQ(planKitCell("sky130_fd_sc_hd__macro_sparecell", kit_spice, &text), 1u);
  for (const char *sub : {"nand2_2", "nor2_2", "inv_2", "conb_1"})
    EXPECT_NE(text.find(".subckt sky130_fd_sc_hd__" + std::string(sub) + " "),
              std::string::npos) << sub;
}

TEST(Coverage, DeviceAreaWithoutItsUnitIsRefused) {
  // The kit's diode_2 line as the kit writes it (area and perimeter without
  // their p and u) and with them.
  const std::string dir = ::testing::TempDir() + "aproscal_untimed_diode";
  makeDirs(dir);
  auto netlist = [&](const std::string &name, const std::string &geometry) {
    std::string path = dir + "/" + name + ".spice";
    writeFileAtomic(path, ".subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR\n"
                          "XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 " + geometry + "\n"
                          ".ends\n");
    return path;
  };
  try {
    planKitCell("sky130_fd_sc_hd__diode_2", netlist("bare", "perim=2.64e+06 area=4.347e+11"),
                nullptr);
    ADD_FAILURE() << "diode_2 with a bare area was planned";
  } catch (const Unsupported &u) {
    EXPECT_EQ(u.reason(), "no_delay_arc");
    EXPECT_NE(std::string(u.what()).find("unit suffix"), std::string::npos) << u.what();
  }
  // DIODE's capacitance deck and its two states.
  EXPECT_EQ(planKitCell("sky130_fd_sc_hd__diode_2",
                        netlist("units", "perim=2.64e+06u area=4.347e+11p"), nullptr),
            3u);
}

TEST(Coverage, WrittenLibrariesCountCellsAndProveClaimedFormats) {
  // The Monte Carlo's LVF library holds NLDM, power, leakage and LVF sigma,
  // but no CCS: the two formats `characterize --ccs` claims are not found.
  CoverageReport r = coverage(kindsOptions({kCases + "/aproscal__tt_025C_1v80_lvf.lib"}));
  Json j = coverageJson(r);
  EXPECT_EQ(j["cells_characterized"].number(), 0);  // inv_1 is not in it
  EXPECT_TRUE(missingIds(j).count("todo.uncompared_cells"));
  std::vector<std::string> unfound = unfoundFormats(r);
  ASSERT_EQ(unfound.size(), 2u);
  EXPECT_NE(unfound[0].find("(ccs)"), std::string::npos);
  EXPECT_NE(unfound[1].find("(driver_waveform)"), std::string::npos);
  for (const char *id : {"nldm", "power", "leakage", "lvf_sigma"})
    EXPECT_TRUE(r.written_formats.count(id)) << id;
}

TEST(Coverage, FormatCatalogueNamesLibertyGroups) {
  EXPECT_EQ(formatOf("ocv_sigma_cell_rise")->id, "lvf_sigma");
  EXPECT_EQ(formatOf("ocv_std_dev_cell_rise")->id, "lvf_moments");
  EXPECT_EQ(formatOf("receiver_capacitance1_rise")->id, "ccs");
  EXPECT_EQ(formatOf("ccsn_first_stage")->id, "ccs_noise");
  EXPECT_EQ(formatOf("cell_leakage_power")->id, "leakage");
  EXPECT_EQ(formatOf("pin"), nullptr);
  EXPECT_EQ(formatOf("ocv_sigma"), nullptr);
}

}  // namespace
}  // namespace aproscal
