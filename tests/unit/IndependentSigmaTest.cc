// Independent check of the written LVF sigma tables: ocv_sigma_cell_rise,
// ocv_sigma_cell_fall, ocv_sigma_rise_transition and
// ocv_sigma_fall_transition of clkinvkapwr_1 A->Y and clkbufkapwr_2 A->X in
// the Monte Carlo library (tt_025C_1v80, 100 samples a point), at the middle
// point of each arc's grid, against a Monte Carlo of its own
// (src/validate/indep/LvfSigmaCheck.cc, decks/indep_sigma.sp): the early
// sigmas in one test, the late ones in the other. The two tests share the
// run folder; the second reads back the first's decks.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "TestPaths.hh"

#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "validate/indep/EntryFault.hh"
#include "validate/indep/LvfSigmaCheck.hh"

namespace aproscal {
namespace {

// ngspice processes at a time.
constexpr int kWorkers = 2;

bool inside(double x, const SigmaInterval &i) { return x >= i.low && x <= i.high; }
double width(const SigmaInterval &i) { return i.high - i.low; }

// The measurement of the kept LVF library, resumed in the suite's folder.
SigmaMeasurement measureKept() {
  Library lib = readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib");
  SigmaMeasurement m = measureLvfSigmas(lib, kOut + "/indep_sigma", kWorkers);
  double densest = 0.0;
  size_t reused = 0;
  for (const SigmaDeckRun &d : m.decks) {
    std::printf("%-62s %5.2f points/quiet step, %.2f s%s\n", d.name.c_str(),
                d.points_per_quiet_step, d.seconds, d.reused ? " (read back)" : "");
    densest = std::max(densest, d.points_per_quiet_step);
    reused += d.reused;
  }
  std::printf("ngspice: %.1f s over %zu decks (%zu read back); densest %.2f points per quiet "
              "step\n", m.ngspiceSeconds(), m.decks.size(), reused, densest);
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(m.ngspiceSeconds()));
  std::printf("N = %d per arc; family %.3f over %d tables, per check %.6f, per interval %.6f\n",
              m.samples_per_arc, m.family_confidence, m.checks, m.per_check, m.per_interval);
  return m;
}

// The values of one side.
std::vector<SigmaValue> ofSide(const SigmaMeasurement &m, SigmaSide side) {
  std::vector<SigmaValue> out;
  for (const SigmaValue &v : m.values)
    if (v.side == side) out.push_back(v);
  return out;
}

void print(const SigmaValue &v) {
  std::printf("%s %-15s %-5s %-14s nominal %8.3f ps, mean %8.3f ps, sigma %7.4f ps "
              "(one-sided %7.4f); table %7.4f ps in [%7.4f, %7.4f] (width %.4f; N alone "
              "[%7.4f, %7.4f]); other edge %7.4f ps, other side %7.4f ps\n",
              v.cell.c_str(), v.table.c_str(), sigmaSideName(v.side), v.sigma_type.c_str(),
              v.nominal / 1e-12, v.mean / 1e-12, v.independent / 1e-12, v.one_sided / 1e-12,
              v.library / 1e-12, v.interval.low / 1e-12, v.interval.high / 1e-12,
              width(v.interval) / 1e-12, v.samples_interval.low / 1e-12,
              v.samples_interval.high / 1e-12, v.other_edge / 1e-12, v.other_side / 1e-12);
}

// The planted faults: every table sigma x2 falls outside its interval, and
// so does the other edge's sigma wherever the two differ by more than the
// interval's width, and the other side's wherever early and late differ so.
// Returns the count of swapped edges caught, those that differ by less
// included.
size_t checkPlantedFaults(const std::vector<SigmaValue> &values) {
  size_t doubled = 0, swapped = 0, differing = 0, sides_differing = 0;
  for (const SigmaValue &v : values) {
    doubled += !inside(2.0 * v.library, v.interval);
    swapped += !inside(v.other_edge, v.interval);
    if (std::fabs(v.other_side - v.library) > width(v.interval)) {
      ++sides_differing;
      EXPECT_FALSE(inside(v.other_side, v.interval)) << v.where() << ": passes with the other "
                                                     << "side's sigma";
    }
    if (std::fabs(v.other_edge - v.library) <= width(v.interval)) {
      std::printf("rise and fall sigmas within the interval's width (swap %s): %s\n",
                  inside(v.other_edge, v.interval) ? "passes" : "caught", v.where().c_str());
      continue;
    }
    ++differing;
    EXPECT_FALSE(inside(v.other_edge, v.interval)) << v.where() << ": passes with the other "
                                                   << "edge's sigma";
  }
  EXPECT_EQ(doubled, values.size()) << "sigmas x2 that still pass: " << values.size() - doubled;
  std::printf("planted x2: %zu of %zu caught; swapped rise/fall: %zu of %zu caught (%zu differ "
              "by more than the width); early and late differ by more than the width at %zu\n",
              doubled, values.size(), swapped, values.size(), differing, sides_differing);
  return swapped;
}

// How far the independent samples' one-sided early and late sigmas lie
// apart, against the interval's width, where the most (the library writes
// one early_and_late table for both).
void printSidesApart(const SigmaMeasurement &m) {
  double worst = -1.0;
  const SigmaValue *at = nullptr, *other = nullptr;
  for (const SigmaValue &e : m.values)
    for (const SigmaValue &l : m.values)
      if (e.side == SigmaSide::early && l.side == SigmaSide::late && e.cell == l.cell &&
          e.arc == l.arc && e.table == l.table &&
          std::fabs(e.one_sided - l.one_sided) / width(e.interval) > worst) {
        worst = std::fabs(e.one_sided - l.one_sided) / width(e.interval);
        at = &e;
        other = &l;
      }
  ASSERT_NE(at, nullptr) << "no early and late value of one table";
  std::printf("independent one-sided sigmas farthest apart: %s early %.4f ps, late %.4f ps, "
              "%.2f of the interval's width %.4f ps\n", at->where().c_str(),
              at->one_sided / 1e-12, other->one_sided / 1e-12, worst, width(at->interval) / 1e-12);
}

// Every value of `side` inside its interval, and the planted faults.
void checkSide(SigmaSide side) {
  SigmaMeasurement m = measureKept();
  std::vector<SigmaValue> values = ofSide(m, side);
  ASSERT_EQ(values.size(), 8u) << "two arcs of four tables each";
  for (const SigmaValue &v : values) {
    print(v);
    EXPECT_EQ(v.samples, m.samples_per_arc);
    EXPECT_TRUE(v.inside())
        << v.where() << ": the library's sigma " << v.library / 1e-9 << " ns lies outside ["
        << v.interval.low / 1e-9 << ", " << v.interval.high / 1e-9 << "] ns, the interval of "
        << v.samples << " independent samples; the library's sigma is off at this point";
  }
  printSidesApart(m);
  EntryVerdict verdict = lvfSigmaVerdict(values);
  std::printf("%s: worst %.4f of its interval (tolerance %.1f) at %s\n", sigmaSideName(side),
              verdict.figure, verdict.tolerance, verdict.where.c_str());
  EXPECT_TRUE(verdict.pass);
  // Planted faults: every sigma x2 fails; so does every swapped one. Six
  // differ from the other edge's by more than the interval's width; the two
  // that do not (clkbufkapwr_2 cell_rise: 8.26 against 3.15 ps, width
  // 5.90 ps; fall_transition: 2.15 against 1.07 ps, width 1.72 ps) fail too.
  EXPECT_EQ(checkPlantedFaults(values), values.size());
}

TEST(IndependentSigma, EarlySigmasMatchAnIndependentMonteCarloAtTheMiddlePoint) {
  checkSide(SigmaSide::early);
}

TEST(IndependentSigma, LateSigmasMatchAnIndependentMonteCarloAtTheMiddlePoint) {
  checkSide(SigmaSide::late);
}

}  // namespace
}  // namespace aproscal
