#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <cmath>
#include <sstream>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {

TEST(LibertyReader, ReadsSmallLibraryInSi) {
  Library lib = readLiberty(kCases + "/small.lib");
  EXPECT_EQ(lib.name, "small");
  ASSERT_EQ(lib.cells.size(), 1u);
  const Cell &c = lib.cells[0];
  EXPECT_DOUBLE_EQ(*c.area, 3.75);
  EXPECT_NEAR(*c.pin("A")->capacitance, 2e-15, 1e-27);
  const TimingArc &t = c.pin("Y")->timing.at(0);
  EXPECT_EQ(t.timing_sense, "negative_unate");
  EXPECT_EQ(t.timing_type, "combinational");
  const Table *cr = t.table("cell_rise");
  ASSERT_NE(cr, nullptr);
  EXPECT_NEAR(cr->index_1[1], 0.1e-9, 1e-21);
  EXPECT_NEAR(cr->index_2[1], 0.01e-12, 1e-27);
  EXPECT_NEAR(cr->at(1, 1), 0.030e-9, 1e-21);
  EXPECT_NEAR(c.leakage_power[1].value, 1.5e-9, 1e-21);
  EXPECT_DOUBLE_EQ(lib.voltage("VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(lib.headerNumber("slew_upper_threshold_pct_rise"), 80.0);
}

void expectMalformed(const std::string &file, const std::string &line_tag,
                     const std::string &what) {
  try {
    readLiberty(kCases + "/" + file);
    FAIL() << file << " was accepted";
  } catch (const Error &e) {
    std::string msg = e.what();
    EXPECT_NE(msg.find(file + ":" + line_tag), std::string::npos) << msg;
    EXPECT_NE(msg.find(what), std::string::npos) << msg;
  }
}

TEST(LibertyReader, MalformedFilesNameFileLineAndExpectation) {
  expectMalformed("malformed_unclosed.lib", "3", "never closed");
  expectMalformed("malformed_values.lib", "14", "not a number");
  expectMalformed("malformed_colon.lib", "2", "expected ':' or '('");
}

TEST(LibertyWriter, RoundTripKeepsEveryValue) {
  Library lib = readLiberty(kCases + "/small.lib");
  std::ostringstream text;
  writeLiberty(lib, text);
  Library back = readLibertyText(text.str(), "roundtrip.lib");
  const Table *a = lib.cells[0].pin("Y")->timing[0].table("cell_rise");
  const Table *b = back.cells[0].pin("Y")->timing[0].table("cell_rise");
  ASSERT_NE(b, nullptr);
  EXPECT_EQ(a->index_1, b->index_1);
  EXPECT_EQ(a->index_2, b->index_2);
  for (size_t i = 0; i < a->values.size(); ++i)
    EXPECT_NEAR(a->values[i], b->values[i], 1e-9 * std::fabs(a->values[i]));
  EXPECT_EQ(back.cells[0].leakage_power.size(), 2u);
  EXPECT_EQ(back.headerText("slew_derate_from_library"), "1");
  EXPECT_DOUBLE_EQ(back.units.scale(Quantity::Time), 1e-9);
  EXPECT_EQ(back.cells[0].pg_pins[0].pg_type, "primary_power");
}

TEST(LibertyWriter, UnitChangeScalesWrittenNumbers) {
  Library lib = readLiberty(kCases + "/small.lib");
  lib.units.setUnit(Quantity::Time, "1ps", "test");
  std::ostringstream text;
  writeLiberty(lib, text);
  EXPECT_NE(text.str().find("\"10, 20\""), std::string::npos) << text.str();
}

TEST(KitLiberty, HeaderConventionsAndLpflowCells) {
  std::set<std::string> cells(lpflowCells().begin(), lpflowCells().end());
  Library kit = readLiberty(kitTtLib(), cells);
  EXPECT_EQ(kit.cells.size(), 8u);
  EXPECT_DOUBLE_EQ(kit.headerNumber("slew_lower_threshold_pct_rise"), 20.0);
  EXPECT_DOUBLE_EQ(kit.headerNumber("input_threshold_pct_fall"), 50.0);
  EXPECT_DOUBLE_EQ(kit.headerNumber("slew_derate_from_library"), 1.0);
  EXPECT_DOUBLE_EQ(kit.voltage("KAPWR"), 1.8);
  EXPECT_DOUBLE_EQ(kit.units.scale(Quantity::Capacitance), 1e-12);
  const Cell *inv = kit.cell(kInv);
  ASSERT_NE(inv, nullptr);
  const PgPin *ka = inv->pgPin("KAPWR");
  ASSERT_NE(ka, nullptr);
  EXPECT_EQ(ka->pg_type, "backup_power");
  EXPECT_EQ(inv->pin("Y")->related_power_pin, "KAPWR");
  EXPECT_EQ(inv->pin("Y")->function, "(!A)");
  const Table *g = inv->pin("Y")->timing[0].table("cell_rise");
  EXPECT_EQ(g->index_1.size(), 7u);
  EXPECT_NEAR(g->index_2.back(), 0.191355e-12, 1e-18);
  const Cell *latch = kit.cell("sky130_fd_sc_hd__lpflow_inputisolatch_1");
  ASSERT_TRUE(latch->latch.has_value());
  EXPECT_EQ(latch->latch->enable, "SLEEP_B");
  EXPECT_EQ(latch->latch->data_in, "D");
  EXPECT_NEAR(*latch->pin("Q")->max_capacitance, 0.162058e-12, 1e-18);
}

}  // namespace
}  // namespace aproscal
