// Latch and flop timing checks by bracketing search over ngspice runs:
// setup and hold of the data pin (and of an enable flop's enable pin)
// against the enable's closing edge (a flop's capturing clock edge), and
// the enable's (clock's) minimum pulse width.
//
// Criteria (stated in the report):
//  - setup: Q reaches the new data value and the data-to-Q delay is at most
//    (1 + degrade) times the delay with the latch wide open;
//  - hold: Q keeps the stored value, never moving more than `degrade` of the
//    supply towards the new data;
//  - minimum pulse width: an enable pulse of that width (50 % to 50 %)
//    passes new data to Q.
// A flop's checks are judged by what its next_state makes of the levels at
// the capture edge: where Q must take a new value, by the push-out (the
// clock-to-Q delay at most (1 + degrade) times the delay with the
// constrained pin moving far from the edge); where Q must keep its value
// (an enable flop's enable choosing to hold), by the glitch criterion
// above.
// `degrade` is the kit's violation_delay_degrade_pct (10 %).
#pragma once

#include <string>
#include <vector>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/Search.hh"
#include "spice/MeasureParser.hh"

namespace aproscal {

enum class CheckKind { Setup, Hold, MinPulseWidth };

// The kind of a Liberty timing check: "setup_*" Setup, "hold_*" Hold, any
// other (min_pulse_width) MinPulseWidth.
CheckKind checkKindOf(const std::string &timing_type);

// The kit's violation_delay_degrade_pct, as a fraction.
constexpr double kCheckDegrade = 0.10;

// The data and enable waveforms of one candidate (and an enable flop's
// enable pin's, else empty), and when the enable closes and the run ends.
struct Stimulus {
  std::string pwl_d, pwl_en, pwl_e;
  double tclose = 0.0, tend = 0.0;
  double tedge = 0.0;  // a flop's capture edge (or pulse) starts: its measures start here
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

// A flop's setup/hold: the clock starts inactive and first captures the
// value Q must hold (setup: old; hold: new, then data returns to old before
// the capture); the capture edge's 50 % lies x after data's 50 % (setup)
// or data's 50 % x after it (hold). Ramps: the capture edge t_cap, the
// return edge t_back, data td.
Stimulus flopCheckStimulus(CheckKind kind, bool data_rises, double x, double t_cap,
                           double t_back, double td, double v, bool active_high);

// A flop's minimum pulse width: a clock pulse of width x (50 % to 50 %) at
// the active level (`high_pulse` on a rising-edge flop) or the inactive one
// must store new data, a 1 (`data_rises`, Q holding 0) or a 0; the table
// takes the larger of the two widths.
Stimulus flopPulseStimulus(bool high_pulse, bool data_rises, double x, double t_cap,
                           double t_back, double td, double v, bool active_high);

// An enable flop's setup/hold of its enable pin: the clock starts inactive
// and first captures the complement of the data level `data_high` (the
// enable at its capturing level, `enable_high`); then data takes its level
// and the enable its old one (the other of `enable_rises`), and the
// enable's new level reaches 50 % x before the capture edge's 50 % (setup)
// or x after it (hold). Ramps as flopCheckStimulus; data's preparing edge
// takes the enable's td. pwl_d is data's, pwl_e the enable's.
Stimulus enableCheckStimulus(CheckKind kind, bool enable_rises, bool data_high, double x,
                             double t_cap, double t_back, double td, double v,
                             bool active_high, bool enable_high);

// One family of candidates of a check: the pin it constrains and that
// pin's edge, the clock's pulse level for a pulse width, and for an enable
// flop's enable pin the level data holds while the enable moves (the flop
// stores the other beforehand, so that the enable decides between
// capturing and holding).
struct CheckCase {
  CheckKind kind = CheckKind::Setup;
  std::string pin;          // the constrained pin; a pulse width's: the clock
  bool rises = true;        // its edge; a pulse width: the new data is a 1
  bool pulse_high = true;   // a flop's pulse width: the clock pulses high
  bool data_high = true;    // an enable flop's enable pin: data's level
};

// What a flop holds before a check's capture edge and what its next_state
// makes it hold after: a data pin's check stores the old value (setup) or
// the new one (hold, whose edge then captures the old) with any enable at
// its capturing level; an enable pin's check stores the complement of data
// and captures or holds as the enable's level at the edge (setup: new,
// hold: old) says; a pulse width stores the complement of the new data.
struct QOutcome {
  bool before = false, after = false;
  bool moves() const { return before != after; }
};
QOutcome flopOutcome(const Cell &cell, const CheckCase &c);

// The measures of one candidate run.
struct CheckMeasures {
  double qend = 0.0, qmax = 0.0, qmin = 0.0;
  bool has_dq = false;
  double dq = 0.0;
};

// Pure judgement of one candidate. `data_rises`: the constrained edge;
// `dq_open` the reference delay (setup only).
// A flop (`flop`): setup as a latch's with dq the clock-to-Q delay; hold
// passes when Q takes the old data with a clock-to-Q delay at most
// (1 + degrade) times the reference (data moving long after the edge);
// minimum pulse width as a latch's.
bool judgeCheck(CheckKind kind, bool data_rises, const CheckMeasures &m, double vout,
                double dq_open, double degrade, bool flop = false);

// Pure judgement of a flop's candidate by its outcome: where Q moves, it
// must end at `q.after` (the push-out: with a clock-to-Q at most (1 +
// degrade) times `dq_ref`, but for a pulse width); where it keeps its value,
// it must never move `degrade` of `vout` towards the other one and end at
// its own. For a plain flop's data pin the same as judgeCheck's.
bool judgeFlopCheck(CheckKind kind, const QOutcome &q, const CheckMeasures &m, double vout,
                    double dq_ref, double degrade);

// The latch or flop, its pins and supplies as the timing-check decks
// (latch_constraint.sp, mc_checks.sp) see them, and the candidates' deck
// records and measures. An enable flop's enable pin has its own source
// (latch_constraint.sp's list `enables`, set by addEnableSources): held at
// its capturing level, or moving as the constrained pin.
class CheckBench {
public:
  CheckBench(Bench &bench, const Cell &cell, double load);

  struct Ramps {
    double t_close = 0.0, t_open = 0.0, td = 0.0;
  };
  // Enable and data ramps at grid point (i, j) of a check table.
  Ramps ramps(const Table &t, size_t i, size_t j, bool data_rises) const;
  // Deck records of candidates xs (points k = 0, 1, ...) of a case.
  std::vector<DeckRecord> records(const CheckCase &c, const Ramps &r,
                                  const std::vector<double> &xs) const;
  // The same for the data pin's checks of a latch or a flop without an
  // enable pin; throws on an enable flop, whose checks name their pin.
  // `pulse_high`: a flop's pulse-width candidates pulse the clock high.
  std::vector<DeckRecord> records(CheckKind kind, bool data_rises, const Ramps &r,
                                  const std::vector<double> &xs, bool pulse_high) const;
  // The cases of one table (rise or fall) of a check arc: one, or two where
  // the table takes the larger (a pulse width: new data 1 and 0; an enable
  // flop's enable pin: data high and low).
  std::vector<CheckCase> cases(const DerivedArc &arc, bool table_rise) const;
  // The deck values common to every check deck of this cell.
  DeckValues values() const;
  // latch_constraint.sp's list `enables`: the enable flop's enable pin's
  // source, or empty.
  void addEnableSources(DeckValues &v) const;
  // Measures of candidate `k` of a log. Throws through requireMeasure.
  CheckMeasures measures(const MeasureLog &log, int k, const MeasureContext &ctx) const;
  double vout() const { return vout_; }
  bool flop() const { return flop_; }
  // Whether a search of `kind` judges against a reference delay taken at
  // its bracket's far end (the wide-open setup; a flop's hold too).
  bool needsReference(CheckKind kind) const {
    return kind == CheckKind::Setup || (flop_ && kind == CheckKind::Hold);
  }
  // The same for a case: a flop's where Q moves (not a pulse width).
  bool needsReference(const CheckCase &c) const;
  // Whether a candidate of case `c` passes; `dq_ref` the reference delay.
  bool judge(const CheckCase &c, const CheckMeasures &m, double dq_ref) const;
  // The candidate's waveforms.
  Stimulus stimulus(const CheckCase &c, const Ramps &r, double x) const;

private:
  Bench &bench_;
  const Cell &cell_;
  Storage st_;
  double load_, v_, vout_;
  bool high_, flop_ = false;
  std::string ports_;
};

// Where a check's search starts at ramps `r` (bracket.lo fails, .hi
// passes): setup from -(t_close + td) - 0.5 ns to 2 (t_close + td) + 2 ns,
// hold +-(t_close + td + 1 ns), minimum pulse width from 0 to
// 2 (t_open + t_close) + 2 ns. Setup's high end is also the candidate that
// gives the wide-open data-to-Q delay.
Bracket checkBracket(CheckKind kind, const CheckBench::Ramps &r);

// The deck of one search round at grid point (i, j) of the rise (r) or fall
// (f) table: <cell>__<timing_type>_<r|f><variant>_<i>_<j>_round<round>;
// `variant` "_d1"/"_d0" tells a pulse width's two data values apart.
std::string checkDeckName(const std::string &cell, const std::string &timing_type,
                          bool table_rise, size_t i, size_t j, int round,
                          const std::string &variant = "");

// One search's result where a table point takes the larger of two cases
// (CheckBench::cases): a pulse width that stores a 1 (`high`) or a 0, or an
// enable flop's enable check with data high (`high`) or low, at point
// (i, j) of the rise or fall table.
struct CaseResult {
  bool table_rise = true;
  bool high = true;
  size_t i = 0, j = 0;
  double value = 0.0;  // s
};

struct ConstraintTables {
  DerivedArc arc;
  Table rise, fall;  // rise_constraint / fall_constraint (fall empty for a latch enable's mpw)
  // A latch enabled low: its one pulse-width table (the open level's, in
  // `rise`) is Liberty's fall_constraint, the minimum low pulse.
  bool open_low = false;
  int runs = 0;      // candidate simulations used
  double process_s = 0.0;  // the ngspice processes' seconds of its decks
  // A table of two cases holds the larger: each.
  std::vector<CaseResult> cases;
};

// The decks of the searches' first round, written in memory and run by
// nobody: what characterizeConstraints starts with (aproscal coverage's
// check that a storage cell's timing checks can be set up).
std::vector<SpiceJob> firstCheckRound(Bench &bench, const Cell &cell, const Cell &reference,
                                      const std::vector<DerivedArc> &arcs, double load);

// Runs the search for every constraint arc of a latch or flop cell on the grids of
// the reference arc tables; resolution `tol` seconds. Progress on stderr.
std::vector<ConstraintTables> characterizeConstraints(Bench &bench, const Cell &cell,
                                                      const Cell &reference,
                                                      const std::vector<DerivedArc> &arcs,
                                                      double load, double tol);

}  // namespace aproscal
