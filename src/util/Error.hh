// The exception types of aproscal. Every message says what went wrong,
// where, and what to do about it.
#pragma once

#include <stdexcept>
#include <string>
#include <utility>

namespace aproscal {

class Error : public std::runtime_error {
public:
  explicit Error(const std::string &message) : std::runtime_error(message) {}
};

// A cell, or a feature of one, that the engine does not build yet: thrown
// where the code refuses it, with a short reason key ("clear_preset",
// "three_state", ...) that `aproscal coverage` groups cells by and
// UNMET.md names as todo.cells.<reason>.
class Unsupported : public Error {
public:
  Unsupported(std::string reason, const std::string &message)
      : Error(message + " [not built yet: UNMET.md todo.cells." + reason + "]"),
        reason_(std::move(reason)) {}
  const std::string &reason() const { return reason_; }

private:
  std::string reason_;
};

}  // namespace aproscal
