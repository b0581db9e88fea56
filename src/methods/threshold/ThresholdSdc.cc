// The threshold bench's stated timing conditions against its decks' launch
// and clock PWL sources and its OpenSTA POCV scripts.
#include "methods/threshold/ThresholdSdc.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <sstream>
#include <utility>

#include "methods/threshold/ThresholdMath.hh"
#include "sta/SdcCheck.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

using PwlPoints = std::vector<std::pair<double, double>>;  // (s, V)

// A 50 % crossing of a PWL source.
struct Crossing {
  double t = 0.0;
  bool rising = true;
};

// The deck's lines, each SPICE continuation line ("+ ...") joined to the
// line before it.
std::vector<std::string> logicalLines(const std::string &text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    std::string t = trim(l);
    if (!t.empty() && t[0] == '+' && !lines.empty())
      lines.back() += " " + t.substr(1);
    else
      lines.push_back(l);
  }
  return lines;
}

// The (time, volts) pairs of a PWL's parenthesized body.
PwlPoints pwlPoints(std::string body, const std::string &source, const std::string &deck_name) {
  std::replace(body.begin(), body.end(), ',', ' ');
  std::vector<std::string> w = words(body);
  if (w.empty() || w.size() % 2 != 0)
    throw Error(deck_name + ": the PWL of " + source + " holds " + std::to_string(w.size()) +
                " numbers, not pairs of time and volts; rewrite the deck from "
                "decks/threshold_chains.sp");
  PwlPoints p;
  for (size_t i = 0; i < w.size(); i += 2) {
    double t = 0.0, v = 0.0;
    if (!wholeNumber(w[i], &t) || !wholeNumber(w[i + 1], &v))
      throw Error(deck_name + ": the PWL of " + source + " holds '" + w[i] + " " + w[i + 1] +
                  "', not two plain numbers; this check reads the numbers the bench "
                  "writes (no SPICE suffixes): rewrite the deck from decks/threshold_chains.sp");
    p.push_back({t, v});
  }
  return p;
}

// The PWL of the voltage source `name` whose positive node is `node`.
PwlPoints pwlSource(const std::string &deck_text, const std::string &name,
                    const std::string &node, const std::string &deck_name) {
  std::string source = "`" + name + " " + node + " 0 PWL(...)`";
  for (const std::string &line : logicalLines(deck_text)) {
    std::vector<std::string> w = words(line);
    if (w.size() < 3 || toLower(w[0]) != toLower(name) || toLower(w[1]) != node) continue;
    std::string low = toLower(line);
    size_t open = low.find("pwl(");
    size_t close = open == std::string::npos ? open : low.find(')', open);
    if (close == std::string::npos)
      throw Error(deck_name + ": source " + name + " is not a closed PWL(...), as " + source +
                  " should be; rewrite the deck from decks/threshold_chains.sp");
    return pwlPoints(line.substr(open + 4, close - open - 4), source, deck_name);
  }
  throw Error(deck_name + ": no " + source + " source; give a threshold deck written from "
              "decks/threshold_chains.sp");
}

// The crossings of half the PWL's highest level (its supply), in time order.
std::vector<Crossing> halfCrossings(const PwlPoints &p) {
  double high = -std::numeric_limits<double>::infinity();
  for (const auto &pt : p) high = std::max(high, pt.second);
  double half = 0.5 * high;
  std::vector<Crossing> out;
  for (size_t k = 1; k < p.size(); ++k) {
    double t0 = p[k - 1].first, v0 = p[k - 1].second, t1 = p[k].first, v1 = p[k].second;
    bool up = v0 < half && v1 >= half, down = v0 > half && v1 <= half;
    if (up || down) out.push_back({t0 + (half - v0) / (v1 - v0) * (t1 - t0), up});
  }
  return out;
}

// "5.973577572e-10 s (597.358 ps)".
std::string periodText(double p) {
  return formatNumber(p, "%.10g") + " s (" + formatPs(p, "%.3f") + " ps)";
}

// The element of `v` nearest `x`; NaN when `v` is empty.
double nearest(const std::vector<double> &v, double x) {
  double best = kNan;
  for (double y : v)
    if (std::isnan(best) || std::fabs(y - x) < std::fabs(best - x)) best = y;
  return best;
}

// One line per period of `from` that no period of `to` matches.
void unmatched(const std::vector<double> &from, const std::vector<double> &to, double tolerance_s,
               const std::string &lead, const std::string &other, const std::string &advice,
               std::vector<std::string> *out) {
  for (double p : from) {
    double n = nearest(to, p);
    if (std::fabs(p - n) <= tolerance_s) continue;
    std::string near = std::isnan(n) ? "there is no " + other + " period at all"
                                     : "nearest " + other + " period " + periodText(n) +
                                           ", off by " + formatNumber(p - n, "%.3g") + " s";
    out->push_back(lead + periodText(p) + " (" + near + "; tolerance " +
                   formatNumber(tolerance_s, "%g") + " s); " + advice);
  }
}

}  // namespace

std::vector<double> capturePeriods(const std::string &deck_text, const std::string &deck_name) {
  std::vector<Crossing> launch = halfCrossings(pwlSource(deck_text, "VL", "launch", deck_name));
  std::vector<Crossing> clk = halfCrossings(pwlSource(deck_text, "VC", "clk", deck_name));
  std::vector<double> periods;
  for (const Crossing &l : launch) {
    auto c = std::find_if(clk.begin(), clk.end(),
                          [&](const Crossing &x) { return x.rising && x.t > l.t; });
    if (c == clk.end())
      throw Error(deck_name + ": the " + (l.rising ? "rising" : "falling") + " launch at " +
                  formatNumber(l.t, "%.9g") + " s has no rising clock edge after it, so no "
                  "flop captures it; rewrite the deck from decks/threshold_chains.sp");
    periods.push_back(c->t - l.t);
  }
  return periods;
}

std::vector<std::string> periodMismatches(const std::vector<double> &stated,
                                          const std::vector<double> &in_decks,
                                          double tolerance_s) {
  std::vector<std::string> out;
  unmatched(stated, in_decks, tolerance_s, "the report states the period ", "deck",
            "no deck runs it: check that the work dir holds this run's decks, or rerun the "
            "bench into an empty one", &out);
  unmatched(in_decks, stated, tolerance_s, "a deck runs the period ", "stated",
            "the report does not state it: a deck of another run left in the work dir? "
            "rerun the bench into an empty one", &out);
  return out;
}

namespace {

const Json &need(const Json &j, const std::string &key, const std::string &what) {
  if (!j.has(key))
    throw Error("the threshold report has no '" + key + "' in " + what + "; give a "
                "threshold.json or t64.json that `aproscal threshold` wrote");
  return j[key];
}

// Every edges[*].points[*].period_s of the report.
std::vector<double> statedPeriods(const Json &report) {
  std::vector<double> periods;
  const Json &edges = need(report, "edges", "its top level");
  for (size_t e = 0; e < edges.size(); ++e) {
    const Json &points = need(edges[e], "points", "edges[" + std::to_string(e) + "]");
    for (size_t k = 0; k < points.size(); ++k)
      periods.push_back(need(points[k], "period_s", "a point of edges[" + std::to_string(e) +
                                                        "]").number());
  }
  return periods;
}

// The decks pass*/*.sp under `dir`, sorted.
std::vector<std::string> passDecks(const std::string &dir) {
  namespace fs = std::filesystem;
  std::vector<std::string> decks;
  for (const fs::directory_entry &pass : fs::directory_iterator(dir)) {
    if (!pass.is_directory() || pass.path().filename().string().rfind("pass", 0) != 0) continue;
    for (const fs::directory_entry &f : fs::directory_iterator(pass.path()))
      if (f.is_regular_file() && f.path().extension() == ".sp") decks.push_back(f.path().string());
  }
  std::sort(decks.begin(), decks.end());
  return decks;
}

std::vector<std::string> deckPeriodMismatches(const Json &report, const std::string &dir) {
  std::vector<std::string> decks = passDecks(dir);
  if (decks.empty())
    return {dir + ": no deck pass*/*.sp to hold the report's periods; give the run's own work "
            "dir as work_dir"};
  std::vector<double> in_decks;
  for (const std::string &d : decks) {
    std::vector<double> p = capturePeriods(readFile(d), d);
    in_decks.insert(in_decks.end(), p.begin(), p.end());
  }
  std::vector<std::string> out;
  for (const std::string &m : periodMismatches(statedPeriods(report), in_decks,
                                               kDeckPeriodTolerance))
    out.push_back(dir + ": " + m);
  return out;
}

std::vector<std::string> pocvMismatches(const Json &report, const std::string &dir) {
  std::vector<std::string> out;
  bool stated = report.has("pocv_input_transition_s") && report.has("pocv_load_f");
  for (const char *name : {"pocv_rise.tcl", "pocv_fall.tcl"}) {
    std::string path = dir + "/" + name;
    if (!fileExists(path)) {
      if (stated)
        out.push_back(path + ": absent, but the report states the POCV conditions; give the "
                      "run's own work dir as work_dir");
      continue;
    }
    if (!stated) {
      out.push_back(path + ": OpenSTA ran it, but the report states no pocv_input_transition_s "
                    "and pocv_load_f; rerun the bench with a build that states them");
      continue;
    }
    std::vector<std::string> m =
        sdcMismatches(readFile(path), report["pocv_input_transition_s"].number(),
                          report["pocv_load_f"].number(), path);
    out.insert(out.end(), m.begin(), m.end());
  }
  return out;
}

}  // namespace

std::vector<std::string> thresholdSdcMismatches(const Json &report, const std::string &root) {
  std::vector<std::string> out;
  if (report.has("runs")) {  // a --seeds report: each run has its own work dir
    const Json &runs = report["runs"];
    for (size_t i = 0; i < runs.size(); ++i)
      for (const std::string &m : thresholdSdcMismatches(runs[i], root))
        out.push_back("runs[" + std::to_string(i) + "]: " + m);
    return out;
  }
  std::string dir = need(report, "work_dir", "its top level").str();
  if (!dir.empty() && dir[0] != '/' && !root.empty()) dir = root + "/" + dir;
  if (!std::filesystem::is_directory(dir))
    throw Error("the threshold report's work_dir " + dir + " is not a directory; give as root "
                "the directory the run was started from (relative work dirs are under it)");
  out = deckPeriodMismatches(report, dir);
  std::vector<std::string> pocv = pocvMismatches(report, dir);
  out.insert(out.end(), pocv.begin(), pocv.end());
  return out;
}

}  // namespace aproscal
