// The independent check of CCS output currents, receiver capacitances and the driver waveform.
#include "validate/indep/CcsCheck.hh"

namespace aproscal {

std::vector<PlantedFault> ccsFaults() { return {}; }

}  // namespace aproscal
