// BeatCircuit: DUT roles from function strings, the rings, their Verilog and the plan.
#include <gtest/gtest.h>

#include "methods/beat/BeatCircuit.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

Pin pin(const std::string &name, const std::string &dir, const std::string &function = "") {
  Pin p;
  p.name = name;
  p.direction = dir;
  p.function = function;
  return p;
}

Cell cell(const std::string &name, std::vector<Pin> pins) {
  Cell c;
  c.name = name;
  c.pins = std::move(pins);
  return c;
}

// Ring B of `a` with DUT `name` placed at stage 3 as `placement`.
BeatRing placed(const BeatRing &a, const std::string &name, bool inverting,
                DutPlacement placement) {
  DutSpec d;
  d.cell = {"d", name, "A", inverting ? "Y" : "X", inverting, {}};
  d.placement = placement;
  return dutRing(a, d, 3);
}

// Function strings as the lpflow Liberty states them.
TEST(BeatCircuit, DutPlacementFromFunctions) {
  Cell inv4 = cell("inv4", {pin("A", "input"), pin("Y", "output", "(!A)")});
  DutSpec inv = dutOf(inv4, "inv1");
  EXPECT_EQ(inv.placement, DutPlacement::Swapped);
  EXPECT_TRUE(inv.cell.inverting);
  EXPECT_EQ(inv.copies(), 1);
  // The ring's own inverter: a pair is inserted.
  DutSpec own = dutOf(inv4, "inv4");
  EXPECT_EQ(own.placement, DutPlacement::InsertedPair);
  EXPECT_EQ(own.copies(), 2);
  DutSpec buf = dutOf(cell("buf2", {pin("A", "input"), pin("X", "output", "(A)")}), "inv1");
  EXPECT_EQ(buf.placement, DutPlacement::Inserted);
  EXPECT_TRUE(buf.cell.held.empty());
  DutSpec iso = dutOf(cell("iso1n", {pin("A", "input"), pin("SLEEP_B", "input"),
                                     pin("X", "output", "(A) | (!SLEEP_B)")}), "inv1");
  EXPECT_EQ(iso.placement, DutPlacement::Inserted);
  ASSERT_EQ(iso.cell.held.size(), 1u);
  EXPECT_EQ(iso.cell.held[0].pin, "SLEEP_B");
  EXPECT_TRUE(iso.cell.held[0].level);
  EXPECT_FALSE(iso.cell.held[0].enable);
  Cell latch = cell("isolatch", {pin("D", "input"), pin("SLEEP_B", "input"),
                                 pin("Q", "output", "IQ")});
  latch.latch = Latch{"IQ", "IQ_N", "D", "SLEEP_B", "", "", "", ""};
  DutSpec l = dutOf(latch, "inv1");
  EXPECT_EQ(l.cell.in_pin, "D");
  EXPECT_EQ(l.cell.out_pin, "Q");
  ASSERT_EQ(l.cell.held.size(), 1u);
  EXPECT_TRUE(l.cell.held[0].level);  // transparent
  EXPECT_THROW(dutOf(cell("nand", {pin("A", "input"), pin("B", "input"),
                                   pin("Y", "output", "!(A&B)")}), "inv1"),
               Error);
}

TEST(BeatCircuit, RingsAndVerilog) {
  EnableGate g{"iso0p", "A", "SLEEP", "X", false, false};
  BeatRing a = referenceRing({"inv1", "A", "Y"}, g, 5);
  ASSERT_EQ(a.cells.size(), 6u);
  EXPECT_EQ(dutStage(5), 3);
  BeatRing b = placed(a, "buf2", false, DutPlacement::Inserted);
  ASSERT_EQ(b.cells.size(), 7u);
  EXPECT_EQ(cellIndex(b, "d"), 4u);
  EXPECT_EQ(b.cells[3].inst, "i3");
  EXPECT_EQ(b.cells[5].inst, "i4");
  BeatRing s = placed(a, "inv4", true, DutPlacement::Swapped);
  ASSERT_EQ(s.cells.size(), 6u);
  EXPECT_EQ(cellIndex(s, "d"), 3u);
  EXPECT_THROW(cellIndex(a, "d"), Error);
  BeatRing p = placed(a, "inv1", true, DutPlacement::InsertedPair);
  ASSERT_EQ(p.cells.size(), 8u);
  EXPECT_EQ(cellIndex(p, "d"), 4u);
  EXPECT_EQ(lastDutIndex(p), 5u);
  EXPECT_EQ(p.cells[6].inst, "i4");
  std::string v = beatRingVerilog(b);
  EXPECT_NE(v.find("iso0p g (.A(ring_in), .SLEEP(g_SLEEP), .X(x0));"), std::string::npos);
  EXPECT_NE(v.find("buf2 d (.A(x3), .X(x4));"), std::string::npos);
  EXPECT_NE(v.find("inv1 i5 (.A(x5), .Y(ring_out));"), std::string::npos);
  EXPECT_NE(v.find("input ring_in, g_SLEEP;"), std::string::npos);
}

TEST(BeatCircuit, PlanCoversTheTurns) {
  BeatWindow w;
  BeatPlan p = planBeat(800e-12, 1000e-12, w);
  EXPECT_NEAR(p.beat_estimate, 4e-9, 1e-20);
  // The record after the skipped periods spans the planned turns.
  EXPECT_GE((p.edges_a - w.skip_periods - 1) * 800e-12, w.turns * 4e-9 - 1e-15);
  EXPECT_GE((p.edges_b - w.skip_periods - 1) * 1000e-12, w.turns * 4e-9 - 1e-15);
  EXPECT_GT(p.tstop, p.edges_a * 800e-12 * w.margin);
  EXPECT_THROW(planBeat(1e-9, 1e-9, w), Error);
}

// The load-matched design: the node driving the DUT carries the DUT and the
// ring's inverter in both rings, one of them a dummy with its output open.
TEST(BeatCircuit, LoadMatchedDesignLoadsTheDriverAlike) {
  InverterPins inv{"inv1", "A", "Y"};
  EnableGate g{"and2", "A", "SLEEP", "X", false, false};
  BeatRing a = referenceRing(inv, g, 5);
  DutSpec d;
  d.cell = {"d", "inv4", "A", "Y", true, {}};
  d.placement = DutPlacement::Swapped;
  BeatRing b = dutRing(a, d, 3);
  auto m = loadMatched(a, b, d);
  ASSERT_EQ(m.first.loads.size(), 1u);
  ASSERT_EQ(m.second.loads.size(), 1u);
  EXPECT_EQ(m.first.loads[0].cell.cell, "inv4");
  EXPECT_EQ(m.second.loads[0].cell.cell, "inv1");
  EXPECT_EQ(m.first.loads[0].node, 2u);  // the output of stage 2 drives stage 3
  EXPECT_EQ(m.second.loads[0].node, 2u);
  std::string v = beatRingVerilog(m.first);
  EXPECT_NE(v.find("inv4 md (.A(x2), .Y());"), std::string::npos) << v;
  DutSpec pair;
  pair.cell = {"d", "inv1", "A", "Y", true, {}};
  pair.placement = DutPlacement::InsertedPair;
  EXPECT_TRUE(loadMatched(a, dutRing(a, pair, 3), pair).first.loads.empty());
}

}  // namespace
}  // namespace aproscal
