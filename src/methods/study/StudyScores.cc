// The study's verdicts: one `figure op bound` per checked key of each
// method's JSON, op and bound from scripts/bounds.txt (StudyScores.hh).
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

// The figure of top-level `key` of `j`, no bound yet.
MethodScore shown(const std::string &name, const Json &j, const std::string &src,
                  const std::string &key, const std::string &figure_is) {
  MethodScore s;
  s.name = name;
  s.source = src;
  s.id = std::filesystem::path(src).stem().string() + "." + key;
  s.figure = need(j, key, src);
  s.figure_is = figure_is;
  return s;
}

// A row of bounds.txt for another JSON or key than the study's figure would
// make the study and the gate judge different numbers under one id.
void checkRowNames(const GateBound &b, const std::string &src, const std::string &key,
                   const std::string &path) {
  std::string file = std::filesystem::path(src).filename().string();
  std::string row_key = b.key.rfind("abs:", 0) == 0 ? b.key.substr(4) : b.key;
  if (std::filesystem::path(b.json).filename().string() != file || row_key != key)
    throw Error(path + ":" + std::to_string(b.line) + ": " + b.id + " reads " + b.json + " " +
                b.key + ", but the study's figure of that id is " + key + " of " + src +
                "; make the row name the study's JSON and key");
}

// The verdict on top-level `key` of `j` under its id's row of bounds.txt.
MethodScore verdict(const std::string &name, const Json &j, const std::string &src,
                    const std::string &key, const GateBounds &bounds,
                    const std::string &figure_is) {
  MethodScore s = shown(name, j, src, key, figure_is);
  const GateBound &b = bounds.at(s.id);
  checkRowNames(b, src, key, bounds.path());
  s.gated = true;
  s.op = studyOp(b, bounds.path());
  s.bound = studyBound(b, bounds.path());
  s.bound_source = b.source;
  s.pass = verdictPasses(s.figure, s.op, s.bound, s.id);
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
                 "); fix the id's row in scripts/bounds.txt (op and bound) or the score in "
                 "src/methods/study/StudyScores.cc (which key it reads)");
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

bool boundHolds(const std::string &id, double figure) {
  GateBounds bounds = GateBounds::read(GateBounds::defaultPath());
  const GateBound &b = bounds.at(id);
  return verdictPasses(Json(figure), studyOp(b, bounds.path()), studyBound(b, bounds.path()), id);
}

std::string figureText(const MethodScore &s) { return valueText(s.figure, "%.4g"); }

std::string wantText(const MethodScore &s) {
  if (!s.gated) return "no bound";
  return (s.op == "abs<=" ? "|x| <=" : s.op) + " " + valueText(s.bound, "%.3g");
}

std::string verdictWord(const MethodScore &s) {
  return !s.gated ? "informational" : s.pass ? "pass" : "FAIL";
}

std::string verdictText(const MethodScore &s) {
  if (!s.gated)
    return s.id + " = " + figureText(s) + " (informational: no bound of the gate)";
  return s.id + " = " + figureText(s) + " (want " + wantText(s) + ") " + verdictWord(s);
}

std::vector<MethodScore> scoreRing(const Json &j, const std::string &src,
                                   const GateBounds &bounds) {
  const std::string ref = "t_inv against the reference Liberty at the in-ring point, every n";
  const std::string held = "t_inv against the reference Liberty at the in-ring point, "
                           "held-out n";
  return {
      withReference(
          verdict("ring 2a (the method's formula)", j, src, "worst_formula_prediction_diff",
                  bounds, "|measured - predicted| 2a error, worst over n"),
          jsonNum(j, "worst_err_formula", src), ref,
          "The formula's own bias is the gate's share, (t_gate - 2 t_inv)/((n + 2) t_inv); "
          "it carries no error bound of its own"),
      withReference(verdict("ring 2b (gate-corrected)", j, src,
                            "worst_err_gate_corrected_heldout", bounds,
                            "worst |error| over the stage counts held out of calibration"),
                    jsonNum(j, "worst_err_gate_corrected_heldout", src), held),
      withReference(verdict("ring 2c (fit)", j, src, "worst_err_fit_heldout", bounds,
                            "worst |error| over the stage counts held out of the fit"),
                    jsonNum(j, "worst_err_fit_heldout", src), held),
  };
}

std::vector<MethodScore> scoreChain(const Json &j, const std::string &src,
                                    const GateBounds &bounds) {
  const std::string signed_error = "signed error, bounded in magnitude";
  return {
      withReference(verdict("chain leakage per stage", j, src, "leak_lib_rel_err", bounds,
                            signed_error),
                    std::fabs(jsonNum(j, "leak_lib_rel_err", src)),
                    "reference Liberty's leakage_power in the chain's states against ngspice"),
      withReference(verdict("chain P_dyn", j, src, "pdyn_lib_rel_err", bounds, signed_error),
                    std::fabs(jsonNum(j, "pdyn_lib_rel_err", src)),
                    "reference Liberty's internal power + C V^2 against ngspice's "
                    "P_tot - P_leak"),
      withReference(verdict("chain P_dyn (OpenSTA)", j, src, "pdyn_sta_rel_err", bounds,
                            signed_error),
                    std::fabs(jsonNum(j, "pdyn_sta_rel_err", src)),
                    "OpenSTA's report_power on the reference Liberty against ngspice's "
                    "P_tot - P_leak"),
  };
}

std::vector<MethodScore> scoreSampling(const Json &j, const std::string &src,
                                       const GateBounds &bounds) {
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
      withReference(verdict("sampling (error law)", j, src, "worst_rms_ratio", bounds,
                            "rms error over the repeats / predicted rms sqrt(T Trr / N_s), "
                            "furthest from 1 over every N_s"),
                    err, ref, note),
      withReference(verdict("sampling (exceed 3x)", j, src, "exceed_3x_p_value", bounds,
                            "two-sided p-value of the repeats beyond 3x predicted rms under "
                            "their exact binomial distribution"),
                    err, ref),
      withReference(verdict("sampling (slope)", j, src, "slope", bounds,
                            "slope of log rms error against log N_s"),
                    err, ref),
      withReference(verdict("sampling (vs reference)", j, src, "err_vs_reference", bounds,
                            "worst |error| of the sampled Trr, Tff at the largest N_s"),
                    err, ref),
  };
}

std::vector<MethodScore> scoreBeat(const Json &j, const std::string &src,
                                   const GateBounds &bounds) {
  MethodScore s = verdict("beat (phase accumulation)", j, src, "worst_rel_err", bounds,
                          "worst |error| over every DUT");
  double limit = s.bound.number();
  std::string note;
  const Json &rows = need(j, "rows", src);
  for (size_t i = 0; i < rows.size(); ++i) {
    double e = jsonNum(rows[i], "rel_err", src);
    if (std::fabs(e) > limit) {
      std::string dut = need(rows[i], "dut", src).str();
      std::string lead = "Beyond " + formatNumber(100.0 * limit, "%g %%") + ": ";
      note += (note.empty() ? lead : ", ") + dut + " " + formatSignedPercent(e);
    }
  }
  return {withReference(s, jsonNum(j, "worst_rel_err", src),
                        "DUT delay (mean of rise and fall) against OpenSTA on the two rings",
                        note)};
}

std::vector<MethodScore> scoreMc(const Json &j, const std::string &src,
                                 const GateBounds &bounds) {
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
  return {withReference(verdict("mc playback (LVF sigma)", j, src, "playback_within_ci", bounds,
                                "every playback sigma inside the chi-square interval of the "
                                "table sigma"),
                        worst, "independent Monte Carlo sigma against the LVF table's sigma",
                        note)};
}

std::vector<MethodScore> scoreThreshold(const Json &j, const std::string &src,
                                        const GateBounds &bounds) {
  double fit = jsonNum(j, "sigma_fit_s", src), mc = jsonNum(j, "sigma_mc_s", src);
  double lo = jsonNum(j, "ci_low_s", src), hi = jsonNum(j, "ci_high_s", src);
  std::string note = "Sigma fit " + formatNumber(fit, "%.4g") + " s, interval [" +
                     formatNumber(lo, "%.4g") + ", " + formatNumber(hi, "%.4g") +
                     "] s, Monte Carlo " + formatNumber(mc, "%.4g") + " s, true " +
                     formatNumber(jsonNum(j, "sigma_true_s", src), "%.4g") + " s (" +
                     formatNumber(jsonNum(j, "chains", src), "%.0f") + " chains x " +
                     formatNumber(jsonNum(j, "stages", src), "%.0f") + " stages)";
  return {withReference(verdict("threshold sigma", j, src, "agrees", bounds,
                                "the Monte Carlo sigma lies inside the interval the chain "
                                "count sets on the fitted sigma"),
                        std::fabs(fit - mc) / mc,
                        "sigma fitted from the count against the Monte Carlo (LVF) prediction",
                        note)};
}

std::vector<MethodScore> scoreRoscArray(const Json &j, const std::string &src,
                                        const GateBounds &bounds) {
  (void)bounds;  // the gate bounds the dies' figure, not the array's
  return {withReference(
      shown("rosc array 2b under mismatch", j, src, "worst_err_2b_vs_meas",
            "worst |error| over the structures (informational: the gate bounds the same "
            "figure over the dies, dies.worst_err_2b_vs_meas)"),
      jsonNum(j, "worst_err_2b_vs_meas", src),
      "2b with the Liberty's nominal gate delay against each structure's measured mean stage "
      "delay",
      "2a: worst " + formatPercent(jsonNum(j, "worst_err_2a_vs_meas", src)) +
          " (the formula's gate-share bias)")};
}

std::vector<MethodScore> scoreDies(const Json &j, const std::string &src,
                                   const GateBounds &bounds) {
  return {withReference(
              verdict("dies: 2b against each die's reference", j, src, "method_err_2b_worst",
                      bounds,
                      "worst |error| over the dies of a die's mean 2b reading against the "
                      "die's own direct per-arc reference"),
              jsonNum(j, "method_err_2b_worst", src),
              "the die's mean 2b reading against its per-arc reference (process and mismatch)",
              "2a: worst " + formatPercent(jsonNum(j, "method_err_2a_worst", src))),
          withReference(verdict("dies: 2b against each structure", j, src,
                                "worst_err_2b_vs_meas", bounds,
                                "worst |error| over every structure of every die"),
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
      .set("gated", s.gated)
      .set("op", s.gated ? Json(s.op) : Json())
      .set("bound", s.bound)
      .set("bound_source", s.gated ? Json(s.bound_source) : Json())
      .set("pass", s.gated ? Json(s.pass) : Json())
      .set("verdict", verdictWord(s))
      .set("figure_is", s.figure_is)
      .set("worst_rel_err_vs_reference", s.worst_rel_err_vs_reference)
      .set("reference_is", s.reference_is)
      .set("note", s.note);
}

}  // namespace aproscal
