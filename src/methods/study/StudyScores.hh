// Each method's verdict from its own JSON (out/ring.json, out/chain.json,
// out/sampling.json, out/beat.json, out/mc.json, out/threshold.json,
// out/dies.json, out/study/rosc_array.json). A verdict is `figure op bound`:
// the figure is one top-level key of that JSON, and its id is <stem of the
// JSON>.<key> (e.g. sampling.worst_rms_ratio), the id the gate's checker
// uses; op and bound are that id's row of scripts/bounds.txt (GateBounds.hh),
// never a number of the study's own. Pass is computed from figure, op and
// bound alone. A figure the gate bounds nowhere is informational: shown,
// with no op, bound or pass. The worst relative error against the
// reference rides along as an extra column. Pure functions over Json.
#pragma once

#include <string>
#include <vector>

#include "methods/study/GateBounds.hh"
#include "util/Json.hh"

namespace aproscal {

struct MethodScore {
  std::string name;       // "ring 2b (gate-corrected)", ...
  std::string source;     // the JSON it came from
  std::string id;         // <stem of source>.<top-level key>
  Json figure;            // the value of that key: the one the bound applies to
  bool gated = false;     // bounds.txt bounds the id; else informational
  std::string op;         // "<=", ">=", "==", "in" or "abs<=" (|figure| <= bound);
                          // "" when not gated
  Json bound;             // number, bool, or [lo, hi] for "in"; null when not gated
  std::string bound_source;  // bounds.txt's source: the request's section it serves
  std::string figure_is;  // what the figure is
  bool pass = false;      // verdictPasses(figure, op, bound); false if not gated
  double worst_rel_err_vs_reference = 0.0;  // extra column, fraction
  std::string reference_is;  // what that error compares
  std::string note;          // the method's measured reason, or the interval
};

// `figure op bound`. Throws aproscal::Error naming `id` when the kinds do
// not fit the op (a number against a bool, an "in" bound that is not
// [lo, hi], an unknown op).
bool verdictPasses(const Json &figure, const std::string &op, const Json &bound,
                   const std::string &id);

// Whether `figure` holds the bound of `id` in bounds.txt
// (GateBounds::defaultPath(), the one source of bounds): a command's exit
// code, 3 when its figure misses. Throws aproscal::Error naming the id and
// the file when either is absent.
bool boundHolds(const std::string &id, double figure);

// The figure as text ("1.42", "true"), what it must satisfy ("in [0.333,
// 3]", "|x| <= 0.05"; "no bound" when informational) and the verdict
// ("pass", "FAIL", "informational").
std::string figureText(const MethodScore &s);
std::string wantText(const MethodScore &s);
std::string verdictWord(const MethodScore &s);
// "sampling.worst_rms_ratio = 1.42 (want in [0.333, 3]) pass".
std::string verdictText(const MethodScore &s);

// Each throws aproscal::Error naming `source` and the key when a key the
// score needs is absent, and naming the id and the bounds file when a
// gated id has no row there (or a row for another JSON or key).
std::vector<MethodScore> scoreRing(const Json &ring, const std::string &source,
                                   const GateBounds &bounds);
std::vector<MethodScore> scoreChain(const Json &chain, const std::string &source,
                                    const GateBounds &bounds);
std::vector<MethodScore> scoreSampling(const Json &sampling, const std::string &source,
                                       const GateBounds &bounds);
std::vector<MethodScore> scoreBeat(const Json &beat, const std::string &source,
                                   const GateBounds &bounds);
std::vector<MethodScore> scoreMc(const Json &mc, const std::string &source,
                                 const GateBounds &bounds);
std::vector<MethodScore> scoreThreshold(const Json &threshold, const std::string &source,
                                        const GateBounds &bounds);
// The Rosc/Inv array (RoscArray.hh JSON): 2b under mismatch against each
// structure's measured mean stage delay. Informational: the gate runs the
// dies, which hold the same figure under process and mismatch.
std::vector<MethodScore> scoreRoscArray(const Json &array, const std::string &source,
                                        const GateBounds &bounds);
std::vector<MethodScore> scoreDies(const Json &dies, const std::string &source,
                                   const GateBounds &bounds);

Json methodScoreJson(const MethodScore &s);

}  // namespace aproscal
