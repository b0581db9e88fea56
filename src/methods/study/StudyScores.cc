#include "methods/study/StudyScores.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "util/Error.hh"

namespace aproscal {

namespace {

const Json &need(const Json &j, const std::string &key, const std::string &source) {
  if (j.kind() != Json::Kind::Object || !j.has(key))
    throw Error(source + " has no key '" + key + "'; rerun the method that writes it "
                "(aproscal study --rerun) or check its version");
  return j[key];
}

double num(const Json &j, const std::string &key, const std::string &source) {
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

std::string pct(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.2f %%", 100.0 * v);
  return b;
}

std::string sci(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", v);
  return b;
}

MethodScore score(const std::string &name, const std::string &source, double err,
                  const std::string &error_of, double bound, double bound_value,
                  const std::string &bound_on, bool pass, const std::string &note = "") {
  return {name, source, err, error_of, bound, bound_value, bound_on, pass, note};
}

}  // namespace

std::vector<MethodScore> scoreRing(const Json &j, const std::string &src) {
  double e2a = num(j, "worst_err_formula", src);
  double diff = num(j, "worst_formula_prediction_diff", src);
  double tol = num(j, "formula_prediction_tolerance", src);
  double e2b = num(j, "worst_err_gate_corrected_heldout", src);
  double e2c = num(j, "worst_err_fit_heldout", src);
  const std::string ref = "t_inv against the reference Liberty at the in-ring point, every n";
  const std::string held = "t_inv against the reference Liberty at the in-ring point, "
                           "held-out n";
  return {
      score("ring 2a (paper's formula)", src, e2a, ref, tol, diff,
            "|measured - predicted| 2a error, worst over n (issue 4: 2 pp)",
            flag(j, "formula_prediction_pass", src),
            "the formula's own bias is the gate's share, (t_gate - 2 t_inv)/((n + 2) t_inv); "
            "it carries no error bound of its own"),
      score("ring 2b (gate-corrected)", src, e2b, held, 0.05, e2b,
            "worst held-out |error| (mission: 5 %)", e2b <= 0.05),
      score("ring 2c (fit)", src, e2c, held, 0.05, e2c,
            "worst held-out |error| (the 2b bound, for comparison; the mission bounds 2b)",
            e2c <= 0.05),
  };
}

std::vector<MethodScore> scoreChain(const Json &j, const std::string &src) {
  double leak = std::fabs(num(j, "leak_lib_rel_err", src));
  double pdyn = std::fabs(num(j, "pdyn_lib_rel_err", src));
  const std::string bound = "|error| (the mission's 5 % bound against transistor-level runs)";
  return {
      score("chain leakage per stage", src, leak,
            "reference Liberty's leakage_power in the chain's states against ngspice", 0.05,
            leak, bound, leak <= 0.05),
      score("chain P_dyn", src, pdyn,
            "reference Liberty's internal power + C V^2 against ngspice's P_tot - P_leak", 0.05,
            pdyn, bound, pdyn <= 0.05),
  };
}

std::vector<MethodScore> scoreSampling(const Json &j, const std::string &src) {
  double err = num(j, "err_vs_reference", src);
  double ratio = num(j, "worst_ratio_to_predicted", src);
  double slope = num(j, "slope", src);
  std::string note = sci(num(j, "beyond_3x", src)) + " of " + sci(num(j, "trials", src)) +
                     " repeats beyond 3x, " + sci(num(j, "expected_beyond_3x", src)) +
                     " expected from the binomial tail; P(all within 3x) = " +
                     sci(num(j, "p_all_within_3x", src));
  return {
      score("sampling (error law)", src, err,
            "sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain)",
            3.0, ratio, "worst |error| / predicted rms over every repeat (mission: 3x)",
            flag(j, "within_3x", src), note),
      score("sampling (slope)", src, err,
            "sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain)",
            0.05, std::fabs(slope + 0.5), "|slope + 0.5| of log rms against log N_s (issue 5)",
            flag(j, "slope_ok", src), "slope " + sci(slope)),
  };
}

std::vector<MethodScore> scoreBeat(const Json &j, const std::string &src) {
  double err = num(j, "worst_rel_err", src);
  std::string note;
  const Json &rows = need(j, "rows", src);
  for (size_t i = 0; i < rows.size(); ++i) {
    double e = num(rows[i], "rel_err", src);
    if (std::fabs(e) > 0.05) {
      std::string dut = need(rows[i], "dut", src).str();
      note += (note.empty() ? "beyond 5 %: " : ", ") + dut + " " + pct(e);
    }
  }
  return {score("beat (phase accumulation)", src, err,
                "DUT delay (mean of rise and fall) against OpenSTA on the two rings", 0.05, err,
                "worst |error| over every DUT (mission: 5 %)", err <= 0.05, note)};
}

std::vector<MethodScore> scoreMc(const Json &j, const std::string &src) {
  const Json &rows = need(need(j, "playback", src), "rows", src);
  double worst = 0.0;
  int outside = 0;
  std::string note;
  for (size_t i = 0; i < rows.size(); ++i) {
    double t = num(rows[i], "table_sigma_s", src), p = num(rows[i], "playback_sigma_s", src);
    worst = std::max(worst, std::fabs(p - t) / t);
    if (!flag(rows[i], "within", src)) {
      ++outside;
      note += (note.empty() ? "outside: " : ", ") + need(rows[i], "cell", src).str() + " " +
              need(rows[i], "arc", src).str() + " " + need(rows[i], "table", src).str() +
              " playback " + sci(p) + " s, interval [" + sci(num(rows[i], "ci_low_s", src)) +
              ", " + sci(num(rows[i], "ci_high_s", src)) + "] s";
    }
  }
  return {score("mc playback (LVF sigma)", src, worst,
                "independent Monte Carlo sigma against the LVF table's sigma", 0.0, outside,
                "playback points outside the chi-square interval of the table sigma (issue 7)",
                flag(j, "playback_within_ci", src), note)};
}

std::vector<MethodScore> scoreThreshold(const Json &j, const std::string &src) {
  double fit = num(j, "sigma_fit_s", src), mc = num(j, "sigma_mc_s", src);
  double lo = num(j, "ci_low_s", src), hi = num(j, "ci_high_s", src);
  // The interval belongs to the fitted sigma (M chains); the check is that
  // the Monte Carlo prediction lies inside it. As a relative figure: the
  // distance to the prediction over the distance to the interval's edge on
  // that side (<= 1 inside).
  double edge = mc < fit ? fit - lo : hi - fit;
  double reach = edge > 0.0 ? std::fabs(mc - fit) / edge : INFINITY;
  std::string note = "sigma fit " + sci(fit) + " s, interval [" + sci(lo) + ", " + sci(hi) +
                     "] s, Monte Carlo " + sci(mc) + " s, true " +
                     sci(num(j, "sigma_true_s", src)) + " s (" + sci(num(j, "chains", src)) +
                     " chains x " + sci(num(j, "stages", src)) + " stages)";
  return {score("threshold sigma", src, std::fabs(fit - mc) / mc,
                "sigma fitted from the count against the Monte Carlo (LVF) prediction", 1.0,
                reach, "|MC - fit| / distance to the interval's edge (inside when <= 1)",
                flag(j, "agrees", src), note)};
}

std::vector<MethodScore> scoreRoscArray(const Json &j, const std::string &src) {
  double e2b = num(j, "worst_err_2b_vs_meas", src);
  return {score("rosc array 2b under mismatch", src, e2b,
                "2b with the Liberty's nominal gate delay against each structure's measured "
                "mean stage delay",
                0.05, e2b, "worst |error| over the structures (the 2b bound)", e2b <= 0.05,
                "2a worst " + pct(num(j, "worst_err_2a_vs_meas", src)) +
                    " (the formula's gate-share bias)")};
}

Json methodScoreJson(const MethodScore &s) {
  return Json::object()
      .set("name", s.name)
      .set("source", s.source)
      .set("worst_rel_err", s.worst_rel_err)
      .set("error_of", s.error_of)
      .set("bound", s.bound)
      .set("bound_value", s.bound_value)
      .set("bound_on", s.bound_on)
      .set("pass", s.pass)
      .set("note", s.note);
}

}  // namespace aproscal
