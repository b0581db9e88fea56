// One item among many: each aggregator that turns several items into one
// verdict, tested with N items of which exactly one is just past its limit
// (each side, each term of the verdict) while the rest pass, and with all
// just inside. Here the figures of `validate` (validate.json) and of the
// level shifter's off-grid check: the off-grid playback worst, the timed
// paths worst and edge mismatches, the RC paths worst, OpenSTA's warnings
// over its reads, and a routed design's worst replayed path (design).
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "validate/Design.hh"
#include "validate/Paths.hh"
#include "validate/Playback.hh"
#include "validate/RcPaths.hh"
#include "validate/Validate.hh"

namespace aproscal {
namespace {

// scripts/bounds.txt validate_r2, validate_kit, validate_ccs and
// validate_ext_r2.offgrid_worst_rel_err, and lsbuf.offgrid_worst_rel_err.
constexpr double kOffgridBound = 0.05;
// scripts/bounds.txt validate_r2.path_worst_rel_err and
// validate_kit.path_worst_rel_err.
constexpr double kPathBound = 0.10;
// scripts/bounds.txt validate_ccs.path_worst_rel_err.
constexpr double kCcsPathBound = 0.05;
// scripts/bounds.txt validate_r2.path_edge_mismatches.
constexpr int kEdgeMismatchBound = 0;
// scripts/bounds.txt validate_r2.rc_path_worst_rel_err and
// validate_ccs.rc_path_worst_rel_err.
constexpr double kRcPathBound = 0.05;
// scripts/bounds.txt validate_r2, validate_kit, validate_ccs and
// validate_ext_r2.sta_warnings.
constexpr int kStaWarningBound = 0;

constexpr double kInside = 1.0 - 1e-3;  // of a bound
constexpr double kPast = 1.0 + 1e-3;

// Off-grid playback rows: three cells x two arcs x three points x rise/fall
// x delay/transition, each OpenSTA value off ngspice by kInside of the bound
// with alternating sign (well above the near-zero floor), but the row of
// `bad_cell`, `bad_table` at point `bad_point` (arc B) off by `bad_err`.
std::vector<PlaybackRow> playbackRows(int bad_cell = -1, const std::string &bad_table = "",
                                      int bad_point = -1, double bad_err = 0.0) {
  const char *cells[] = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
                         "sky130_fd_sc_hd__lpflow_inputiso0p_1",
                         "sky130_fd_sc_hd__lpflow_isobufsrc_4"};
  std::vector<PlaybackRow> rows;
  for (int c = 0; c < 3; ++c)
    for (const char *arc : {"A", "B"})
      for (int k = 0; k < 3; ++k)
        for (const std::string edge : {"rise", "fall"})
          for (const std::string &table : {"cell_" + edge, edge + "_transition"}) {
            PlaybackRow r;
            r.cell = cells[c];
            r.arc = arc;
            r.table = table;
            r.slew = 100e-12 * (k + 1);
            r.load = 5e-15 * (k + 1);
            r.spice = 200e-12 * (k + 1);
            bool bad = c == bad_cell && table == bad_table && k == bad_point && r.arc == "B";
            double err = rows.size() % 2 ? -kOffgridBound * kInside : kOffgridBound * kInside;
            r.sta = r.spice * (1.0 + (bad ? bad_err : err));
            rows.push_back(r);
          }
  return rows;
}

TEST(OneAmongMany, OffgridWorstAllJustInside) {
  PlaybackResult r = scorePlayback(playbackRows());
  ASSERT_EQ(r.rows.size(), 72u);
  EXPECT_LE(offgridWorstRelErr(r), kOffgridBound);
  EXPECT_EQ(r.near_zero, 0);
}

TEST(OneAmongMany, OffgridWorstCellRiseAbove) {
  PlaybackResult r = scorePlayback(playbackRows(1, "cell_rise", 2, kOffgridBound * kPast));
  EXPECT_GT(offgridWorstRelErr(r), kOffgridBound);
  EXPECT_EQ(r.worst_where.rfind("sky130_fd_sc_hd__lpflow_inputiso0p_1 B cell_rise", 0), 0u);
}

TEST(OneAmongMany, OffgridWorstCellFallBelow) {
  PlaybackResult r = scorePlayback(playbackRows(0, "cell_fall", 0, -kOffgridBound * kPast));
  EXPECT_GT(offgridWorstRelErr(r), kOffgridBound);
  EXPECT_LT(r.worst_rel_err, 0.0);
}

TEST(OneAmongMany, OffgridWorstRiseTransitionBelow) {
  PlaybackResult r = scorePlayback(playbackRows(2, "rise_transition", 1, -kOffgridBound * kPast));
  EXPECT_GT(offgridWorstRelErr(r), kOffgridBound);
}

TEST(OneAmongMany, OffgridWorstFallTransitionAbove) {
  PlaybackResult r = scorePlayback(playbackRows(2, "fall_transition", 2, kOffgridBound * kPast));
  EXPECT_GT(offgridWorstRelErr(r), kOffgridBound);
}

// A delay far below its input ramp is scored against the floor of
// kNearZeroFraction of the ramp, not against itself.
TEST(OneAmongMany, OffgridWorstNearZeroDelayAgainstFloor) {
  for (double share : {kInside, kPast}) {
    std::vector<PlaybackRow> rows = playbackRows();
    PlaybackRow &r = rows[14];  // cell_fall of arc B
    r.spice = 0.1 * kNearZeroFraction * r.slew;
    r.sta = r.spice + share * kOffgridBound * kNearZeroFraction * r.slew;
    PlaybackResult res = scorePlayback(rows);
    EXPECT_EQ(res.near_zero, 1);
    EXPECT_EQ(offgridWorstRelErr(res) <= kOffgridBound, share == kInside);
  }
}

constexpr const char *kCalc = "dmp_ceff_elmore";

// The path of `design` named `name` that is off: its max and min arrivals'
// errors against ngspice, and whether OpenSTA's output edge is the wrong one.
struct BadPath {
  std::string design, name;
  double max_err = 0.0, min_err = 0.0;
  bool edge_flipped = false;
};

// A design's paths scored under one delay calculator: max just above
// ngspice and min just below it (kInside of `bound`), but `bad`.
PathsResult designPaths(const std::string &design, const std::vector<PathSpec> &specs,
                        double bound, const BadPath &bad) {
  PathsResult res;
  for (size_t k = 0; k < specs.size(); ++k) {
    bool is_bad = design == bad.design && specs[k].name == bad.name;
    PathRow row;
    row.design = design;
    row.name = specs[k].name;
    row.spice = 0.4e-9 * static_cast<double>(k + 1);
    row.sta_max = row.spice * (1.0 + (is_bad ? bad.max_err : bound * kInside));
    row.sta_min = row.spice * (1.0 + (is_bad ? bad.min_err : -bound * kInside));
    row.out_rise = row.spice_out_rise = specs[k].rise;
    if (is_bad && bad.edge_flipped) row.out_rise = !row.out_rise;
    row.by_calc[kCalc] = pathFigures(row.sta_max, row.sta_min, row.spice);
    row.worst_rel_err = row.by_calc.at(kCalc).rel_err;
    addPathRow(res, row);
  }
  return res;
}

// Every timed path of `validate`, as it adds them up: parity8 (d[0], d[3],
// d[7], rise and fall), chain_all (through the latch, rise and fall) and the
// RC design rc_chain (rise and fall to out, out_b1 and out_b2: out_b1 leaves
// n3 on its met1 branch, out_b2 on its met2 branch and out on the met2
// branch to u4, then on both layers; designWires alternates the layers over
// the pieces in netlist order).
struct Timed {
  PathsResult all, rc;
};

Timed timedPaths(double bound, const BadPath &bad = {}) {
  Timed t;
  addPaths(t.all, designPaths("parity8", parityPaths(), bound, bad));
  addPaths(t.all, designPaths("chain_all", chainPaths(), bound, bad));
  t.rc = designPaths("rc_chain", rcChainPaths(), bound, bad);
  addPaths(t.all, t.rc);
  return t;
}

const char *kChainRise = "in rise -> u8 D->Q -> out";
const char *kChainFall = "in fall -> u8 D->Q -> out";

TEST(OneAmongMany, PathWorstAllJustInside) {
  for (double bound : {kPathBound, kCcsPathBound}) {
    Timed t = timedPaths(bound);
    ASSERT_EQ(t.all.rows.size(), 14u);
    EXPECT_LE(t.all.worst_rel_err, bound);
    EXPECT_EQ(t.all.edge_mismatches, kEdgeMismatchBound);
  }
}

TEST(OneAmongMany, PathWorstMaxAbove) {
  for (double bound : {kPathBound, kCcsPathBound}) {
    Timed t = timedPaths(bound, {"parity8", "d[3] fall -> p", bound * kPast, -bound * kInside});
    EXPECT_GT(t.all.worst_rel_err, bound);
    EXPECT_EQ(t.all.edge_mismatches, kEdgeMismatchBound);
  }
}

// A max arrival below ngspice by more than the bound, the min inside.
TEST(OneAmongMany, PathWorstMaxBelow) {
  for (double bound : {kPathBound, kCcsPathBound}) {
    Timed t = timedPaths(bound, {"chain_all", kChainFall, -bound * kPast, -bound * kInside});
    EXPECT_GT(t.all.worst_rel_err, bound);
  }
}

// A min arrival above ngspice by more than the bound, the max inside.
TEST(OneAmongMany, PathWorstMinAbove) {
  for (double bound : {kPathBound, kCcsPathBound}) {
    Timed t = timedPaths(bound, {"rc_chain", "in fall -> out_b1", bound * kInside, bound * kPast});
    EXPECT_GT(t.all.worst_rel_err, bound);
  }
}

TEST(OneAmongMany, PathWorstMinBelow) {
  for (double bound : {kPathBound, kCcsPathBound}) {
    Timed t = timedPaths(bound, {"parity8", "d[0] rise -> p", bound * kInside, -bound * kPast});
    EXPECT_GT(t.all.worst_rel_err, bound);
  }
}

TEST(OneAmongMany, PathEdgeMismatchOne) {
  for (const char *design : {"chain_all", "rc_chain"}) {
    Timed t = timedPaths(kPathBound, {design, kChainRise, kPathBound * kInside,
                                      -kPathBound * kInside, true});
    EXPECT_LE(t.all.worst_rel_err, kPathBound);
    EXPECT_EQ(t.all.edge_mismatches, 1);
    EXPECT_NE(t.all.edge_mismatches, kEdgeMismatchBound);
  }
}

TEST(OneAmongMany, RcPathWorstAllJustInside) {
  Timed t = timedPaths(kRcPathBound);
  ASSERT_EQ(t.rc.rows.size(), 6u);
  EXPECT_LE(t.rc.worst_rel_err, kRcPathBound);
}

TEST(OneAmongMany, RcPathWorstMet1BranchMaxAbove) {
  Timed t = timedPaths(kRcPathBound, {"rc_chain", "in rise -> out_b1", kRcPathBound * kPast,
                                      -kRcPathBound * kInside});
  EXPECT_GT(t.rc.worst_rel_err, kRcPathBound);
}

TEST(OneAmongMany, RcPathWorstMet2BranchMinBelow) {
  Timed t = timedPaths(kRcPathBound, {"rc_chain", "in fall -> out_b2", kRcPathBound * kInside,
                                      -kRcPathBound * kPast});
  EXPECT_GT(t.rc.worst_rel_err, kRcPathBound);
}

// The path through the trunk sink u4 and the latch, each arrival on either
// side, the other inside.
TEST(OneAmongMany, RcPathWorstTrunkSinkEachSide) {
  for (const BadPath &bad :
       {BadPath{"rc_chain", kChainRise, -kRcPathBound * kPast, -kRcPathBound * kInside},
        BadPath{"rc_chain", kChainFall, kRcPathBound * kInside, kRcPathBound * kPast}}) {
    Timed t = timedPaths(kRcPathBound, bad);
    EXPECT_GT(t.rc.worst_rel_err, kRcPathBound);
  }
}

// A path of another design past the bound leaves the RC figure alone.
TEST(OneAmongMany, RcPathWorstOtherDesignApart) {
  Timed t = timedPaths(kRcPathBound, {"chain_all", kChainRise, kRcPathBound * 2, 0.0});
  EXPECT_LE(t.rc.worst_rel_err, kRcPathBound);
  EXPECT_GT(t.all.worst_rel_err, kRcPathBound);
}

// OpenSTA's runs of `validate`, named by what they read, with their warning
// and error lines.
struct StaRun {
  std::string design;  // empty: the Liberty read or the playback
  std::string what;
  int lines = 0;
};

std::vector<StaRun> staRuns() {
  return {{"", "Liberty read", 0},
          {"", "playback (Liberty, one-level netlist)", 0},
          {"parity8", "paths (Liberty, SPEF, SDF written)", 0},
          {"parity8", "SPEF and SDF read back", 0},
          {"chain_all", "paths (Liberty, SPEF, SDF written)", 0},
          {"chain_all", "SPEF and SDF read back", 0},
          {"rc_chain", "paths under dmp_ceff_elmore", 0},
          {"rc_chain", "paths under ccs_ceff", 0},
          {"rc_chain", "SPEF and SDF read back", 0}};
}

// sta_warnings as `validate` adds the runs up: per design, then the designs.
int staWarnings(const std::vector<StaRun> &runs) {
  PlaybackResult pb;
  pb.sta_warnings = runs[1].lines;
  PathsResult all;
  for (const char *design : {"parity8", "chain_all", "rc_chain"}) {
    PathsResult one;
    for (const StaRun &r : runs)
      if (r.design == design) one.sta_warnings += r.lines;
    addPaths(all, one);
  }
  return staWarningCount(runs[0].lines, pb, all);
}

TEST(OneAmongMany, StaWarningsAllClean) {
  EXPECT_EQ(staWarnings(staRuns()), kStaWarningBound);
}

TEST(OneAmongMany, StaWarningsOneRunWarns) {
  for (size_t k = 0; k < staRuns().size(); ++k) {
    std::vector<StaRun> runs = staRuns();
    runs[k].lines = 1;
    SCOPED_TRACE(runs[k].design + " " + runs[k].what);
    EXPECT_EQ(staWarnings(runs), 1);
    EXPECT_NE(staWarnings(runs), kStaWarningBound);
  }
}

}  // namespace
}  // namespace aproscal

namespace aproscal {
namespace {

// scripts/bounds.txt design.ours_path_worst_rel_err (abs, <=).
constexpr double kDesignPathBound = 0.05;

// Eight replayed paths of a design (setup and hold), every error `inside`
// of the bound with alternating signs, path `bad` (if any) at `err`.
std::vector<DesignPathRow> designPaths(int bad, double err) {
  std::vector<DesignPathRow> rows;
  for (int k = 0; k < 8; ++k) {
    DesignPathRow r;
    r.check = k < 4 ? "setup" : "hold";
    double e = (k % 2 ? -1.0 : 1.0) * kDesignPathBound * 0.999;
    r.ours_rel_err = k == bad ? err : e;
    r.kit_rel_err = 0.3;
    rows.push_back(r);
  }
  return rows;
}

bool designPathsPass(const std::vector<DesignPathRow> &rows) {
  return std::fabs(worstRelErr(rows, true)) <= kDesignPathBound;
}

TEST(OneAmongMany, DesignPathWorstAllJustInside) {
  EXPECT_TRUE(designPathsPass(designPaths(-1, 0.0)));
}

TEST(OneAmongMany, DesignPathWorstOneSetupPathAbove) {
  std::vector<DesignPathRow> rows = designPaths(2, kDesignPathBound * 1.001);
  EXPECT_FALSE(designPathsPass(rows));
  EXPECT_GT(worstRelErr(rows, true), 0.0);
}

TEST(OneAmongMany, DesignPathWorstOneHoldPathBelow) {
  std::vector<DesignPathRow> rows = designPaths(5, -kDesignPathBound * 1.001);
  EXPECT_FALSE(designPathsPass(rows));
  EXPECT_LT(worstRelErr(rows, true), 0.0);
}

TEST(OneAmongMany, DesignPathWorstReadsOursNotTheKits) {
  std::vector<DesignPathRow> rows = designPaths(-1, 0.0);
  EXPECT_NEAR(worstRelErr(rows, false), 0.3, 1e-12);
  EXPECT_TRUE(designPathsPass(rows));
}

}  // namespace
}  // namespace aproscal
