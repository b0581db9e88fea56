#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <string>

#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "sta/Sta.hh"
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

TEST(LibertyWriter, FlopGroupRoundTrip) {
  Library lib = readLiberty(kCases + "/small.lib");
  Flop f;
  f.state = "IQ";
  f.state_n = "IQ_N";
  f.clocked_on = "CLK";
  f.next_state = "D";
  f.clear = "!RESET_B";
  lib.cells[0].ff = f;
  std::ostringstream text;
  writeLiberty(lib, text);
  EXPECT_NE(text.str().find("ff (\"IQ\", \"IQ_N\") {"), std::string::npos) << text.str();
  EXPECT_EQ(text.str().find("preset"), std::string::npos);  // absent attributes are not written
  Library back = readLibertyText(text.str(), "roundtrip.lib");
  ASSERT_TRUE(back.cells[0].ff.has_value());
  EXPECT_EQ(back.cells[0].ff->clocked_on, "CLK");
  EXPECT_EQ(back.cells[0].ff->next_state, "D");
  EXPECT_EQ(back.cells[0].ff->clear, "!RESET_B");
  EXPECT_EQ(back.cells[0].ff->state_n, "IQ_N");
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

const TimingArc &ccsArc(const Library &lib) {
  return lib.cells.at(0).pin("Y")->timing.at(0);
}

TEST(LibertyReader, ReadsCcsCurrentsReceiverCapsAndDriverWaveformInSi) {
  Library lib = readLiberty(kCases + "/ccs_small.lib");
  const TableTemplate *tmpl = lib.tableTemplate("ccs_tmpl");
  ASSERT_NE(tmpl, nullptr);
  EXPECT_EQ(tmpl->kind, "output_current_template");
  EXPECT_EQ(tmpl->variables.at(2), "time");
  EXPECT_TRUE(tmpl->indices.empty());
  const TimingArc &arc = ccsArc(lib);
  ASSERT_EQ(arc.output_current_rise.vectors.size(), 4u);
  ASSERT_EQ(arc.output_current_fall.vectors.size(), 4u);
  EXPECT_EQ(arc.output_current_rise.template_name, "ccs_tmpl");
  const CurrentVector &r = arc.output_current_rise.vectors[1];
  EXPECT_NEAR(r.slew, 0.01e-9, 1e-21);
  EXPECT_NEAR(r.load, 0.01e-12, 1e-27);
  EXPECT_NEAR(r.reference_time, 0.005e-9, 1e-21);
  ASSERT_EQ(r.times.size(), 4u);
  EXPECT_NEAR(r.times[0], 1e-11, 1e-23);
  EXPECT_NEAR(r.currents[1], 5e-4, 1e-15);
  EXPECT_NEAR(arc.output_current_fall.vectors[3].currents[1], -4e-4, 1e-15);
  const Table *rc = arc.table("receiver_capacitance1_rise");
  ASSERT_NE(rc, nullptr);
  EXPECT_NEAR(rc->at(0, 0), 2e-15, 1e-27);
  EXPECT_NEAR(rc->index_1[1], 0.1e-9, 1e-21);
  EXPECT_NE(arc.table("receiver_capacitance2_fall"), nullptr);
  const DriverWaveform *w = lib.driverWaveform("inv_rise");
  ASSERT_NE(w, nullptr);
  EXPECT_EQ(w->table.index_2.size(), 5u);
  EXPECT_DOUBLE_EQ(w->table.index_2[1], 0.25);
  EXPECT_NEAR(w->table.at(1, 4), 0.16e-9, 1e-21);
  const auto &flags = lib.cells[0].pin("A")->flags;
  EXPECT_NE(std::find(flags.begin(), flags.end(),
                      std::make_pair(std::string("driver_waveform_rise"),
                                     std::string("inv_rise"))),
            flags.end());
}

void expectSameCurrents(const CurrentTable &a, const CurrentTable &b) {
  EXPECT_EQ(a.template_name, b.template_name);
  ASSERT_EQ(a.vectors.size(), b.vectors.size());
  for (size_t i = 0; i < a.vectors.size(); ++i) {
    const CurrentVector &x = a.vectors[i], &y = b.vectors[i];
    EXPECT_DOUBLE_EQ(x.slew, y.slew);
    EXPECT_DOUBLE_EQ(x.load, y.load);
    EXPECT_DOUBLE_EQ(x.reference_time, y.reference_time);
    EXPECT_EQ(x.times, y.times);
    EXPECT_EQ(x.currents, y.currents);
  }
}

std::string writeText(const Library &lib) {
  std::ostringstream text;
  writeLiberty(lib, text);
  return text.str();
}

TEST(LibertyWriter, CcsRoundTripKeepsTheModel) {
  Library lib = readLiberty(kCases + "/ccs_small.lib");
  Library back = readLibertyText(writeText(lib), "ccs_roundtrip.lib");
  const TimingArc &a = ccsArc(lib), &b = ccsArc(back);
  expectSameCurrents(a.output_current_rise, b.output_current_rise);
  expectSameCurrents(a.output_current_fall, b.output_current_fall);
  ASSERT_EQ(a.tables.size(), b.tables.size());
  for (size_t i = 0; i < a.tables.size(); ++i) {
    EXPECT_EQ(a.tables[i].first, b.tables[i].first);
    EXPECT_EQ(a.tables[i].second.values, b.tables[i].second.values);
    EXPECT_EQ(a.tables[i].second.index_1, b.tables[i].second.index_1);
  }
  ASSERT_EQ(back.driver_waveforms.size(), 1u);
  EXPECT_EQ(back.driver_waveforms[0].name, "inv_rise");
  EXPECT_EQ(back.driver_waveforms[0].table.values, lib.driver_waveforms[0].table.values);
  EXPECT_EQ(back.driver_waveforms[0].table.index_2, lib.driver_waveforms[0].table.index_2);
  EXPECT_EQ(back.tableTemplate("ccs_tmpl")->variables,
            lib.tableTemplate("ccs_tmpl")->variables);
  EXPECT_EQ(back.cells[0].pin("A")->flags, lib.cells[0].pin("A")->flags);
}

TEST(LibertyWriter, CcsUnitsScaleCurrentsAndReceiverCaps) {
  Library lib = readLiberty(kCases + "/ccs_small.lib");
  lib.units.setUnit(Quantity::Current, "1uA", "test");
  lib.units.setCapacitiveLoadUnit(1, "ff", "test");
  std::string text = writeText(lib);
  EXPECT_NE(text.find("values (\"100, 500, 300, 10\");"), std::string::npos) << text;
  EXPECT_NE(text.find("\"2, 2.1\""), std::string::npos) << text;
}

TEST(LibertyWriter, RejectsVectorWithMismatchedLengths) {
  Library lib = readLiberty(kCases + "/ccs_small.lib");
  lib.cells[0].pin("Y")->timing[0].output_current_fall.vectors[2].currents.pop_back();
  try {
    writeText(lib);
    FAIL() << "a vector with 4 times and 3 currents was written";
  } catch (const Error &e) {
    std::string msg = e.what();
    EXPECT_NE(msg.find("cell 'inv'"), std::string::npos) << msg;
    EXPECT_NE(msg.find("output_current_fall"), std::string::npos) << msg;
    EXPECT_NE(msg.find("ccs_tmpl"), std::string::npos) << msg;
  }
  lib.cells[0].pin("Y")->timing[0].output_current_fall.vectors[2].times.clear();
  lib.cells[0].pin("Y")->timing[0].output_current_fall.vectors[2].currents.clear();
  EXPECT_THROW(writeText(lib), Error);
}

TEST(LibertyWriter, OpenStaReadsCcsRoundTripSilently) {
  Library lib = readLiberty(kCases + "/ccs_small.lib");
  std::string dir = ::testing::TempDir() + "aproscal_ccs_sta";
  writeLibertyFile(lib, dir + "/ccs_small_roundtrip.lib");
  StaOutput out = runStaSilent(dir, "read_ccs", "read_liberty ccs_small_roundtrip.lib\n");
  EXPECT_EQ(out.warnings, 0) << out.text;
  EXPECT_EQ(out.errors, 0) << out.text;
}

TEST(LibertyWriter, CellsWithoutTimingRoundTripAndOpenStaReadsThemSilently) {
  const std::set<std::string> names = {"sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__decap_3",
                                       "sky130_fd_sc_hd__diode_2",
                                       "sky130_fd_sc_hd__lpflow_decapkapwr_3"};
  Library kit = readLiberty(kitTtLib(), names);
  Library lib = librarySkeleton(kit, "untimed", KitPaths{pdkRoot()}.lef());
  for (Cell &c : lib.cells) c.cell_leakage_power = 1e-12;
  Cell &diode = *lib.cell("sky130_fd_sc_hd__diode_2");
  diode.leakage_power = {LeakagePower{"DIODE", "", 1.5e-12}, LeakagePower{"!DIODE", "", 0.5e-12}};
  Pin &pin = *diode.pin("DIODE");
  pin.capacitance = pin.rise_capacitance = pin.fall_capacitance = 0.5e-15;
  std::string dir = ::testing::TempDir() + "aproscal_untimed_sta";
  writeLibertyFile(lib, dir + "/untimed.lib");
  Library back = readLiberty(dir + "/untimed.lib");
  ASSERT_EQ(back.cells.size(), 4u);
  const Cell &conb = *back.cell("sky130_fd_sc_hd__conb_1");
  EXPECT_EQ(conb.pin("HI")->function, "1");
  EXPECT_EQ(conb.pin("LO")->function, "0");
  EXPECT_EQ(conb.pin("HI")->power_down_function, "!VPWR");
  EXPECT_TRUE(conb.leakage_power.empty());
  EXPECT_DOUBLE_EQ(*conb.cell_leakage_power, 1e-12);
  EXPECT_NEAR(*conb.area, 3.7536, 1e-9);  // from the kit's LEF
  EXPECT_TRUE(back.cell("sky130_fd_sc_hd__decap_3")->pins.empty());
  EXPECT_EQ(back.cell("sky130_fd_sc_hd__lpflow_decapkapwr_3")->pg_pins.size(), 5u);
  EXPECT_NEAR(*back.cell("sky130_fd_sc_hd__diode_2")->pin("DIODE")->capacitance, 0.5e-15, 1e-24);
  EXPECT_EQ(back.cell("sky130_fd_sc_hd__diode_2")->leakage_power.size(), 2u);
  StaOutput out = runStaSilent(dir, "read_untimed", "read_liberty untimed.lib\n");
  EXPECT_EQ(out.warnings, 0) << out.text;
  EXPECT_EQ(out.errors, 0) << out.text;
}

TEST(KitLiberty, ReadsNormalizedDriverWaveform) {
  Library kit = readLiberty(kitTtLib(), {kInv});
  const DriverWaveform *ramp = kit.driverWaveform("ramp");
  ASSERT_NE(ramp, nullptr);
  EXPECT_EQ(ramp->table.index_1.size(), 8u);
  EXPECT_EQ(ramp->table.index_2.size(), 3u);
  EXPECT_NEAR(ramp->table.at(7, 2), 2.5e-9, 1e-18);
  EXPECT_DOUBLE_EQ(ramp->table.index_2.back(), 1.0);
}

}  // namespace
}  // namespace aproscal
