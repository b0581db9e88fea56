// The specification checks on a library that matches the kit by
// construction (the kit's own header and cell), and one planted mismatch of
// each kind failing: a threshold, a default_* attribute, a derate, a supply,
// a pin limit, an RC corner, an input transition and a load; and no Tcl
// script of the project applies a timing derate.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <filesystem>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/LibertyReader.hh"
#include "sta/SdcCheck.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/Specification.hh"
#include "validate/WireRc.hh"

namespace aproscal {
namespace {

class Specification : public ::testing::Test {
protected:
  void SetUp() override {
    kit_ = readLiberty(kitTtLib(), {kInv});
    ours_ = kit_;
    ours_.name = "ours";
    ref_.kit = &kit_;
    ref_.corner = "tt_025C_1v80";
  }
  void setHeader(const std::string &attr, const std::string &value) {
    for (auto &h : ours_.header)
      if (h.first == attr) h.second = value;
  }
  Pin &pin(const std::string &name) { return *ours_.cell(kInv)->pin(name); }

  Library kit_, ours_;
  SpecReference ref_;
};

TEST_F(Specification, TheKitsOwnLibraryMatches) {
  EXPECT_TRUE(headerMismatches(ours_, ref_).empty());
  EXPECT_TRUE(derateMismatches(ours_, kit_).empty());
  EXPECT_TRUE(limitMismatches(ours_, kit_).empty());
}

TEST_F(Specification, APlantedThresholdFails) {
  setHeader("input_threshold_pct_rise", "40.000000000");
  ASSERT_EQ(headerMismatches(ours_, ref_).size(), 1u);
  EXPECT_NE(headerMismatches(ours_, ref_)[0].find("input_threshold_pct_rise"), std::string::npos);
}

TEST_F(Specification, APlantedDefaultAttributeFails) {
  setHeader("default_max_transition", "1.0");
  EXPECT_EQ(headerMismatches(ours_, ref_).size(), 1u);
  ours_ = kit_;
  ours_.header.erase(ours_.header.begin());  // delay_model left out
  EXPECT_EQ(headerMismatches(ours_, ref_).size(), 1u);
}

TEST_F(Specification, APlantedDerateFails) {
  ours_.header.emplace_back("k_process_cell_rise", "1.1");
  EXPECT_EQ(derateMismatches(ours_, kit_).size(), 1u);
  EXPECT_EQ(headerMismatches(ours_, ref_).size(), 1u);  // not a kit attribute either
}

TEST_F(Specification, APlantedSupplyFailsAndAStatedOnePasses) {
  ours_.setVoltage("KAPWR", 1.7);
  EXPECT_EQ(headerMismatches(ours_, ref_).size(), 1u);
  ref_.supplies["KAPWR"] = 1.7;  // as characterize --supply states it
  EXPECT_TRUE(headerMismatches(ours_, ref_).empty());
  ours_.voltage_map.emplace_back("VDD", 1.8);
  EXPECT_EQ(headerMismatches(ours_, ref_).size(), 1u);
  ref_.ccs = true;  // a CCS library's VDD at the corner's voltage
  EXPECT_TRUE(headerMismatches(ours_, ref_).empty());
}

TEST_F(Specification, ACornerTheKitLacksTakesItsNameAndPlantedOnesFail) {
  ref_.kit_corner = false;
  ref_.corner = "tt_100C_1v60";
  ref_.temperature = 100.0;
  ref_.voltage = 1.6;
  EXPECT_GE(headerMismatches(ours_, ref_).size(), 4u);  // nom_*, conditions, supplies
  ours_.setHeader("nom_temperature", "100");
  ours_.setHeader("nom_voltage", "1.6");
  ours_.setHeader("default_operating_conditions", "tt_100C_1v60");
  ours_.default_operating_conditions = "tt_100C_1v60";
  for (OperatingConditions &oc : ours_.operating_conditions) {
    oc.name = "tt_100C_1v60";
    oc.temperature = 100.0;
    oc.voltage = 1.6;
  }
  for (auto &v : ours_.voltage_map)
    if (v.second > 1.0) v.second = 1.6;
  EXPECT_TRUE(headerMismatches(ours_, ref_).empty());
}

TEST_F(Specification, APlantedPinLimitFails) {
  pin("Y").max_capacitance = *pin("Y").max_capacitance * 1.001;
  EXPECT_EQ(limitMismatches(ours_, kit_).size(), 1u);
  ours_ = kit_;
  pin("A").max_transition = *pin("A").max_transition * 0.999;
  EXPECT_EQ(limitMismatches(ours_, kit_).size(), 1u);
  ours_ = kit_;
  pin("Y").max_transition.reset();  // the output's limit left out
  EXPECT_EQ(limitMismatches(ours_, kit_).size(), 1u);
  ours_ = kit_;
  pin("A").max_capacitance = 1e-13;  // a limit the kit does not set
  EXPECT_EQ(limitMismatches(ours_, kit_).size(), 1u);
}

TEST(SpecificationRc, TheNominalWiresAtTheSsCornerFail) {
  std::string nom = readFile(kitTechLef(pdkRoot(), "nom"));
  std::string max = readFile(kitTechLef(pdkRoot(), "max"));
  // met1 of the nominal LEF: 0.125 ohm/square over 0.14 um, C unchanged.
  LayerRc m1 = readLayerRc(nom, "met1", "nom");
  EXPECT_TRUE(layerRcMismatches("met1", m1.ohm_per_um, m1.farad_per_um, nom, "nom").empty());
  std::vector<std::string> wrong =
      layerRcMismatches("met1", m1.ohm_per_um, m1.farad_per_um, max, "max");
  ASSERT_EQ(wrong.size(), 1u);
  EXPECT_NE(wrong[0].find("ohm/um"), std::string::npos);
  EXPECT_EQ(rcCornerOf("ss"), "max");
  EXPECT_EQ(rcCornerOf("ff"), "min");
  EXPECT_EQ(rcCornerOf("tt"), "nom");
  EXPECT_THROW(rcCornerOf("sf"), Error);
}

TEST(SpecificationSdc, APlantedInputTransitionInThePathsScriptFails) {
  // The timed paths' script as tcl/paths.tcl is filled: command units, then
  // the input transition and the load validate.json states (50 ps, 5 fF).
  const std::string good = "read_liberty x.lib\nset_cmd_units -time ns -capacitance pF\n"
                           "set_input_transition 0.05 [all_inputs]\n"
                           "set_load 0.005 [all_outputs]\n";
  EXPECT_TRUE(sdcMismatches(good, 50e-12, 5e-15, "paths.tcl").empty());
  std::string slew = good;
  slew.replace(slew.find("0.05 "), 5, "0.05005 ");
  EXPECT_EQ(sdcMismatches(slew, 50e-12, 5e-15, "paths.tcl").size(), 1u);
  std::string load = good;
  load.replace(load.find("0.005 "), 6, "0.005005 ");
  EXPECT_EQ(sdcMismatches(load, 50e-12, 5e-15, "paths.tcl").size(), 1u);
}

TEST(SpecificationDerate, NoTclScriptAppliesATimingDerate) {
  std::vector<std::string> scripts;
  for (const auto &e : std::filesystem::directory_iterator(ToolPaths::locate().tcl_dir))
    if (e.path().extension() == ".tcl") scripts.push_back(e.path().string());
  ASSERT_GE(scripts.size(), 5u);
  EXPECT_TRUE(derateCommands(scripts).empty());
  std::string planted = (std::filesystem::temp_directory_path() / "aproscal_derate.tcl").string();
  writeFileAtomic(planted, "set_timing_derate -late 1.05\n");
  EXPECT_EQ(derateCommands({planted}).size(), 1u);
}

}  // namespace
}  // namespace aproscal
