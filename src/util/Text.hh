// Small string helpers shared by every parser and report: lower-casing,
// trimming, splitting a line into words and reading a whole word as a
// number.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

// `s` with every ASCII letter lower-cased ("VPWR" -> "vpwr").
std::string toLower(std::string s);

// `s` without leading and trailing white space (std::isspace).
std::string trim(const std::string &s);

// The white-space-separated words of a line ("  M1 a  b " -> {"M1","a","b"}).
std::vector<std::string> words(const std::string &line);

// `text` as a number when the whole of it is one (std::strtod, nothing
// left over: "0.05", "1e-3"; not "", "5 %", "0.05x"); false otherwise.
bool wholeNumber(const std::string &text, double *value);

}  // namespace aproscal
