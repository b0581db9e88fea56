// Small string helpers shared by every parser and report.
#include "util/Text.hh"

#include <cctype>
#include <cstdlib>
#include <sstream>

namespace aproscal {

std::string toLower(std::string s) {
  for (char &c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string &s) {
  size_t a = 0, b = s.size();
  while (a < b && std::isspace(static_cast<unsigned char>(s[a]))) ++a;
  while (b > a && std::isspace(static_cast<unsigned char>(s[b - 1]))) --b;
  return s.substr(a, b - a);
}

std::vector<std::string> words(const std::string &line) {
  std::istringstream in(line);
  std::vector<std::string> w;
  for (std::string x; in >> x;) w.push_back(x);
  return w;
}

bool wholeNumber(const std::string &text, double *value) {
  const char *start = text.c_str();
  char *end = nullptr;
  double v = std::strtod(start, &end);
  if (end == start || *end != '\0') return false;
  *value = v;
  return true;
}

}  // namespace aproscal
