// Latch timing checks by bracketing search over ngspice runs: setup and
// hold of the data pin against the enable's closing edge, and the enable's
// minimum pulse width.
//
// Criteria (stated in the report):
//  - setup: Q reaches the new data value and the data-to-Q delay is at most
//    (1 + degrade) times the delay with the latch wide open;
//  - hold: Q keeps the stored value, never moving more than `degrade` of the
//    supply towards the new data;
//  - minimum pulse width: an enable pulse of that width (50 % to 50 %)
//    passes new data to Q.
// `degrade` is the kit's violation_delay_degrade_pct (10 %).
#pragma once

#include <string>
#include <vector>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/Search.hh"

namespace aproscal {

enum class CheckKind { Setup, Hold, MinPulseWidth };

// The kit's violation_delay_degrade_pct, as a fraction.
constexpr double kCheckDegrade = 0.10;

// The data and enable waveforms of one candidate, and when the enable
// closes and the run ends.
struct Stimulus {
  std::string pwl_d, pwl_en;
  double tclose = 0.0, tend = 0.0;
};

// Setup/hold: the enable open with old data (Q = old), data moves to new,
// the enable closes; x is setup (data 50 % before enable 50 %) or hold (data
// 50 % after enable 50 %). Ramps: the enable closes over t_close, data over
// td; `v` the supply.
Stimulus checkStimulus(CheckKind kind, bool data_rises, double x, double t_close, double td,
                       double v, bool active_high);

// Minimum pulse width: the latch stores old data, data moves to new, then
// an enable pulse of width x (50 % to 50 %) must pass it.
Stimulus pulseStimulus(bool data_rises, double x, double t_open, double t_close, double td,
                       double v, bool active_high);

// The measures of one candidate run.
struct CheckMeasures {
  double qend = 0.0, qmax = 0.0, qmin = 0.0;
  bool has_dq = false;
  double dq = 0.0;
};

// Pure judgement of one candidate. `data_rises`: the constrained edge;
// `dq_open` the reference delay (setup only).
bool judgeCheck(CheckKind kind, bool data_rises, const CheckMeasures &m, double vout,
                double dq_open, double degrade);

struct ConstraintTables {
  DerivedArc arc;
  Table rise, fall;  // rise_constraint / fall_constraint (fall empty for mpw)
  int runs = 0;      // candidate simulations used
};

// Runs the search for every constraint arc of a latch cell on the grids of
// the reference arc tables; resolution `tol` seconds. Progress on stderr.
std::vector<ConstraintTables> characterizeConstraints(Bench &bench, const Cell &cell,
                                                      const Cell &reference,
                                                      const std::vector<DerivedArc> &arcs,
                                                      double load, double tol);

}  // namespace aproscal
