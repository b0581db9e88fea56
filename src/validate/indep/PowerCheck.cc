// The independent check of internal power of output arcs and input pins (rise_power, fall_power).
#include "validate/indep/PowerCheck.hh"

namespace aproscal {

std::vector<PlantedFault> powerFaults() { return {}; }

}  // namespace aproscal
