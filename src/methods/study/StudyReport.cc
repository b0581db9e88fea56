#include "methods/study/StudyReport.hh"

#include <cmath>
#include <cstdio>
#include <functional>

#include "methods/study/Study.hh"
#include "methods/study/StudyMath.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

std::string fmt(const char *f, double v) {
  char b[64];
  std::snprintf(b, sizeof b, f, v);
  return b;
}
std::string pct(double v) { return fmt("%+.2f %%", 100.0 * v); }
std::string upct(double v) { return fmt("%.2f %%", 100.0 * v); }
std::string ps(double v) { return fmt("%.2f", 1e12 * v); }
std::string sci(double v) { return fmt("%.4g", v); }
// Text for a markdown table cell: a bare '|' would split the cell.
std::string cell(const std::string &text) {
  std::string out;
  for (char c : text) out += c == '|' ? std::string("\\|") : std::string(1, c);
  return out;
}

bool isNum(const Json &j, const std::string &k) {
  return j.kind() == Json::Kind::Object && j.has(k) && j[k].kind() == Json::Kind::Number;
}
double num(const Json &j, const std::string &k) {
  if (!isNum(j, k)) throw Error("key '" + k + "' absent or not a number");
  return j[k].number();
}

// The array's JSON, or a null when its step failed.
Json arrayJson(const StudyOptions &opt, const StudyResult &r) {
  for (const StepStatus &s : r.steps)
    if (s.name == "array" && s.status != "failed" && fileExists(s.json))
      return readJsonFile(s.json);
  (void)opt;
  return Json();
}

Json paperJson() {
  PaperFigures p;
  return Json::object()
      .set("stages", p.stages)
      .set("structures", p.structures)
      .set("chips", p.chips)
      .set("t_inv_mean_s", p.t_inv_mean)
      .set("delay_spread", spreadOf(p.t_inv_min, p.t_inv_max))
      .set("pdyn_spread", spreadOf(p.pdyn_min, p.pdyn_max))
      .set("leak_ratio", ratioOf(p.leak_min, p.leak_max))
      .set("chain_delay_s", chainDelay(p.stages, p.t_inv_mean))
      .set("resolution_0p2ns", instrumentResolution(0.2e-9, 12.6e-9))
      .set("threshold_resolution_200", stageResolution(200))
      .set("threshold_resolution_500", stageResolution(500));
}

Json stepJson(const StepStatus &s) {
  return Json::object()
      .set("name", s.name)
      .set("json", s.json)
      .set("status", s.status)
      .set("exit_code", s.exit_code)
      .set("seconds", s.seconds)
      .set("log", s.log)
      .set("detail", s.detail);
}

}  // namespace

std::vector<std::string> studyPlots() {
  return {"study_ring.png",      "study_sampling.png", "study_beat.png",
          "study_threshold.png", "study_mc.png",       "study_rosc_array.png"};
}

Json studyJson(const StudyOptions &opt, const StudyResult &r) {
  Json a = arrayJson(opt, r);
  bool have = a.kind() == Json::Kind::Object;
  auto stat = [&](const char *q, const char *f) -> Json {
    return have ? Json(a["stats"][q][f].number()) : Json();
  };
  Json methods = Json::array(), steps = Json::array(), plots = Json::array();
  for (const MethodScore &s : r.scores) methods.push(methodScoreJson(s));
  for (const StepStatus &s : r.steps) steps.push(stepJson(s));
  for (const std::string &p : studyPlots()) plots.push(opt.out_dir + "/" + p);
  Json j = Json::object();
  j.set("delay_spread", stat("t_inv_2a_s", "spread"))
      .set("delay_spread_2b", stat("t_inv_2b_s", "spread"))
      .set("delay_spread_measured", stat("t_inv_meas_s", "spread"))
      .set("pdyn_spread", stat("p_dyn_w", "spread"))
      .set("pdyn_spread_inverters", stat("p_dyn_inv_w", "spread"))
      .set("leak_ratio", stat("p_leak_w", "ratio"))
      .set("leak_ratio_inverters", stat("p_leak_inv_w", "ratio"))
      .set("samples", have ? a["structures"] : Json(0))
      .set("stages", have ? a["stages"] : Json())
      .set("section", have ? a["section"] : Json())
      .set("delay_spread_of", "t_inv by the paper's formula (2a) per structure, as the paper "
                              "derives it; _2b and _measured beside it")
      .set("paper", paperJson())
      .set("methods", methods)
      .set("steps", steps)
      .set("plots", plots)
      .set("plot_command", "/usr/bin/python3 scripts/plot.py " + opt.out_dir + "/")
      .set("rosc_array", a);
  return j;
}

namespace {

using Section = std::function<std::string(const Json &)>;

std::string verdicts(const std::vector<MethodScore> &scores, const std::string &source) {
  std::string md = "| check | worst error vs reference | checked figure | bound | verdict |\n"
                   "|---|---:|---|---:|---|\n";
  int rows = 0;
  for (const MethodScore &s : scores) {
    if (s.source != source) continue;
    ++rows;
    md += "| " + s.name + " | " + upct(s.worst_rel_err) + " | " + cell(s.bound_on) + ": " +
          sci(s.bound_value) + " | " + sci(s.bound) + " | " + (s.pass ? "pass" : "**FAIL**") +
          " |\n";
  }
  md += "\n";
  for (const MethodScore &s : scores)
    if (s.source == source && !s.note.empty()) md += "- " + s.name + ": " + s.note + "\n";
  return rows ? md + "\n" : "";
}

std::string ringTable(const Json &j) {
  std::string md = "| n | set | 2a err | 2b err | 2c err |\n|---:|---|---:|---:|---:|\n";
  const Json &rows = j["rows"];
  for (size_t i = 0; i < rows.size(); ++i) {
    const Json &w = rows[i];
    md += "| " + fmt("%.0f", num(w, "n")) + " | " +
          (w["calibration"].boolean() ? "cal" : "held-out") + " | " + pct(num(w, "err_formula")) +
          " | " + pct(num(w, "err_gate_corrected")) + " | " + pct(num(w, "err_fit")) + " |\n";
  }
  return md;
}

std::string chainTable(const Json &j) {
  std::string md = "| quantity | ngspice | reference Liberty | err |\n|---|---:|---:|---:|\n";
  md += "| leakage per stage, W | " + sci(num(j, "leak_per_stage_w")) + " | " +
        sci(num(j, "leak_lib_per_stage_w")) + " | " + pct(num(j, "leak_lib_rel_err")) + " |\n";
  md += "| P_dyn of the inverters, W | " + sci(num(j, "pdyn_w")) + " | " +
        sci(num(j, "pdyn_lib_w")) + " | " + pct(num(j, "pdyn_lib_rel_err")) + " |\n";
  md += "| P_dyn, OpenSTA report_power, W | " + sci(num(j, "pdyn_w")) + " | " +
        sci(num(j, "pdyn_sta_w")) + " | " + pct(num(j, "pdyn_sta_rel_err")) + " |\n";
  return md;
}

std::string samplingTable(const Json &j) {
  std::string md = "| DUT | N_s | rms / predicted | worst / predicted | sampled Trr, Tff vs "
                   "reference |\n|---|---:|---:|---:|---|\n";
  const Json &cf = j["configs"];
  for (size_t c = 0; c < cf.size(); ++c) {
    std::string dut = cf[c]["cell"].str() + " x" + fmt("%.0f", num(cf[c], "n_elements"));
    const Json &ref = cf[c]["reference"];
    std::string err = pct(num(ref, "err_sampled_trr")) + ", " + pct(num(ref, "err_sampled_tff"));
    const Json &rows = cf[c]["rows"];
    for (size_t i = 0; i < rows.size(); ++i)
      md += "| " + dut + " | " + sci(num(rows[i], "n_samples")) + " | " +
            fmt("%.3f", num(rows[i], "ratio")) + " | " + fmt("%.3f", num(rows[i], "worst_ratio")) +
            " | " + (i == 0 ? err : "") + " |\n";
  }
  return md;
}

std::string beatTable(const Json &j) {
  std::string md = "| DUT | placement | t_dut beat ps | t_dut ref ps | err |\n"
                   "|---|---|---:|---:|---:|\n";
  const Json &rows = j["rows"];
  for (size_t i = 0; i < rows.size(); ++i)
    md += "| " + rows[i]["dut"].str() + " | " + rows[i]["placement"].str() + " | " +
          ps(num(rows[i], "t_dut_beat_s")) + " | " + ps(num(rows[i], "t_dut_ref_s")) + " | " +
          pct(num(rows[i], "rel_err")) + " |\n";
  return md;
}

std::string mcTable(const Json &j) {
  std::string md = "| cell | arc | table | table sigma ps | playback sigma ps | interval ps | "
                   "inside |\n|---|---|---|---:|---:|---|---|\n";
  const Json &rows = j["playback"]["rows"];
  for (size_t i = 0; i < rows.size(); ++i) {
    const Json &w = rows[i];
    md += "| " + w["cell"].str() + " | " + w["arc"].str() + " | " + w["table"].str() + " | " +
          fmt("%.3f", 1e12 * num(w, "table_sigma_s")) + " | " +
          fmt("%.3f", 1e12 * num(w, "playback_sigma_s")) + " | [" +
          fmt("%.3f", 1e12 * num(w, "ci_low_s")) + ", " + fmt("%.3f", 1e12 * num(w, "ci_high_s")) +
          "] | " + (w["within"].boolean() ? "yes" : "**no**") + " |\n";
  }
  md += "\n" + fmt("%.0f", num(j, "samples")) + " samples per arc, " +
        std::to_string(j["arcs"].size()) + " arc tables; the distributions of sigma/mean per "
        "table are in study_mc.png.\n";
  return md;
}

std::string thresholdTable(const Json &j) {
  std::string md = "| chains x stages | sigma fit ps | sigma MC ps | interval ps | agrees | "
                   "sigma true ps | resolution |\n|---|---:|---:|---|---|---:|---:|\n";
  md += "| " + fmt("%.0f", num(j, "chains")) + " x " + fmt("%.0f", num(j, "stages")) + " | " +
        fmt("%.3f", 1e12 * num(j, "sigma_fit_s")) + " | " +
        fmt("%.3f", 1e12 * num(j, "sigma_mc_s")) + " | [" + fmt("%.3f", 1e12 * num(j, "ci_low_s")) +
        ", " + fmt("%.3f", 1e12 * num(j, "ci_high_s")) + "] | " +
        (j["agrees"].boolean() ? "yes" : "**no**") + " | " +
        fmt("%.3f", 1e12 * num(j, "sigma_true_s")) + " | " +
        (isNum(j, "resolution_fraction") ? upct(num(j, "resolution_fraction")) : "") + " |\n";
  return md;
}

std::string statRow(const char *what, const Json &s, double scale, const char *unit,
                    const std::string &paper) {
  return std::string("| ") + what + " | " + fmt("%.4g", scale * num(s, "mean")) + " | " +
         fmt("%.4g", scale * num(s, "min")) + " | " + fmt("%.4g", scale * num(s, "max")) + " | " +
         fmt("%.3g", scale * num(s, "sigma")) + " " + unit + " (" +
         upct(num(s, "sigma") / num(s, "mean")) + ") | " + upct(num(s, "spread")) + " | " +
         fmt("%.3f", num(s, "ratio")) + " | " + paper + " |\n";
}

std::string arrayTable(const Json &a) {
  const Json &s = a["stats"];
  std::string md = "| quantity | mean | min | max | sigma | (max-min)/min | max/min | paper "
                   "(500 stages, 90 nm) |\n|---|---:|---:|---:|---:|---:|---:|---|\n";
  md += statRow("t_inv 2a, ps", s["t_inv_2a_s"], 1e12, "ps", "25.1 [18.2, 32.5]: 78.6 %");
  md += statRow("t_inv 2b, ps", s["t_inv_2b_s"], 1e12, "ps", "");
  md += statRow("t_inv measured, ps", s["t_inv_meas_s"], 1e12, "ps", "");
  md += statRow("t_gate measured, ps", s["t_gate_meas_s"], 1e12, "ps", "");
  md += statRow("P_dyn structure, uW", s["p_dyn_w"], 1e6, "uW", "94.2 [68.4, 132.7]: 94.0 %");
  md += statRow("P_dyn inverters, uW", s["p_dyn_inv_w"], 1e6, "uW", "");
  md += statRow("P_leak structure, pW", s["p_leak_w"], 1e12, "pW",
                "24.5 [10.8, 210.4] uW: 19.5x");
  md += statRow("P_leak inverters, pW", s["p_leak_inv_w"], 1e12, "pW", "");
  for (const auto &rail : s["p_leak_by_rail_w"].members())
    md += statRow(("P_leak rail " + rail.first + ", pW").c_str(), rail.second, 1e12, "pW", "");
  return md;
}

std::string section(const std::string &title, const StudyResult &r, const std::string &step,
                    const Section &table, const std::string &text) {
  std::string md = "## " + title + "\n\n";
  for (const StepStatus &s : r.steps) {
    if (s.name != step) continue;
    md += "`" + s.json + "`: " + s.status + (s.detail.empty() ? "" : " (" + s.detail + ")") +
          ".\n\n";
    if (s.status == "failed") return md;
    md += verdicts(r.scores, s.json);
    md += text.empty() ? "" : text + "\n\n";
    try {
      md += table(readJsonFile(s.json)) + "\n";
    } catch (const std::exception &e) {
      md += "(table unavailable: " + std::string(e.what()) + ")\n\n";
    }
    return md;
  }
  return md + "Not run in this study (step not selected).\n\n";
}

std::string arrayText(const Json &j) {
  const Json &a = j["rosc_array"];
  if (a.kind() != Json::Kind::Object) return "";
  const Json &s = a["stats"], &nom = a["nominal"];
  int k = static_cast<int>(num(a, "structures"));
  double d2 = expectedNormalRange(k);
  std::string md;
  md += "The array of seed paper 000, Fig. 2, as " + std::to_string(k) + " structures of " +
        fmt("%.0f", num(a, "stages")) + " `" + a["inverter"].str() + "` stages closed by `" +
        a["enable"].str() + "` (the ring method's structure; odd n because the enable gate "
        "does not invert, so the formula's n + 2 counts the gate as two inverters). Models: "
        "section `" + a["section"].str() + "`; structure k draws its own mismatch with "
        "`setseed " + fmt("%.0f", num(a, "seed_first")) + " + k` and `reset` "
        "(`decks/study_rosc.sp`, " + fmt("%.0f", num(a, "per_deck")) + " structures per deck). "
        "Each is measured in chain mode (the enable off: the static operating point's rail "
        "currents, the DC state a long settling run converges to; the chain is never switched "
        "before it, so no pumped stack node needs LeakageChar's 1 ms) and oscillating (one whole "
        "period between the first two data-driven edges of the gate output, rail power over "
        "it, the gate's own in-ring delay). P_dyn = P_tot - P_leak (the paper's eq. 1).\n\n";
  md += "- Delay: 2a = t_c/(2(n+2)); 2b = (t_c/2 - t_gate)/n with the reference Liberty's gate "
        "delay at the nominal ring's in-ring point (" + ps(num(nom, "t_gate_lib_s")) +
        " ps); measured = (t_c/2 - t_gate,measured)/n, each structure's exact mean stage "
        "delay. Nominal ring (no mismatch): t_c " + ps(num(nom, "t_c_s")) + " ps, reference "
        "t_inv " + ps(num(nom, "t_inv_ref_s")) + " ps; array mean measured t_inv " +
        ps(num(s["t_inv_meas_s"], "mean")) + " ps.\n";
  md += "- 2a and 2b against each structure's measured t_inv: worst " +
        upct(num(a, "worst_err_2a_vs_meas")) + " (2a: the gate's share, a bias) and " +
        upct(num(a, "worst_err_2b_vs_meas")) + " (2b: the gate's own mismatch).\n";
  md += "- **The paper's statistics, measured: delay spread " +
        upct(num(s["t_inv_2a_s"], "spread")) + " (2a; 2b " +
        upct(num(s["t_inv_2b_s"], "spread")) + ", measured " +
        upct(num(s["t_inv_meas_s"], "spread")) + "), dynamic power spread " +
        upct(num(s["p_dyn_w"], "spread")) + ", leakage max/min " +
        fmt("%.3f", num(s["p_leak_w"], "ratio")) + "x** against the paper's 78.6 %, 94.0 % and "
        "19.5x.\n";
  md += "- Why so much smaller: the mismatch models vary each transistor independently, and "
        "a structure's t_inv, P_dyn and P_leak are sums over its stages, so their relative sigma "
        "falls as 1/sqrt(n). For normal values the expected (max - min)/min of " +
        std::to_string(k) + " draws is about " + fmt("%.3f", d2) + " relative sigmas (the "
        "expected range of " + std::to_string(k) + " standard normals): measured t_inv sigma " +
        upct(num(s["t_inv_meas_s"], "sigma") / num(s["t_inv_meas_s"], "mean")) + " gives " +
        upct(d2 * num(s["t_inv_meas_s"], "sigma") / num(s["t_inv_meas_s"], "mean")) +
        " expected against the " + upct(num(s["t_inv_meas_s"], "spread")) + " measured. The "
        "paper's figures come from 36 chips of a 90 nm process at 1.0 V: they hold die-to-die "
        "process variation (and the spread of 36 x 63 structures), which `tt_mm` leaves out by "
        "design. The kit's `mc` section (`--section mc`, MC_PR_SWITCH) does not supply it in "
        "ngspice either: its AGAUSS parameters are drawn per device instance too, so a `--section "
        "mc` array's per-rail leakage sigmas also fall as 1/sqrt(instances) (compare the "
        "single gate's rails with the inverters' in its JSON). A die-to-die spread would need "
        "one shared offset per structure, e.g. the process corners.\n";
  md += "- Cost: " + fmt("%.0f", num(a, "ngspice_cpu_s")) + " s of ngspice CPU for the array, " +
        fmt("%.0f", num(a, "wall_s")) + " s wall (APROSCAL_JOBS workers).\n";
  return md;
}

// The paper's statistics of this array and of the arrays named by
// --compare, one row each.
std::string compareText(const StudyOptions &opt, const Json &j) {
  std::vector<std::pair<std::string, Json>> arrays;
  if (j["rosc_array"].kind() == Json::Kind::Object)
    arrays.emplace_back("this study", j["rosc_array"]);
  for (const std::string &path : opt.compare_arrays) {
    try {
      arrays.emplace_back(path, readJsonFile(path));
    } catch (const std::exception &e) {
      std::fprintf(stderr, "study: --compare %s skipped: %s\n", path.c_str(), e.what());
    }
  }
  if (arrays.size() < 2) return "";
  std::string md = "Arrays side by side (`--compare`):\n\n| array | section | K x n | delay "
                   "spread 2a | measured | t_inv sigma | P_dyn spread | leakage max/min |\n"
                   "|---|---|---|---:|---:|---:|---:|---:|\n";
  for (const auto &a : arrays) {
    const Json &s = a.second["stats"];
    md += "| `" + a.first + "` | " + a.second["section"].str() + " | " +
          fmt("%.0f", num(a.second, "structures")) + " x " + fmt("%.0f", num(a.second, "stages")) +
          " | " + upct(num(s["t_inv_2a_s"], "spread")) + " | " +
          upct(num(s["t_inv_meas_s"], "spread")) + " | " +
          upct(num(s["t_inv_meas_s"], "sigma") / num(s["t_inv_meas_s"], "mean")) + " | " +
          upct(num(s["p_dyn_w"], "spread")) + " | " + fmt("%.3f", num(s["p_leak_w"], "ratio")) +
          " |\n";
  }
  return md + "\n";
}

std::string workedFigures() {
  PaperFigures p;
  std::string md = "## Worked figures of the papers (tests/unit/StudyTest.cc)\n\n";
  md += "Recomputed through the project's functions (`chainDelay`, `instrumentResolution`, "
        "`stageResolution`, `spreadOf`, `ratioOf`, `tInvFormula`, `stateTimes`):\n\n";
  md += "| figure | recomputed | paper |\n|---|---:|---:|\n";
  md += "| 500 stages at 25.1 ps | " + fmt("%.3f ns", 1e9 * chainDelay(500, 25.1e-12)) +
        " | 12.6 ns |\n";
  md += "| 0.2 ns resolution on 12.6 ns | " + upct(instrumentResolution(0.2e-9, 12.6e-9)) +
        " | 1.6 % |\n";
  md += "| one stage in 200 / in 500 | " + upct(stageResolution(200)) + " / " +
        upct(stageResolution(500)) + " | 0.5 % / 0.2 % |\n";
  md += "| delay (32.5 - 18.2)/18.2 | " + upct(spreadOf(p.t_inv_min, p.t_inv_max)) +
        " | 78.6 % |\n";
  md += "| dynamic power (132.7 - 68.4)/68.4 | " + upct(spreadOf(p.pdyn_min, p.pdyn_max)) +
        " | 94.0 % |\n";
  md += "| leakage 210.4/10.8 | " + fmt("%.2fx", ratioOf(p.leak_min, p.leak_max)) +
        " | 19.5x |\n\n";
  return md;
}

std::string plotsText(const StudyOptions &opt) {
  std::string md = "## Plots\n\n`/usr/bin/python3 scripts/plot.py " + opt.out_dir +
                   "/` reads only the JSON outputs (ring, chain, sampling, beat, mc, threshold, "
                   "study) and writes one PNG per method into `" + opt.out_dir + "/` (never "
                   "committed). It needs Debian's matplotlib, installed for /usr/bin/python3; "
                   "the pyenv `python3` first on PATH lacks it.\n\n";
  const char *what[] = {
      "ring: histograms of the 2a, 2b and 2c errors over n, chain-mode errors as bars",
      "sampling: |error|/predicted rms per N_s and DUT, the 3x bound, errors vs reference",
      "beat: error per DUT cell against the 5 % bound",
      "threshold: count of ones against the clock period with the fitted CDF; sigma fit, MC "
      "and interval",
      "mc: sigma/mean per arc table (median, min, max), playback sigma against the interval",
      "rosc array: histograms of t_inv (2a, 2b, measured), P_dyn, P_leak and of the 2a/2b "
      "errors over the structures"};
  std::vector<std::string> plots = studyPlots();
  for (size_t i = 0; i < plots.size(); ++i)
    md += "- `" + opt.out_dir + "/" + plots[i] + "`: " + what[i] + "\n";
  return md;
}

}  // namespace

std::string studyMarkdown(const StudyOptions &opt, const StudyResult &r) {
  Json j = studyJson(opt, r);
  std::string md;
  md += "# The study, tt_025C_1v80 (mission item 8)\n\n";
  md += "Written by `aproscal study --json " + opt.json + "` (`src/methods/study/`): it runs "
        "each method in order as `aproscal <method>`, or reuses its JSON when fresh (at least "
        "as new as the reference Liberty `" + opt.lib + "`, the aproscal binary and the JSONs "
        "the method reads), then the Rosc/Inv array below. `--rerun` runs everything; "
        "`--reuse-stale` renders from whatever JSON is present.\n\n";
  md += "Every verdict is the method's own (its JSON and its report under `reports/`); nothing "
        "is re-scored. Errors are against the reference (mission item 1: our ngspice-"
        "characterized Liberty, read through OpenSTA at each method's own operating point).\n\n";
  md += "## Verdicts\n\n| method | worst error vs reference | bound | checked figure | verdict "
        "|\n|---|---:|---:|---:|---|\n";
  for (const MethodScore &s : r.scores)
    md += "| " + s.name + " | " + upct(s.worst_rel_err) + " | " + sci(s.bound) + " | " +
          sci(s.bound_value) + " | " + (s.pass ? "pass" : "**FAIL**") + " |\n";
  md += "\n| step | JSON | status | exit | seconds |\n|---|---|---|---:|---:|\n";
  for (const StepStatus &s : r.steps)
    md += "| " + s.name + " | `" + s.json + "` | " + s.status + " | " +
          std::to_string(s.exit_code) + " | " + fmt("%.0f", s.seconds) + " |\n";
  md += "\n";
  md += section("Ring oscillator, 2a / 2b / 2c (reports/ring_tt.md)", r, "ring", ringTable, "");
  md += section("Chain mode: leakage and P_dyn (reports/ring_tt.md)", r, "chain", chainTable,
                "");
  md += section("Random sampling (reports/sampling_tt.md)", r, "sampling", samplingTable, "");
  md += section("Phase accumulation (reports/beat_tt.md)", r, "beat", beatTable, "");
  md += section("Monte Carlo and LVF playback (reports/mc_tt.md)", r, "mc", mcTable, "");
  md += section("Threshold counting (reports/threshold_tt.md)", r, "threshold", thresholdTable,
                "");
  md += section("Rosc/Inv array under mismatch: the paper's statistics", r, "array", arrayTable,
                arrayText(j));
  md += compareText(opt, j);
  md += workedFigures();
  md += plotsText(opt);
  return md;
}

}  // namespace aproscal
