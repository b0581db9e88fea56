// The independent check of setup, hold and min_pulse_width.
#include "validate/indep/ConstraintCheck.hh"

namespace aproscal {

std::vector<PlantedFault> constraintFaults() { return {}; }

}  // namespace aproscal
