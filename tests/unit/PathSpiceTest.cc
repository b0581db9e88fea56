// The pure parts of the path replay: the SPEF reader, the hierarchical
// Verilog reader, the sensitization of kit functions and the comparison of
// a replay with OpenSTA's arrivals.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "TestPaths.hh"

#include "liberty/Library.hh"
#include "sta/TimedPath.hh"
#include "util/Error.hh"
#include "validate/FlatVerilog.hh"
#include "validate/PathSensitize.hh"
#include "validate/PathSpice.hh"
#include "validate/SpefReader.hh"

namespace aproscal {
namespace {

// A combinational cell with the kit's pin names and one output function.
Cell combCell(const std::string &name, const std::vector<std::string> &ins,
              const std::string &out, const std::string &function) {
  Cell c;
  c.name = name;
  for (const std::string &p : ins) {
    Pin pin;
    pin.name = p;
    pin.direction = "input";
    c.pins.push_back(pin);
  }
  Pin o;
  o.name = out;
  o.direction = "output";
  o.function = function;
  c.pins.push_back(o);
  return c;
}

// The kit's enable flop: next_state "(D&DE) | (IQ&!DE)".
Cell edfxtp() {
  Cell c = combCell("sky130_fd_sc_hd__edfxtp_1", {"CLK", "D", "DE"}, "Q", "IQ");
  c.ff = Flop{"IQ", "IQ_N", "CLK", "(D&DE) | (IQ&!DE)", "", "", "", ""};
  return c;
}

TEST(SpefReader, ReadsUnitsNameMapEscapesAndSections) {
  Spef s = readSpef(kCases + "/path_spice_small.spef");
  EXPECT_EQ(s.design, "small");
  ASSERT_EQ(s.nets.size(), 2u);
  const SpefNet *n = s.net("n1");
  ASSERT_NE(n, nullptr);
  EXPECT_NEAR(n->total_farads, 3.5e-15, 1e-24);
  ASSERT_EQ(n->conns.size(), 3u);
  EXPECT_EQ(n->conns[0].node, "u1:Y");
  EXPECT_EQ(n->conns[0].direction, 'O');
  EXPECT_EQ(n->conns[1].node, "sub/u2:A");
  EXPECT_EQ(n->conns[2].node, "dpath.a_reg.out[3]:D");  // escapes dropped
  ASSERT_EQ(n->caps.size(), 5u);
  EXPECT_EQ(n->caps[1].a, "n1:1");
  EXPECT_TRUE(n->caps[1].b.empty());
  EXPECT_NEAR(n->caps[1].farads, 1.5e-15, 1e-24);  // C_UNIT 1 FF
  EXPECT_EQ(n->caps[4].b, "n2:2");  // coupling to a node of another net
  ASSERT_EQ(n->res.size(), 3u);
  EXPECT_EQ(n->res[2].b, "dpath.a_reg.out[3]:D");
  EXPECT_NEAR(n->res[0].ohms, 100.0, 1e-9);  // R_UNIT 1 KOHM
  const SpefNet *in = s.net("in");
  ASSERT_NE(in, nullptr);
  EXPECT_TRUE(in->conns[0].port);
  EXPECT_TRUE(in->res.empty());
  EXPECT_NE(in->conn("u1:A"), nullptr);
  EXPECT_EQ(in->conn("u1:Y"), nullptr);
  EXPECT_EQ(plainName("\\dpath.a_reg\\[3\\]"), "dpath.a_reg[3]");
}

TEST(SpefReader, RefusesWhatItDoesNotRead) {
  std::string head = "*DESIGN \"x\"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n";
  EXPECT_THROW(parseSpef(head + "*R_NET n1 1.0\n*END\n", "t"), Error);
  EXPECT_THROW(parseSpef(head + "*D_NET *7 1.0\n*CONN\n*END\n", "t"), Error);  // no map entry
  EXPECT_THROW(parseSpef("*C_UNIT 1 XF\n", "t"), Error);
  EXPECT_THROW(parseSpef(head + "*D_NET n1 1.0\n*CAP\n1 n1:1 lots\n*END\n", "t"), Error);
  EXPECT_THROW(parseSpef(head + "*D_NET n1 1.0\n*CAP\n", "t"), Error);  // no *END
  EXPECT_THROW(readSpef(kCases + "/no_such.spef"), Error);
}

TEST(FlatVerilog, FlattensAModuleWithBusesEscapesAndAssigns) {
  GateNetlist n = readFlatNetlist(kCases + "/path_spice_hier.v");
  EXPECT_EQ(n.top, "top");
  EXPECT_EQ(n.inputs, (std::vector<std::string>{"clk", "a[1]", "a[0]"}));
  EXPECT_EQ(n.outputs, (std::vector<std::string>{"y"}));
  ASSERT_EQ(n.instances.size(), 3u);
  const GateInstance &nand = n.instances[0];
  EXPECT_EQ(nand.name, "u_sub/u2");
  // {n1, a[0]} binds A[1] to n1 and A[0] to a[0]; the assign names Y's net y.
  EXPECT_EQ(nand.pins, (std::vector<std::pair<std::string, std::string>>{
                           {"A", "n1"}, {"B", "a[0]"}, {"Y", "y"}}));
  EXPECT_EQ(n.instances[2].name, "dpath.reg[0]$_DFF_P_");
  EXPECT_EQ(n.instances[2].pins[1].second, "1'b0");
  EXPECT_EQ(n.instances[2].pins[2].second, "dpath.q[0]");
  EXPECT_EQ(n.resolve("u_sub/w"), "y");
  EXPECT_EQ(n.resolve("u_sub/CO[1]"), "y");
  EXPECT_EQ(n.resolve("u_sub/A[1]"), "n1");
  EXPECT_THROW(parseFlatNetlist("module m (a); input a; x u (a); endmodule", "t"), Error);
  EXPECT_THROW(parseFlatNetlist("module m (a); input a; x u (.A(a)); endmodule", "t", "q"), Error);
}

TEST(PathSensitize, SideInputsOfKitFunctions) {
  Cell a21oi = combCell("a21oi", {"A1", "A2", "B1"}, "Y", "(!A1&!B1) | (!A2&!B1)");
  EXPECT_EQ(sensitizeStage(a21oi, "A1", true, "Y", false, "t"),
            (PinValues{{"A2", true}, {"B1", false}}));
  // B1 -> Y: A1 A2 = 00, 01 and 10 all sensitize it; the first in counting order.
  EXPECT_EQ(sensitizeStage(a21oi, "B1", false, "Y", true, "t"),
            (PinValues{{"A1", false}, {"A2", false}}));
  EXPECT_THROW(sensitizeStage(a21oi, "A1", true, "Y", true, "t"), Error);  // negative unate

  Cell o21ai = combCell("o21ai", {"A1", "A2", "B1"}, "Y", "(!A1&!A2) | (!B1)");
  EXPECT_EQ(sensitizeStage(o21ai, "A2", false, "Y", true, "t"),
            (PinValues{{"A1", false}, {"B1", true}}));
  EXPECT_EQ(sensitizeStage(o21ai, "B1", true, "Y", false, "t"),
            (PinValues{{"A1", false}, {"A2", true}}));

  Cell maj3 = combCell("maj3", {"A", "B", "C"}, "X", "(A&B) | (A&C) | (B&C)");
  EXPECT_EQ(sensitizeStage(maj3, "A", false, "X", false, "t"),
            (PinValues{{"B", false}, {"C", true}}));

  Cell mux2 = combCell("mux2", {"A0", "A1", "S"}, "X", "(A0&!S) | (A1&S)");
  EXPECT_EQ(sensitizeStage(mux2, "S", true, "X", true, "t"),
            (PinValues{{"A0", false}, {"A1", true}}));
  EXPECT_EQ(sensitizeStage(mux2, "S", true, "X", false, "t"),
            (PinValues{{"A0", true}, {"A1", false}}));
  EXPECT_EQ(sensitizeStage(mux2, "A1", false, "X", false, "t"),
            (PinValues{{"A0", false}, {"S", true}}));

  Cell xnor2 = combCell("xnor2", {"A", "B"}, "Y", "(!A&!B) | (A&B)");
  EXPECT_EQ(sensitizeStage(xnor2, "B", true, "Y", true, "t"), (PinValues{{"A", true}}));
  EXPECT_EQ(sensitizeStage(xnor2, "B", true, "Y", false, "t"), (PinValues{{"A", false}}));
}

TEST(PathSensitize, EnableFlopLaunchesFromItsNextState) {
  Cell c = edfxtp();
  // Q rises: prepare IQ = 0 whatever it held (DE on, D low), launch D high.
  LaunchValues up = sensitizeLaunch(c, "CLK", true, "Q", true, "t");
  EXPECT_EQ(up.prepare, (PinValues{{"D", false}, {"DE", true}}));
  EXPECT_EQ(up.launch, (PinValues{{"D", true}, {"DE", true}}));
  LaunchValues down = sensitizeLaunch(c, "CLK", true, "Q", false, "t");
  EXPECT_EQ(down.prepare, (PinValues{{"D", true}, {"DE", true}}));
  EXPECT_EQ(down.launch, (PinValues{{"D", false}, {"DE", true}}));
  // A rising-edge flop does not launch on a falling clock.
  EXPECT_THROW(sensitizeLaunch(c, "CLK", false, "Q", true, "t"), Error);
  // A clear keeps its pin inactive in both states.
  Cell r = combCell("dfrtp", {"CLK", "D", "RESET_B"}, "Q", "IQ");
  r.ff = Flop{"IQ", "IQ_N", "CLK", "D", "!RESET_B", "", "", ""};
  LaunchValues rv = sensitizeLaunch(r, "CLK", true, "Q", true, "t");
  EXPECT_TRUE(rv.prepare.at("RESET_B"));
  EXPECT_TRUE(rv.launch.at("RESET_B"));
  EXPECT_TRUE(rv.launch.at("D"));
  EXPECT_THROW(sensitizeLaunch(combCell("inv", {"A"}, "Y", "!A"), "A", true, "Y", false, "t"),
               Error);
}

TEST(PathSensitize, LoadTies) {
  // A flop loading a net at D: clock low, enable off (the first closed state).
  PinValues f = loadTies(edfxtp(), "D", "t");
  EXPECT_FALSE(f.at("CLK"));
  EXPECT_FALSE(f.at("DE"));
  // A mux loading at A0: its output follows A0 with S low.
  Cell mux2 = combCell("mux2", {"A0", "A1", "S"}, "X", "(A0&!S) | (A1&S)");
  EXPECT_EQ(loadTies(mux2, "A0", "t"), (PinValues{{"A0", false}, {"A1", false}, {"S", false}}));
  EXPECT_TRUE(loadTies(mux2, "A1", "t").at("S"));
}

TimedPath twoStagePath() {
  TimedPath p;
  p.startpoint = "ff0";
  p.endpoint = "ff1/D";
  p.start_arrival_s = 100e-12;
  p.end_arrival_s = 400e-12;
  p.stages.push_back({"ff0", "dfxtp", "CLK", "Q", true, true, 100e-12, 300e-12, 0, 0, "q", 0.0, ""});
  p.stages.push_back({"u1", "inv", "A", "Y", true, false, 310e-12, 390e-12, 0, 0, "y", 0.0, ""});
  return p;
}

TEST(PathCompare, PathAndStageErrorsAndWorstStages) {
  TimedPath p = twoStagePath();
  PathReplay r;
  r.delay_s = 250e-12;
  r.stages = {{0.0, 160e-12, {}}, {165e-12, 245e-12, {}}};
  PathComparison c = comparePath(p, r, 1);
  EXPECT_NEAR(c.sta_s, 300e-12, 1e-18);
  EXPECT_NEAR(c.rel_err, 0.2, 1e-12);  // (300 - 250) / 250
  ASSERT_EQ(c.stages.size(), 2u);
  EXPECT_NEAR(c.stages[0].cell_rel_err, 0.25, 1e-12);  // 200 against 160
  EXPECT_NEAR(c.stages[0].sta_wire_s, 10e-12, 1e-18);
  EXPECT_NEAR(c.stages[0].wire_err_s, 5e-12, 1e-18);
  EXPECT_NEAR(c.stages[1].cell_rel_err, 0.0, 1e-12);
  EXPECT_NEAR(c.stages[1].wire_err_s, 5e-12, 1e-18);  // 10 against 5 to the capture pin
  EXPECT_EQ(c.stages[1].arc, "A rise -> Y fall");
  ASSERT_EQ(c.worst_stages.size(), 1u);
  EXPECT_EQ(c.worst_stages[0], "ff0 (CLK rise -> Q rise): +25.0 %");
  r.stages.pop_back();
  EXPECT_THROW(comparePath(p, r), Error);
}

}  // namespace
}  // namespace aproscal
