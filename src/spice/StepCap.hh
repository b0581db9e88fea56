// The cap on accepted time points per analysis that every deck sets in its
// .control (`stop after {{step_cap}}`): a transient that crawls (time steps
// far below the usual, a ring that never settles) stops after a bounded
// count and its point fails, instead of running for hours. The limit is a
// count, never seconds, so a deck stops at the same point on any host; it
// keeps a crawling deck from eating the check's time (request, CI: the
// check ends within 60 minutes).
//
// A deck's size is counted in quiet steps: the points a transient with no
// activity takes, tstop over ngspice's largest time step (tmax when the
// deck gives it, else the smaller of tstep and tstop / 50, as ngspice sets
// it). Every switching edge adds points on top, so a kind's budget is the
// largest count of accepted points per quiet step measured on the runs the
// project makes (times the chains of one deck for the threshold bench, whose
// chains switch apart), and its cap that budget times a margin times the
// size of the deck's longest analysis. The table of budgets is in
// StepCap.cc.
#pragma once

#include <string>
#include <vector>

#include "spice/DeckTemplate.hh"

namespace aproscal {

// One row of the table: a deck kind's budget and where it was measured.
struct StepBudget {
  std::string deck;    // the template in decks/
  std::string unit;    // what one unit of the deck's size is
  double measured;     // the largest accepted points per unit measured
  std::string where;   // the runs it was measured on
  double margin;       // cap = margin x measured x size
};

// Every deck kind's budget.
const std::vector<StepBudget> &stepBudgets();
// The budget of a deck template; throws naming the deck when it has none.
const StepBudget &stepBudget(const std::string &deck);

// ngspice's largest time step of `tran tstep tstop 0 tmax` (tmax <= 0: not
// given) and the quiet steps tstop over it.
double largestStep(double tstep, double tstop, double tmax = 0.0);
double quietSteps(double tstep, double tstop, double tmax = 0.0);

// The cap of one deck: add each transient the deck runs; the cap is the
// largest of theirs, since one `stop after` counts every analysis from its
// own start.
class StepCap {
public:
  // `copies`: parallel copies of the switching circuit in the deck (the
  // threshold bench's chains per deck; 1 elsewhere).
  explicit StepCap(const std::string &deck, double copies = 1.0);

  StepCap &addTran(double tstep, double tstop, double tmax = 0.0);
  // One transient per record of a deck's point list: its `tstop`, and its
  // `tstep` and `tmax` where it has them (else `tstep`, and none).
  StepCap &addRecords(const std::vector<DeckRecord> &points, double tstep);
  // ceil(margin x measured x copies x quiet steps) of the longest analysis.
  // Throws naming the deck when no transient was added.
  long count() const;
  // Sets the deck's `step_cap` value.
  void set(DeckValues &v) const;

private:
  const StepBudget &budget_;
  double copies_;
  double steps_ = 0.0;  // quiet steps of the longest analysis added
};

}  // namespace aproscal
