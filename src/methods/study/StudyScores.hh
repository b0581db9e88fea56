// Each method's verdict as its own JSON states it (out/ring.json,
// out/chain.json, out/sampling.json, out/beat.json, out/mc.json,
// out/threshold.json): its error against the reference (mission item 1),
// the bound the mission or its issue sets, the figure that bound is checked
// on, and pass or fail. Nothing is re-scored: where a method's JSON carries
// its own verdict (sampling within_3x, mc playback_within_ci, threshold
// agrees, ring formula_prediction_pass) that verdict is the pass. Pure
// functions over Json.
#pragma once

#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

struct MethodScore {
  std::string name;      // "ring 2b (gate-corrected)", ...
  std::string source;    // the JSON it came from
  double worst_rel_err = 0.0;  // worst |error| against the reference, fraction
  std::string error_of;  // what worst_rel_err measures
  double bound = 0.0;    // the bound ...
  double bound_value = 0.0;    // ... and the figure it is checked on
  std::string bound_on;  // what bound_value is, and where the bound comes from
  bool pass = false;
  std::string note;      // the method's measured reason, or the interval
};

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

Json methodScoreJson(const MethodScore &s);

}  // namespace aproscal
