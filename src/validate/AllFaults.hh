// Every planted fault of the project: the library faults of the validation
// harness and those the method issues add.
#pragma once

#include <vector>

#include "validate/Faults.hh"

namespace aproscal {

std::vector<PlantedFault> allFaults();

}  // namespace aproscal
