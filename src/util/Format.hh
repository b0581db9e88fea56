// Number formatting for reports and tool scripts.
#pragma once

#include <string>

namespace aproscal {

// `v` formatted by a printf conversion for one double (e.g. "%.4g").
std::string formatNumber(double v, const char *printf_format);

}  // namespace aproscal
