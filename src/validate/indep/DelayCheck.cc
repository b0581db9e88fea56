// The independent check of cell delay and transition (cell_rise, cell_fall, rise_transition, fall_transition).
#include "validate/indep/DelayCheck.hh"

namespace aproscal {

std::vector<PlantedFault> delayFaults() { return {}; }

}  // namespace aproscal
