// Each method's verdict from its own JSON (out/ring.json, out/chain.json,
// out/sampling.json, out/beat.json, out/mc.json, out/threshold.json,
// out/study/rosc_array.json). A verdict is `figure op bound`: the figure is
// one top-level key of that JSON, and its id is <stem of the JSON>.<key>
// (e.g. sampling.worst_rms_ratio), the id the gate's checker uses. Pass is
// computed from figure, op and bound alone. The worst relative error
// against the reference rides along as an extra column. Pure functions over
// Json.
#pragma once

#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

struct MethodScore {
  std::string name;       // "ring 2b (gate-corrected)", ...
  std::string source;     // the JSON it came from
  std::string id;         // <stem of source>.<top-level key>
  Json figure;            // the value of that key: the one the bound applies to
  std::string op;         // "<=", ">=", "==", "in" or "abs<=" (|figure| <= bound)
  Json bound;             // number, bool, or [lo, hi] for "in"
  std::string figure_is;  // what the figure is and where the bound comes from
  bool pass = false;      // verdictPasses(figure, op, bound)
  double worst_rel_err_vs_reference = 0.0;  // extra column, fraction
  std::string reference_is;  // what that error compares
  std::string note;          // the method's measured reason, or the interval
};

// `figure op bound`. Throws aproscal::Error naming `id` when the kinds do
// not fit the op (a number against a bool, an "in" bound that is not
// [lo, hi], an unknown op).
bool verdictPasses(const Json &figure, const std::string &op, const Json &bound,
                   const std::string &id);

// The figure as text ("1.42", "true") and what it must satisfy
// ("in [0.333, 3]", "|x| <= 0.05").
std::string figureText(const MethodScore &s);
std::string wantText(const MethodScore &s);
// "sampling.worst_rms_ratio = 1.42 (want in [0.333, 3]) pass".
std::string verdictText(const MethodScore &s);

// Throw aproscal::Error naming `source` and the key when a key the score
// needs is absent.
std::vector<MethodScore> scoreRing(const Json &ring, const std::string &source);
std::vector<MethodScore> scoreChain(const Json &chain, const std::string &source);
std::vector<MethodScore> scoreSampling(const Json &sampling, const std::string &source);
std::vector<MethodScore> scoreBeat(const Json &beat, const std::string &source);
std::vector<MethodScore> scoreMc(const Json &mc, const std::string &source);
std::vector<MethodScore> scoreThreshold(const Json &threshold, const std::string &source);
// The Rosc/Inv array (RoscArray.hh JSON): 2b under mismatch against each
// structure's measured mean stage delay.
std::vector<MethodScore> scoreRoscArray(const Json &array, const std::string &source);
std::vector<MethodScore> scoreDies(const Json &dies, const std::string &source);

Json methodScoreJson(const MethodScore &s);

}  // namespace aproscal
