// Parses ngspice batch logs into per-point measures and errors, and the
// checks that turn a missing, failed or capped point into an error naming it.
#include "spice/MeasureParser.hh"

#include <algorithm>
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
                                  "iteration limit reached", "simulation interrupted"};
  for (const char *m : markers)
    if (l.find(m) != std::string::npos) return true;
  return false;
}

// Error lines and the step cap reached, of the analyses between markers.
struct Held {
  std::vector<std::string> errors;
  long step_cap = 0;

  void add(const Held &o) {
    errors.insert(errors.end(), o.errors.begin(), o.errors.end());
    step_cap = std::max(step_cap, o.step_cap);
  }
};

// One pass over the log's lines.
class LogReader {
public:
  MeasureLog read(const std::string &text) {
    static const std::regex value_re(
        R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s.*)?$)");
    static const std::regex failed_re(R"(^\s*meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!)");
    static const std::regex marker_re(R"(^@point\s+(-?[0-9]+)\s*$)");
    static const std::regex stop_re(R"(condition met:\s*stop\s+after\s+([0-9]+))");
    std::istringstream in(text);
    std::smatch m;
    for (std::string l; std::getline(in, l);) {
      if (!l.empty() && l.back() == '\r') l.pop_back();
      if (l.rfind("Doing analysis at TEMP", 0) == 0) {
        started_ = ran_ = true;
      } else if (std::regex_match(l, m, marker_re)) {
        marker(std::atoi(m[1].str().c_str()));
      } else if (std::regex_search(l, m, stop_re)) {
        Held h;
        h.errors.push_back(l);
        h.step_cap = std::atol(m[1].str().c_str());
        hold(h);
      } else if (std::regex_search(l, m, failed_re)) {
        if (cur_ >= 0) log_.points[cur_].failed.push_back(m[1]);
        else log_.errors.push_back(l);
      } else if (std::regex_match(l, m, value_re)) {
        if (cur_ < 0) open(-1);  // netlist .measure results: point -1
        log_.points[cur_].values[m[1]] = std::strtod(m[2].str().c_str(), nullptr);
      } else if (isErrorLine(l)) {
        Held h;
        h.errors.push_back(l);
        hold(h);
      }
    }
    log_.errors.insert(log_.errors.end(), pending_.errors.begin(), pending_.errors.end());
    log_.step_cap = std::max(log_.step_cap, pending_.step_cap);
    return log_;
  }

private:
  // Before any analysis: the whole log's; else the next marker's.
  void hold(const Held &h) {
    if (started_) {
      pending_.add(h);
      return;
    }
    log_.errors.insert(log_.errors.end(), h.errors.begin(), h.errors.end());
    log_.step_cap = std::max(log_.step_cap, h.step_cap);
  }

  // Makes the point with `index` current, adding it when new.
  void open(int index) {
    for (size_t i = 0; i < log_.points.size(); ++i)
      if (log_.points[i].index == index) {
        cur_ = static_cast<int>(i);
        return;
      }
    log_.points.push_back({});
    log_.points.back().index = index;
    cur_ = static_cast<int>(log_.points.size()) - 1;
  }

  void marker(int index) {
    if (ran_) shared_ = pending_;
    else shared_.add(pending_);
    pending_ = {};
    ran_ = false;
    open(index);
    PointMeasures &p = log_.points[cur_];
    for (const std::string &e : shared_.errors)
      if (std::find(p.errors.begin(), p.errors.end(), e) == p.errors.end()) p.errors.push_back(e);
    p.step_cap = std::max(p.step_cap, shared_.step_cap);
  }

  MeasureLog log_;
  int cur_ = -1;          // index into log_.points of the current point
  bool started_ = false;  // an analysis has started
  bool ran_ = false;      // an analysis started since the last marker
  Held pending_;          // since the last marker
  Held shared_;           // of the analyses the last marker's point read
};

std::string capMessage(long cap, const MeasureContext &ctx, bool after_last_point) {
  std::string where = "cell " + ctx.cell + ", arc " + ctx.arc + ", point " + ctx.point;
  return "deck " + ctx.deck + " reached its step cap of " + std::to_string(cap) +
         " accepted time points " +
         (after_last_point ? "in an analysis after its last point (reading " + where + ")"
                           : "in the analysis of " + where) +
         ": ngspice crawled, taking far more time points than this deck kind's measured "
         "runs. Look for the cause in the deck's log and waveform: a node held at the "
         "current floor (abstol), a ring or output that never settles, a window far "
         "longer than its edges need. Raise the kind's budget in src/spice/StepCap.cc only "
         "with a measured count of a normal run";
}

// The last `count` non-blank lines of `text`, each indented.
std::string lastLines(const std::string &text, size_t count) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);)
    if (line.find_first_not_of(" \t\r") != std::string::npos) lines.push_back(line);
  std::string out;
  for (size_t i = lines.size() > count ? lines.size() - count : 0; i < lines.size(); ++i)
    out += "  " + lines[i] + "\n";
  return out.empty() ? "  (the log is empty)\n" : out;
}

}  // namespace

MeasureLog parseMeasureLog(const std::string &text) {
  MeasureLog log = LogReader().read(text);
  log.tail = lastLines(text, 6);
  return log;
}

std::string MeasureContext::describe() const {
  return "deck " + deck + ", cell " + cell + ", arc " + arc + ", point " + point;
}

void requirePoint(const MeasureLog &log, int index, const MeasureContext &ctx) {
  if (log.step_cap > 0)
    throw Error(capMessage(log.step_cap, ctx, true));
  if (!log.errors.empty())
    throw Error("simulator error in " + ctx.describe() + ": " + log.errors.front() +
                "; read the deck's log");
  const PointMeasures *p = log.point(index);
  if (!p)
    throw Error("no result for " + ctx.describe() +
                ": the run stopped before this point; read the deck's log, which ends:\n" +
                log.tail);
  if (p->step_cap > 0) throw Error(capMessage(p->step_cap, ctx, false));
  if (!p->errors.empty())
    throw Error("simulator error at " + ctx.describe() + ": " + p->errors.front() +
                "; read the deck's log");
}

double requireMeasure(const MeasureLog &log, int index, const std::string &name,
                      const MeasureContext &ctx) {
  requirePoint(log, index, ctx);
  const PointMeasures *p = log.point(index);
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
