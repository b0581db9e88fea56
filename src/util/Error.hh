// The one exception type of aproscal. Every message says what went wrong,
// where, and what to do about it.
#pragma once

#include <stdexcept>
#include <string>

namespace aproscal {

class Error : public std::runtime_error {
public:
  explicit Error(const std::string &message) : std::runtime_error(message) {}
};

}  // namespace aproscal
