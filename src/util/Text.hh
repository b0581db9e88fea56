// Small string helpers shared by every parser and report: lower-casing,
// trimming and splitting a line into words.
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

}  // namespace aproscal
