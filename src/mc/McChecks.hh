// Monte Carlo of a latch's timing checks: per mismatch sample, the
// threshold of every setup, hold and minimum-pulse-width grid point, found
// around its nominal value with the criteria of the nominal search
// (ConstraintChar.hh); a pulse width, as its nominal table, the larger of
// the widths that store a 1 and a 0.
#pragma once

#include <string>
#include <vector>

#include "char/Bench.hh"
#include "char/ConstraintChar.hh"
#include "liberty/Library.hh"

namespace aproscal {

// One root search of one sample: the candidates run so far decide the next.
// Pass is monotonic in x (larger x passes). Until pass and fail are both
// seen the search steps away from the nominal value, doubling its step.
// Where both bracket ends then carry a continuous margin (setup: the allowed
// data-to-Q delay less the measured one; hold: the allowed glitch less the
// measured one) it narrows by regula falsi (Illinois) to `tol`; otherwise
// three interior points a round quarter the bracket.
class CheckRootFinder {
public:
  CheckRootFinder(double nominal, double step, double tol);
  // Candidates to run next; empty when done.
  std::vector<double> next() const;
  // Records a candidate: pass or fail, and its margin (NaN when undefined).
  // Returns false and sets *why when a pass lies below a fail.
  bool record(double x, bool pass, double margin, std::string *why);
  bool done() const { return done_; }
  double threshold() const { return x_; }
  int runs() const { return runs_; }
  // The bracket so far: the lowest passing and the highest failing
  // candidate, each valid once seen.
  bool passed() const { return have_hi_; }
  bool failed() const { return have_lo_; }
  double lowestPass() const { return hi_; }
  double highestFail() const { return lo_; }

private:
  void settle();
  bool marginsBracket() const;
  double falsePosition() const;
  double nominal_, step_, tol_;
  double lo_, hi_, m_lo_, m_hi_;
  bool have_lo_ = false, have_hi_ = false, done_ = false;
  double x_ = 0.0;
  int expansions_ = 0, runs_ = 0;
  int kept_ = 0;  // +n: the low end kept n times running; -n: the high end
};

// Whether search `a` can no longer give the larger of two thresholds of
// one sample: it passed at or below a candidate where `b` failed, so a's
// threshold lies at or below that candidate and b's above it.
bool belowOther(const CheckRootFinder &a, const CheckRootFinder &b);

// One constraint table of a check arc (rise or fall) with its samples.
struct McCheckTable {
  std::string pin, timing_type, table;  // D setup_falling rise_constraint ...
  Table nominal;                         // the nominal library's table
  std::vector<std::vector<double>> samples;  // [sample][point]
  // A pulse width: per point, how many samples' widths storing a 1 set and
  // how many storing a 0 (empty for setup and hold).
  std::vector<int> store_1_sets, store_0_sets;
  // Candidates judged by the table's searches (a setup's reference runs
  // apart), and of them those of a pulse width's data value that did not
  // set the sample.
  int runs = 0, runs_losing = 0;
};

// Runs `n` samples (seeds seed .. seed + n - 1) of every check of the latch
// or flop `cell` (from a characterized library) whose timing_type starts
// with one of `kinds` ("setup", "hold", "min_pulse_width"; empty: every
// check); the nominal values come from its tables. A pulse width is
// searched for both data values, each from the table's value, and each
// sample takes the larger; a data value's search stops once it lies below
// the other's (belowOther). Returns nothing for a combinational cell.
std::vector<McCheckTable> runMcChecks(Bench &bench, const Cell &cell, int n, long seed,
                                      double tol, const std::vector<std::string> &kinds = {});

}  // namespace aproscal
