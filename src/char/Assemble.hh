// Turns measured results into the library model's tables and attributes.
// Pure functions: results in, Liberty model out.
#pragma once

#include <string>
#include <vector>

#include "char/ArcChar.hh"
#include "char/ConstraintChar.hh"
#include "char/InputChar.hh"
#include "char/LeakageChar.hh"
#include "liberty/Library.hh"

namespace aproscal {

// cell_rise, rise_transition, cell_fall, fall_transition on the arc's grid.
TimingArc timingFromResult(const ArcGridResult &r, const std::string &template_name);

// With CCS results: receiver_capacitance1/2_rise/fall on the delay template
// (rise: the related pin rising; an edge-triggered arc has its clock edge's
// direction only, the mean of its two windows) and output_current_rise/fall
// on `ccs_template`, one vector per grid point.
void addCcs(TimingArc &t, const ArcGridResult &r, const std::string &template_name,
            const std::string &ccs_template);

// Internal energy per power pg_pin (primary_power, backup_power) of an arc:
// the rail's energy plus that of the bias pins that name it as their
// related_bias_pin's owner, with half the load's C*V^2 taken off both edges
// on the output's related power pin (the kit's split: the load's energy is
// the tool's switching power).
std::vector<InternalPower> outputPowerFromResult(const Cell &cell, const ArcGridResult &r,
                                                 const std::string &template_name,
                                                 double vout);

// Input-pin internal energy per power pg_pin over input slew, with `when`
// the quiet state.
std::vector<InternalPower> inputPowerFromResult(const Cell &cell, const InputPinResult &r,
                                                const std::string &template_name);

// Power pg_pins and the pg pins whose energy they carry.
std::vector<std::pair<std::string, std::vector<std::string>>> powerRails(const Cell &cell);

// leakage_power per state and cell_leakage_power (mean over states); a
// cell without inputs (conb_1, a decap) has one state with no `when`, and
// gets cell_leakage_power alone, as the kit writes it.
void setLeakage(Cell &cell, const std::vector<LeakageResult> &results);

// rise_constraint/fall_constraint timing group of a check.
TimingArc constraintFromResult(const ConstraintTables &c);

// What a default arc was made of: the state it copies and the spread of
// the states' delays at the grid's middle point, (max - min) / min.
struct DefaultArc {
  std::string id, worst_when;
  int states = 0;
  double spread_rise = 0.0, spread_fall = 0.0;
};

// Appends to `cell` each default arc of `defaults` (defaultArcs): a copy
// of the conditional arc of the group with the largest mean delay over the
// grid (cell_rise and cell_fall), its `when` cleared. Throws when a group
// has fewer than two characterized states.
std::vector<DefaultArc> addDefaultArcs(Cell &cell, const std::vector<DerivedArc> &defaults);

}  // namespace aproscal
