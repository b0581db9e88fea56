// The independent check of input pin capacitance (capacitance, rise_capacitance, fall_capacitance).
#include "validate/indep/PinCapCheck.hh"

namespace aproscal {

std::vector<PlantedFault> pinCapFaults() { return {}; }

}  // namespace aproscal
