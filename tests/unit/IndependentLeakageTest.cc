// Independent check of leakage_power and cell_leakage_power in the written
// libraries kept in tests/cases: each `when` state's static supply power
// from DC operating points of the kit's subcircuit, and cell_leakage_power
// as the mean over the measured states, the project's definition
// (char/Assemble.cc setLeakage). The measuring is the check's own
// (validate/indep/LeakageCheck.hh); these tests call it and assert.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include "TestPaths.hh"

#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "util/Error.hh"
#include "util/Text.hh"
#include "validate/indep/EntryFault.hh"
#include "validate/indep/LeakageCheck.hh"

namespace aproscal {
namespace {

const std::vector<std::string> kLibraries = {"aproscal__tt_025C_1v80_lvf.lib",
                                             "aproscal__tt_025C_1v80_dfxtp_1.lib",
                                             "aproscal__tt_025C_1v80_edfxtp_1.lib"};

struct Measured {
  std::vector<Library> libs;
  std::vector<LeakageMeasurement> runs;  // one per library, in kLibraries' order
  double ngspice_seconds = 0.0;
};

// Every state of every cell of kLibraries: one deck each, two ngspice
// processes at a time, in one run folder (the suite's other test reads the
// finished decks back).
void measureAll(Measured &m) {
  for (const std::string &f : kLibraries) m.libs.push_back(readLiberty(kCases + "/" + f));
  for (const Library &lib : m.libs) {
    m.runs.push_back(measureLeakage(lib, kOut + "/indep_leakage", 2));
    m.ngspice_seconds += m.runs.back().ngspice_seconds;
  }
}

// A copy of `v` with the library's value replaced by `library`.
LeakageValue written(LeakageValue v, double library) {
  v.library = library;
  return v;
}

class IndependentLeakage : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    m_ = new Measured;
    try {
      measureAll(*m_);
    } catch (const Error &e) {
      error_ = new std::string(e.what());
    }
  }
  static void TearDownTestSuite() {
    delete m_;
    delete error_;
    m_ = nullptr;
    error_ = nullptr;
  }
  void SetUp() override {
    if (error_) FAIL() << *error_;
  }
  static Measured *m_;
  static std::string *error_;
};
Measured *IndependentLeakage::m_ = nullptr;
std::string *IndependentLeakage::error_ = nullptr;

// Each leakage_power group against its state's operating points; the same
// measurement rejects the library value x2.
TEST_F(IndependentLeakage, EveryWhenStateMatchesItsOperatingPoint) {
  double worst = 0.0;
  std::string worst_at;
  size_t groups = 0;
  for (const LeakageMeasurement &run : m_->runs)
    for (const LeakageValue &v : run.values) {
      if (v.isDefault()) continue;
      double err = v.relErr();
      EXPECT_LE(v.figure(), 1.0) << v.where() << ": library " << v.library
                                 << " W, operating point " << v.measured << " W";
      EXPECT_GT(written(v, 2.0 * v.library).figure(), 1.0) << v.where() << ": a value x2 passes";
      std::string rails;
      for (const auto &r : v.rails)
        if (r.second != 0.0) rails += " " + r.first + " " + spiceNumber(r.second * 1e12);
      std::printf("%s %s: library %.6g pW, measured %.6g pW (err %.2e; pW per rail:%s), "
                  "gmin %g: %.4g pW\n", v.cell.c_str(), v.when.c_str(), v.library * 1e12,
                  v.measured * 1e12, err, rails.c_str(), kLeakageLowGmin,
                  v.measured_low_gmin * 1e12);
      if (err > worst) {
        worst = err;
        worst_at = v.where();
      }
      ++groups;
    }
  // 26 groups on the eight lpflow cells, 8 on the flop, 16 on the enable flop
  EXPECT_EQ(groups, 50u);
  RecordProperty("worst_state_rel_err", std::to_string(worst));
  RecordProperty("ngspice_seconds", std::to_string(m_->ngspice_seconds));
  std::printf("worst state error %.2e at %s; ngspice %.1f s over the decks\n", worst,
              worst_at.c_str(), m_->ngspice_seconds);
}

// The smallest leakage_power value the library writes for `cell`.
double smallestWritten(const Library &lib, const std::string &cell) {
  const Cell *c = lib.cell(cell);
  if (!c || c->leakage_power.empty()) throw Error(cell + ": no leakage_power group");
  double smallest = c->leakage_power.front().value;
  for (const LeakagePower &lp : c->leakage_power) smallest = std::min(smallest, lp.value);
  return smallest;
}

// cell_leakage_power against the mean of the measured states, over every
// state the cell can hold; the same measurement rejects the value x2 and
// the smallest state written as the default (a minimum for the mean).
TEST_F(IndependentLeakage, CellLeakageIsTheMeanOfTheMeasuredStates) {
  double worst = 0.0;
  size_t cells = 0;
  for (size_t k = 0; k < m_->runs.size(); ++k) {
    const LeakageMeasurement &run = m_->runs[k];
    for (const std::string &gap : run.state_gaps) ADD_FAILURE() << gap;
    for (const LeakageValue &v : run.values) {
      if (!v.isDefault()) continue;
      double smallest = smallestWritten(m_->libs[k], v.cell);
      EXPECT_LE(v.figure(), 1.0) << v.cell << ": cell_leakage_power " << v.library
                                 << " W, mean of the operating points " << v.measured << " W";
      EXPECT_GT(written(v, 2.0 * v.library).figure(), 1.0)
          << v.cell << ": cell_leakage_power x2 passes";
      EXPECT_GT(written(v, smallest).figure(), 1.0)
          << v.cell << ": the smallest state " << smallest << " W passes for the mean";
      std::printf("%s: cell_leakage_power %.6g pW, mean %.6g pW (err %.2e), smallest state "
                  "%.6g pW (off %.2e)\n", v.cell.c_str(), v.library * 1e12, v.measured * 1e12,
                  v.relErr(), smallest * 1e12, written(v, smallest).relErr());
      worst = std::max(worst, v.relErr());
    }
    EntryVerdict verdict = leakageVerdict(run);
    EXPECT_TRUE(verdict.pass) << kLibraries[k] << ": " << verdict.where << " figure "
                              << verdict.figure;
    std::printf("%s: verdict figure %.3g (tolerance 1) at %s; %zu of %zu decks read back\n",
                kLibraries[k].c_str(), verdict.figure, verdict.where.c_str(),
                run.decks_read_back, run.decks);
    cells += run.cells;
  }
  EXPECT_EQ(cells, 10u);
  RecordProperty("worst_mean_rel_err", std::to_string(worst));
}

}  // namespace
}  // namespace aproscal
