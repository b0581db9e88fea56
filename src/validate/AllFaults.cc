#include "validate/AllFaults.hh"

namespace aproscal {

std::vector<PlantedFault> allFaults() {
  std::vector<PlantedFault> all = libraryFaults();
  return all;
}

}  // namespace aproscal
