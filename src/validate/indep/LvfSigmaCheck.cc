// The independent check of the LVF sigmas (ocv_sigma_* early and late).
#include "validate/indep/LvfSigmaCheck.hh"

namespace aproscal {

std::vector<PlantedFault> lvfSigmaFaults() { return {}; }

}  // namespace aproscal
