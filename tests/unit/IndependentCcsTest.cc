// Independent check of the written CCS entries: output_current_rise/fall,
// receiver_capacitance1/2_rise/fall and normalized_driver_waveform of the
// kept CCS library tests/cases/aproscal__tt_025C_1v80_ccs_small.lib
// (lpflow_inputiso0p_1: a positive and a negative unate arc, each checked
// at two grid points) by src/validate/indep/CcsCheck, whose decks
// (decks/indep_ccs_current.sp, decks/indep_ccs_receiver.sp) share nothing
// with the characterization. Every value must agree within its tolerance,
// but for the library's known defects, which the check must keep finding;
// then each entry's planted faults, made on a copy of the library and
// checked by the same function, must fail on a value. The tests share one
// run folder and read back the decks an earlier test finished with the
// same text.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "TestPaths.hh"

#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "validate/indep/CcsCheck.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {
namespace {

const char *const kFixture = "aproscal__tt_025C_1v80_ccs_small.lib";
constexpr int kWorkers = 4;

// Values of the kept library that are wrong, each for a measured reason;
// the check must fail each (a value here that passes means the library was
// remade without the defect: take it out of this list).
//  - SLEEP->X's fall vector at (1,1): as SLEEP rises the output first
//    dips 1.7 % below its rail (the input's edge coupling in), then
//    overshoots 6.9 % above it, then falls. The vector's first sample is
//    the dip's crossing of 99 %, 72 ps before the next, so its trapezoid
//    holds charge the load never took (3.51 fC for 2.38 fC, +48 %); its
//    peak current and peak time agree.
struct KnownDefect {
  const char *arc, *point, *table, *figure;
};
const KnownDefect kKnownDefects[] = {
    {"SLEEP->X", "grid (1,1)", "output_current_fall", "charge"},
};

bool knownDefect(const CcsValue &v) {
  for (const KnownDefect &d : kKnownDefects)
    if (v.arc == d.arc && v.where.find(d.point) != std::string::npos && v.table == d.table &&
        v.figure == d.figure)
      return true;
  return false;
}

Library fixture() { return readLiberty(kCases + "/" + kFixture); }

CcsCheckResult runCheck(CcsEntry entry, const Library &lib) {
  CcsOptions opt;
  opt.workers = kWorkers;
  return checkCcs(entry, lib, kOut + "/independent_ccs", opt);
}

double relErr(const CcsValue &v) { return v.library / v.measured - 1.0; }

// The figure a value checks, a receiver capacitance's part with it.
std::string figureOf(const CcsValue &v) {
  if (v.table.rfind("receiver_capacitance", 0) == 0) return v.table.substr(0, 21);
  return v.figure;
}

// Prints every value, expects each to pass (each known defect to fail),
// and prints per figure the worst |library / measured - 1| against its
// tolerance, the known defects left out.
void expectAgreement(const CcsCheckResult &r, const std::string &entry) {
  ASSERT_FALSE(r.values.empty()) << entry << ": the check compared nothing";
  std::map<std::string, std::pair<double, double>> worst;  // figure -> error, tolerance
  std::vector<CcsValue> sound;
  double worst_share = 0.0;
  for (const CcsValue &v : r.values) {
    double tol = v.tolerance / std::fabs(v.measured), err = relErr(v);
    std::printf("%-120s measured %.6g library %.6g %+.3g%% (tol %.3g%%) %s\n", v.where.c_str(),
                v.measured, v.library, 100 * err, 100 * tol, v.note.c_str());
    if (knownDefect(v)) {
      EXPECT_FALSE(v.pass()) << v.where << ": a known defect of " << kFixture << " now passes; "
                             << "if the library was remade without it, take it out of "
                             << "kKnownDefects";
      std::printf("  known defect of %s, found: %+.1f%%\n", kFixture, 100 * err);
      continue;
    }
    sound.push_back(v);
    EXPECT_TRUE(v.pass()) << v.where << ": measured " << v.measured << ", library " << v.library
                          << ", tolerance " << v.tolerance;
    auto &w = worst[figureOf(v)];
    if (std::fabs(err) > std::fabs(w.first)) w = {err, tol};
    worst_share = std::max(worst_share, std::fabs(v.library - v.measured) / v.tolerance);
  }
  for (const auto &[figure, w] : worst)
    std::printf("%s %s: worst %+.3g%% (tolerance there %.3g%%)\n", entry.c_str(),
                figure.c_str(), 100 * w.first, 100 * w.second);
  std::printf("%s: %zu values, worst error over tolerance %.2f; %zu decks, ngspice %.1f s\n",
              entry.c_str(), r.values.size(), worst_share, r.decks, r.ngspice_seconds);
  EXPECT_TRUE(ccsVerdict(sound).pass);
  testing::Test::RecordProperty("worst_share_of_tolerance", std::to_string(worst_share));
  testing::Test::RecordProperty("ngspice_seconds", std::to_string(r.ngspice_seconds));
}

// Applies `change` to every delay arc of a copy of `lib`.
Library everyArc(const Library &lib, const std::function<void(TimingArc &)> &change) {
  Library out = lib;
  for (Cell &c : out.cells)
    for (Pin &p : c.pins)
      for (TimingArc &t : p.timing)
        if (t.table("cell_rise")) change(t);
  return out;
}

// The values of a planted library against the clean ones (same order):
// each must fail where `due` says the fault shows.
void expectCaught(const CcsCheckResult &clean, const CcsCheckResult &planted,
                  const std::string &fault, const std::function<bool(const CcsValue &)> &due) {
  ASSERT_EQ(clean.values.size(), planted.values.size());
  size_t caught = 0, expected = 0;
  std::vector<CcsValue> sound;
  for (size_t k = 0; k < clean.values.size(); ++k) {
    const CcsValue &c = clean.values[k], &p = planted.values[k];
    if (knownDefect(c)) continue;
    sound.push_back(p);
    if (!due(c)) continue;
    ++expected;
    caught += !p.pass();
    EXPECT_FALSE(p.pass()) << fault << " passes at " << p.where << ": library " << p.library
                           << ", measured " << p.measured << ", tolerance " << p.tolerance;
  }
  std::printf("planted %s: %zu of %zu values caught\n", fault.c_str(), caught, expected);
  EXPECT_GT(expected, 0u) << fault << ": no value it could show on";
  EXPECT_FALSE(ccsVerdict(sound).pass) << fault;
}

// Whether a rise/fall swap can show on a value: the other edge's library
// value differs from this one's by more than the tolerance. Prints those
// where it cannot, with the measured difference.
bool swapShows(const CcsValue &v) {
  if (std::isnan(v.other)) return false;
  if (std::fabs(v.other - v.library) > v.tolerance) return true;
  std::printf("rise and fall %.3f%% apart, inside the tolerance %.2f%%: a swap cannot show at "
              "%s\n", 100 * std::fabs(v.other / v.library - 1.0),
              100 * v.tolerance / std::fabs(v.measured), v.where.c_str());
  return false;
}

TEST(IndependentCcs, OutputCurrentChargeAndPeakAgreeAndPlantedFaultsFail) {
  Library lib = fixture();
  CcsCheckResult clean = runCheck(CcsEntry::OutputCurrent, lib);
  expectAgreement(clean, "output current");
  ASSERT_FALSE(HasFailure()) << "the clean library fails; the planted faults mean nothing";
  Library doubled = everyArc(lib, [](TimingArc &t) {
    for (CurrentTable *ct : {&t.output_current_rise, &t.output_current_fall})
      for (CurrentVector &v : ct->vectors)
        for (double &i : v.currents) i *= 2.0;
  });
  expectCaught(clean, runCheck(CcsEntry::OutputCurrent, doubled), "output current x2",
               [](const CcsValue &v) { return v.figure != "peak time"; });
  Library swapped = everyArc(lib, [](TimingArc &t) {
    std::swap(t.output_current_rise.vectors, t.output_current_fall.vectors);
  });
  expectCaught(clean, runCheck(CcsEntry::OutputCurrent, swapped),
               "output current rise and fall swapped", swapShows);
}

TEST(IndependentCcs, ReceiverCapacitanceOfBothPartsAgreesAndPlantedFaultsFail) {
  Library lib = fixture();
  CcsCheckResult clean = runCheck(CcsEntry::ReceiverCapacitance, lib);
  expectAgreement(clean, "receiver capacitance");
  ASSERT_FALSE(HasFailure()) << "the clean library fails; the planted faults mean nothing";
  Library doubled = everyArc(lib, [](TimingArc &t) {
    for (const char *n : {"receiver_capacitance1_rise", "receiver_capacitance1_fall",
                          "receiver_capacitance2_rise", "receiver_capacitance2_fall"})
      scaleTable(findTable(t, n), 2.0);
  });
  expectCaught(clean, runCheck(CcsEntry::ReceiverCapacitance, doubled),
               "receiver capacitance x2", [](const CcsValue &) { return true; });
  Library swapped = everyArc(lib, [](TimingArc &t) {
    swapTables(t, "receiver_capacitance1_rise", "receiver_capacitance1_fall");
    swapTables(t, "receiver_capacitance2_rise", "receiver_capacitance2_fall");
  });
  expectCaught(clean, runCheck(CcsEntry::ReceiverCapacitance, swapped),
               "receiver capacitance rise and fall swapped", swapShows);
}

TEST(IndependentCcs, DriverWaveformSlewAgreesAndPlantedFaultsFail) {
  Library lib = fixture();
  ASSERT_FALSE(lib.driver_waveforms.empty()) << kFixture << " holds no driver waveform";
  CcsCheckResult clean = runCheck(CcsEntry::DriverWaveform, lib);
  expectAgreement(clean, "driver waveform");
  ASSERT_FALSE(HasFailure()) << "the clean library fails; the planted faults mean nothing";
  Library stretched = lib;
  for (DriverWaveform &w : stretched.driver_waveforms)
    for (double &t : w.table.values) t *= 2.0;
  expectCaught(clean, runCheck(CcsEntry::DriverWaveform, stretched), "driver waveform slew x2",
               [](const CcsValue &) { return true; });
  // The rise and fall waveforms serve the same index slews, each scaled to
  // its slew between the thresholds: a swap of the two moves no slew.
  Library swapped = lib;
  ASSERT_EQ(swapped.driver_waveforms.size(), 2u);
  std::swap(swapped.driver_waveforms[0].table, swapped.driver_waveforms[1].table);
  CcsCheckResult s = runCheck(CcsEntry::DriverWaveform, swapped);
  double moved = 0.0;
  for (size_t k = 0; k < s.values.size(); ++k)
    moved = std::max(moved, std::fabs(s.values[k].library / clean.values[k].library - 1.0));
  std::printf("driver waveforms rise and fall swapped: slews move by %.2e at most (tolerance "
              "%.0e): a swap cannot show on the slew\n", moved,
              clean.values.front().tolerance / clean.values.front().measured);
}

}  // namespace
}  // namespace aproscal
