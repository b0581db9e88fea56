// The independent check of leakage per when state and cell_leakage_power.
#include "validate/indep/LeakageCheck.hh"

namespace aproscal {

std::vector<PlantedFault> leakageFaults() { return {}; }

}  // namespace aproscal
