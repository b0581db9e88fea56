// An OpenSTA script's SDC read back against the stated conditions.
#include "sta/SdcCheck.hh"

#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <sstream>

#include "util/Error.hh"
#include "util/Format.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// The SI value of one OpenSTA command unit ("ns", "10ps", "pF") of the
// base 's' or 'f'.
double unitScale(const std::string &text, char base, const std::string &where) {
  static const std::map<std::string, double> prefixes{
      {"", 1.0}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  std::string t = toLower(text);
  char *end = nullptr;
  double mult = std::strtod(t.c_str(), &end);
  if (end == t.c_str()) mult = 1.0;
  std::string rest(end);
  auto it = rest.empty() || rest.back() != base ? prefixes.end()
                                                : prefixes.find(rest.substr(0, rest.size() - 1));
  if (it == prefixes.end() || !(mult > 0.0))
    throw Error(where + ": unit '" + text + "' is not one of " +
                (base == 's' ? "s, ms, us, ns, ps, fs" : "F, mF, uF, nF, pF, fF") +
                " (with an optional multiplier); write `set_cmd_units -time ns -capacitance "
                "pF` as the project's scripts do");
  return mult * it->second;
}

// The command units in force: SI value of one unit, NaN until set.
struct CmdUnits {
  double time = std::numeric_limits<double>::quiet_NaN();
  double cap = std::numeric_limits<double>::quiet_NaN();
};

void readCmdUnits(const std::vector<std::string> &w, const std::string &where, CmdUnits *u) {
  for (size_t i = 1; i < w.size(); ++i) {
    if (w[i].empty() || w[i][0] != '-') continue;
    if (i + 1 >= w.size())
      throw Error(where + ": set_cmd_units " + w[i] + " has no unit after it; write "
                  "`set_cmd_units -time ns -capacitance pF`");
    if (w[i] == "-time") u->time = unitScale(w[i + 1], 's', where);
    if (w[i] == "-capacitance") u->cap = unitScale(w[i + 1], 'f', where);
    ++i;  // every option of set_cmd_units takes a unit
  }
}

// The value of a set_input_transition or set_load line against `stated`.
void checkSetValue(const std::vector<std::string> &w, double scale, const std::string &unit_option,
                   double stated, const std::string &si_unit, const std::string &where,
                   std::vector<std::string> *out) {
  if (std::isnan(scale))
    throw Error(where + ": " + w[0] + " comes before any `set_cmd_units " + unit_option +
                "`, so its value is in the library's unit, which this check does not read; "
                "put `set_cmd_units -time ns -capacitance pF` before it, as the project's "
                "scripts do");
  std::string token;
  double value = std::numeric_limits<double>::quiet_NaN();
  for (size_t i = 1; i < w.size() && token.empty(); ++i) {
    if (w[i] == "-clock" || w[i] == "-corner") ++i;  // options that take an object
    else if (wholeNumber(w[i], &value)) token = w[i];
  }
  if (token.empty()) {
    out->push_back(where + ": " + w[0] + " sets no plain number; this check reads the numbers "
                   "the project's scripts are filled with, so fill it with a number");
    return;
  }
  double si = value * scale;
  if (std::fabs(si - stated) <= kSdcRelTolerance * std::fabs(stated)) return;
  out->push_back(where + ": " + w[0] + " " + token + " is " + formatNumber(si, "%.9g") + " " +
                 si_unit + ", the report states " + formatNumber(stated, "%.9g") + " " + si_unit +
                 " (relative difference " +
                 formatNumber(std::fabs(si - stated) / std::fabs(stated), "%.3g") +
                 ", tolerance " + formatNumber(kSdcRelTolerance, "%g") +
                 "); OpenSTA timed other conditions than the report states: rerun the command");
}

}  // namespace

std::vector<std::string> sdcMismatches(const std::string &tcl_text,
                                           double input_transition_s, double load_f,
                                           const std::string &tcl_name) {
  std::vector<std::string> out;
  CmdUnits units;
  bool transition = false, load = false;
  std::istringstream in(tcl_text);
  int n = 0;
  for (std::string l; std::getline(in, l);) {
    std::vector<std::string> w = words(l);
    std::string where = tcl_name + " line " + std::to_string(++n);
    if (w.empty()) continue;
    if (w[0] == "set_cmd_units") readCmdUnits(w, where, &units);
    if (w[0] == "set_input_transition") {
      transition = true;
      checkSetValue(w, units.time, "-time", input_transition_s, "s", where, &out);
    }
    if (w[0] == "set_load") {
      load = true;
      checkSetValue(w, units.cap, "-capacitance", load_f, "F", where, &out);
    }
  }
  std::string missing = " in the script; the project's scripts set it: rerun the command";
  if (!transition)
    out.push_back(tcl_name + ": no set_input_transition, the report states " +
                  formatNumber(input_transition_s, "%.9g") + " s" + missing);
  if (!load)
    out.push_back(tcl_name + ": no set_load, the report states " +
                  formatNumber(load_f, "%.9g") + " F" + missing);
  return out;
}

}  // namespace aproscal
