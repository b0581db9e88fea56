// The independent check of setup_*, hold_* and min_pulse_width: at two grid
// points of every rise_constraint and fall_constraint of a latch or flop (an
// enable flop's data and enable checks among them), decks/indep_check.sp
// tries the table's value offset by kConstraintMargin
// above it (it must pass) and below it (it must fail), with a stimulus,
// measures and judgement of its own: nothing of the characterizer's benches,
// stimuli or searches is used, only the Liberty reader, the kit's netlists
// and paths, the models and the runner. And this entry type's planted
// faults.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// Offset of each candidate from the table's value, on either side. The
// table's value is the passing end of the characterizer's search to 1 ps.
// This deck's own boundary, swept from -8 to +8 ps around every value
// checked, lies from 3 ps below it (the latch's setup, falling data, at
// (0,0); the flop's hold, rising data, at (0,0)) to 2 ps above it (the
// latch's hold at (2,1)): the two benches' cells saw different edges before
// the tested one, and a cell remembers them (1 ns of settling instead of 2
// moves the latch's hold boundary by 1 ps). 5 ps leaves 2 ps beyond the
// worst on either side. Around the enable flop's (edfxtp_1) values, swept
// from -13 to +13 ps in 2 ps steps, it lies within 3 ps on either side (up
// to 3 ps above: D's setup, falling data, and DE's setups at (0,0)), but
// for two holds at (0,0) that the library writes 12 to 16 ps pessimistic
// (D's rising data, DE's falling edge: the characterization's bench settles
// the data 0.27-0.31 ns before the edge, while it still settles through the
// enable mux; tests/unit/IndependentCheckTest.cc, kLibraryMisses). The
// criterion is steep there: at the point whose
// delay to Q varies least, the latch's setup (falling data) at (2,1), the
// two candidates are 8.8 % and 10.8 % slower than the reference.
constexpr double kConstraintMargin = 5e-12;

enum class ConstraintKind { Setup, Hold, MinPulseWidth };

// "setup", "hold", "min_pulse_width".
const char *constraintKindName(ConstraintKind kind);

// One copy of the cell at a candidate: the data value it tries and the
// measures that decided its verdict (NaN where the copy has none).
struct ConstraintCopy {
  bool data_rises = true;  // the tested data edge rises (a pulse width: it stores a 1;
                           // an enable's check: its data is high)
  bool passed = false;
  double q_end = 0.0, q_max = 0.0, q_min = 0.0;  // V, over the output's window
  double delay = 0.0, reference = 0.0;           // s: setup and a flop's hold
  std::string measured;    // the measures as text, with the data value and verdict
};

// A candidate: the table's value offset to one side; setup and hold try the
// table's data edge, a pulse width both data values, an enable flop's
// enable both levels of its data. It passes when every copy does.
struct ConstraintCandidate {
  double x = 0.0;  // s
  bool passed = false;
  std::vector<ConstraintCopy> copies;

  std::string describe() const;  // every copy's measured text
};

// One value of a timing-check table and its two candidates.
struct ConstraintValue {
  std::string cell, pin, related_pin, timing_type;
  std::string table;  // rise_constraint or fall_constraint
  ConstraintKind kind = ConstraintKind::Setup;
  size_t i = 0, j = 0;  // a pulse width's j is 0
  double clock_slew = 0.0, data_slew = 0.0;  // s (a pulse width's data slew: the smallest)
  double value = 0.0;   // the library's value, s
  ConstraintCandidate above, below;  // value + margin (must pass), value - margin (must fail)
  std::string decks;    // the decks that ran the candidates

  bool brackets() const { return above.passed && !below.passed; }
  // "cell pin timing_type related_pin table grid (i,j): clock slew ..., value ...".
  std::string where() const;
};

// One deck the check ran: its accepted time points per quiet step and copy
// (the step budget's unit, src/spice/StepCap.cc) and its ngspice seconds.
struct ConstraintDeck {
  std::string name, path;
  size_t copies = 0;
  double points_per_quiet_step = 0.0;
  double seconds = 0.0;
  bool reused = false;  // read back from a finished run of the same text
};

struct ConstraintCheckRun {
  std::vector<ConstraintValue> values;
  std::vector<ConstraintDeck> decks;

  double ngspiceSeconds() const;
};

struct ConstraintCheckOptions {
  std::vector<std::string> cells;     // empty: every latch and flop with timing checks
  std::vector<ConstraintKind> kinds;  // empty: every kind
  int workers = 2;                    // ngspice processes at once
  bool resume = false;                // read back finished decks of the same text
};

// Checks the timing-check tables of `lib` (of `opt.cells`, of `opt.kinds`)
// at this check's two grid points, running its decks in `run_dir`. Throws
// naming deck, cell, arc, point and candidate when a measure failed or a
// preparing sequence left Q elsewhere; a named cell that is not a latch or
// flop or has no table of the kinds asked is an error.
ConstraintCheckRun checkConstraints(const Library &lib, const std::string &run_dir,
                                    const ConstraintCheckOptions &opt = {});

// The verdict: the figure is the number of values whose two candidates do
// not bracket the cell's boundary (the one above fails or the one below
// passes), tolerance 0; `where` names the first such value and what its
// candidates measured. The candidates are a pass/fail pair, not a search,
// so the check has no distance to the boundary in seconds, and what decides
// each copy is in volts or per cent depending on the kind: the count is the
// figure.
EntryVerdict constraintVerdict(const ConstraintCheckRun &run);

// The planted faults on the latch (lpflow_inputisolatch_1) of
// FaultOptions::lib_path: a setup table doubled, a hold arc's rise and fall
// swapped, SLEEP_B's pulse width written over the data value that needs the
// narrower pulse, and the pulse width doubled; each caught by this check on
// a value.
std::vector<PlantedFault> constraintFaults();

}  // namespace aproscal
