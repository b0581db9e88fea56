// out/study.json and the study's Markdown from each step's JSON (StudyReport.hh).
#include "methods/study/StudyReport.hh"

#include <cmath>
#include <cstdio>
#include <functional>

#include "methods/study/Study.hh"
#include "methods/study/StudyMath.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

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
  return {"study_ring.png", "study_sampling.png", "study_beat.png", "study_threshold.png",
          "study_mc.png",   "study_dies.png",     "study_structures.png"};
}

namespace {

// The dies' JSON, or a null when its step did not run or failed.
Json stepJsonOf(const StudyResult &r, const std::string &step) {
  for (const StepStatus &s : r.steps)
    if (s.name == step && s.status != "failed" && fileExists(s.json)) return readJsonFile(s.json);
  return Json();
}

// The paper's statistics: over the dies (process and mismatch) when they
// ran, else over the mismatch-only array.
void paperStatistics(Json &j, const Json &a, const Json &d) {
  bool have = a.kind() == Json::Kind::Object;
  auto stat = [&](const char *q, const char *f) -> Json {
    return have ? Json(a["stats"][q][f].number()) : Json();
  };
  if (d.kind() == Json::Kind::Object) {
    j.set("delay_spread", d["delay_spread"]).set("delay_spread_measured", d["delay_spread_meas"])
        .set("pdyn_spread", d["pdyn_spread"]).set("leak_ratio", d["leak_ratio"])
        .set("leak_ratio_inverters", d["leak_ratio_inv"])
        .set("samples", Json(d["dies"].number() * d["structures"].number()))
        .set("stages", d["stages"]).set("section", d["section"])
        .set("statistics_of", "dies.json: process (one draw per die) and mismatch");
    return;
  }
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
      .set("statistics_of", "study/rosc_array.json: mismatch alone");
}

}  // namespace

Json studyJson(const StudyOptions &opt, const StudyResult &r) {
  Json a = arrayJson(opt, r);
  Json methods = Json::array(), steps = Json::array(), plots = Json::array();
  for (const MethodScore &s : r.scores) methods.push(methodScoreJson(s));
  for (const StepStatus &s : r.steps) steps.push(stepJson(s));
  for (const std::string &p : studyPlots()) plots.push(opt.out_dir + "/" + p);
  Json j = Json::object();
  paperStatistics(j, a, stepJsonOf(r, "dies"));
  j.set("delay_spread_of", "t_inv by the paper's formula (2a) per structure, as the paper "
                           "derives it; _measured beside it")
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

MarkdownTable verdictTable() {
  return MarkdownTable({"check", "id", "figure", "want", "verdict",
                        "worst rel. error vs reference (not the checked figure)"});
}

void verdictRow(MarkdownTable &t, const MethodScore &s) {
  std::string word = verdictWord(s);
  t.row({s.name, "`" + s.id + "`", figureText(s), wantText(s),
         word == "FAIL" ? "**FAIL**" : word, formatPercent(s.worst_rel_err_vs_reference)});
}

std::string verdicts(const std::vector<MethodScore> &scores, const std::string &source) {
  MarkdownTable t = verdictTable();
  std::string notes;
  for (const MethodScore &s : scores) {
    if (s.source != source) continue;
    verdictRow(t, s);
    std::string bound = s.gated ? "Bound " + wantText(s) + " (" + s.bound_source + ")"
                                : "No bound of the gate: informational";
    notes += "- `" + s.id + "`: " + s.figure_is + ". " + bound + ". Reference error: " +
             s.reference_is + (s.note.empty() ? "" : ". " + s.note) + ".\n";
  }
  return t.rows() ? t.str() + "\n" + notes + "\n" : "";
}

std::string ringTable(const Json &j) {
  MarkdownTable t({"n", "set", "2a err", "2b err", "2c err"});
  const Json &rows = j["rows"];
  for (size_t i = 0; i < rows.size(); ++i) {
    const Json &w = rows[i];
    t.row({formatNumber(num(w, "n"), "%.0f"), w["calibration"].boolean() ? "cal" : "held-out",
           formatSignedPercent(num(w, "err_formula")),
           formatSignedPercent(num(w, "err_gate_corrected")),
           formatSignedPercent(num(w, "err_fit"))});
  }
  return t.str();
}

std::string chainTable(const Json &j) {
  MarkdownTable t({"quantity", "ngspice", "reference Liberty", "err"});
  auto row = [&](const char *what, const char *ours, const char *lib, const char *err) {
    t.row({what, formatNumber(num(j, ours), "%.4g"), formatNumber(num(j, lib), "%.4g"),
           formatSignedPercent(num(j, err))});
  };
  row("leakage per stage, W", "leak_per_stage_w", "leak_lib_per_stage_w", "leak_lib_rel_err");
  row("P_dyn of the inverters, W", "pdyn_w", "pdyn_lib_w", "pdyn_lib_rel_err");
  row("P_dyn, OpenSTA report_power, W", "pdyn_w", "pdyn_sta_w", "pdyn_sta_rel_err");
  return t.str();
}

std::string samplingTable(const Json &j) {
  MarkdownTable t({"DUT", "N_s", "rms / predicted", "exceed 3x / expected (p-value)",
                   "per-repeat max / predicted", "sampled Trr, Tff vs reference"});
  const Json &cf = j["configs"];
  for (size_t c = 0; c < cf.size(); ++c) {
    std::string dut = cf[c]["cell"].str() + " x" + formatNumber(num(cf[c], "n_elements"), "%.0f");
    const Json &ref = cf[c]["reference"];
    std::string err = formatSignedPercent(num(ref, "err_sampled_trr")) + ", " +
                      formatSignedPercent(num(ref, "err_sampled_tff"));
    const Json &rows = cf[c]["rows"];
    for (size_t i = 0; i < rows.size(); ++i)
      t.row({dut, formatNumber(num(rows[i], "n_samples"), "%.4g"),
             formatNumber(num(rows[i], "rms_ratio"), "%.3f"),
             formatNumber(num(rows[i], "exceed_3x"), "%.0f") + " / " +
                 formatNumber(num(rows[i], "exceed_3x_expected"), "%.2f") + " (" +
                 formatNumber(num(rows[i], "exceed_3x_p_value"), "%.3g") + ")",
             formatNumber(num(rows[i], "worst_ratio"), "%.3f"), i == 0 ? err : ""});
  }
  return t.str();
}

std::string beatTable(const Json &j) {
  MarkdownTable t({"DUT", "placement", "t_dut beat ps", "t_dut ref ps", "err"});
  const Json &rows = j["rows"];
  for (size_t i = 0; i < rows.size(); ++i)
    t.row({rows[i]["dut"].str(), rows[i]["placement"].str(),
           formatPs(num(rows[i], "t_dut_beat_s")), formatPs(num(rows[i], "t_dut_ref_s")),
           formatSignedPercent(num(rows[i], "rel_err"))});
  return t.str();
}

std::string mcTable(const Json &j) {
  MarkdownTable t({"cell", "arc", "table", "table sigma ps", "playback sigma ps", "interval ps",
                   "inside"});
  const Json &rows = j["playback"]["rows"];
  for (size_t i = 0; i < rows.size(); ++i) {
    const Json &w = rows[i];
    t.row({w["cell"].str(), w["arc"].str(), w["table"].str(),
           formatPs(num(w, "table_sigma_s"), "%.3f"), formatPs(num(w, "playback_sigma_s"), "%.3f"),
           "[" + formatPs(num(w, "ci_low_s"), "%.3f") + ", " +
               formatPs(num(w, "ci_high_s"), "%.3f") + "]",
           w["within"].boolean() ? "yes" : "**no**"});
  }
  return t.str() + "\n" + formatNumber(num(j, "samples"), "%.0f") + " samples per arc, " +
         std::to_string(j["arcs"].size()) + " arc tables; the distributions of sigma/mean per "
         "table are in study_mc.png.\n";
}

std::string thresholdTable(const Json &j) {
  MarkdownTable t({"chains x stages", "sigma fit ps", "sigma MC ps", "interval ps", "agrees",
                   "sigma true ps", "resolution"});
  t.row({formatNumber(num(j, "chains"), "%.0f") + " x " + formatNumber(num(j, "stages"), "%.0f"),
         formatPs(num(j, "sigma_fit_s"), "%.3f"), formatPs(num(j, "sigma_mc_s"), "%.3f"),
         "[" + formatPs(num(j, "ci_low_s"), "%.3f") + ", " + formatPs(num(j, "ci_high_s"), "%.3f") +
             "]",
         j["agrees"].boolean() ? "yes" : "**no**", formatPs(num(j, "sigma_true_s"), "%.3f"),
         isNum(j, "resolution_fraction") ? formatPercent(num(j, "resolution_fraction")) : ""});
  return t.str();
}

std::vector<std::string> statCells(const std::string &what, const Json &s, double scale,
                                   const char *unit, const std::string &paper) {
  return {what, formatNumber(scale * num(s, "mean"), "%.4g"),
          formatNumber(scale * num(s, "min"), "%.4g"), formatNumber(scale * num(s, "max"), "%.4g"),
          formatNumber(scale * num(s, "sigma"), "%.3g") + " " + unit + " (" +
              formatPercent(num(s, "sigma") / num(s, "mean")) + ")",
          formatPercent(num(s, "spread")), formatNumber(num(s, "ratio"), "%.3f"), paper};
}

std::string arrayTable(const Json &a) {
  const Json &s = a["stats"];
  MarkdownTable t({"quantity", "mean", "min", "max", "sigma", "(max-min)/min", "max/min",
                   "paper (500 stages)"});
  t.row(statCells("t_inv 2a, ps", s["t_inv_2a_s"], 1e12, "ps", "25.1 [18.2, 32.5]: 78.6 %"));
  t.row(statCells("t_inv 2b, ps", s["t_inv_2b_s"], 1e12, "ps", ""));
  t.row(statCells("t_inv measured, ps", s["t_inv_meas_s"], 1e12, "ps", ""));
  t.row(statCells("t_gate measured, ps", s["t_gate_meas_s"], 1e12, "ps", ""));
  t.row(statCells("P_dyn structure, uW", s["p_dyn_w"], 1e6, "uW", "94.2 [68.4, 132.7]: 94.0 %"));
  t.row(statCells("P_dyn inverters, uW", s["p_dyn_inv_w"], 1e6, "uW", ""));
  t.row(statCells("P_leak structure, pW", s["p_leak_w"], 1e12, "pW",
                  "24.5 [10.8, 210.4] uW: 19.5x"));
  t.row(statCells("P_leak inverters, pW", s["p_leak_inv_w"], 1e12, "pW", ""));
  for (const auto &rail : s["p_leak_by_rail_w"].members())
    t.row(statCells("P_leak rail " + rail.first + ", pW", rail.second, 1e12, "pW", ""));
  return t.str();
}

std::string diesTable(const Json &d) {
  MarkdownTable t({"statistic", "dies", "paper (36 chips x 63 structures, 1.0 V)"});
  t.row({"delay spread (2a)", formatPercent(d["delay_spread"].number()), "78.6 %"});
  t.row({"P_dyn spread", formatPercent(d["pdyn_spread"].number()), "94.0 %"});
  t.row({"leakage max / min", formatNumber(d["leak_ratio"].number(), "%.3fx"), "19.5x"});
  t.row({"delay: die-to-die / within-die sigma",
         formatPercent(d["die_sigma_frac"]["delay"].number()) + " / " +
             formatPercent(d["within_sigma_frac"]["delay"].number()), ""});
  t.row({"leakage: die-to-die / within-die sigma",
         formatPercent(d["die_sigma_frac"]["leakage"].number()) + " / " +
             formatPercent(d["within_sigma_frac"]["leakage"].number()), ""});
  t.row({"dies inside [ff, ss]: t_c / leakage",
         formatPercent(d["corner_coverage"]["t_inv"].number()) + " / " +
             formatPercent(d["corner_coverage"]["leakage"].number()), ""});
  return std::to_string(static_cast<int>(d["dies"].number())) + " dies x " +
         std::to_string(static_cast<int>(d["structures"].number())) + " structures of " +
         std::to_string(static_cast<int>(d["stages"].number())) + " stages.\n\n" + t.str();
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
  md += "The array of «Research on a Measurement Circuit for UDSM CMOS Process Parameter "
        "Variation», section 3, Fig. 2, as " + std::to_string(k) + " structures of " +
        formatNumber(num(a, "stages"), "%.0f") + " `" + a["inverter"].str() +
        "` stages closed by `" +
        a["enable"].str() + "` (the ring method's structure; odd n because the enable gate "
        "does not invert, so the formula's n + 2 counts the gate as two inverters). Models: "
        "section `" + a["section"].str() + "`; structure k draws its own mismatch with "
        "`setseed " + formatNumber(num(a, "seed_first"), "%.0f") + " + k` and `reset` "
        "(`decks/study_rosc.sp`, " + formatNumber(num(a, "per_deck"), "%.0f") +
        " structures per deck). "
        "Each is measured in chain mode (the enable off: the static operating point's rail "
        "currents, the DC state a long settling run converges to; the chain is never switched "
        "before it, so no pumped stack node needs LeakageChar's 1 ms) and oscillating (one whole "
        "period between the first two data-driven edges of the gate output, rail power over "
        "it, the gate's own in-ring delay). P_dyn = P_tot - P_leak (the paper's section 3, "
        "eq. (1)).\n\n";
  md += "- Delay: 2a = t_c/(2(n+2)); 2b = (t_c/2 - t_gate)/n with the reference Liberty's gate "
        "delay at the nominal ring's in-ring point (" + formatPs(num(nom, "t_gate_lib_s")) +
        " ps); measured = (t_c/2 - t_gate,measured)/n, each structure's exact mean stage "
        "delay. Nominal ring (no mismatch): t_c " + formatPs(num(nom, "t_c_s")) + " ps, reference "
        "t_inv " + formatPs(num(nom, "t_inv_ref_s")) + " ps; array mean measured t_inv " +
        formatPs(num(s["t_inv_meas_s"], "mean")) + " ps.\n";
  md += "- 2a and 2b against each structure's measured t_inv: worst " +
        formatPercent(num(a, "worst_err_2a_vs_meas")) + " (2a: the gate's share, a bias) and " +
        formatPercent(num(a, "worst_err_2b_vs_meas")) + " (2b: the gate's own mismatch).\n";
  md += "- **The paper's statistics, measured: delay spread " +
        formatPercent(num(s["t_inv_2a_s"], "spread")) + " (2a; 2b " +
        formatPercent(num(s["t_inv_2b_s"], "spread")) + ", measured " +
        formatPercent(num(s["t_inv_meas_s"], "spread")) + "), dynamic power spread " +
        formatPercent(num(s["p_dyn_w"], "spread")) + ", leakage max/min " +
        formatNumber(num(s["p_leak_w"], "ratio"), "%.3f") +
        "x** against the paper's 78.6 %, 94.0 % and "
        "19.5x.\n";
  md += "- Why so much smaller: the mismatch models vary each transistor independently, and "
        "a structure's t_inv, P_dyn and P_leak are sums over its stages, so their relative sigma "
        "falls as 1/sqrt(n). For normal values the expected (max - min)/min of " +
        std::to_string(k) + " draws is about " + formatNumber(d2, "%.3f") + " relative sigmas (the "
        "expected range of " + std::to_string(k) + " standard normals): measured t_inv sigma " +
        formatPercent(num(s["t_inv_meas_s"], "sigma") / num(s["t_inv_meas_s"], "mean")) +
        " gives " +
        formatPercent(d2 * num(s["t_inv_meas_s"], "sigma") / num(s["t_inv_meas_s"], "mean")) +
        " expected against the " + formatPercent(num(s["t_inv_meas_s"], "spread")) +
        " measured. The "
        "paper's figures come from 36 of its test chips at 1.0 V: they hold die-to-die "
        "process variation (and the spread of 36 x 63 structures), which `tt_mm` leaves out by "
        "design. The kit's `mc` section (`--section mc`, MC_PR_SWITCH) does not supply it in "
        "ngspice either: its AGAUSS parameters are drawn per device instance too, so a `--section "
        "mc` array's per-rail leakage sigmas also fall as 1/sqrt(instances) (compare the "
        "single gate's rails with the inverters' in its JSON). A die-to-die spread would need "
        "one shared offset per structure, e.g. the process corners.\n";
  md += "- Cost: " + formatNumber(num(a, "ngspice_cpu_s"), "%.0f") +
        " s of ngspice CPU for the array, " +
        formatNumber(num(a, "wall_s"), "%.0f") + " s wall (APROSCAL_JOBS workers).\n";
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
  MarkdownTable t({"array", "section", "K x n", "delay spread 2a", "measured", "t_inv sigma",
                   "P_dyn spread", "leakage max/min"});
  for (const auto &a : arrays) {
    const Json &s = a.second["stats"], &m = s["t_inv_meas_s"];
    t.row({"`" + a.first + "`", a.second["section"].str(),
           formatNumber(num(a.second, "structures"), "%.0f") + " x " +
               formatNumber(num(a.second, "stages"), "%.0f"),
           formatPercent(num(s["t_inv_2a_s"], "spread")), formatPercent(num(m, "spread")),
           formatPercent(num(m, "sigma") / num(m, "mean")),
           formatPercent(num(s["p_dyn_w"], "spread")),
           formatNumber(num(s["p_leak_w"], "ratio"), "%.3f")});
  }
  return "Arrays side by side (`--compare`):\n\n" + t.str() + "\n";
}

std::string workedFigures() {
  PaperFigures p;
  std::string md = "## Worked figures of the papers (tests/unit/StudyTest.cc)\n\n";
  md += "«Research on a Measurement Circuit for UDSM CMOS Process Parameter Variation» "
        "(Yang, Gao and Yu): the chain, the resolution and one stage in 200 from section 3, "
        "the spreads from section 4; the formulas of «In-Circuit High-Precision Measurements "
        "of Timing Parameters of Standard Library Cells» (Matkarimov, Paltashev and Churaev), "
        "section 2, in the unit tests. Recomputed through the project's functions "
        "(`chainDelay`, `instrumentResolution`, `stageResolution`, `spreadOf`, `ratioOf`, "
        "`tInvFormula`, `stateTimes`):\n\n";
  MarkdownTable t({"figure", "recomputed", "paper"});
  t.row({"500 stages at 25.1 ps", formatNumber(1e9 * chainDelay(500, 25.1e-12), "%.3f ns"),
         "12.6 ns"});
  t.row({"0.2 ns resolution on 12.6 ns", formatPercent(instrumentResolution(0.2e-9, 12.6e-9)),
         "1.6 %"});
  t.row({"one stage in 200 / in 500",
         formatPercent(stageResolution(200)) + " / " + formatPercent(stageResolution(500)),
         "0.5 % / 0.2 %"});
  t.row({"delay (32.5 - 18.2)/18.2", formatPercent(spreadOf(p.t_inv_min, p.t_inv_max)),
         "78.6 %"});
  t.row({"dynamic power (132.7 - 68.4)/68.4", formatPercent(spreadOf(p.pdyn_min, p.pdyn_max)),
         "94.0 %"});
  t.row({"leakage 210.4/10.8", formatNumber(ratioOf(p.leak_min, p.leak_max), "%.2fx"),
         "19.5x"});
  return md + t.str() + "\n";
}

// Every verdict, then every step.
std::string verdictsText(const StudyResult &r) {
  MarkdownTable v = verdictTable();
  for (const MethodScore &s : r.scores) verdictRow(v, s);
  MarkdownTable steps({"step", "JSON", "status", "exit", "seconds"});
  for (const StepStatus &s : r.steps)
    steps.row({s.name, "`" + s.json + "`", s.status, std::to_string(s.exit_code),
               formatNumber(s.seconds, "%.0f")});
  return "## Verdicts\n\nEach verdict is `figure op bound`: the figure is the top-level key "
         "that the id names (`<JSON stem>.<key>`) in that method's JSON; op and bound are the "
         "id's row of `scripts/bounds.txt`, the gate's one source of bounds "
         "(`scripts/check_bounds.py` checks that this study shows the same figure, op and "
         "bound), and pass is computed from figure, op and bound alone. A figure the gate "
         "bounds nowhere is informational. The last column is the method's worst relative "
         "error against its reference, shown beside the verdict, not checked by it.\n\n" +
         v.str() + "\n" + steps.str() + "\n";
}

std::string plotsText(const StudyOptions &opt) {
  std::string md = "## Plots\n\n`/usr/bin/python3 scripts/plot.py " + opt.out_dir +
                   "/` reads only the JSON outputs (ring, chain, sampling, beat, mc, threshold, "
                   "dies) and the bounds in `scripts/bounds.txt`, and writes these PNGs into `" +
                   opt.out_dir + "/` (never committed); every one is required, and a plot it "
                   "cannot draw fails the run. It needs Debian's matplotlib, installed for "
                   "/usr/bin/python3; the pyenv `python3` first on PATH lacks it.\n\n";
  const char *what[] = {
      "ring: histograms of the 2a, 2b and 2c errors over n, chain-mode errors as bars",
      "sampling: |error|/predicted rms per N_s and DUT, the rms bound, errors vs reference",
      "beat: error per DUT cell against its bound",
      "threshold: count of ones against the clock period with the fitted CDF; sigma fit, MC "
      "and interval",
      "mc: sigma/mean per arc table (median, min, max), playback sigma against the interval",
      "dies: leakage against delay per die (the kind of the paper's section 4, Fig. 6(a)), "
      "the delay distribution of structures and die means, 2a and 2b per die against its "
      "reference",
      "structures: over every structure of every die, histograms of t_inv (2a, 2b, "
      "measured), P_dyn, P_leak, the inverters' leakage and 2b's error against the "
      "structure's own stage delay, and each rail's leakage max/min"};
  std::vector<std::string> plots = studyPlots();
  for (size_t i = 0; i < plots.size(); ++i)
    md += "- `" + opt.out_dir + "/" + plots[i] + "`: " + what[i] + "\n";
  return md;
}

}  // namespace

std::string studyMarkdown(const StudyOptions &opt, const StudyResult &r) {
  Json j = studyJson(opt, r);
  std::string md;
  md += "# The study, tt_025C_1v80 (request, Priority 2, item 8)\n\n";
  md += "Written by `aproscal study --json " + opt.json + "` (`src/methods/study/`): it runs "
        "each method in order as `aproscal <method>`, or reuses its JSON when fresh (at least "
        "as new as the reference Liberty `" + opt.lib + "`, the aproscal binary and the JSONs "
        "the method reads), then the Rosc/Inv array below. `--rerun` runs everything; "
        "`--reuse-stale` renders from whatever JSON is present.\n\n";
  md += "Every verdict reads the method's own JSON (its report is under `reports/`); nothing "
        "is re-measured. Errors are against the reference (request, Priority 1, item 1: our "
        "ngspice-characterized Liberty, read through OpenSTA at each method's own operating "
        "point). \"The paper\" below is «Research on a Measurement Circuit for UDSM CMOS "
        "Process Parameter Variation» (Yang, Gao and Yu), whose section 4 gives the statistics "
        "(request, Priority 2, item 8: the document's statistics).\n\n";
  md += verdictsText(r);
  md += section("Ring oscillator, 2a / 2b / 2c (reports/ring_tt.md)", r, "ring", ringTable, "");
  md += section("Chain mode: leakage and P_dyn (reports/ring_tt.md)", r, "chain", chainTable,
                "");
  md += section("Random sampling (reports/sampling_tt.md)", r, "sampling", samplingTable, "");
  md += section("Phase accumulation (reports/beat_tt.md)", r, "beat", beatTable, "");
  md += section("Monte Carlo and LVF playback (reports/mc_tt.md)", r, "mc", mcTable, "");
  md += section("Threshold counting (reports/threshold_tt.md)", r, "threshold", thresholdTable,
                "");
  md += section("Dies: process and mismatch, the paper's statistics (reports/dies_tt.md)", r,
                "dies", diesTable, "");
  md += section("Rosc/Inv array under mismatch alone", r, "array", arrayTable, arrayText(j));
  md += compareText(opt, j);
  md += workedFigures();
  md += plotsText(opt);
  return md;
}

}  // namespace aproscal
