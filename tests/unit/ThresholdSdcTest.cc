// The threshold bench's stated conditions against its decks and its OpenSTA
// script: capture periods read from hand-made launch and clock sources, the
// report's periods against them, and the POCV script's input transition and
// load against the stated ones. No ngspice, no OpenSTA.
#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include "methods/threshold/ThresholdSdc.hh"
#include "sta/SdcCheck.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Json.hh"

namespace aproscal {
namespace {

// A rising launch at 0.6 ns (50 % of 1.8 V) captured at 1.1 ns, a re-clock
// at 1.9 ns, a falling launch at 2.4 ns captured at 3.0 ns: periods 500 ps
// and 600 ps. The clock's source goes on over a continuation line.
const char *kDeck =
    "* threshold deck for the test\n"
    ".param vdd=1.8\n"
    "VL launch 0 PWL(0 0 5.9e-10 0 6.1e-10 1.8 2.39e-09 1.8 2.41e-09 0)\n"
    "VC clk 0 PWL(0 0 9e-11 0 1.1e-10 1.8 3.4e-10 1.8 3.6e-10 0 1.09e-09 0 1.11e-09 1.8\n"
    "+ 1.34e-09 1.8 1.36e-09 0 1.89e-09 0 1.91e-09 1.8 2.14e-09 1.8 2.16e-09 0\n"
    "+ 2.99e-09 0 3.01e-09 1.8 3.24e-09 1.8 3.26e-09 0)\n"
    ".end\n";

// The POCV script as tcl/mc_pocv.tcl is filled: 20 ps, 2.45234 fF.
const char *kTcl =
    "read_liberty lvf.lib\n"
    "sta::set_pocv_mode normal\n"
    "set_cmd_units -time ns -capacitance pF\n"
    "set_input_transition 0.02 [all_inputs]\n"
    "set_load 0.00245234 [all_outputs]\n"
    "report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -digits 6\n";

constexpr double kTransition = 20e-12, kLoad = 2.45234e-15;

bool mentions(const std::vector<std::string> &lines, const std::string &what) {
  for (const std::string &l : lines)
    if (l.find(what) != std::string::npos) return true;
  return false;
}

TEST(ThresholdSdc, CapturePeriodsOfARisingAndAFallingLaunch) {
  std::vector<double> p = capturePeriods(kDeck, "deck_a.sp");
  ASSERT_EQ(p.size(), 2u);
  EXPECT_NEAR(p[0], 500e-12, 1e-18);  // rising launch, the re-clock ignored
  EXPECT_NEAR(p[1], 600e-12, 1e-18);  // falling launch: the first rising clock after it
}

TEST(ThresholdSdc, AnAbsentSourceThrowsNamingTheDeck) {
  std::string no_clock = "* deck\nVL launch 0 PWL(0 0 1e-10 1.8)\n.end\n";
  try {
    capturePeriods(no_clock, "deck_b.sp");
    FAIL() << "a deck without the clock source must throw";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("deck_b.sp"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("VC clk"), std::string::npos);
  }
  EXPECT_THROW(capturePeriods("* deck\nVC clk 0 PWL(0 0 1e-10 1.8)\n", "d"), Error);
  EXPECT_THROW(capturePeriods("VL launch 0 PWL(0 0 1n 1.8)\nVC clk 0 PWL(0 0 2e-9 1.8)\n", "d"),
               Error);  // a SPICE suffix is not read as a plain number
}

TEST(ThresholdSdc, StatedPeriodsThatTheDecksRunAgree) {
  std::vector<double> decks = capturePeriods(kDeck, "deck_a.sp");
  // Decks of two chain groups repeat their periods; the report states each once.
  decks.insert(decks.end(), decks.begin(), decks.end());
  EXPECT_TRUE(periodMismatches({500e-12, 600e-12}, decks, kDeckPeriodTolerance).empty());
  // The 10 digits the report prints: within the tolerance.
  EXPECT_TRUE(periodMismatches({5.000000001e-10, 600e-12}, decks, kDeckPeriodTolerance).empty());
}

TEST(ThresholdSdc, AStatedPeriodOneInAThousandOffFails) {
  std::vector<double> decks = capturePeriods(kDeck, "deck_a.sp");
  std::vector<std::string> m =
      periodMismatches({500e-12 * (1 + 1e-3), 600e-12}, decks, kDeckPeriodTolerance);
  ASSERT_EQ(m.size(), 2u);  // the planted period, and the deck's 500 ps it displaced
  EXPECT_TRUE(mentions(m, "the report states the period 5.005e-10 s"));
  EXPECT_TRUE(mentions(m, "a deck runs the period 5e-10 s"));
}

TEST(ThresholdSdc, ADeckPeriodTheReportDoesNotStateFails) {
  std::vector<double> decks = capturePeriods(kDeck, "deck_a.sp");
  std::vector<std::string> m = periodMismatches({500e-12}, decks, kDeckPeriodTolerance);
  ASSERT_EQ(m.size(), 1u);
  EXPECT_TRUE(mentions(m, "a deck runs the period 6e-10 s"));
  EXPECT_TRUE(mentions(m, "the report does not state it"));
}

TEST(ThresholdSdc, ThePocvScriptAgreesWithTheStatedConditions) {
  EXPECT_TRUE(sdcMismatches(kTcl, kTransition, kLoad, "pocv_rise.tcl").empty());
}

TEST(ThresholdSdc, AnInputTransitionOneInAThousandOffFails) {
  std::vector<std::string> m =
      sdcMismatches(kTcl, kTransition * (1 + 1e-3), kLoad, "pocv_rise.tcl");
  ASSERT_EQ(m.size(), 1u);
  EXPECT_TRUE(mentions(m, "pocv_rise.tcl line 4: set_input_transition 0.02"));
}

TEST(ThresholdSdc, ALoadOffFails) {
  std::vector<std::string> m =
      sdcMismatches(kTcl, kTransition, kLoad * (1 + 1e-3), "pocv_fall.tcl");
  ASSERT_EQ(m.size(), 1u);
  EXPECT_TRUE(mentions(m, "pocv_fall.tcl line 5: set_load 0.00245234"));
  std::string no_load = "set_cmd_units -time ns -capacitance pF\n"
                        "set_input_transition 0.02 [all_inputs]\n";
  EXPECT_TRUE(mentions(sdcMismatches(no_load, kTransition, kLoad, "t.tcl"), "no set_load"));
}

// Picoseconds and femtofarads are read as what they say; a script without
// the units line, or with a unit it cannot name, throws.
TEST(ThresholdSdc, ScriptUnitsAreReadAsTheySay) {
  std::string ps = "set_cmd_units -time ps -capacitance fF\n"
                   "set_input_transition 20 [all_inputs]\n"
                   "set_load 2.45234 [all_outputs]\n";
  EXPECT_TRUE(sdcMismatches(ps, kTransition, kLoad, "ps.tcl").empty());
  // The same numbers read as ns and pF would be 1000 times too large.
  EXPECT_FALSE(sdcMismatches(ps, kTransition * 1e3, kLoad * 1e3, "ps.tcl").empty());
  std::string none = "set_input_transition 0.02 [all_inputs]\nset_load 0.00245234 [all_outputs]\n";
  try {
    sdcMismatches(none, kTransition, kLoad, "none.tcl");
    FAIL() << "a value before any set_cmd_units must throw";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("none.tcl line 1"), std::string::npos);
  }
  std::string odd = "set_cmd_units -time fortnights -capacitance pF\n";
  EXPECT_THROW(sdcMismatches(odd, kTransition, kLoad, "odd.tcl"), Error);
}

// A report against a work dir written here: pass1/*.sp and both POCV
// scripts, the work dir relative to the root.
TEST(ThresholdSdc, AReportAgainstItsWorkDir) {
  std::string root = (std::filesystem::temp_directory_path() / "aproscal_threshold_sdc").string();
  std::filesystem::remove_all(root);
  writeFileAtomic(root + "/run/work/pass1/threshold_p1_d0_g0.sp", kDeck);
  writeFileAtomic(root + "/run/work/pocv_rise.tcl", kTcl);
  writeFileAtomic(root + "/run/work/pocv_fall.tcl", kTcl);
  auto report = [](double period, double load) {
    Json points = Json::array().push(Json::object().set("period_s", period).set("count", 3));
    Json fall = Json::array().push(Json::object().set("period_s", 600e-12).set("count", 5));
    return Json::object().set("work_dir", "run/work")
        .set("pocv_input_transition_s", kTransition).set("pocv_load_f", load)
        .set("edges", Json::array().push(Json::object().set("points", points))
                          .push(Json::object().set("points", fall)));
  };
  EXPECT_TRUE(thresholdSdcMismatches(report(500e-12, kLoad), root).empty());
  std::vector<std::string> m = thresholdSdcMismatches(report(500.5e-12, kLoad * 1.001), root);
  EXPECT_EQ(m.size(), 4u);  // the period both ways, and the load in each script
  EXPECT_TRUE(mentions(m, "pocv_fall.tcl line 5: set_load"));
  std::filesystem::remove(root + "/run/work/pocv_fall.tcl");  // stated, not run
  EXPECT_TRUE(mentions(thresholdSdcMismatches(report(500e-12, kLoad), root), "absent"));
  EXPECT_THROW(thresholdSdcMismatches(report(500e-12, kLoad), root + "/absent"), Error);
  std::filesystem::remove_all(root);
}

}  // namespace
}  // namespace aproscal
