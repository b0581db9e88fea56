// Timing arcs, leakage states and quiet states derived from a cell's
// function strings by Boolean evaluation.
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/Library.hh"

namespace aproscal {

// One arc to characterize.
struct DerivedArc {
  std::string pin;          // output pin (delay arcs) or constrained pin
  std::string related_pin;  // switching input, or the latch enable
  std::string timing_type;  // combinational, rising_edge, setup_falling, ...
  std::string timing_sense; // empty for constraints
  std::string when;         // empty when one state sensitizes the arc
  std::map<std::string, bool> side;  // values of the other inputs
  std::string related_output_pin;    // min_pulse_width

  bool isDelay() const;
  // Same text as TimingArc::id.
  std::string id() const;
};

// A latch or a flop as the benches drive it: the data pin, the pin that
// opens the latch or clocks the flop, and the stored output; for an enable
// flop also the pin that chooses between capturing data and holding.
struct Storage {
  bool flop = false;        // edge-triggered (ff group), else a latch
  std::string data;         // D (data_in / next_state's data pin)
  std::string clock;        // the latch enable or the flop's clocked_on pin
  std::string out;          // Q (the output that is the state)
  std::string out_n;        // Q_N (the output that is the state's complement), or empty
  std::string state, state_n;  // IQ, IQ_N
  // A latch is open while the clock is high; a flop captures on the rising
  // clock edge. False: open low / captures on the falling edge.
  bool active_high = true;
  // An enable flop (next_state "(D&DE) | (IQ&!DE)": data when the enable
  // is at `enable_high`'s level, else the state held): DE; empty otherwise.
  std::string enable;
  bool enable_high = true;
};

// Whether the arc's output is the storage's complementary output (Q_N):
// its benches drive the inverted data, so that it rises first as Q does.
bool isComplementOutput(const Cell &cell, const DerivedArc &arc);

// The storage of a latch or a flop, nullopt for a combinational cell. A
// flop's next_state is one pin, or a data pin and an enable pin choosing
// between it and the stored state (read by evaluating the function: every
// assignment of the two pins and the state must agree with that mux).
// Throws Unsupported (reason clear_preset, next_state_several_pins,
// data_in_several_pins, clock_several_pins, inverted_data) when the cell has
// clear or preset, a next_state of any other form, or a latch data or a
// clock expression of more than one pin (extend the benches first), Error
// when an output is neither state.
std::optional<Storage> storageOf(const Cell &cell);

// All arcs of a cell: combinational arcs for each output and each input that
// can change it; for a latch (cell.latch set) D->Q combinational with the
// enable active, enable->Q edge arc, setup/hold on the closing edge of D
// against the enable, and min_pulse_width on the enable; for a flop
// (cell.ff set) clock->Q rising_edge (falling_edge), setup/hold on the
// capturing edge of D against the clock and min_pulse_width (both pulse
// levels) on the clock; an enable flop adds setup/hold of its enable pin,
// and its arcs of the clock and of D hold the enable at the level that
// captures D (their side), while the enable's own checks run with D
// differing from the stored value, so that the enable decides between
// capturing and holding (both such states are benched, each D level
// holding the other value; their side is left empty). None has a `when`:
// one state sensitizes each (the kit writes none on these cells). Throws
// Unsupported (its reason) on a cell kind the
// engine does not build (clock_gating_integrated_cell, statetable,
// three_state, test_cell, and storageOf's), Error on a function the
// derivation cannot read.
std::vector<DerivedArc> deriveArcs(const Cell &cell);

// Input states for leakage_power, each a full assignment of inputs and, for a
// latch or a flop, its output Q; latch states that the function forbids are
// left out.
std::vector<std::map<std::string, bool>> leakageStates(const Cell &cell);

// A state of the other inputs in which toggling `pin` changes no output, for
// input-pin internal power; empty map and false when none exists. A flop's
// clock toggles with data low (an enable at its capturing level, so that
// the preparing edge stores the low data); its data and enable pins toggle
// with the clock held at its active level after a capture (data low while
// the enable toggles, the enable capturing while data toggles).
bool quietState(const Cell &cell, const std::string &pin,
                std::map<std::string, bool> *side);

// Output value of a combinational arc with its related pin at `input_high`
// and the other inputs at the arc's side state (a transparent latch passes
// its data_in expression).
bool arcOutput(const Cell &cell, const DerivedArc &arc, bool input_high);

// The unconditional arc of each group of conditional delay arcs (same pin,
// related pin, type and sense, each with its `when`): Liberty's default arc,
// written as the worst of its states (addDefaultArcs). Its side is empty: it
// is assembled, not simulated. Pure.
std::vector<DerivedArc> defaultArcs(const std::vector<DerivedArc> &arcs);

// Compares the derived arcs and their defaults with a reference cell's list
// by (pin, related_pin, timing_type, timing_sense, when): every reference
// arc must be derived, and every derived unconditional arc must be in the
// reference (a conditional arc or a default it lacks is allowed: the
// reference writes one form or the other). One line per difference.
std::vector<std::string> diffArcLists(const std::vector<DerivedArc> &derived,
                                      const Cell &reference);

}  // namespace aproscal
