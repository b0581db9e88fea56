// The OpenSTA delay calculators `validate` may time with.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

// OpenSTA's default delay calculator.
constexpr const char *kDefaultDelayCalc = "dmp_ceff_elmore";

// Every calculator `validate --delay-calc` accepts, the default first.
inline std::vector<std::string> delayCalculators() {
  return {"dmp_ceff_elmore", "dmp_ceff_two_pole", "ccs_ceff", "prima", "arnoldi"};
}

}  // namespace aproscal
