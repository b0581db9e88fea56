// RingCircuit: the gate and inverter roles from function strings, chain
// levels, the ring Verilog, the window and the ring derivations.
#include <gtest/gtest.h>

#include "methods/ring/Ring.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/ring/RingSta.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

Cell twoInputCell(const std::string &name, const std::string &a, const std::string &b,
                  const std::string &out, const std::string &function) {
  Cell c;
  c.name = name;
  Pin pa, pb, po;
  pa.name = a, pa.direction = "input";
  pb.name = b, pb.direction = "input";
  po.name = out, po.direction = "output", po.function = function;
  c.pins = {pa, pb, po};
  return c;
}

Cell inverterCell() {
  Cell c;
  c.name = "inv";
  Pin a, y;
  a.name = "A", a.direction = "input";
  y.name = "Y", y.direction = "output", y.function = "(!A)";
  c.pins = {a, y};
  return c;
}

TEST(RingCircuit, EnableGateFromTheIsolationCellsFunctions) {
  // Function strings as the lpflow Liberty states them.
  EnableGate iso0p = enableGateOf(twoInputCell("iso0p", "A", "SLEEP", "X", "(!SLEEP&A)"));
  EXPECT_EQ(iso0p.data_pin, "A");
  EXPECT_EQ(iso0p.enable_pin, "SLEEP");
  EXPECT_FALSE(iso0p.enable_level);  // SLEEP = 0 oscillates
  EXPECT_FALSE(iso0p.disabled_output);
  EnableGate iso1n = enableGateOf(twoInputCell("iso1n", "A", "SLEEP_B", "X", "(A) | (!SLEEP_B)"));
  EXPECT_EQ(iso1n.data_pin, "A");
  EXPECT_EQ(iso1n.enable_pin, "SLEEP_B");
  EXPECT_TRUE(iso1n.enable_level);  // SLEEP_B = 1 oscillates
  EXPECT_TRUE(iso1n.disabled_output);
  EnableGate src = enableGateOf(twoInputCell("isobufsrc", "A", "SLEEP", "X", "(A&!SLEEP)"));
  EXPECT_EQ(src.data_pin, "A");
  EXPECT_FALSE(src.enable_level);
  // An inverting gate cannot close a ring of odd inverter count this way.
  EXPECT_THROW(enableGateOf(twoInputCell("nand", "A", "B", "Y", "!(A&B)")), Error);
  EXPECT_THROW(enableGateOf(twoInputCell("xor", "A", "B", "X", "A^B")), Error);
}

TEST(RingCircuit, InverterAndStageCount) {
  InverterPins p = inverterOf(inverterCell());
  EXPECT_EQ(p.in, "A");
  EXPECT_EQ(p.out, "Y");
  Cell buf = inverterCell();
  buf.pins[1].function = "A";
  EXPECT_THROW(inverterOf(buf), Error);
  EXPECT_THROW(checkStageCount(12), Error);
  EXPECT_THROW(checkStageCount(1), Error);
  EXPECT_NO_THROW(checkStageCount(11));
}

RingSpec spec(int n, bool disabled_high) {
  RingSpec r;
  r.inv = {"inv", "A", "Y"};
  r.gate = {"iso", "A", "SLEEP", "X", false, disabled_high};
  r.n = n;
  return r;
}

TEST(RingCircuit, ChainLevelsAlternateFromTheDisabledGate) {
  std::vector<bool> lv = chainInputLevels(spec(5, false));
  EXPECT_EQ(lv, (std::vector<bool>{false, true, false, true, false}));
  lv = chainInputLevels(spec(3, true));
  EXPECT_EQ(lv, (std::vector<bool>{true, false, true}));
}

TEST(RingCircuit, VerilogBreaksTheRingAtTheGate) {
  std::string v = ringVerilog(spec(3, false));
  EXPECT_NE(v.find("module ring (ring_in, en, ring_out);"), std::string::npos);
  EXPECT_NE(v.find("iso g (.A(ring_in), .SLEEP(en), .X(x0));"), std::string::npos);
  EXPECT_NE(v.find("inv i1 (.A(x0), .Y(x1));"), std::string::npos);
  EXPECT_NE(v.find("inv i3 (.A(x2), .Y(ring_out));"), std::string::npos);
  EXPECT_EQ(v.find("x3"), std::string::npos);
}

TEST(RingCircuit, WindowCountsWholePeriodsAfterStartUp) {
  RingWindow w;
  w.periods = 2;
  EXPECT_EQ(w.riseAtT1(), 2);
  EXPECT_EQ(w.riseAtT2(), 4);
  // x0 low when disabled: rise 4 comes 3 periods after the enable.
  EXPECT_GT(w.stopTime(1e-9, false), w.t_enable + 3e-9 * 1.15);
  EXPECT_LT(w.stopTime(1e-9, false), w.t_enable + 4.5e-9);
  EXPECT_GT(w.stopTime(1e-9, true), w.t_enable + 3.5e-9 * 1.15);
  // One period: the charge windows reach 1.25 periods past t1.
  w.periods = 1;
  EXPECT_GT(w.stopTime(1e-9, false), w.t_enable + 2.25e-9 * 1.15);
}

TEST(RingCircuit, ParsesReportPowerInstanceRows) {
  std::string text =
      "       Internal      Switching        Leakage          Total\n"
      "          Power          Power          Power          Power (Watts)\n"
      "------------------------------------------------------------\n"
      " 1.61505304e-05 9.08202219e-06 1.94655021e-11 2.52325717e-05 g\n"
      " 4.73183673e-06 9.08202219e-06 7.56258250e-12 1.38138657e-05 i10\n"
      " 4.25149619e-06 4.18295849e-06 7.56258250e-12 8.43446196e-06 i11\n";
  std::vector<InstancePower> p = parseInstancePower(text);
  ASSERT_EQ(p.size(), 3u);
  EXPECT_EQ(p[0].name, "g");
  EXPECT_DOUBLE_EQ(p[1].internal, 4.73183673e-06);
  EXPECT_DOUBLE_EQ(p[2].switching, 4.18295849e-06);
  RingStaPower rp;
  rp.instances = p;
  EXPECT_NEAR(rp.inverterDynamic(), 4.73183673e-06 + 9.08202219e-06 + 4.25149619e-06 +
                                        4.18295849e-06, 1e-18);
}

RingTiming timingOf(int n, double t_inv, double t_gate) {
  RingTiming t;
  t.n = n;
  for (int k = 0; k < n; ++k) {
    t.stages.push_back({t_inv * 0.9, t_inv * 1.1});
    t.stage_slews.push_back({20e-12, 18e-12});
  }
  t.gate = {t_gate * 0.8, t_gate * 1.2};
  t.gate_slew = {30e-12, 25e-12};
  return t;
}

TEST(RingCircuit, DerivationsOverASweep) {
  std::vector<int> n{11, 15, 21, 27};
  std::vector<double> t_c;
  std::vector<RingTiming> tm;
  for (int k : n) {
    tm.push_back(timingOf(k, 26e-12, 100e-12));
    t_c.push_back(tm.back().period() * 1.01);  // the simulator is 1 % slower than STA
  }
  RingResult r = deriveRing(n, t_c, tm, {11, 27}, 0.02);
  ASSERT_EQ(r.rows.size(), 4u);
  EXPECT_TRUE(r.rows[0].calibration);
  EXPECT_FALSE(r.rows[1].calibration);
  EXPECT_NEAR(r.rows[0].t_inv_ref, 26e-12, 1e-20);
  EXPECT_NEAR(r.rows[0].t_gate, 100e-12, 1e-20);
  // 2b error: 1 % of t_c/2 over n t_inv.
  double want = 0.01 * (11 * 26e-12 + 100e-12) / (11 * 26e-12);
  EXPECT_NEAR(r.rows[0].err_gate_corrected, want, 1e-9);
  EXPECT_GT(r.worst_err_gate_corrected_heldout, 0.0);
  EXPECT_NEAR(r.worst_err_fit_heldout, 0.01, 1e-9);  // the slope scales with t_c
  EXPECT_TRUE(r.prediction_pass);
  EXPECT_THROW(deriveRing(n, t_c, tm, {11}, 0.02), Error);
  EXPECT_THROW(deriveRing(n, t_c, tm, {11, 13}, 0.02), Error);
  EXPECT_THROW(deriveRing(n, t_c, tm, n, 0.02), Error);
}

TEST(RingCircuit, InRingLoadFromProbedCharges) {
  RingSim sim;
  sim.c_stage_rise = 2.4e-15;
  sim.c_stage_fall = 2.5e-15;
  sim.c_gate_rise = 1.1e-15;
  sim.c_gate_fall = 1.0e-15;
  InRingLoad l = inRingLoad(sim);
  EXPECT_DOUBLE_EQ(l.stage, 2.45e-15);
  EXPECT_DOUBLE_EQ(l.gate_rise, 1.1e-15);
  EXPECT_DOUBLE_EQ(l.gate_fall, 1.0e-15);
}

TEST(RingCircuit, CellNames) {
  EXPECT_EQ(lpflowCellName("clkinvkapwr_4"), "sky130_fd_sc_hd__lpflow_clkinvkapwr_4");
  EXPECT_EQ(lpflowCellName("lpflow_isobufsrc_4"), "sky130_fd_sc_hd__lpflow_isobufsrc_4");
  EXPECT_EQ(lpflowCellName("sky130_fd_sc_hd__lpflow_inputiso1n_1"),
            "sky130_fd_sc_hd__lpflow_inputiso1n_1");
}

}  // namespace
}  // namespace aproscal
