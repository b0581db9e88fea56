// Tests of the design timing's readers (src/sta/DesignTiming) on the output
// OpenSTA printed for the routed gcd with the kit's tt library
// (tests/cases/design_timing_gcd_kit.txt), and of the comparison of two
// timings. No OpenSTA run.
#include "sta/DesignTiming.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "TestPaths.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {
namespace {

constexpr double kFs = 1e-15;  // the report's resolution: 6 decimals of a ns

std::string gcdLog() { return readFile(kCases + "/design_timing_gcd_kit.txt"); }

// `text` without its first line holding `part`.
std::string withoutLine(const std::string &text, const std::string &part) {
  size_t at = text.find(part);
  size_t begin = text.rfind('\n', at) + 1, end = text.find('\n', at) + 1;
  return text.substr(0, begin) + text.substr(end);
}

TEST(DesignTiming, ReadsEveryEndpointWithItsSlacks) {
  std::vector<EndpointSlack> e = parseEndpointSlacks(gcdLog(), "gcd");
  ASSERT_EQ(e.size(), 88u);
  EXPECT_EQ(e[0].name, "req_rdy");
  EXPECT_NEAR(*e[0].setup_s, -0.241580e-9, kFs);
  EXPECT_NEAR(*e[0].hold_s, 1.266148e-9, kFs);
  EXPECT_EQ(e.back().name, "dpath.b_reg.out[9]$_DFFE_PP_/DE");
  int unconstrained = 0;
  for (const EndpointSlack &s : e)
    if (!s.setup_s && !s.hold_s) ++unconstrained;
  EXPECT_EQ(unconstrained, 3);  // the clock tree's dummy loads, clkload0..2/X
}

TEST(DesignTiming, EndpointSlacksAddUpToOpenStasTns) {
  std::string log = gcdLog();
  double tns = 0.0, worst = 0.0;
  int constrained = 0;
  for (const EndpointSlack &s : parseEndpointSlacks(log, "gcd")) {
    if (!s.setup_s) continue;
    ++constrained;
    tns += std::min(*s.setup_s, 0.0);
    worst = std::min(worst, *s.setup_s);
  }
  SlackSummary setup = parseSlackSummary(log, "setup", "gcd");
  EXPECT_NEAR(setup.tns_s, -75.180664e-9, kFs);
  EXPECT_NEAR(tns, setup.tns_s, constrained * kFs);
  EXPECT_NEAR(worst, setup.wns_s, kFs);
  EXPECT_NEAR(setup.worst_s, -1.669561e-9, kFs);
}

TEST(DesignTiming, HoldWnsIsCappedAtZeroAndWorstSlackIsNot) {
  SlackSummary hold = parseSlackSummary(gcdLog(), "hold", "gcd");
  EXPECT_EQ(hold.wns_s, 0.0);
  EXPECT_EQ(hold.tns_s, 0.0);
  EXPECT_NEAR(hold.worst_s, 0.582089e-9, kFs);
}

TEST(DesignTiming, ReadsPowerTotals) {
  PowerTotals p = parsePowerTotals(gcdLog(), "gcd");
  EXPECT_DOUBLE_EQ(p.internal_w, 5.74674504e-03);
  EXPECT_DOUBLE_EQ(p.switching_w, 3.37514258e-03);
  EXPECT_DOUBLE_EQ(p.leakage_w, 2.29963426e-09);
  EXPECT_DOUBLE_EQ(p.total_w, 9.12188925e-03);
  EXPECT_THROW(parsePowerTotals("Group Internal\n", "x"), Error);
}

TEST(DesignTiming, SetupPathStartsWithTheLaunchingFlopsClockToQ) {
  DesignTiming t = parseDesignTiming(gcdLog(), 3, "gcd");
  ASSERT_EQ(t.setup_paths.size(), 3u);
  const TimedPath &p = t.setup_paths[0];
  EXPECT_EQ(p.check, "setup");
  EXPECT_EQ(p.startpoint, "dpath.a_reg.out[0]$_DFFE_PP_/CLK");
  EXPECT_EQ(p.endpoint, "dpath.a_reg.out[0]$_DFFE_PP_/D");
  EXPECT_FALSE(p.end_rises);
  EXPECT_NEAR(p.slack_s, -1.669561e-9, kFs);
  EXPECT_NEAR(p.start_arrival_s, 0.284045e-9, kFs);
  EXPECT_NEAR(p.end_arrival_s, 2.779820e-9, kFs);
  ASSERT_EQ(p.stages.size(), 12u);
  const TimedStage &ff = p.stages[0];
  EXPECT_EQ(ff.instance, "dpath.a_reg.out[0]$_DFFE_PP_");
  EXPECT_EQ(ff.cell, "sky130_fd_sc_hd__edfxtp_1");
  EXPECT_EQ(ff.in_pin, "CLK");
  EXPECT_EQ(ff.out_pin, "Q");
  EXPECT_TRUE(ff.in_rises);
  EXPECT_TRUE(ff.out_rises);
  EXPECT_NEAR(ff.in_slew_s, 0.072394e-9, kFs);
  EXPECT_NEAR(ff.out_arrival_s, 0.686553e-9, kFs);
  EXPECT_NEAR(ff.out_slew_s, 0.142924e-9, kFs);
  EXPECT_EQ(ff.out_net, "_034_");
}

TEST(DesignTiming, CombinationalStagesCarryHierarchicalNamesEdgesAndWires) {
  const TimedPath p = parseDesignTiming(gcdLog(), 1, "gcd").setup_paths.at(0);
  const TimedStage &inv = p.stages.at(1);
  EXPECT_EQ(inv.instance, "_119_/_164_");
  EXPECT_EQ(inv.cell, "sky130_fd_sc_hd__clkinv_1");
  EXPECT_EQ(inv.in_pin, "A");
  EXPECT_EQ(inv.out_pin, "Y");
  EXPECT_TRUE(inv.in_rises);
  EXPECT_FALSE(inv.out_rises);
  EXPECT_NEAR(inv.in_arrival_s, 0.687554e-9, kFs);
  EXPECT_NEAR(inv.in_slew_s, 0.142928e-9, kFs);
  EXPECT_EQ(inv.out_net, "_119_/_035_");
  const TimedStage &last = p.stages.back();
  EXPECT_EQ(last.instance, "_129_");
  EXPECT_EQ(last.in_pin, "A2");
  EXPECT_EQ(last.out_net, "_044_");
  for (size_t k = 1; k < p.stages.size(); ++k) {
    // The wire between stages: the next input no earlier than this output.
    EXPECT_GE(p.stages[k].in_arrival_s, p.stages[k - 1].out_arrival_s);
    EXPECT_EQ(p.stages[k].in_rises, p.stages[k - 1].out_rises);
  }
}

TEST(DesignTiming, PathToAnOutputPortEndsThere) {
  const TimedPath p = parseDesignTiming(gcdLog(), 3, "gcd").setup_paths.at(2);
  EXPECT_EQ(p.endpoint, "resp_msg[15]");
  EXPECT_TRUE(p.end_rises);
  EXPECT_NEAR(p.end_arrival_s, 2.503848e-9, kFs);
  EXPECT_NEAR(p.slack_s, -1.623848e-9, kFs);
  EXPECT_EQ(p.stages.back().instance, "output45");
  EXPECT_EQ(p.stages.back().out_net, "resp_msg[15]");
}

TEST(DesignTiming, HoldPathFromAnInputPortHasNoStageForThePort) {
  DesignTiming t = parseDesignTiming(gcdLog(), 3, "gcd");
  ASSERT_EQ(t.hold_paths.size(), 3u);
  const TimedPath &p = t.hold_paths[0];
  EXPECT_EQ(p.check, "hold");
  EXPECT_EQ(p.startpoint, "reset");
  EXPECT_EQ(p.endpoint, "ctrl.state.out[0]$_DFF_P_/D");
  EXPECT_NEAR(p.start_arrival_s, 0.220000e-9, kFs);  // the input delay
  EXPECT_NEAR(p.slack_s, 0.582089e-9, kFs);
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_EQ(p.stages[0].instance, "input36");
  EXPECT_EQ(p.stages[0].cell, "sky130_fd_sc_hd__clkdlybuf4s50_1");
  EXPECT_NEAR(p.stages[0].in_arrival_s, 0.220173e-9, kFs);
  EXPECT_NEAR(p.stages[0].out_arrival_s, 0.720238e-9, kFs);
  EXPECT_EQ(p.stages[1].cell, "sky130_fd_sc_hd__a221o_1");
  EXPECT_NEAR(p.delay_s(), 0.623860e-9, kFs);
}

TEST(DesignTiming, KeepsTheWorstPathsAskedForOnePerEndpoint) {
  std::string log = gcdLog();
  DesignTiming two = parseDesignTiming(log, 2, "gcd");
  EXPECT_EQ(two.setup_paths.size(), 2u);
  EXPECT_EQ(two.hold_paths.size(), 2u);
  EXPECT_LE(two.setup_paths[0].slack_s, two.setup_paths[1].slack_s);
  // The first setup path repeated: still one path to its endpoint.
  size_t a = log.find("@paths setup\n") + 13, b = log.find("Startpoint:", a + 1);
  std::string doubled = log.substr(0, a) + log.substr(a, b - a) + log.substr(a);
  DesignTiming t = parseDesignTiming(doubled, 3, "gcd");
  ASSERT_EQ(t.setup_paths.size(), 3u);
  EXPECT_NE(t.setup_paths[0].endpoint, t.setup_paths[1].endpoint);
  EXPECT_TRUE(parseDesignTiming(log, 0, "gcd").setup_paths.empty());
}

TEST(DesignTiming, PathsEndAtListedEndpointsWithTheirSlacks) {
  DesignTiming t = parseDesignTiming(gcdLog(), 3, "gcd");
  std::map<std::string, EndpointSlack> by_name;
  for (const EndpointSlack &e : t.endpoints) by_name[e.name] = e;
  for (const TimedPath &p : t.setup_paths) {
    ASSERT_TRUE(by_name.count(p.endpoint)) << p.endpoint;
    EXPECT_NEAR(*by_name[p.endpoint].setup_s, p.slack_s, kFs) << p.endpoint;
  }
  for (const TimedPath &p : t.hold_paths) {
    ASSERT_TRUE(by_name.count(p.endpoint)) << p.endpoint;
    EXPECT_NEAR(*by_name[p.endpoint].hold_s, p.slack_s, kFs) << p.endpoint;
  }
}

TEST(DesignTiming, UnpairedPinIsAnErrorNamingThePath) {
  std::string broken = withoutLine(gcdLog(), "_119_/_164_/Y ");
  try {
    parseDesignTiming(broken, 3, "gcd.log");
    FAIL() << "a path with an input pin but no output pin was read";
  } catch (const Error &e) {
    std::string m = e.what();
    EXPECT_NE(m.find("setup path to dpath.a_reg.out[0]$_DFFE_PP_"), std::string::npos) << m;
    EXPECT_NE(m.find("_119_/_164_/A"), std::string::npos) << m;
    EXPECT_NE(m.find("gcd.log"), std::string::npos) << m;
  }
}

TEST(DesignTiming, MissingSectionOrMalformedLineIsAnError) {
  std::string log = gcdLog();
  EXPECT_THROW(parseDesignTiming(log.substr(0, log.rfind("@end")), 3, "gcd"), Error);
  EXPECT_THROW(parseDesignTiming(withoutLine(log, "tns max"), 3, "gcd"), Error);
  EXPECT_THROW(parseEndpointSlacks("@endpoint -0.1 x1 n/D\n", "gcd"), Error);
  EXPECT_THROW(parseEndpointSlacks("@endpoint -0.1 n/D\n", "gcd"), Error);
}

TEST(DesignTiming, ReadsUnboundInstancesAndFlaggedLines) {
  std::string text =
      "Warning 198: gcd.v line 260, module sky130_fd_sc_hd__maj3_9 not found.\n"
      "@unbound sky130_fd_sc_hd__maj3_9 _119_/_160_\n"
      "@unbound sky130_fd_sc_hd__nor4_7 _201_\n"
      "Error: read_spef failed\n"
      "Warning 1650: gcd.spef line 9, net x not found.\n";
  auto u = parseUnbound(text);
  ASSERT_EQ(u.size(), 2u);
  EXPECT_EQ(u[0].first, "sky130_fd_sc_hd__maj3_9");
  EXPECT_EQ(u[0].second, "_119_/_160_");
  std::vector<std::string> f = flaggedLines(text, 2);
  ASSERT_EQ(f.size(), 2u);
  EXPECT_EQ(f[1], "Error: read_spef failed");
  EXPECT_TRUE(parseUnbound(gcdLog()).empty());
  EXPECT_TRUE(flaggedLines(gcdLog(), 5).empty());
}

DesignTiming timingOf(const std::vector<std::pair<double, double>> &slacks_ps) {
  DesignTiming t;
  for (size_t k = 0; k < slacks_ps.size(); ++k)
    t.endpoints.push_back({"ff" + std::to_string(k) + "/D", slacks_ps[k].first * 1e-12,
                           slacks_ps[k].second * 1e-12});
  t.endpoints.push_back({"clkload0/X", std::nullopt, std::nullopt});
  return t;
}

TEST(DesignTiming, SameTimingComparesToZero) {
  DesignTiming kit = parseDesignTiming(gcdLog(), 3, "gcd");
  TimingComparison c = compareTimings(kit, kit);
  ASSERT_EQ(c.endpoints.size(), 88u);
  EXPECT_EQ(c.setup.count, 85);
  EXPECT_EQ(c.hold.count, 85);
  for (const SlackDiffStats *s : {&c.setup, &c.hold}) {
    EXPECT_EQ(s->median_s, 0.0);
    EXPECT_EQ(s->p95_abs_s, 0.0);
    EXPECT_EQ(s->worst_s, 0.0);
  }
}

TEST(DesignTiming, ComparisonStatisticsOfTheDifferences) {
  DesignTiming kit = timingOf({{10, 5}, {20, 5}, {30, 5}, {40, 5}, {50, 5}});
  DesignTiming ours = timingOf({{6, 5}, {21, 6}, {32, 5}, {40, 5}, {53, 5}});
  TimingComparison c = compareTimings(ours, kit);
  // Setup differences -4, 1, 2, 0, 3 ps; magnitudes 0, 1, 2, 3, 4.
  EXPECT_EQ(c.setup.count, 5);
  EXPECT_NEAR(c.setup.median_s, 1e-12, 1e-24);
  EXPECT_NEAR(c.setup.median_abs_s, 2e-12, 1e-24);
  EXPECT_NEAR(c.setup.p95_abs_s, 3.8e-12, 1e-24);
  EXPECT_NEAR(c.setup.worst_s, -4e-12, 1e-24);
  EXPECT_EQ(c.setup.worst_endpoint, "ff0/D");
  EXPECT_NEAR(c.hold.worst_s, 1e-12, 1e-24);
  EXPECT_EQ(c.hold.worst_endpoint, "ff1/D");
  EXPECT_FALSE(c.endpoints.back().setup_s.has_value());
}

TEST(DesignTiming, ComparisonOfDifferentDesignsIsAnError) {
  DesignTiming kit = timingOf({{10, 5}, {20, 5}});
  DesignTiming fewer = timingOf({{10, 5}});
  EXPECT_THROW(compareTimings(fewer, kit), Error);
  DesignTiming renamed = kit;
  renamed.endpoints[1].name = "ff9/D";
  EXPECT_THROW(compareTimings(renamed, kit), Error);
  DesignTiming unchecked = kit;
  unchecked.endpoints[0].hold_s.reset();
  try {
    compareTimings(unchecked, kit);
    FAIL() << "a hold check present with one library only was compared";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("ff0/D has a hold check"), std::string::npos) << e.what();
  }
}

}  // namespace
}  // namespace aproscal
