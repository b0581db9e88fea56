// One item among many: each aggregator that turns several items into one
// verdict, tested with N items of which exactly one is just past its limit
// (each side, each term of the verdict) while the rest pass, and with all
// just inside.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "char/CellNetlist.hh"
#include "corners/Corners.hh"
#include "fit/Distributions.hh"
#include "liberty/Library.hh"
#include "mc/MonteCarlo.hh"
#include "methods/extract/ExtractCheck.hh"
#include "methods/study/Dies.hh"
#include "report/Compare.hh"
#include "report/Stats.hh"
#include "util/Format.hh"

namespace aproscal {
namespace {

// Just inside and just past a limit: 1e-3 of it, relative.
constexpr double kMargin = 1e-3;
constexpr double kInside = 1.0 - kMargin;  // of an upper limit
constexpr double kPast = 1.0 + kMargin;

// --- The dies -------------------------------------------------------------

// dies.worst_err_2b_vs_meas and dies.method_err_2b_worst <= 0.05
// (scripts/bounds.txt; request, Acceptance: method 2 with the enable-gate
// correction within 5 %, under the variation of request, Priority 2, item 8).
constexpr double kDiesBound = 0.05;

// The gate's 10 dies of 16 structures; every 2b error, die and structure,
// of magnitude `err`, alternating in sign.
std::vector<DieResult> dies(double err) {
  std::vector<DieResult> out(10);
  for (size_t d = 0; d < out.size(); ++d) {
    out[d].die = static_cast<int>(d);
    out[d].err_2b = d % 2 ? -err : err;
    out[d].samples.resize(16);
    for (size_t s = 0; s < out[d].samples.size(); ++s)
      out[d].samples[s].err_2b = s % 2 ? -err : err;
  }
  return out;
}

TEST(OneAmongMany, DiesAllJustInside) {
  DiesWorst w = worstDieErrors(dies(kDiesBound * kInside));
  EXPECT_LE(w.err_2b, kDiesBound);
  EXPECT_LE(w.err_2b_vs_meas, kDiesBound);
}

TEST(OneAmongMany, DiesOneStructureAbove) {
  std::vector<DieResult> d = dies(kDiesBound * kInside);
  d[6].samples[9].err_2b = kDiesBound * kPast;
  DiesWorst w = worstDieErrors(d);
  EXPECT_GT(w.err_2b_vs_meas, kDiesBound);
  EXPECT_LE(w.err_2b, kDiesBound);
}

TEST(OneAmongMany, DiesOneStructureBelow) {
  std::vector<DieResult> d = dies(kDiesBound * kInside);
  d[3].samples[15].err_2b = -kDiesBound * kPast;
  DiesWorst w = worstDieErrors(d);
  EXPECT_GT(w.err_2b_vs_meas, kDiesBound);
  EXPECT_LE(w.err_2b, kDiesBound);
}

TEST(OneAmongMany, DiesOneDieAbove) {
  std::vector<DieResult> d = dies(kDiesBound * kInside);
  d[4].err_2b = kDiesBound * kPast;
  DiesWorst w = worstDieErrors(d);
  EXPECT_GT(w.err_2b, kDiesBound);
  EXPECT_LE(w.err_2b_vs_meas, kDiesBound);
}

TEST(OneAmongMany, DiesOneDieBelow) {
  std::vector<DieResult> d = dies(kDiesBound * kInside);
  d[9].err_2b = -kDiesBound * kPast;
  DiesWorst w = worstDieErrors(d);
  EXPECT_GT(w.err_2b, kDiesBound);
  EXPECT_LE(w.err_2b_vs_meas, kDiesBound);
}

// 2a's errors (the formula's gate-share bias) are not 2b's figures.
TEST(OneAmongMany, DiesTwoAErrorsDoNotCount) {
  std::vector<DieResult> d = dies(kDiesBound * kInside);
  d[2].err_2a = kDiesBound * kPast;
  d[5].samples[7].err_2a = -kDiesBound * kPast;
  DiesWorst w = worstDieErrors(d);
  EXPECT_GT(w.err_2a, kDiesBound);
  EXPECT_LE(w.err_2b, kDiesBound);
  EXPECT_LE(w.err_2b_vs_meas, kDiesBound);
}

// --- The Monte Carlo playback ---------------------------------------------

// mc.playback_within_ci == true (scripts/bounds.txt; request, Priority 2,
// item 6): every playback sigma inside its table sigma's chi-square
// interval, 95 % for the family of checks.
constexpr double kFamilyConfidence = 0.95;
// The playback's six checks (clkinvkapwr_1, isobufsrc_4, inputisolatch_1;
// cell_rise and cell_fall each), table sigmas from 100 samples as the gate's.
constexpr int kChecks = 6;
constexpr int kTableSamples = 100;

// Check k's table sigma and a playback sigma just inside (or just past) the
// low or the high end of its interval at the per-check confidence (Sidak).
PlaybackSigmas atEnd(int k, bool high, bool inside) {
  double table = (1.0 + 1.5 * k) * 1e-12;
  double per_check = std::pow(kFamilyConfidence, 1.0 / kChecks);
  SigmaInterval ci = sigmaConfidenceInterval(table, kTableSamples, per_check);
  double out = inside ? -kMargin : kMargin;
  return {table, high ? ci.high * (1.0 + out) : ci.low * (1.0 - out)};
}

// Every check just inside, low and high ends alternating.
std::vector<PlaybackSigmas> playback() {
  std::vector<PlaybackSigmas> v;
  for (int k = 0; k < kChecks; ++k) v.push_back(atEnd(k, k % 2 == 1, true));
  return v;
}

TEST(OneAmongMany, PlaybackAllJustInside) {
  EXPECT_TRUE(judgePlayback(playback(), kTableSamples, kFamilyConfidence).within);
}

TEST(OneAmongMany, PlaybackOneBelowItsInterval) {
  std::vector<PlaybackSigmas> v = playback();
  v[4] = atEnd(4, false, false);
  PlaybackVerdict r = judgePlayback(v, kTableSamples, kFamilyConfidence);
  EXPECT_FALSE(r.within);
  EXPECT_FALSE(r.checks[4].within);
}

TEST(OneAmongMany, PlaybackOneAboveItsInterval) {
  std::vector<PlaybackSigmas> v = playback();
  v[1] = atEnd(1, true, false);
  PlaybackVerdict r = judgePlayback(v, kTableSamples, kFamilyConfidence);
  EXPECT_FALSE(r.within);
  EXPECT_FALSE(r.checks[1].within);
}

// --- The extraction check -------------------------------------------------

// extract.pass == true (scripts/bounds.txt; serves request, Acceptance and
// CI, 10 % once the netlists are extracted): every cell's ports and devices
// (model, W, L, terminals) match the schematic's, 8 of 8 cells. Devices
// compare W and L to 1e-4 um: 1e-4 relative stays inside, 1e-3 is past.
constexpr int kCells = 8;
constexpr double kWithinResolution = 1e-4;

// A Magic netlist of one inverter: its ports and its nfet.
struct Magic {
  std::string ports = "VGND A VNB VPB VPWR Y";
  double nfet_w = 0.42 * (1.0 + kWithinResolution);
  double nfet_l = 0.15 * (1.0 - kWithinResolution);
  std::string nfet_gate = "A";
};

std::string magicText(const std::string &cell, const Magic &m, bool rc) {
  std::string y = rc ? "Y.t1" : "Y", gate = m.nfet_gate + (rc ? ".t1" : "");
  return ".subckt " + cell + " " + m.ports + "\n" +
         "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n" +
         "X1 VGND " + gate + " " + y + " VNB sky130_fd_pr__nfet_01v8 w=" +
         formatNumber(m.nfet_w, "%.9g") + " l=" + formatNumber(m.nfet_l, "%.9g") + "\n" +
         (rc ? "R0 Y Y.t1 240\nR1 A A.t1 100\n" : "") + "C0 Y A 0.1f\nC1 Y VNB 0.05f\n.ends\n";
}

ExtNetlist netlist(const std::string &cell, const std::string &text) {
  return parseExtNetlist(parseCellNetlist(text, cell, "test"));
}

// The verdicts of the eight cells, every one just inside but cell `bad`,
// whose lumped-C and extresist netlists are `c` and `rc`.
std::vector<ExtractCellVerdict> extracted(int bad, const Magic &c, const Magic &rc) {
  std::vector<ExtractCellVerdict> v;
  for (int k = 0; k < kCells; ++k) {
    std::string cell = "inv_" + std::to_string(k);
    std::string sch = ".subckt " + cell + " A VGND VNB VPB VPWR Y\n"
                      "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n"
                      "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n";
    v.push_back(judgeExtractedCell(netlist(cell, sch),
                                   netlist(cell, magicText(cell, k == bad ? c : Magic(), false)),
                                   netlist(cell, magicText(cell, k == bad ? rc : Magic(), true))));
  }
  return v;
}

Magic withPorts(const std::string &ports) {
  Magic m;
  m.ports = ports;
  return m;
}

Magic withNfet(double w_factor, double l_factor) {
  Magic m;
  m.nfet_w = 0.42 * w_factor;
  m.nfet_l = 0.15 * l_factor;
  return m;
}

TEST(OneAmongMany, ExtractAllCellsJustInside) {
  EXPECT_TRUE(extractionPasses(extracted(-1, Magic(), Magic())));
}

TEST(OneAmongMany, ExtractOnePortMissingLumped) {
  std::vector<ExtractCellVerdict> v = extracted(5, withPorts("VGND A VPB VPWR Y"), Magic());
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[5].ports_c.same_set);
}

TEST(OneAmongMany, ExtractOnePortExtraExtresist) {
  std::vector<ExtractCellVerdict> v =
      extracted(0, Magic(), withPorts("VGND A VNB VPB VPWR Y KAPWR"));
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[0].ports_rc.same_set);
}

TEST(OneAmongMany, ExtractOneDeviceWiderLumped) {
  std::vector<ExtractCellVerdict> v = extracted(3, withNfet(1.0 + kMargin, 1.0), Magic());
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[3].devices_c.match);
}

TEST(OneAmongMany, ExtractOneDeviceNarrowerExtresist) {
  std::vector<ExtractCellVerdict> v = extracted(7, Magic(), withNfet(1.0 - kMargin, 1.0));
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[7].devices_rc.match);
}

TEST(OneAmongMany, ExtractOneDeviceLongerLumped) {
  std::vector<ExtractCellVerdict> v = extracted(2, withNfet(1.0, 1.0 + kMargin), Magic());
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[2].devices_c.match);
}

TEST(OneAmongMany, ExtractOneDeviceShorterExtresist) {
  std::vector<ExtractCellVerdict> v = extracted(6, Magic(), withNfet(1.0, 1.0 - kMargin));
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[6].devices_rc.match);
}

TEST(OneAmongMany, ExtractOneDeviceMiswiredLumped) {
  Magic m;
  m.nfet_gate = "VPWR";
  std::vector<ExtractCellVerdict> v = extracted(4, m, Magic());
  EXPECT_FALSE(extractionPasses(v));
  EXPECT_FALSE(v[4].devices_c.match);
}

// --- The corners ----------------------------------------------------------

// request, Acceptance: a median error of at most 25 % against the shipped
// tables, at every corner of request, Next release (no bounds.txt row).
constexpr double kCornerMedianBound = 0.25;

// The study's 20 corners (reports/corners.md): 16 with a kit file, each
// with median `median`, and four at 125 C without one.
std::vector<CornerRow> corners(double median) {
  const char *names[] = {"ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65",
                         "ff_n40C_1v76", "ff_n40C_1v95", "ss_100C_1v40", "ss_100C_1v60",
                         "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
                         "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80",
                         "ss_125C_1v40", "ss_125C_1v60", "ff_125C_1v65", "ff_125C_1v95"};
  std::vector<CornerRow> rows;
  for (size_t k = 0; k < 20; ++k) {
    CornerRow r;
    r.corner = names[k];
    r.kit_file = k < 16;
    r.characterized = true;
    r.median_vs_kit = r.kit_file ? median : -1.0;
    rows.push_back(r);
  }
  return rows;
}

TEST(OneAmongMany, CornersAllMediansJustInside) {
  EXPECT_TRUE(judgeCornerMedians(corners(kCornerMedianBound * kInside), kCornerMedianBound).pass);
}

TEST(OneAmongMany, CornersOneMedianJustPast) {
  std::vector<CornerRow> rows = corners(kCornerMedianBound * kInside);
  rows[8].median_vs_kit = kCornerMedianBound * kPast;
  CornerMediansVerdict v = judgeCornerMedians(rows, kCornerMedianBound);
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.past, std::vector<std::string>{"ss_n40C_1v28"});
}

TEST(OneAmongMany, CornersKitCornerWithoutMedian) {
  std::vector<CornerRow> rows = corners(kCornerMedianBound * kInside);
  rows[14].median_vs_kit = -1.0;
  CornerMediansVerdict v = judgeCornerMedians(rows, kCornerMedianBound);
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.past, std::vector<std::string>{"tt_025C_1v80"});
}

TEST(OneAmongMany, CornersWithoutKitFileNotJudged) {
  std::vector<CornerRow> rows = corners(kCornerMedianBound * kInside);
  rows[17].median_vs_kit = kCornerMedianBound * kPast;
  EXPECT_TRUE(judgeCornerMedians(rows, kCornerMedianBound).pass);
}

// --- The library median ---------------------------------------------------

// tt.median_rel_err and dff.median_rel_err <= 0.25 (scripts/bounds.txt;
// request, Acceptance: a median error of at most 25 % against the shipped
// tt tables).
constexpr double kLibraryMedianBound = 0.25;
// tt_ext.median_rel_err <= 0.10 (scripts/bounds.txt; request, Acceptance:
// at most 10 % once the netlists are extracted).
constexpr double kExtractedMedianBound = 0.10;

// A table's own median |rel_err|, as compareLibraries sets it.
void setTableMedian(TableComparison &t) {
  std::vector<double> mag;
  for (double e : t.rel_err) mag.push_back(std::fabs(e));
  t.median_rel_err = median(mag);
}

// Eight delay tables of the kit's 7x7 grid, signs alternating: 24 points
// at half the bound and 24 at twice it in each; the centre point is `middle`
// in tables 3 and 4, low in tables 0-2 and high in 5-7, so the pooled median
// is `middle`'s magnitude.
std::vector<TableComparison> library(double middle, double bound) {
  std::vector<TableComparison> tables(8);
  for (size_t k = 0; k < tables.size(); ++k) {
    for (size_t p = 0; p < 49; ++p) {
      double e = p < 24 ? 0.5 * bound : 2.0 * bound;
      if (p == 24) e = k == 3 || k == 4 ? middle : k < 3 ? 0.5 * bound : 2.0 * bound;
      tables[k].rel_err.push_back(p % 2 && p != 24 ? -e : e);
    }
    setTableMedian(tables[k]);
  }
  return tables;
}

TEST(OneAmongMany, LibraryMedianJustInside) {
  EXPECT_LE(pooledMedianRelErr(library(kLibraryMedianBound * kInside, kLibraryMedianBound)),
            kLibraryMedianBound);
}

TEST(OneAmongMany, LibraryMedianMiddleJustPast) {
  EXPECT_GT(pooledMedianRelErr(library(kLibraryMedianBound * kPast, kLibraryMedianBound)),
            kLibraryMedianBound);
}

TEST(OneAmongMany, LibraryMedianMiddleJustPastNegative) {
  EXPECT_GT(pooledMedianRelErr(library(-kLibraryMedianBound * kPast, kLibraryMedianBound)),
            kLibraryMedianBound);
}

TEST(OneAmongMany, LibraryMedianOneExtremePointDoesNotMoveIt) {
  std::vector<TableComparison> t = library(kLibraryMedianBound * kInside, kLibraryMedianBound);
  t[6].rel_err[30] = -10.0;
  EXPECT_DOUBLE_EQ(pooledMedianRelErr(t), kLibraryMedianBound * kInside);
}

TEST(OneAmongMany, LibraryMedianExtracted) {
  EXPECT_LE(pooledMedianRelErr(library(kExtractedMedianBound * kInside, kExtractedMedianBound)),
            kExtractedMedianBound);
  EXPECT_GT(pooledMedianRelErr(library(kExtractedMedianBound * kPast, kExtractedMedianBound)),
            kExtractedMedianBound);
}

// Five of eight tables have a median just past the bound (25 of their 49
// points) but the pooled points do not: the median is the points'.
TEST(OneAmongMany, LibraryMedianPoolsThePoints) {
  std::vector<TableComparison> tables(8);
  std::vector<double> table_medians;
  for (size_t k = 0; k < tables.size(); ++k) {
    for (size_t p = 0; p < 49; ++p)
      tables[k].rel_err.push_back(k < 5 && p < 25 ? kLibraryMedianBound * kPast
                                                  : 0.5 * kLibraryMedianBound);
    setTableMedian(tables[k]);
    table_medians.push_back(tables[k].median_rel_err);
  }
  EXPECT_GT(median(table_medians), kLibraryMedianBound);
  EXPECT_LE(pooledMedianRelErr(tables), kLibraryMedianBound);
}

// A one-cell library of one arc: cell_rise at `delay` and a setup table at
// `check` (both 2x2), against a reference of ones.
Library oneArc(double delay, double check) {
  Table t;
  t.index_1 = {0.1, 0.2};
  t.index_2 = {0.01, 0.02};
  t.values.assign(4, delay);
  TimingArc a;
  a.related_pin = "A";
  a.setTable("cell_rise", t);
  t.values.assign(4, check);
  a.setTable("rise_constraint", t);
  Pin y;
  y.name = "Y";
  y.timing.push_back(a);
  Cell c;
  c.name = "inv";
  c.pins.push_back(y);
  Library lib;
  lib.cells.push_back(c);
  return lib;
}

// The library's median counts the delay tables only: a timing check far off
// does not move it.
TEST(OneAmongMany, LibraryMedianOfDelayTablesOnly) {
  Comparison c = compareLibraries(oneArc(1.0 + kLibraryMedianBound * kInside, 10.0),
                                  oneArc(1.0, 1.0));
  EXPECT_LE(c.median_rel_err, kLibraryMedianBound);
  EXPECT_EQ(c.constraints.size(), 1u);
}

}  // namespace
}  // namespace aproscal
