// The kit's process statistics, a die's draw of them, and the variance
// components of a dies-by-structures layout.
#include "mc/ProcessDraw.hh"

#include <cmath>
#include <cstdlib>
#include <sstream>

#include "fit/Distributions.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// "std=0.375e-10*process_mc_factor" -> 0.375e-10.
bool readStd(const std::string &word, double *out) {
  if (word.rfind("std=", 0) != 0) return false;
  const char *s = word.c_str() + 4;
  char *end = nullptr;
  double v = std::strtod(s, &end);
  if (end == s) return false;
  *out = v;
  return true;
}

ProcessVary parseVary(const std::vector<std::string> &w, const std::string &where,
                      const std::string &line) {
  ProcessVary v;
  v.name = toLower(w.at(1));
  bool has_std = false, has_dist = false;
  for (size_t i = 2; i < w.size(); ++i) {
    std::string t = toLower(w[i]);
    if (t == "dist=gauss") v.dist = ProcessVary::Dist::Gauss, has_dist = true;
    else if (t == "dist=lnorm") v.dist = ProcessVary::Dist::Lnorm, has_dist = true;
    else if (t == "percent=yes") v.percent = true;
    else if (readStd(t, &v.std)) has_std = true;
  }
  if (!has_std || !has_dist || !(v.std > 0.0))
    throw Error(where + ": cannot read the process statistics line '" + trim(line) +
                "' (want: vary NAME dist=gauss|lnorm std=X[*process_mc_factor] "
                "[percent=yes]); check the kit's models_global.spice");
  return v;
}

}  // namespace

std::vector<ProcessVary> parseProcessStatistics(const std::string &text,
                                                const std::string &where) {
  std::istringstream in(text);
  std::string line;
  std::vector<ProcessVary> out;
  bool in_process = false;
  int depth = 0;
  while (std::getline(in, line)) {
    std::string t = trim(line);
    if (t.empty() || t[0] != '*') continue;
    std::vector<std::string> w = words(t.substr(1));
    if (w.empty()) continue;
    if (!in_process) {
      if (toLower(w[0]).rfind("process{", 0) == 0 || (toLower(w[0]) == "process" &&
                                                     w.size() > 1 && w[1] == "{"))
        in_process = true, depth = 1;
      continue;
    }
    if (w[0] == "}" && --depth == 0) break;
    if (toLower(w[0]) == "vary" && w.size() >= 2) out.push_back(parseVary(w, where, line));
  }
  if (out.empty())
    throw Error(where + ": no `process { vary ... }` statistics block found; the die study "
                "reads the kit's process statistics from models_global.spice (set PDK_ROOT "
                "to the kit's root)");
  return out;
}

std::set<std::string> globalParamNames(const std::string &text) {
  std::istringstream in(text);
  std::string line;
  std::set<std::string> names;
  bool in_param = false;
  int subckt = 0;
  while (std::getline(in, line)) {
    std::string t = toLower(trim(line));
    if (t.empty() || t[0] == '*') continue;
    if (t.rfind(".subckt", 0) == 0) ++subckt;
    if (t.rfind(".ends", 0) == 0 && subckt > 0) --subckt;
    bool cont = t[0] == '+';
    if (!cont) in_param = t.rfind(".param", 0) == 0;
    if (!in_param || subckt > 0) continue;
    std::string body = cont ? t.substr(1) : t.substr(6);
    size_t eq = body.find('=');
    if (eq == std::string::npos) continue;
    std::string name = trim(body.substr(0, eq));
    if (!name.empty() && name.find(' ') == std::string::npos) names.insert(name);
  }
  return names;
}

double processValue(const ProcessVary &v, double nominal, double z) {
  if (v.dist == ProcessVary::Dist::Lnorm) return nominal * std::exp(v.std * z);
  if (v.percent) return nominal * (1.0 + v.std / 100.0 * z);
  return nominal + v.std * z;
}

namespace {

uint64_t splitmix64(uint64_t &state) {
  uint64_t z = (state += 0x9E3779B97F4A7C15ULL);
  z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
  z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
  return z ^ (z >> 31);
}

// A uniform in (0, 1): 53 random bits, never 0.
double uniformOpen(uint64_t &state) {
  return (static_cast<double>(splitmix64(state) >> 11) + 0.5) * 0x1.0p-53;
}

}  // namespace

std::vector<double> dieNormals(uint64_t seed, int die, size_t n) {
  // Hashed start points: streams of splitmix64 that start a fixed step
  // apart would overlap.
  uint64_t s0 = seed;
  uint64_t s1 = splitmix64(s0) ^ (static_cast<uint64_t>(die) * 0xD1B54A32D192ED03ULL);
  uint64_t state = splitmix64(s1);
  std::vector<double> z;
  while (z.size() < n) {
    double u1 = uniformOpen(state), u2 = uniformOpen(state);
    double r = std::sqrt(-2.0 * std::log(u1));
    z.push_back(r * std::cos(2.0 * M_PI * u2));
    if (z.size() < n) z.push_back(r * std::sin(2.0 * M_PI * u2));
  }
  return z;
}

VarianceComponents varianceComponents(const std::vector<double> &values, int groups,
                                      int per_group, double confidence) {
  if (groups < 2 || per_group < 2 ||
      values.size() != static_cast<size_t>(groups) * static_cast<size_t>(per_group))
    throw Error("variance components need at least 2 groups of at least 2 values, "
                "groups x per-group values in all");
  VarianceComponents c;
  c.groups = groups;
  c.per_group = per_group;
  std::vector<double> means(groups, 0.0);
  for (int d = 0; d < groups; ++d) {
    for (int s = 0; s < per_group; ++s) means[d] += values[d * per_group + s];
    means[d] /= per_group;
    c.grand_mean += means[d] / groups;
  }
  double ssb = 0.0, ssw = 0.0;
  for (int d = 0; d < groups; ++d) {
    ssb += per_group * (means[d] - c.grand_mean) * (means[d] - c.grand_mean);
    for (int s = 0; s < per_group; ++s) {
      double e = values[d * per_group + s] - means[d];
      ssw += e * e;
    }
  }
  double nu_b = groups - 1, nu_w = groups * (per_group - 1.0);
  c.ms_between = ssb / nu_b;
  c.ms_within = ssw / nu_w;
  c.var_within = c.ms_within;
  c.var_between = std::max(0.0, (c.ms_between - c.ms_within) / per_group);
  double a = 0.5 * (1.0 - confidence);
  c.within_low = ssw / chiSquareQuantile(1.0 - a, nu_w);
  c.within_high = ssw / chiSquareQuantile(a, nu_w);
  c.between_low = std::max(0.0, (ssb / chiSquareQuantile(1.0 - a, nu_b) - c.ms_within) /
                                    per_group);
  c.between_high = std::max(0.0, (ssb / chiSquareQuantile(a, nu_b) - c.ms_within) / per_group);
  return c;
}

}  // namespace aproscal
