// The independent check of setup, hold and min_pulse_width: a deck of its own (decks/), compared
// with the written library; and its planted faults.
#pragma once

#include <vector>

#include "validate/Faults.hh"

namespace aproscal {

// The planted faults of this entry type (a factor of 2, rise and fall
// swapped, a minimum written for a maximum, where each applies), each
// caught by this check on a value.
std::vector<PlantedFault> constraintFaults();

}  // namespace aproscal
