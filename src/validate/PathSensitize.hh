// The input values that make each stage of a timed path pass the path's
// edge, chosen from the cells' Liberty functions by Boolean evaluation: the
// side inputs of a combinational stage, the data inputs of the launching
// flop before its preparing and its launching clock edge, and the other
// inputs of a receiving cell that only loads a net. Pure functions.
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "liberty/Library.hh"

namespace aproscal {

using PinValues = std::map<std::string, bool>;

// The first assignment of `vars` in counting order (all low first, the
// first variable the most significant bit) for which `ok` holds of it
// together with `fixed`; the assignment includes `fixed`. False when none
// does. Throws when `vars` has more than 16 members.
bool firstAssignment(const std::vector<std::string> &vars, const PinValues &fixed,
                     const std::function<bool(const PinValues &)> &ok, PinValues *out);

// Side values of a combinational stage: every input of `cell` but `in_pin`,
// such that `out_pin`'s function gives !out_rises with in_pin at its
// edge's start and out_rises at its end (the first such state in counting
// order over the inputs in Liberty order). Throws aproscal::Error naming
// `where`, the cell, the arc, its edges and the function when no state
// makes the output follow the input with these edges. A non-empty `when`
// (a Liberty condition over the other inputs, one state) is the state to
// run: it must sensitize the arc, else the same error.
PinValues sensitizeStage(const Cell &cell, const std::string &in_pin, bool in_rises,
                         const std::string &out_pin, bool out_rises, const std::string &where,
                         const std::string &when = "");

// The launching flop's data inputs (every input but the clock pin): while
// the preparing clock edge stores the state that makes `out_pin` start at
// !out_rises (whatever the flop held before), and at the launching edge,
// which flips it so that out_pin makes out_rises. Clear and preset stay
// inactive in both. The clock's named edge (`clock_rises`) must be the one
// `clocked_on` captures on.
struct LaunchValues {
  PinValues prepare, launch;
};

// Throws aproscal::Error naming `where` and the cell when the cell is no
// flop (ff group), the clock edge is not its capturing edge, or no values
// prepare or launch the edge.
LaunchValues sensitizeLaunch(const Cell &cell, const std::string &clock_pin, bool clock_rises,
                             const std::string &out_pin, bool out_rises, const std::string &where);

// The other inputs of a cell that loads a net at `pin`: for a flop or a
// latch, the clock or enable inactive and clear and preset inactive; for
// a combinational cell, the first state in which an output depends on
// `pin` (the state the pin's capacitance is measured in, with the output
// switching), else all low. Throws naming `where` when a storage cell has
// no such state.
PinValues loadTies(const Cell &cell, const std::string &pin, const std::string &where);

// The other inputs of the flop whose data pin `pin` captures the path: the
// state its check is characterized in (next_state depends on `pin`, clear
// and preset inactive), the clock at the level of the check's moment (a
// setup's data arrives before the capturing edge: clock low for a rising
// flop; a hold's after it: clock high). For a cell that is no flop, or a
// pin next_state does not depend on, loadTies.
PinValues captureTies(const Cell &cell, const std::string &pin, bool hold,
                      const std::string &where);

}  // namespace aproscal
