// The die study's JSON and Markdown report: the chip experiment of
// «Research on a Measurement Circuit for UDSM CMOS Process Parameter
// Variation» (Yang, Gao and Yu), section 4, in simulation (Dies.hh).
#include <algorithm>
#include <cmath>

#include "methods/study/Dies.hh"
#include "methods/study/StudyMath.hh"
#include "methods/study/StudyReport.hh"
#include "report/Stats.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

std::vector<double> column(const DiesResult &r, double RoscSample::*f) {
  std::vector<double> v;
  for (const DieResult &d : r.dies)
    for (const RoscSample &s : d.samples) v.push_back(s.*f);
  return v;
}

Json componentsJson(const VarianceComponents &c) {
  double m = c.grand_mean;
  return Json::object()
      .set("mean", m)
      .set("die_sigma_frac", std::sqrt(c.var_between) / m)
      .set("die_sigma_frac_ci", Json::array().push(std::sqrt(c.between_low) / m)
                                    .push(std::sqrt(c.between_high) / m))
      .set("within_sigma_frac", std::sqrt(c.var_within) / m)
      .set("within_sigma_frac_ci", Json::array().push(std::sqrt(c.within_low) / m)
                                       .push(std::sqrt(c.within_high) / m))
      .set("die_variance_share", c.var_between / (c.var_between + c.var_within));
}

Json paramsJson(const DiesResult &r) {
  Json a = Json::array();
  for (const ProcessParam &p : r.params)
    a.push(Json::object()
               .set("name", p.vary.name)
               .set("dist", p.vary.dist == ProcessVary::Dist::Lnorm ? "lnorm" : "gauss")
               .set("std", p.vary.std)
               .set("percent", p.vary.percent)
               .set("nominal", p.nominal));
  Json u = Json::array();
  for (const std::string &n : r.unmodelled) u.push(n);
  return Json::object().set("drawn", a).set("not_in_the_ngspice_models", u);
}

Json dieJson(const DieResult &d) {
  Json s = Json::array();
  for (const RoscSample &x : d.samples)
    s.push(Json::object()
               .set("seed", x.seed)
               .set("t_c_s", x.t_c)
               .set("t_inv_2a_s", x.t_inv_2a)
               .set("t_inv_2b_s", x.t_inv_2b)
               .set("t_inv_meas_s", x.t_inv_meas)
               .set("err_2b_vs_meas", x.err_2b)
               .set("p_leak_w", x.p_leak)
               .set("p_leak_inv_w", x.p_leak_inv)
               .set("p_dyn_w", x.p_dyn));
  Json z = Json::array(), v = Json::array();
  for (size_t i = 0; i < d.values.size(); ++i) z.push(d.z[i]), v.push(d.values[i]);
  return Json::object()
      .set("die", d.die)
      .set("z", z)
      .set("values", v)
      .set("t_ref_rise_s", d.t_ref_rise)
      .set("t_ref_fall_s", d.t_ref_fall)
      .set("t_ref_s", d.t_ref)
      .set("t_c_s", d.t_c)
      .set("t_inv_2a_s", d.t_inv_2a)
      .set("t_inv_2b_s", d.t_inv_2b)
      .set("t_inv_meas_s", d.t_inv_meas)
      .set("leak_stage_w", d.leak_stage)
      .set("p_leak_w", d.p_leak)
      .set("p_dyn_w", d.p_dyn)
      .set("err_2a", d.err_2a)
      .set("err_2b", d.err_2b)
      .set("structures", s);
}

Json cornersJson(const DiesResult &r, Json *coverage) {
  std::vector<double> t_c, leak;
  for (const DieResult &d : r.dies) t_c.push_back(d.t_c), leak.push_back(d.leak_stage);
  const CornerPrediction *ss = nullptr, *ff = nullptr;
  Json a = Json::array();
  for (const CornerPrediction &p : r.corners) {
    if (p.name == "ss") ss = &p;
    if (p.name == "ff") ff = &p;
    a.push(Json::object()
               .set("name", p.name)
               .set("corner", p.corner)
               .set("lib", p.lib)
               .set("t_c_s", p.t_c)
               .set("t_inv_2a_s", p.t_inv_2a)
               .set("leak_stage_w", p.leak_stage)
               .set("t_c_quantile", p.t_c_quantile)
               .set("leak_quantile", p.leak_quantile));
  }
  if (ss && ff)
    *coverage = Json::object()
                    .set("t_inv", fractionInside(t_c, ff->t_c, ss->t_c))
                    .set("leakage", fractionInside(leak, ss->leak_stage, ff->leak_stage));
  return a;
}

// Leakage of each rail that delivers power, over every structure: which
// rail's current the process moves.
Json railsJson(const DiesResult &r) {
  Json out = Json::object();
  for (const auto &rail : r.dies.front().samples.front().leak_rail_w) {
    std::vector<double> v;
    for (const DieResult &d : r.dies)
      for (const RoscSample &s : d.samples) v.push_back(s.leak_rail_w.at(rail.first));
    if (*std::max_element(v.begin(), v.end()) <= 0.0) continue;
    SpreadStats st = spreadStats(v, ("P_leak of rail " + rail.first).c_str());
    out.set(rail.first, Json::object().set("mean_w", st.mean).set("ratio", st.ratio)
                            .set("sigma_frac", st.sigma / st.mean));
  }
  return out;
}

Json methodJson(const DiesResult &r, const DiesWorst &worst) {
  Json rows = Json::array();
  for (const DieResult &d : r.dies) {
    rows.push(Json::object().set("die", d.die).set("t_ref_s", d.t_ref)
                  .set("t_inv_2a_s", d.t_inv_2a).set("t_inv_2b_s", d.t_inv_2b)
                  .set("err_2a", d.err_2a).set("err_2b", d.err_2b));
  }
  return Json::object().set("2a", worst.err_2a).set("2b", worst.err_2b).set("rows", rows);
}

}  // namespace

Json diesJson(const DiesOptions &opt, const DiesResult &r) {
  int D = static_cast<int>(r.dies.size()), S = opt.structures;
  std::vector<double> t_2a = column(r, &RoscSample::t_inv_2a);
  std::vector<double> p_leak = column(r, &RoscSample::p_leak);
  std::vector<double> p_dyn = column(r, &RoscSample::p_dyn);
  SpreadStats delay = spreadStats(t_2a, "t_inv (2a)");
  SpreadStats meas = spreadStats(column(r, &RoscSample::t_inv_meas), "t_inv (measured)");
  SpreadStats pdyn = spreadStats(p_dyn, "P_dyn");
  SpreadStats leak = spreadStats(p_leak, "P_leak");
  SpreadStats leak_inv = spreadStats(column(r, &RoscSample::p_leak_inv), "P_leak (inverters)");
  VarianceComponents vd = varianceComponents(t_2a, D, S, 0.95);
  VarianceComponents vl = varianceComponents(p_leak, D, S, 0.95);
  VarianceComponents vp = varianceComponents(p_dyn, D, S, 0.95);
  Json cd = componentsJson(vd), cl = componentsJson(vl);
  DiesWorst worst = worstDieErrors(r.dies);
  Json coverage = Json::object(), dies = Json::array();
  Json corners = cornersJson(r, &coverage), method = methodJson(r, worst);
  PaperFigures paper;  // 36 test chips x 63 structures at 1.0 V
  for (const DieResult &d : r.dies) dies.push(dieJson(d));
  const RoscNominal &n = r.nominal;
  return Json::object()
      .set("inverter", opt.inverter).set("enable", opt.enable).set("lib", opt.lib_path)
      .set("corner", opt.corner).set("section", r.section).set("dies", D)
      .set("structures", S).set("stages", opt.stages).set("seed", opt.seed)
      .set("process_params", paramsJson(r))
      .set("nominal", Json::object().set("t_c_s", n.t_c).set("t_inv_ref_s", n.t_inv_ref)
                          .set("t_gate_lib_s", n.t_gate_lib).set("p_leak_w", n.p_leak)
                          .set("p_dyn_w", n.p_dyn))
      .set("delay_spread", delay.spread).set("delay_spread_meas", meas.spread)
      .set("pdyn_spread", pdyn.spread).set("leak_ratio", leak.ratio)
      .set("leak_ratio_inv", leak_inv.ratio).set("leak_by_rail", railsJson(r))
      .set("paper", Json::object()
                        .set("delay_spread", spreadOf(paper.t_inv_min, paper.t_inv_max))
                        .set("pdyn_spread", spreadOf(paper.pdyn_min, paper.pdyn_max))
                        .set("leak_ratio", ratioOf(paper.leak_min, paper.leak_max)))
      .set("die_sigma_frac", Json::object().set("delay", cd["die_sigma_frac"])
                                 .set("leakage", cl["die_sigma_frac"]))
      .set("within_sigma_frac", Json::object().set("delay", cd["within_sigma_frac"])
                                    .set("leakage", cl["within_sigma_frac"]))
      .set("variance_components", Json::object().set("delay_2a", cd).set("leakage", cl)
                                      .set("pdyn", componentsJson(vp)))
      .set("corner_coverage", coverage).set("corners", corners)
      .set("method_err_by_die", method).set("worst_err_2b_vs_meas", worst.err_2b_vs_meas)
      .set("method_err_2a_worst", method["2a"]).set("method_err_2b_worst", method["2b"])
      .set("die_rows", dies);
}

}  // namespace aproscal

namespace aproscal {

namespace {

std::string pctOf(const Json &j, const std::string &k) { return formatPercent(j[k].number()); }

std::string ciPct(const Json &c, const std::string &k) {
  const Json &a = c[k + "_ci"];
  return formatPercent(c[k].number()) + " [" + formatPercent(a[0].number()) + ", " +
         formatPercent(a[1].number()) + "]";
}

std::string statisticsSection(const Json &j) {
  MarkdownTable t({"statistic", "ours (D x S structures)", "paper (36 chips x 63, 1.0 V)"});
  const Json &p = j["paper"];
  t.row({"delay spread (max - min) / min, t_inv by 2a", pctOf(j, "delay_spread"),
         pctOf(p, "delay_spread")});
  t.row({"delay spread, measured t_inv", pctOf(j, "delay_spread_meas"), "-"});
  t.row({"P_dyn spread (max - min) / min", pctOf(j, "pdyn_spread"), pctOf(p, "pdyn_spread")});
  t.row({"leakage max / min (structure, every rail)",
         formatNumber(j["leak_ratio"].number(), "%.2fx"),
         formatNumber(p["leak_ratio"].number(), "%.1fx")});
  t.row({"leakage max / min (inverters' rails)",
         formatNumber(j["leak_ratio_inv"].number(), "%.2fx"), "-"});
  const Json &rails = j["leak_by_rail"];
  for (const auto &m : rails.members())
    t.row({"leakage max / min, rail " + m.first + " (mean " +
               formatNumber(m.second["mean_w"].number() * 1e12, "%.1f") + " pW)",
           formatNumber(m.second["ratio"].number(), "%.2fx"), "-"});
  MarkdownTable v({"quantity", "die-to-die sigma / mean [95 %]", "within-die sigma / mean [95 %]",
                   "die share of variance"});
  for (const char *k : {"delay_2a", "pdyn", "leakage"}) {
    const Json &c = j["variance_components"][k];
    v.row({k, ciPct(c, "die_sigma_frac"), ciPct(c, "within_sigma_frac"),
           formatPercent(c["die_variance_share"].number())});
  }
  return "## The paper's statistics (section 4)\n\n" + t.str() +
         "\nThe numbers are not expected to match (the paper's test chip at 1.0 V against "
         "sky130 at 1.8 V, "
         "and the kit's statistics, not a fab's); the ranking is the comparison.\n\n"
         "## Die-to-die and within-die parts\n\nOne-way analysis of variance over the dies "
         "(src/mc/ProcessDraw.hh): within-die from the structures of each die, die-to-die "
         "from the die means less the within-die part.\n\n" + v.str();
}

std::string cornerSection(const Json &j) {
  MarkdownTable t({"corner", "Liberty", "t_c ps", "t_inv (2a) ps", "leakage / stage pW",
                   "dies below (t_c)", "dies below (leakage)"});
  for (size_t i = 0; i < j["corners"].size(); ++i) {
    const Json &c = j["corners"][i];
    t.row({c["corner"].str(), c["lib"].str(), formatPs(c["t_c_s"].number()),
           formatPs(c["t_inv_2a_s"].number()),
           formatNumber(c["leak_stage_w"].number() * 1e12, "%.3f"),
           formatPercent(c["t_c_quantile"].number()),
           formatPercent(c["leak_quantile"].number())});
  }
  const Json &cov = j["corner_coverage"];
  return "## Corners against dies\n\nOur own corner libraries at the dies' temperature and "
         "voltage (the kit ships no ss or ff Liberty at 25 C, 1.80 V; these are characterized "
         "here from the kit's ss and ff model sections), read by OpenSTA at their pin loads "
         "(t_c) and their leakage_power (per stage of the chain), placed among the dies' "
         "means.\n\n" + t.str() + "\nDies inside [ff, ss]: " +
         formatPercent(cov["t_inv"].number()) + " by t_c, " +
         formatPercent(cov["leakage"].number()) + " by leakage.\n";
}

std::string methodSection(const Json &j) {
  MarkdownTable t({"die", "reference t_inv ps", "2a ps", "2b ps", "2a err", "2b err",
                   "t_c ps", "leakage / stage pW"});
  const Json &rows = j["die_rows"];
  for (size_t i = 0; i < rows.size(); ++i) {
    const Json &d = rows[i];
    t.row({std::to_string(static_cast<int>(d["die"].number())),
           formatPs(d["t_ref_s"].number(), "%.3f"), formatPs(d["t_inv_2a_s"].number(), "%.3f"),
           formatPs(d["t_inv_2b_s"].number(), "%.3f"),
           formatSignedPercent(d["err_2a"].number()), formatSignedPercent(d["err_2b"].number()),
           formatPs(d["t_c_s"].number()), formatNumber(d["leak_stage_w"].number() * 1e12, "%.3f")});
  }
  const Json &m = j["method_err_by_die"];
  return "## The methods under process variation\n\nEach die's mean reading over its "
         "structures against its own direct per-arc reference (decks/die_arc.sp: the "
         "inverter in the ring's context at the die's draw, mismatch off, the mean of its "
         "rise and fall). 2b takes t_gate from the tt Liberty, as a shuttle team would.\n\n" +
         t.str() + "\nWorst over dies: 2a " + formatPercent(m["2a"].number()) + ", 2b " +
         formatPercent(m["2b"].number()) + ". Worst 2b against a structure's own measured "
         "stage delay: " + formatPercent(j["worst_err_2b_vs_meas"].number()) + ".\n";
}

std::string paramsSection(const Json &j) {
  MarkdownTable t({"parameter", "distribution", "std", "nominal"});
  const Json &a = j["process_params"]["drawn"];
  for (size_t i = 0; i < a.size(); ++i)
    t.row({a[i]["name"].str(), a[i]["dist"].str(),
           formatNumber(a[i]["std"].number(), "%.4g") + (a[i]["percent"].boolean() ? " %" : ""),
           formatNumber(a[i]["nominal"].number(), "%.6g")});
  const Json &u = j["process_params"]["not_in_the_ngspice_models"];
  std::string un;
  for (size_t i = 0; i < u.size(); ++i) un += (i ? ", " : "") + u[i].str();
  return "## The draw\n\nEach die draws every parameter of the kit's process statistics "
         "(the commented `statistics { process { vary ... } } ` block of models_global.spice) "
         "that the ngspice model files define, once, and sets it for all its devices (the die "
         "section " + j["section"].str() + ", scripts/models); every structure redraws only "
         "the kit's mismatch (`setseed`, `reset`). Each structure's deck reads the values "
         "back: one draw per die, a new one per die (checked on every structure).\n\n" +
         t.str() + "\nNot defined by the ngspice models (not drawn): " +
         (un.empty() ? "none" : un) + ".\n";
}

}  // namespace

std::string diesMarkdown(const DiesOptions &opt, const DiesResult &r, const Json &j) {
  std::string md = "# Dies: process and mismatch variation, " + opt.corner + "\n\n" +
                   std::to_string(opt.dies) + " dies of " + std::to_string(opt.structures) +
                   " Rosc/Inv structures (" + std::to_string(opt.stages) + " stages of " +
                   opt.inverter + ", enable " + opt.enable + "), seed " +
                   std::to_string(opt.seed) + ". ngspice CPU " +
                   formatNumber(r.cpu_s, "%.0f") + " s, wall " +
                   formatNumber(r.wall_s, "%.0f") + " s.\n\n";
  return md + paramsSection(j) + "\n" + statisticsSection(j) + "\n" + cornerSection(j) + "\n" +
         methodSection(j);
}

}  // namespace aproscal
