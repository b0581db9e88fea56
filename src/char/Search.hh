// Bracketing search for timing checks: find the smallest x at which a
// monotonic pass/fail test passes. Pure functions.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

struct Bracket {
  double lo = 0.0;  // fails
  double hi = 0.0;  // passes
  double width() const { return hi - lo; }
};

// `count` points strictly inside the bracket, equally spaced.
std::vector<double> interiorPoints(const Bracket &b, int count);

// Narrows a bracket from results at sorted points xs (which may include the
// ends). Returns false and sets *why when the results are not monotonic
// (a pass below a fail) or the ends do not fail/pass as the bracket says.
bool narrowBracket(const Bracket &b, const std::vector<double> &xs,
                   const std::vector<bool> &pass, Bracket *out, std::string *why);

}  // namespace aproscal
