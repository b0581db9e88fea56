#include "util/Format.hh"

#include <cstdio>

namespace aproscal {

std::string formatNumber(double v, const char *printf_format) {
  char b[64];
  std::snprintf(b, sizeof b, printf_format, v);
  return b;
}

}  // namespace aproscal
