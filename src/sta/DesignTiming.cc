// A placed-and-routed design timed by OpenSTA (tcl/design_timing.tcl) and
// its output read back: slacks, power and the worst paths stage by stage;
// two timings compared endpoint by endpoint.
#include "sta/DesignTiming.hh"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include "char/Bench.hh"
#include "liberty/Units.hh"
#include "report/Stats.hh"
#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

constexpr int kFlaggedShown = 5;       // OpenSTA warning lines an error quotes
constexpr size_t kUnboundShown = 3;    // instances named per unbound cell
const char *const kRunName = "design_timing";

std::vector<std::string> lines(const std::string &text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) out.push_back(l);
  return out;
}

// The lines after the line `marker` up to the next line opening with '@'.
std::vector<std::string> section(const std::string &text, const std::string &marker,
                                 const std::string &where) {
  std::vector<std::string> all = lines(text), out;
  auto it = std::find(all.begin(), all.end(), marker);
  if (it == all.end())
    throw Error("OpenSTA's output " + where + " lacks the line '" + marker +
                "': the run stopped before it; read the log's last lines");
  for (++it; it != all.end() && (it->empty() || (*it)[0] != '@'); ++it) out.push_back(*it);
  return out;
}

std::string joinLines(const std::vector<std::string> &v) {
  std::string s;
  for (const std::string &l : v) s += l + "\n";
  return s;
}

// One pin row of a report_checks -format full path with -fields {slew cap
// input_pins net}: [cap] slew delay time edge name (kind).
struct PinRow {
  double cap_pf = 0.0, slew_ns = 0.0, time_ns = 0.0;
  bool rises = true;
  std::string pin, kind, net;  // kind: the library cell, or in/out/inout for a port
  bool isPort() const { return kind == "in" || kind == "out" || kind == "inout"; }
  std::string instance() const { return isPort() ? "" : pin.substr(0, pin.rfind('/')); }
  std::string cellPin() const { return pin.substr(pin.rfind('/') + 1); }
};

bool readPinRow(const std::string &line, PinRow *row) {
  std::vector<std::string> w = words(line);
  size_t n = w.size();
  if (n < 6 || n > 7) return false;
  const std::string &kind = w[n - 1], &edge = w[n - 3];
  if (kind.size() < 3 || kind.front() != '(' || kind.back() != ')') return false;
  if (edge != "^" && edge != "v") return false;
  double v[4];
  for (size_t k = 0; k + 3 < n; ++k)
    if (!wholeNumber(w[k], &v[k])) return false;
  row->cap_pf = n == 7 ? v[0] : 0.0;
  row->slew_ns = v[n - 6];
  row->time_ns = v[n - 4];
  row->rises = edge == "^";
  row->pin = w[n - 2];
  row->kind = kind.substr(1, kind.size() - 2);
  return true;
}

// "NAME (net)": the net the pin row above drives.
bool readNetRow(const std::string &line, std::string *net) {
  std::vector<std::string> w = words(line);
  if (w.size() != 2 || w[1] != "(net)") return false;
  *net = w[0];
  return true;
}

// The path's pins up to "data arrival time", nets attached; its slack.
struct PathBlock {
  std::string endpoint_header;
  std::vector<PinRow> rows;
  bool has_slack = false, has_arrival = false;
  double slack_ns = 0.0;
};

PathBlock readPathBlock(const std::vector<std::string> &block) {
  PathBlock b;
  std::string net;
  for (const std::string &l : block) {
    std::vector<std::string> w = words(l);
    if (w.size() >= 2 && w[0] == "Endpoint:") b.endpoint_header = w[1];
    if (l.find("data arrival time") != std::string::npos) b.has_arrival = true;
    if (w.size() >= 2 && w[1] == "slack" && wholeNumber(w[0], &b.slack_ns)) b.has_slack = true;
    if (b.has_arrival) continue;
    PinRow row;
    if (readPinRow(l, &row)) b.rows.push_back(row);
    else if (readNetRow(l, &net) && !b.rows.empty()) b.rows.back().net = net;
  }
  return b;
}

TimedStage stageOf(const PinRow &in, const PinRow &out) {
  TimedStage s;
  s.instance = in.instance();
  s.cell = in.kind;
  s.in_pin = in.cellPin();
  s.out_pin = out.cellPin();
  s.in_rises = in.rises;
  s.out_rises = out.rises;
  s.in_arrival_s = in.time_ns * kNs;
  s.out_arrival_s = out.time_ns * kNs;
  s.in_slew_s = in.slew_ns * kNs;
  s.out_slew_s = out.slew_ns * kNs;
  s.out_net = out.net;
  s.out_load_f = out.cap_pf * 1e-12;
  return s;
}

TimedPath pathOf(const PathBlock &b, const std::string &check, const std::string &where) {
  std::string name = "the " + check + " path to " + b.endpoint_header + " in " + where;
  if (b.rows.size() < 2 || !b.has_arrival || !b.has_slack)
    throw Error(name + " has " + std::to_string(b.rows.size()) +
                " pin row(s), " + (b.has_arrival ? "" : "no data arrival time, ") +
                (b.has_slack ? "a slack" : "no slack") +
                "; report_checks must run with -format full -fields {slew cap input_pins net}");
  TimedPath p;
  p.check = check;
  p.startpoint = b.rows.front().pin;
  p.endpoint = b.rows.back().pin;
  p.end_rises = b.rows.back().rises;
  p.slack_s = b.slack_ns * kNs;
  p.start_arrival_s = b.rows.front().time_ns * kNs;
  p.end_arrival_s = b.rows.back().time_ns * kNs;
  size_t i = b.rows.front().isPort() ? 1 : 0;
  for (; i + 1 < b.rows.size(); i += 2) {
    const PinRow &in = b.rows[i], &out = b.rows[i + 1];
    if (in.isPort() || out.isPort() || in.instance() != out.instance())
      throw Error(name + ": pin " + in.pin + " is followed by " + out.pin +
                  ", not by an output of its own instance; the stages cannot be paired "
                  "(a path through a latch or a hierarchical pin is not read)");
    p.stages.push_back(stageOf(in, out));
  }
  if (i + 1 != b.rows.size())
    throw Error(name + ": pin " + b.rows[i].pin + " pairs with no output pin of its own; " +
                "the path's last pin must be its capture pin or output port");
  return p;
}

std::optional<double> slackField(const std::string &word, bool *ok) {
  double v = 0.0;
  if (word == "INF") return std::nullopt;
  *ok = *ok && wholeNumber(word, &v);
  return v * kNs;
}

}  // namespace

std::vector<std::pair<std::string, std::string>> parseUnbound(const std::string &text) {
  std::vector<std::pair<std::string, std::string>> out;
  for (const std::string &l : lines(text)) {
    std::vector<std::string> w = words(l);
    if (w.size() == 3 && w[0] == "@unbound") out.emplace_back(w[1], w[2]);
  }
  return out;
}

std::vector<std::string> flaggedLines(const std::string &text, int count) {
  std::vector<std::string> out;
  for (const std::string &l : lines(text)) {
    if (static_cast<int>(out.size()) >= count) break;
    if (l.find("Warning") != std::string::npos || l.find("Error") != std::string::npos)
      out.push_back(l);
  }
  return out;
}

std::vector<EndpointSlack> parseEndpointSlacks(const std::string &text, const std::string &where) {
  std::vector<EndpointSlack> out;
  for (const std::string &l : lines(text)) {
    if (l.rfind("@endpoint ", 0) != 0) continue;
    std::vector<std::string> w = words(l);
    bool ok = w.size() == 4;
    EndpointSlack e;
    if (ok) {
      e.setup_s = slackField(w[1], &ok);
      e.hold_s = slackField(w[2], &ok);
      e.name = w[3];
    }
    if (!ok)
      throw Error("malformed line '" + l + "' in " + where +
                  "; tcl/design_timing.tcl prints '@endpoint SETUP HOLD NAME'");
    out.push_back(e);
  }
  return out;
}

SlackSummary parseSlackSummary(const std::string &text, const std::string &check,
                               const std::string &where) {
  std::string mm = check == "setup" ? "max" : "min";
  std::map<std::string, double> found;
  for (const std::string &l : section(text, "@summary", where)) {
    std::vector<std::string> w = words(l);
    double v = 0.0;
    if (w.size() < 3 || w[w.size() - 2] != mm || !wholeNumber(w.back(), &v)) continue;
    found[l.substr(0, l.rfind(mm) - 1)] = v * kNs;
  }
  for (const char *key : {"wns", "tns", "worst slack"})
    if (!found.count(key))
      throw Error("OpenSTA's output " + where + " has no '" + key + " " + mm +
                  "' line after @summary; tcl/design_timing.tcl runs report_wns, report_tns "
                  "and report_worst_slack with -" + mm);
  return {found["wns"], found["tns"], found["worst slack"]};
}

std::vector<TimedPath> parseTimedPaths(const std::string &report, const std::string &check,
                                       const std::string &where) {
  std::vector<TimedPath> out;
  std::vector<std::string> block;
  auto flush = [&]() {
    if (!block.empty()) out.push_back(pathOf(readPathBlock(block), check, where));
    block.clear();
  };
  for (const std::string &l : lines(report)) {
    if (l.rfind("Startpoint:", 0) == 0) flush();
    if (l.rfind("Startpoint:", 0) == 0 || !block.empty()) block.push_back(l);
  }
  flush();
  return out;
}

PowerTotals parsePowerTotals(const std::string &text, const std::string &where) {
  for (const std::string &l : lines(text)) {
    std::vector<std::string> w = words(l);
    PowerTotals p;
    if (w.size() >= 5 && w[0] == "Total" && wholeNumber(w[1], &p.internal_w) &&
        wholeNumber(w[2], &p.switching_w) && wholeNumber(w[3], &p.leakage_w) &&
        wholeNumber(w[4], &p.total_w))
      return p;
  }
  throw Error("OpenSTA's output " + where + " has no report_power 'Total' row of four numbers; "
              "read it: report_power must follow @power");
}

std::vector<TimedPath> parseRetimed(const std::string &text, const std::vector<TimedPath> &asked,
                                    const std::string &where) {
  std::vector<TimedPath> out;
  for (size_t k = 0; k < asked.size(); ++k) {
    std::string marker = "@retime " + std::to_string(k);
    std::vector<TimedPath> found =
        parseTimedPaths(joinLines(section(text, marker, where)), asked[k].check, where);
    if (found.size() != 1 || found[0].stages.size() != asked[k].stages.size())
      throw Error("design timing " + where + ": the path " + asked[k].startpoint + " -> " +
                  asked[k].endpoint + " (" + asked[k].check + ", " +
                  std::to_string(asked[k].stages.size()) + " stages) was found " +
                  std::to_string(found.size()) + " time(s) through the same pins" +
                  (found.size() == 1 ? " with " + std::to_string(found[0].stages.size()) +
                                           " stages" : std::string()) +
                  " with these libraries; read the log at " + marker);
    out.push_back(found[0]);
  }
  return out;
}

DesignTiming parseDesignTiming(const std::string &text, int worst_paths, const std::string &where) {
  DesignTiming t;
  t.endpoints = parseEndpointSlacks(text, where);
  t.setup = parseSlackSummary(text, "setup", where);
  t.hold = parseSlackSummary(text, "hold", where);
  for (const char *check : {"setup", "hold"}) {
    std::vector<TimedPath> all =
        parseTimedPaths(joinLines(section(text, std::string("@paths ") + check, where)), check, where);
    std::vector<TimedPath> &kept = std::string(check) == "setup" ? t.setup_paths : t.hold_paths;
    std::set<std::string> seen;
    for (TimedPath &p : all)
      if (static_cast<int>(kept.size()) < worst_paths && seen.insert(p.endpoint).second)
        kept.push_back(std::move(p));
  }
  t.power = parsePowerTotals(joinLines(section(text, "@power", where)), where);
  section(text, "@end", where);
  return t;
}

namespace {

std::string tclWord(const std::string &path) {
  if (path.find_first_of("{}\\") != std::string::npos)
    throw Error("path '" + path + "' holds a brace or a backslash, which the OpenSTA script "
                "cannot quote; move or link the file to a plain path");
  return "{" + absolutePath(path) + "}";
}

void requireFile(const std::string &path, const std::string &what) {
  if (path.empty() || !fileExists(path))
    throw Error("design timing: the " + what + " '" + path + "' does not exist; give its path");
}

// A path's pin list for report_checks: every stage's input and output pin
// with its edge, the capture pin last.
DeckRecord retimeRecord(const TimedPath &p, size_t k) {
  if (p.stages.empty())
    throw Error("design timing: path to " + p.endpoint + " has no stage to time again");
  std::string through;
  for (size_t i = 0; i < p.stages.size(); ++i) {
    const TimedStage &s = p.stages[i];
    if (i > 0)
      through += std::string(" -") + (s.in_rises ? "rise" : "fall") + "_through [get_pins {" +
                 s.instance + "/" + s.in_pin + "}]";
    through += std::string(" -") + (s.out_rises ? "rise" : "fall") + "_through [get_pins {" +
               s.instance + "/" + s.out_pin + "}]";
  }
  bool port = p.endpoint.find('/') == std::string::npos;
  return {{"k", std::to_string(k)},
          {"delay", p.check == "hold" ? "min" : "max"},
          {"from", "{" + p.startpoint + "}"},
          {"from_kind", p.startpoint.find('/') == std::string::npos ? "get_ports" : "get_pins"},
          {"through", through},
          {"to_edge", p.end_rises ? "rise" : "fall"},
          {"to", "{" + p.endpoint + "}"},
          {"to_kind", port ? "get_ports" : "get_pins"}};
}

std::string designScript(const DesignInputs &in, const std::vector<std::string> &libs,
                         int worst_paths, const std::vector<TimedPath> &retime) {
  requireFile(in.netlist, "netlist");
  requireFile(in.spef, "SPEF");
  requireFile(in.sdc, "SDC");
  if (libs.empty()) throw Error("design timing of " + in.netlist + ": no Liberty file given");
  if (in.top.empty()) throw Error("design timing of " + in.netlist + ": no top module named");
  if (worst_paths < 0)
    throw Error("design timing: worst_paths is " + std::to_string(worst_paths) +
                "; give a count of paths, 0 for none");
  std::vector<DeckRecord> lib_recs;
  for (const std::string &l : libs) {
    requireFile(l, "Liberty file");
    lib_recs.push_back({{"path", tclWord(l)}});
  }
  DeckValues v;
  v.setList("libs", lib_recs);
  v.set("netlist", tclWord(in.netlist)).set("spef", tclWord(in.spef)).set("sdc", tclWord(in.sdc));
  v.set("top", in.top).set("worst_paths", std::to_string(worst_paths));
  std::vector<DeckRecord> rt;
  for (size_t k = 0; k < retime.size(); ++k) rt.push_back(retimeRecord(retime[k], k));
  v.setList("retime", rt);
  return DeckTemplate(ToolPaths::locate().tcl_dir, "design_timing.tcl").fill(v);
}

std::string quoted(const std::vector<std::string> &v) {
  std::string s;
  for (const std::string &l : v) s += "\n  " + l;
  return s;
}

std::string libList(const std::vector<std::string> &libs) {
  std::string s;
  for (const std::string &l : libs) s += (s.empty() ? "" : ", ") + l;
  return s;
}

void requireBound(const std::string &text, const std::vector<std::string> &libs,
                  const std::string &log) {
  std::map<std::string, std::vector<std::string>> by_cell;
  for (const auto &ci : parseUnbound(text)) by_cell[ci.first].push_back(ci.second);
  if (by_cell.empty()) return;
  std::string cells;
  for (const auto &kv : by_cell) {
    cells += "\n  " + kv.first + ": " + std::to_string(kv.second.size()) + " instance(s) (";
    for (size_t k = 0; k < kv.second.size() && k < kUnboundShown; ++k)
      cells += (k ? ", " : "") + kv.second[k];
    cells += kv.second.size() > kUnboundShown ? ", ...)" : ")";
  }
  throw Error("design timing: instances of " + std::to_string(by_cell.size()) +
              " cell(s) bind to no cell of " + libList(libs) + " (read " + log + "):" + cells +
              "\nadd these cells to the libraries; no other library is read in their place");
}

}  // namespace

DesignTiming timeDesign(const DesignInputs &in, const std::vector<std::string> &libs,
                        const std::string &work_dir, int worst_paths,
                        const std::vector<TimedPath> &retime) {
  std::string script = designScript(in, libs, worst_paths, retime);
  std::string log = work_dir + "/" + kRunName + ".log";
  StaOutput out;
  try {
    out = runSta(work_dir, kRunName, script);
  } catch (const Error &e) {
    std::vector<std::string> flagged =
        flaggedLines(fileExists(log) ? readFile(log) : "", kFlaggedShown);
    if (flagged.empty()) throw;
    throw Error(std::string(e.what()) + "; its first warning and error lines:" + quoted(flagged));
  }
  requireBound(out.text, libs, log);
  if (out.warnings > 0 || out.errors > 0)
    throw Error("OpenSTA reported " + std::to_string(out.warnings) + " warning line(s) and " +
                std::to_string(out.errors) + " error line(s) timing " + in.netlist + " with " +
                libList(libs) + "; the first:" + quoted(flaggedLines(out.text, kFlaggedShown)) +
                "\nread " + log + " and fix the Liberty, netlist, SPEF or SDC it names");
  DesignTiming t = parseDesignTiming(out.text, worst_paths, log);
  t.retimed = parseRetimed(out.text, retime, log);
  t.script_path = out.script_path;
  t.log_path = log;
  return t;
}

namespace {

// The q-quantile of `v` (0 <= q <= 1), linear between closest ranks.
double quantile(std::vector<double> v, double q) {
  if (v.empty()) return std::numeric_limits<double>::quiet_NaN();
  std::sort(v.begin(), v.end());
  double pos = q * static_cast<double>(v.size() - 1);
  size_t lo = static_cast<size_t>(std::floor(pos));
  size_t hi = std::min(lo + 1, v.size() - 1);
  return v[lo] + (pos - static_cast<double>(lo)) * (v[hi] - v[lo]);
}

SlackDiffStats diffStats(const std::vector<EndpointDiff> &diffs,
                         std::optional<double> EndpointDiff::*field) {
  SlackDiffStats s;
  std::vector<double> signed_d, abs_d;
  for (const EndpointDiff &d : diffs) {
    if (!(d.*field)) continue;
    double x = *(d.*field);
    signed_d.push_back(x);
    abs_d.push_back(std::fabs(x));
    if (s.worst_endpoint.empty() || std::fabs(x) > std::fabs(s.worst_s))
      s.worst_s = x, s.worst_endpoint = d.name;
  }
  s.count = static_cast<int>(signed_d.size());
  s.median_s = median(signed_d);
  s.median_abs_s = median(abs_d);
  s.p95_abs_s = quantile(abs_d, 0.95);
  if (s.count == 0) s.worst_s = std::numeric_limits<double>::quiet_NaN();
  return s;
}

std::optional<double> slackDiff(const std::string &name, const char *check,
                                const std::optional<double> &ours,
                                const std::optional<double> &kit) {
  if (!ours && !kit) return std::nullopt;
  if (!ours || !kit)
    throw Error("endpoint " + name + " has a " + check + " check with " +
                (ours ? "ours" : "the kit's library") + " only; the other library lacks a " +
                "timing check or arc on its path: compare the cells' timing groups");
  return *ours - *kit;
}

}  // namespace

TimingComparison compareTimings(const DesignTiming &ours, const DesignTiming &kit) {
  std::map<std::string, const EndpointSlack *> by_name;
  for (const EndpointSlack &e : ours.endpoints) by_name[e.name] = &e;
  if (ours.endpoints.size() != kit.endpoints.size() || by_name.size() != ours.endpoints.size())
    throw Error("the two timings have " + std::to_string(ours.endpoints.size()) + " and " +
                std::to_string(kit.endpoints.size()) + " endpoints (ours, kit's); time the " +
                "same design with both libraries");
  TimingComparison c;
  for (const EndpointSlack &k : kit.endpoints) {
    auto it = by_name.find(k.name);
    if (it == by_name.end())
      throw Error("endpoint " + k.name + " is timed with the kit's library but not with ours; "
                  "time the same design with both libraries");
    const EndpointSlack &o = *it->second;
    c.endpoints.push_back({k.name, slackDiff(k.name, "setup", o.setup_s, k.setup_s),
                           slackDiff(k.name, "hold", o.hold_s, k.hold_s)});
  }
  c.setup = diffStats(c.endpoints, &EndpointDiff::setup_s);
  c.hold = diffStats(c.endpoints, &EndpointDiff::hold_s);
  return c;
}

}  // namespace aproscal
