// The study's verdicts: one `figure op bound` per checked key of each
// method's JSON (StudyScores.hh).
#include "methods/study/StudyScores.hh"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "util/Error.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

const Json &need(const Json &j, const std::string &key, const std::string &source) {
  if (j.kind() != Json::Kind::Object || !j.has(key))
    throw Error(source + " has no key '" + key + "'; rerun the method that writes it "
                "(aproscal study --rerun) or check its version");
  return j[key];
}

double jsonNum(const Json &j, const std::string &key, const std::string &source) {
  const Json &v = need(j, key, source);
  if (v.kind() != Json::Kind::Number)
    throw Error(source + ": '" + key + "' is not a number (a null is a non-finite value the "
                "method wrote); read that file");
  return v.number();
}

bool flag(const Json &j, const std::string &key, const std::string &source) {
  const Json &v = need(j, key, source);
  if (v.kind() != Json::Kind::Bool) throw Error(source + ": '" + key + "' is not a boolean");
  return v.boolean();
}

std::string valueText(const Json &v, const char *number_format) {
  if (v.kind() == Json::Kind::Bool) return v.boolean() ? "true" : "false";
  if (v.kind() == Json::Kind::Number) return formatNumber(v.number(), number_format);
  if (v.kind() == Json::Kind::Array && v.size() == 2)
    return "[" + valueText(v[0], number_format) + ", " + valueText(v[1], number_format) + "]";
  return "null";
}

Json range(double lo, double hi) { return Json::array().push(lo).push(hi); }

// The verdict on top-level `key` of `j`; the caller adds the extra column.
MethodScore verdict(const std::string &name, const Json &j, const std::string &src,
                    const std::string &key, const std::string &op, const Json &bound,
                    const std::string &figure_is) {
  MethodScore s;
  s.name = name;
  s.source = src;
  s.id = std::filesystem::path(src).stem().string() + "." + key;
  s.figure = need(j, key, src);
  s.op = op;
  s.bound = bound;
  s.figure_is = figure_is;
  s.pass = verdictPasses(s.figure, op, bound, s.id);
  return s;
}

MethodScore withReference(MethodScore s, double err, const std::string &reference_is,
                          const std::string &note = "") {
  s.worst_rel_err_vs_reference = err;
  s.reference_is = reference_is;
  s.note = note;
  return s;
}

}  // namespace

bool verdictPasses(const Json &figure, const std::string &op, const Json &bound,
                   const std::string &id) {
  using K = Json::Kind;
  auto fail = [&](const std::string &why) {
    return Error("verdict " + id + ": " + why + " (figure " + valueText(figure, "%.6g") +
                 ", op '" + op + "', bound " + valueText(bound, "%.6g") +
                 "); fix the score in src/methods/study/StudyScores.cc");
  };
  bool numbers = figure.kind() == K::Number && bound.kind() == K::Number;
  if (op == "<=" || op == ">=" || op == "abs<=") {
    if (!numbers) throw fail("the figure and the bound must be numbers");
    double f = figure.number(), b = bound.number();
    return op == "<=" ? f <= b : op == ">=" ? f >= b : std::fabs(f) <= b;
  }
  if (op == "==") {
    if (figure.kind() != bound.kind() || (figure.kind() != K::Bool && !numbers))
      throw fail("the figure and the bound must both be booleans or both numbers");
    return numbers ? figure.number() == bound.number() : figure.boolean() == bound.boolean();
  }
  if (op == "in") {
    if (figure.kind() != K::Number || bound.kind() != K::Array || bound.size() != 2 ||
        bound[0].kind() != K::Number || bound[1].kind() != K::Number)
      throw fail("'in' needs a number and a bound [lo, hi]");
    return figure.number() >= bound[0].number() && figure.number() <= bound[1].number();
  }
  throw fail("unknown op; use <=, >=, ==, in or abs<=");
}

std::string figureText(const MethodScore &s) { return valueText(s.figure, "%.4g"); }

std::string wantText(const MethodScore &s) {
  return (s.op == "abs<=" ? "|x| <=" : s.op) + " " + valueText(s.bound, "%.3g");
}

std::string verdictText(const MethodScore &s) {
  return s.id + " = " + figureText(s) + " (want " + wantText(s) + ") " +
         (s.pass ? "pass" : "FAIL");
}

std::vector<MethodScore> scoreRing(const Json &j, const std::string &src) {
  const std::string ref = "t_inv against the reference Liberty at the in-ring point, every n";
  const std::string held = "t_inv against the reference Liberty at the in-ring point, "
                           "held-out n";
  return {
      withReference(
          verdict("ring 2a (paper's formula)", j, src, "worst_formula_prediction_diff", "<=",
                  jsonNum(j, "formula_prediction_tolerance", src),
                  "|measured - predicted| 2a error, worst over n (issue 4: "
                  "formula_prediction_tolerance)"),
          jsonNum(j, "worst_err_formula", src), ref,
          "The formula's own bias is the gate's share, (t_gate - 2 t_inv)/((n + 2) t_inv); "
          "it carries no error bound of its own"),
      withReference(verdict("ring 2b (gate-corrected)", j, src,
                            "worst_err_gate_corrected_heldout", "<=", 0.05,
                            "worst held-out |error| (mission: 5 %)"),
                    jsonNum(j, "worst_err_gate_corrected_heldout", src), held),
      withReference(verdict("ring 2c (fit)", j, src, "worst_err_fit_heldout", "<=", 0.05,
                            "worst held-out |error| (the 2b bound, for comparison; the "
                            "mission bounds 2b)"),
                    jsonNum(j, "worst_err_fit_heldout", src), held),
  };
}

std::vector<MethodScore> scoreChain(const Json &j, const std::string &src) {
  const std::string bound = "signed error; |error| <= 5 % (the mission's bound against "
                            "transistor-level runs)";
  return {
      withReference(verdict("chain leakage per stage", j, src, "leak_lib_rel_err", "abs<=",
                            0.05, bound),
                    std::fabs(jsonNum(j, "leak_lib_rel_err", src)),
                    "reference Liberty's leakage_power in the chain's states against ngspice"),
      withReference(verdict("chain P_dyn", j, src, "pdyn_lib_rel_err", "abs<=", 0.05, bound),
                    std::fabs(jsonNum(j, "pdyn_lib_rel_err", src)),
                    "reference Liberty's internal power + C V^2 against ngspice's "
                    "P_tot - P_leak"),
      withReference(verdict("chain P_dyn (OpenSTA)", j, src, "pdyn_sta_rel_err", "abs<=", 0.05,
                            "signed error; |error| <= 5 % (issue 4: OpenSTA's report_power)"),
                    std::fabs(jsonNum(j, "pdyn_sta_rel_err", src)),
                    "OpenSTA's report_power on the reference Liberty against ngspice's "
                    "P_tot - P_leak"),
  };
}

std::vector<MethodScore> scoreSampling(const Json &j, const std::string &src) {
  double err = jsonNum(j, "err_vs_reference", src);
  const std::string ref =
      "sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain)";
  std::string note =
      formatNumber(jsonNum(j, "exceed_3x_total", src), "%.4g") + " of " +
      formatNumber(jsonNum(j, "trials", src), "%.4g") + " repeats beyond 3x predicted rms, " +
      formatNumber(jsonNum(j, "exceed_3x_expected_total", src), "%.4g") +
      " expected from the exact binomial tail; per-repeat maximum |error| / predicted rms " +
      formatNumber(jsonNum(j, "worst_ratio_to_predicted", src), "%.4g") +
      " (a probability, not a bound)";
  return {
      withReference(verdict("sampling (error law)", j, src, "worst_rms_ratio", "in",
                            range(1.0 / 3.0, 3.0),
                            "rms error over the repeats / predicted rms sqrt(T Trr / N_s), "
                            "furthest from 1 over every N_s (mission: within 3x)"),
                    err, ref, note),
      withReference(verdict("sampling (exceed 3x)", j, src, "exceed_3x_p_value", ">=", 0.01,
                            "two-sided p-value of the repeats beyond 3x predicted rms under "
                            "their exact binomial distribution"),
                    err, ref),
      withReference(verdict("sampling (slope)", j, src, "slope", "in", range(-0.55, -0.45),
                            "slope of log rms error against log N_s (issue 5: -0.5 +- 0.05)"),
                    err, ref),
      withReference(verdict("sampling (vs reference)", j, src, "err_vs_reference", "abs<=", 0.05,
                            "worst |error| of the sampled Trr, Tff at the largest N_s (issue 5)"),
                    err, ref),
  };
}

std::vector<MethodScore> scoreBeat(const Json &j, const std::string &src) {
  std::string note;
  const Json &rows = need(j, "rows", src);
  for (size_t i = 0; i < rows.size(); ++i) {
    double e = jsonNum(rows[i], "rel_err", src);
    if (std::fabs(e) > 0.05) {
      std::string dut = need(rows[i], "dut", src).str();
      note += (note.empty() ? "Beyond 5 %: " : ", ") + dut + " " + formatSignedPercent(e);
    }
  }
  return {withReference(verdict("beat (phase accumulation)", j, src, "worst_rel_err", "<=",
                                0.05, "worst |error| over every DUT (mission: 5 %)"),
                        jsonNum(j, "worst_rel_err", src),
                        "DUT delay (mean of rise and fall) against OpenSTA on the two rings",
                        note)};
}

std::vector<MethodScore> scoreMc(const Json &j, const std::string &src) {
  const Json &rows = need(need(j, "playback", src), "rows", src);
  double worst = 0.0;
  int outside = 0;
  std::string note;
  for (size_t i = 0; i < rows.size(); ++i) {
    double t = jsonNum(rows[i], "table_sigma_s", src);
    double p = jsonNum(rows[i], "playback_sigma_s", src);
    worst = std::max(worst, std::fabs(p - t) / t);
    if (!flag(rows[i], "within", src)) {
      ++outside;
      note += (note.empty() ? "outside " : ", ") + need(rows[i], "cell", src).str() + " " +
              need(rows[i], "arc", src).str() + " " + need(rows[i], "table", src).str() +
              " playback " + formatNumber(p, "%.4g") + " s, interval [" +
              formatNumber(jsonNum(rows[i], "ci_low_s", src), "%.4g") + ", " +
              formatNumber(jsonNum(rows[i], "ci_high_s", src), "%.4g") + "] s";
    }
  }
  note = std::to_string(outside) + " of " + std::to_string(rows.size()) +
         " playback points outside the interval" +
         (note.empty() ? "" : "; " + note);
  return {withReference(verdict("mc playback (LVF sigma)", j, src, "playback_within_ci", "==",
                                true, "every playback sigma inside the chi-square interval "
                                      "of the table sigma (issue 7)"),
                        worst, "independent Monte Carlo sigma against the LVF table's sigma",
                        note)};
}

std::vector<MethodScore> scoreThreshold(const Json &j, const std::string &src) {
  double fit = jsonNum(j, "sigma_fit_s", src), mc = jsonNum(j, "sigma_mc_s", src);
  double lo = jsonNum(j, "ci_low_s", src), hi = jsonNum(j, "ci_high_s", src);
  std::string note = "Sigma fit " + formatNumber(fit, "%.4g") + " s, interval [" +
                     formatNumber(lo, "%.4g") + ", " + formatNumber(hi, "%.4g") +
                     "] s, Monte Carlo " + formatNumber(mc, "%.4g") + " s, true " +
                     formatNumber(jsonNum(j, "sigma_true_s", src), "%.4g") + " s (" +
                     formatNumber(jsonNum(j, "chains", src), "%.0f") + " chains x " +
                     formatNumber(jsonNum(j, "stages", src), "%.0f") + " stages)";
  return {withReference(verdict("threshold sigma", j, src, "agrees", "==", true,
                                "the Monte Carlo sigma lies inside the interval the chain "
                                "count sets on the fitted sigma (mission item 7)"),
                        std::fabs(fit - mc) / mc,
                        "sigma fitted from the count against the Monte Carlo (LVF) prediction",
                        note)};
}

std::vector<MethodScore> scoreRoscArray(const Json &j, const std::string &src) {
  return {withReference(
      verdict("rosc array 2b under mismatch", j, src, "worst_err_2b_vs_meas", "<=", 0.05,
              "worst |error| over the structures (the 2b bound)"),
      jsonNum(j, "worst_err_2b_vs_meas", src),
      "2b with the Liberty's nominal gate delay against each structure's measured mean stage "
      "delay",
      "2a: worst " + formatPercent(jsonNum(j, "worst_err_2a_vs_meas", src)) +
          " (the formula's gate-share bias)")};
}

std::vector<MethodScore> scoreDies(const Json &j, const std::string &src) {
  return {withReference(
              verdict("dies: 2b against each die's reference", j, src, "method_err_2b_worst",
                      "<=", 0.05,
                      "worst |error| over the dies of a die's mean 2b reading against the "
                      "die's own direct per-arc reference (issue 21)"),
              jsonNum(j, "method_err_2b_worst", src),
              "the die's mean 2b reading against its per-arc reference (process and mismatch)",
              "2a: worst " + formatPercent(jsonNum(j, "method_err_2a_worst", src))),
          withReference(verdict("dies: 2b against each structure", j, src,
                                "worst_err_2b_vs_meas", "<=", 0.05,
                                "worst |error| over every structure of every die (the 2b "
                                "bound)"),
                        jsonNum(j, "worst_err_2b_vs_meas", src),
                        "2b with the tt Liberty's gate delay against each structure's "
                        "measured mean stage delay",
                        "")};
}

Json methodScoreJson(const MethodScore &s) {
  return Json::object()
      .set("name", s.name)
      .set("id", s.id)
      .set("source", s.source)
      .set("figure", s.figure)
      .set("op", s.op)
      .set("bound", s.bound)
      .set("pass", s.pass)
      .set("figure_is", s.figure_is)
      .set("worst_rel_err_vs_reference", s.worst_rel_err_vs_reference)
      .set("reference_is", s.reference_is)
      .set("note", s.note);
}

}  // namespace aproscal
