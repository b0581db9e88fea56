// The check of the pin limits (max_transition, max_capacitance) against the
// kit's for the same pin at the same corner (the written libraries copy the
// kit's limits: request, Conventions), and its planted faults.
#pragma once

#include <vector>

#include "validate/Faults.hh"

namespace aproscal {

// max_capacitance and max_transition of clkinvkapwr_1's output doubled,
// each caught by the count of pins whose limit differs from the kit's.
std::vector<PlantedFault> limitFaults();

}  // namespace aproscal
