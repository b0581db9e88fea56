// aproscal coverage on tests/cases/coverage_kinds.lib: each cell kind the
// engine refuses is refused with the reason its code path gives, the
// missing items carry UNMET.md's ids, and the format catalogue matches what
// the project writes.
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <set>
#include <string>

#include "TestPaths.hh"

#include "char/Arcs.hh"
#include "char/Coverage.hh"
#include "liberty/Formats.hh"
#include "liberty/LibertyReader.hh"
#include "util/Error.hh"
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
      {"dlrtp_1", "clear_preset"},      {"edfxtp_1", "next_state_several_pins"}};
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
}

TEST(Coverage, ReportsCellsReasonsTimingTypesAndFormats) {
  CoverageReport r = coverage(kindsOptions({}));
  Json j = coverageJson(r);
  EXPECT_EQ(j["cells_total"].number(), 9);
  EXPECT_EQ(j["cells_supported"].number(), 1);
  EXPECT_EQ(j["timing_types_total"].number(), 5);
  EXPECT_EQ(j["timing_types_supported"].number(), 1);  // combinational
  std::map<std::string, double> counts;
  for (size_t i = 0; i < j["reasons"].size(); ++i)
    counts[j["reasons"][i]["id"].str()] = j["reasons"][i]["count"].number();
  EXPECT_EQ(counts, (std::map<std::string, double>{{"arcs_differ_from_reference", 1},
                                                   {"clear_preset", 2},
                                                   {"clock_gating_integrated_cell", 1},
                                                   {"next_state_several_pins", 1},
                                                   {"no_delay_arc", 1},
                                                   {"test_cell", 1},
                                                   {"three_state", 1}}));
  std::set<std::string> want = {
      "todo.cells.arcs_differ_from_reference", "todo.cells.clear_preset",
      "todo.cells.clock_gating_integrated_cell", "todo.cells.next_state_several_pins",
      "todo.cells.no_delay_arc", "todo.cells.test_cell", "todo.cells.three_state",
      "todo.timing.clear", "todo.timing.rising_edge", "todo.timing.three_state_enable",
      "todo.timing.three_state_disable", "todo.format.ccs_noise", "todo.format.ccs_power",
      "todo.format.lvf_moments", "todo.format.wire_load"};
  EXPECT_EQ(missingIds(j), want);
  EXPECT_EQ(j["owns"].size(), 3u);  // no written library: uncompared cells not judged
  EXPECT_TRUE(unfoundFormats(r).empty());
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
