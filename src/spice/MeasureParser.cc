#include "spice/MeasureParser.hh"

#include <cstdlib>
#include <regex>
#include <sstream>

#include "util/Error.hh"

namespace aproscal {

const PointMeasures *MeasureLog::point(int index) const {
  for (const PointMeasures &p : points)
    if (p.index == index) return &p;
  return nullptr;
}

namespace {

bool isErrorLine(const std::string &l) {
  if (l.find("Error: measure") != std::string::npos) return false;
  static const char *markers[] = {"Error", "error:", "Timestep too small",
                                  "simulation(s) aborted", "singular matrix",
                                  "Transient op failed", "gmin stepping failed",
                                  "iteration limit reached"};
  for (const char *m : markers)
    if (l.find(m) != std::string::npos) return true;
  return false;
}

}  // namespace

MeasureLog parseMeasureLog(const std::string &text) {
  static const std::regex value_re(
      R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s.*)?$)");
  static const std::regex failed_re(R"(^\s*meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!)");
  static const std::regex marker_re(R"(^@point\s+(-?[0-9]+)\s*$)");
  MeasureLog log;
  PointMeasures *cur = nullptr;
  std::istringstream in(text);
  std::smatch m;
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (std::regex_match(l, m, marker_re)) {
      log.points.push_back({});
      cur = &log.points.back();
      cur->index = std::atoi(m[1].str().c_str());
    } else if (std::regex_search(l, m, failed_re)) {
      if (cur) cur->failed.push_back(m[1]);
      else log.errors.push_back(l);
    } else if (std::regex_match(l, m, value_re)) {
      if (!cur) {
        log.points.push_back({});  // netlist .measure results: point -1
        cur = &log.points.back();
      }
      cur->values[m[1]] = std::strtod(m[2].str().c_str(), nullptr);
    } else if (isErrorLine(l)) {
      (cur ? cur->errors : log.errors).push_back(l);
    }
  }
  return log;
}

std::string MeasureContext::describe() const {
  return "deck " + deck + ", cell " + cell + ", arc " + arc + ", point " + point;
}

double requireMeasure(const MeasureLog &log, int index, const std::string &name,
                      const MeasureContext &ctx) {
  if (!log.errors.empty())
    throw Error("simulator error in " + ctx.describe() + ": " + log.errors.front() +
                "; read the deck's log");
  const PointMeasures *p = log.point(index);
  if (!p)
    throw Error("no result for " + ctx.describe() +
                ": the run stopped before this point; read the deck's log");
  if (!p->errors.empty())
    throw Error("simulator error at " + ctx.describe() + ": " + p->errors.front() +
                "; read the deck's log");
  for (const std::string &f : p->failed)
    if (f == name)
      throw Error("measure '" + name + "' failed at " + ctx.describe() +
                  "; the waveform never crossed its threshold (check the "
                  "window and the sensitizing state)");
  auto it = p->values.find(name);
  if (it == p->values.end())
    throw Error("measure '" + name + "' is missing at " + ctx.describe() +
                "; the deck must measure it at every point");
  return it->second;
}

}  // namespace aproscal
