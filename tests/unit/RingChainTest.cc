// Chain mode: Liberty leakage per state and stage, stage energy, and the
// in-ring stage points.
#include <gtest/gtest.h>

#include "methods/chain/ChainPower.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

Table table2(double v00, double v01, double v10, double v11) {
  Table t;
  t.template_name = "power_outputs_1";
  t.index_1 = {0.01e-9, 0.05e-9};
  t.index_2 = {1e-15, 3e-15};
  t.values = {v00, v01, v10, v11};
  return t;
}

Library libWithInverter() {
  Library lib;
  lib.templates.push_back({"power_lut_template", "power_outputs_1",
                           {"input_transition_time", "total_output_net_capacitance"}, {}});
  Cell c;
  c.name = "inv";
  c.leakage_power = {{"!A", "", 3e-12}, {"A", "", 12e-12}};
  Pin a, y;
  a.name = "A", a.direction = "input", a.capacitance = 2e-15;
  y.name = "Y", y.direction = "output", y.function = "(!A)";
  InternalPower k;  // KAPWR
  k.related_pin = "A", k.related_pg_pin = "KAPWR";
  k.rise_power = table2(8e-15, 9e-15, 8.4e-15, 9.4e-15);
  k.fall_power = table2(-4e-15, -5e-15, -4.4e-15, -5.4e-15);
  InternalPower v = k;  // VPWR: tiny, cancels
  v.related_pg_pin = "VPWR";
  v.rise_power = table2(-1e-16, -1e-16, -1e-16, -1e-16);
  v.fall_power = table2(1e-16, 1e-16, 1e-16, 1e-16);
  y.internal_power = {k, v};
  c.pins = {a, y};
  lib.cells.push_back(c);
  Cell g;
  g.name = "iso";
  Pin ga;
  ga.name = "A", ga.direction = "input", ga.capacitance = 1e-15;
  g.pins = {ga};
  lib.cells.push_back(g);
  return lib;
}

TEST(RingChain, LeakagePerStateAndPerChain) {
  Library lib = libWithInverter();
  const Cell &inv = lib.cells[0];
  EXPECT_DOUBLE_EQ(stateLeakage(inv, {{"A", false}}), 3e-12);
  EXPECT_DOUBLE_EQ(stateLeakage(inv, {{"A", true}}), 12e-12);
  EXPECT_DOUBLE_EQ(stateAveragedLeakage(inv), 7.5e-12);
  // 11 stages from a low gate output: six at A=0, five at A=1.
  std::vector<bool> lv;
  for (int k = 0; k < 11; ++k) lv.push_back(k % 2 == 1);
  EXPECT_NEAR(chainLeakagePerStage(inv, "A", lv), (6 * 3e-12 + 5 * 12e-12) / 11, 1e-24);
  Cell none = inv;
  none.leakage_power.clear();
  EXPECT_THROW(stateLeakage(none, {{"A", true}}), Error);
}

TEST(RingChain, StageEnergyIsInternalRiseFallPlusCV2) {
  Library lib = libWithInverter();
  const Cell &inv = lib.cells[0];
  InverterPins pins{"inv", "A", "Y"};
  StagePoint p;
  p.slew_in_rise = 0.01e-9;  // output falls: fall_power row 0
  p.slew_in_fall = 0.05e-9;  // output rises: rise_power row 1
  p.load = 2e-15;            // halfway between the load indices
  StageEnergy e = stageEnergy(lib, inv, pins, p, 1.8);
  EXPECT_NEAR(e.internal_rise, 8.9e-15 - 1e-16, 1e-24);
  EXPECT_NEAR(e.internal_fall, -4.5e-15 + 1e-16, 1e-24);
  EXPECT_NEAR(e.load, 2e-15 * 1.8 * 1.8, 1e-27);
  EXPECT_NEAR(e.total(), 8.8e-15 - 4.4e-15 + 6.48e-15, 1e-24);
  StageEnergy two = chainEnergy(lib, inv, pins, {p, p}, 1.8);
  EXPECT_NEAR(two.total(), 2 * e.total(), 1e-24);
  InverterPins wrong{"inv", "B", "Y"};
  EXPECT_THROW(stageEnergy(lib, inv, wrong, p, 1.8), Error);
}

TEST(RingChain, StagePointsFollowTheRing) {
  Library lib = libWithInverter();
  RingSpec ring;
  ring.inv = {"inv", "A", "Y"};
  ring.gate = {"iso", "A", "SLEEP", "X", false, false};
  ring.n = 3;
  RingTiming t;
  t.n = 3;
  t.gate_slew = {30e-12, 25e-12};
  t.stage_slews = {{20e-12, 18e-12}, {21e-12, 19e-12}, {15e-12, 14e-12}};
  t.stages = {{1, 1}, {1, 1}, {1, 1}};
  std::vector<StagePoint> p = ringStagePoints(t, lib.cells[0], lib.cells[1], ring);
  ASSERT_EQ(p.size(), 3u);
  EXPECT_DOUBLE_EQ(p[0].slew_in_rise, 30e-12);  // driven by the gate
  EXPECT_DOUBLE_EQ(p[0].slew_in_fall, 25e-12);
  EXPECT_DOUBLE_EQ(p[1].slew_in_rise, 20e-12);  // driven by stage 1
  EXPECT_DOUBLE_EQ(p[2].slew_in_fall, 19e-12);
  EXPECT_DOUBLE_EQ(p[0].load, 2e-15);           // the next inverter
  EXPECT_DOUBLE_EQ(p[2].load, 1e-15);           // the gate's data pin
}

}  // namespace
}  // namespace aproscal
