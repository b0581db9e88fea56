#include "mc/MonteCarlo.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "char/Characterizer.hh"
#include "fit/Distributions.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "mc/Lvf.hh"
#include "mc/McBench.hh"
#include "mc/McChecks.hh"
#include "report/Stats.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"

#include <regex>
#include <sstream>

namespace aproscal {

namespace {

// Stats per arc, table, point.
using McStats = std::vector<std::array<std::vector<PointStats>, 4>>;

// nominal[arc][point][table]; samples[sample][arc][point][table].
McStats statistics(const std::vector<McArcValues> &nominal,
                   const std::vector<std::vector<McArcValues>> &samples) {
  McStats st(nominal.size());
  for (size_t b = 0; b < nominal.size(); ++b)
    for (size_t t = 0; t < 4; ++t)
      for (size_t k = 0; k < nominal[b].size(); ++k) {
        std::vector<double> x;
        for (const auto &s : samples) x.push_back(s[b][k][t]);
        st[b][t].push_back(pointStats(x, nominal[b][k][t]));
      }
  return st;
}

// The arcs grouped by cell, keeping their order, and each group's first
// index in `arcs`.
std::vector<std::pair<size_t, std::vector<McArc>>> byCell(const std::vector<McArc> &arcs) {
  std::vector<std::pair<size_t, std::vector<McArc>>> out;
  for (size_t k = 0; k < arcs.size(); ++k) {
    if (out.empty() || out.back().second.front().cell != arcs[k].cell)
      out.push_back({k, {}});
    out.back().second.push_back(arcs[k]);
  }
  return out;
}

// The seed of sample k of the c-th cell. The same seed draws the same
// normal numbers in the same order, so cells sharing a seed would share
// their transistors' draws; each cell's samples take their own stretch of
// seeds (cells are different instances).
long cellSeed(long seed, int k, size_t c) { return seed + k + 100003L * static_cast<long>(c); }

// Runs `n` samples (or the nominal when n = 0) of every cell; values per
// sample, per arc in `arcs` order.
std::vector<std::vector<McArcValues>> runSamples(Bench &bench, const Library &lib,
                                                 const std::vector<McArc> &arcs,
                                                 const std::string &section, long seed, int n,
                                                 const std::string &label) {
  auto groups = byCell(arcs);
  std::vector<SpiceJob> jobs;
  int count = std::max(n, 1);
  for (int k = 0; k < count; ++k)
    for (size_t c = 0; c < groups.size(); ++c) {
      const auto &g = groups[c];
      char name[64];
      std::snprintf(name, sizeof name, "%s_%04d_", label.c_str(), k);
      jobs.push_back(mcCellJob(bench, lib, g.second, section, cellSeed(seed, k, c),
                               name + g.second.front().cell.substr(16)));
    }
  std::vector<SpiceResult> res = bench.runner(label).run(jobs, "monte carlo " + label);
  std::vector<std::vector<McArcValues>> out(static_cast<size_t>(count),
                                            std::vector<McArcValues>(arcs.size()));
  size_t r = 0;
  for (int k = 0; k < count; ++k)
    for (const auto &g : groups) {
      std::vector<McArcValues> v = readMcCell(bench, lib, g.second, res[r++]);
      for (size_t a = 0; a < v.size(); ++a) out[static_cast<size_t>(k)][g.first + a] = v[a];
    }
  return out;
}

TimingArc &arcOf(Library &lib, const McArc &b) {
  Pin *p = lib.cell(b.cell)->pin(b.arc.pin);
  for (TimingArc &t : p->timing)
    if (t.id(b.arc.pin) == b.arc.id()) return t;
  throw Error("library has no arc " + b.arc.id() + " on " + b.cell);
}

// The playback targets: a few arcs (the smallest inverter, the isolation
// buffer's enable arc, the latch's data arc) at one inner grid point, their
// two delay tables.
struct Target {
  size_t bench, i, j, table;
};

std::vector<Target> playbackTargets(const std::vector<McArc> &benches) {
  std::vector<Target> out;
  auto find = [&](const std::string &cell, const std::string &arc) -> long {
    for (size_t b = 0; b < benches.size(); ++b)
      if (benches[b].cell.find(cell) != std::string::npos && benches[b].arc.id() == arc)
        return static_cast<long>(b);
    return -1;
  };
  const std::pair<const char *, const char *> picks[] = {
      {"clkinvkapwr_1", "A->Y"}, {"isobufsrc_4", "SLEEP->X"}, {"inputisolatch_1", "D->Q"}};
  for (const auto &p : picks) {
    long b = find(p.first, p.second);
    if (b < 0) continue;
    for (size_t t : {size_t{0}, size_t{2}}) out.push_back({static_cast<size_t>(b), 3, 3, t});
  }
  return out;
}

Json arcsJson(const std::vector<McArc> &benches, const McStats &st,
              const std::vector<std::array<bool, 4>> &split, const Json &check_arcs) {
  Json arcs = Json::array();
  for (size_t k = 0; k < check_arcs.size(); ++k) arcs.push(check_arcs[k]);
  for (size_t b = 0; b < benches.size(); ++b)
    for (size_t t = 0; t < 4; ++t) {
      std::vector<double> sig, rel, shift;
      for (const PointStats &p : st[b][t]) {
        sig.push_back(p.sigma);
        rel.push_back(p.sigma / std::fabs(p.mean));
        shift.push_back(p.shift / std::fabs(p.nominal));
      }
      arcs.push(Json::object()
                    .set("cell", benches[b].cell)
                    .set("arc", benches[b].arc.id())
                    .set("table", kDelayTables[t])
                    .set("sigma_type", split[b][t] ? "early/late" : "early_and_late")
                    .set("sigma_median_s", median(sig))
                    .set("sigma_over_mean_median", median(rel))
                    .set("sigma_over_mean_min", minOf(rel))
                    .set("sigma_over_mean_max", maxOf(rel))
                    .set("mean_shift_rel_median", median(shift)));
    }
  return arcs;
}

// Report digits: sigmas in ps to 0.001, percentages to 0.01.
constexpr const char *kPsDigits = "%.3f";
constexpr const char *kPctDigits = "%.2f";

std::string sigmaMarkdown(const McOptions &opt, const std::vector<McArc> &benches,
                          const McStats &st, const std::vector<std::array<bool, 4>> &split) {
  std::string md = "# Monte Carlo (mismatch, " + opt.corner + ")\n\n" +
                   std::to_string(opt.samples) + " samples, seeds " + std::to_string(opt.seed) +
                   ".." + std::to_string(opt.seed + opt.samples - 1) +
                   ", section `tt_mm` (MC_MM_SWITCH=1): per sample and cell one deck holds "
                   "every delay arc and grid point of the cell under one mismatch draw (`setseed`, "
                   "one `reset`); each cell takes its own stretch of seeds.\n\n"
                   "## sigma / mean over the grid, per arc\n\n";
  MarkdownTable t({"cell", "arc", "table", "sigma type", "median %", "min %", "max %",
                   "mean shift %"});
  for (size_t b = 0; b < benches.size(); ++b)
    for (size_t k = 0; k < 4; ++k) {
      std::vector<double> rel, shift;
      for (const PointStats &p : st[b][k]) {
        rel.push_back(p.sigma / std::fabs(p.mean));
        shift.push_back(p.shift / std::fabs(p.nominal));
      }
      t.row({shortCellName(benches[b].cell), benches[b].arc.id(), kDelayTables[k],
             split[b][k] ? "early, late" : "early_and_late",
             formatNumber(100 * median(rel), kPctDigits), formatNumber(100 * minOf(rel), kPctDigits),
             formatNumber(100 * maxOf(rel), kPctDigits),
             formatNumber(100 * median(shift), kPctDigits)});
    }
  return md + t.str();
}

std::string mcPlaybackMarkdown(const McOptions &opt, const Json &playback, bool within,
                               const Json &fault) {
  std::string md =
      "\n## Playback: independent Monte Carlo, " + std::to_string(opt.playback_samples) +
      " samples, other seeds\n\nEach table sigma's chi-square interval (" +
      std::to_string(opt.samples - 1) + " degrees of freedom) at " +
      formatNumber(100 * playback["confidence_per_check"].number(), kPctDigits) +
      " % per check, " +
      formatNumber(100 * opt.confidence, "%.0f") +
      " % for the family of checks together (Sidak).\n\n";
  MarkdownTable t({"cell", "arc", "table", "slew ns", "load pF", "table sigma ps", "interval ps",
                   "playback sigma ps", "inside"});
  const Json &rows = playback["rows"];
  for (size_t r = 0; r < rows.size(); ++r) {
    const Json &x = rows[r];
    t.row({shortCellName(x["cell"].str()), x["arc"].str(), x["table"].str(),
           formatNumber(x["slew_s"].number() * 1e9, "%.4g"),
           formatNumber(x["load_f"].number() * 1e12, "%.4g"),
           formatPs(x["table_sigma_s"].number(), kPsDigits),
           formatPs(x["ci_low_s"].number(), kPsDigits) + " .. " +
               formatPs(x["ci_high_s"].number(), kPsDigits),
           formatPs(x["playback_sigma_s"].number(), kPsDigits),
           x["within"].boolean() ? "yes" : "NO"});
  }
  return md + t.str() + "\nAll inside: " + (within ? "yes" : "NO") + ".\n\n" +
         "Planted fault: " + fault["table"].str() + " scaled by 1000: playback sigma " +
         formatPs(fault["playback_sigma_s"].number(), kPsDigits) + " ps against an interval " +
         formatPs(fault["ci_low_s"].number(), "%.4g") + " .. " +
         formatPs(fault["ci_high_s"].number(), "%.4g") + " ps: " +
         (fault["caught"].boolean() ? "caught by value" : "NOT caught") + ".\n";
}

// A pulse width's line: which data value set the samples' widths.
std::string pulseSetsLine(const Json &c) {
  double ones = 0, zeros = 0;
  for (size_t k = 0; k < c["store_1_sets"].size(); ++k) {
    ones += c["store_1_sets"][k].number();
    zeros += c["store_0_sets"][k].number();
  }
  return "- " + c["arc"].str() + " " + c["table"].str() + ": storing a 1 sets " +
         formatNumber(ones, "%.0f") + " and storing a 0 " + formatNumber(zeros, "%.0f") +
         " of the samples' grid points; " +
         formatNumber(c["candidate_runs_not_setting"].number(), "%.0f") + " of " +
         formatNumber(c["candidate_runs"].number(), "%.0f") +
         " candidate runs went to the data value that did not set the point\n";
}

std::string checksMarkdown(const Json &check_arcs, int check_samples) {
  MarkdownTable t({"check", "table", "sigma type", "median ps", "min ps", "max ps"});
  std::string pulses;
  for (size_t k = 0; k < check_arcs.size(); ++k) {
    const Json &c = check_arcs[k];
    t.row({c["arc"].str(), c["table"].str(), c["sigma_type"].str(),
           formatPs(c["sigma_median_s"].number(), kPsDigits),
           formatPs(c["sigma_min_s"].number(), kPsDigits),
           formatPs(c["sigma_max_s"].number(), kPsDigits)});
    if (c.has("store_1_sets")) pulses += pulseSetsLine(c);
  }
  if (!pulses.empty())
    pulses = "\nA pulse width per sample is the larger over the two data values, as its "
             "nominal table:\n\n" + pulses;
  return "\n## Timing checks of the latch and flop (sigma per grid point, " +
         std::to_string(check_samples) + " samples)\n\n" + t.str() + pulses;
}

std::string pocvMarkdown(const McOptions &opt, double pocv_rise, double pocv_fall) {
  return "\nOpenSTA (POCV mode) reads the LVF library silently and times the chain_all "
         "path in -> u8/D with a sigma of " + formatPs(pocv_rise, kPsDigits) +
         " ps (input rising) and " + formatPs(pocv_fall, kPsDigits) +
         " ps (falling): arrival at quantile 1 less arrival at quantile 0" +
         (opt.cells.empty() ? std::string(".\n")
                            : std::string("; only the --cells sample carries sigma "
                                          "tables, the other cells add none.\n"));
}

// One check table's JSON row: nominal and per-sample values, sigma summary.
Json checkArcJson(const std::string &cell, const McCheckTable &t,
                  const std::vector<PointStats> &pts, bool skewed, int check_samples) {
  std::vector<double> sig;
  for (const PointStats &p : pts) sig.push_back(p.sigma);
  Json nominal = Json::array(), per_sample = Json::array();
  for (double v : t.nominal.values) nominal.push(v);
  for (const auto &smp : t.samples) {
    Json row = Json::array();
    for (double v : smp) row.push(v);
    per_sample.push(row);
  }
  Json out = Json::object().set("cell", cell).set("arc", t.pin + " " + t.timing_type)
      .set("nominal_s", nominal).set("samples_s", per_sample)
      .set("table", t.table).set("samples", check_samples)
      .set("sigma_type", skewed ? "early/late" : "early_and_late")
      .set("sigma_median_s", median(sig)).set("sigma_min_s", minOf(sig))
      .set("sigma_max_s", maxOf(sig)).set("candidate_runs", t.runs);
  if (t.store_1_sets.empty()) return out;
  // A pulse width: per point, how many samples each data value set.
  Json ones = Json::array(), zeros = Json::array();
  for (size_t k = 0; k < t.store_1_sets.size(); ++k) {
    ones.push(t.store_1_sets[k]);
    zeros.push(t.store_0_sets[k]);
  }
  return out.set("store_1_sets", ones).set("store_0_sets", zeros)
      .set("candidate_runs_not_setting", t.runs_losing);
}

// The latch checks' Monte Carlo: sigma tables added to `lvf`; one JSON row
// per check table.
Json addCheckSigmas(Bench &bench, const Library &lib, Library &lvf, int check_samples,
                    long seed, const std::vector<std::string> &kinds) {
  Json check_arcs = Json::array();
  for (size_t ci = 0; ci < lib.cells.size(); ++ci) {
    const Cell &c = lib.cells[ci];
    for (const McCheckTable &t :
         runMcChecks(bench, c, check_samples, cellSeed(seed, 0, ci), kCheckResolution, kinds)) {
      std::vector<PointStats> pts;
      for (size_t k = 0; k < t.nominal.values.size(); ++k) {
        std::vector<double> x;
        for (const auto &s : t.samples) x.push_back(s[k]);
        pts.push_back(pointStats(x, t.nominal.values[k]));
      }
      bool skewed = skewedTable(pts, check_samples);
      for (TimingArc &a : lvf.cell(c.name)->pin(t.pin)->timing)
        if (a.timing_type == t.timing_type) addSigmaTables(a, t.table, pts, skewed);
      check_arcs.push(checkArcJson(c.name, t, pts, skewed, check_samples));
    }
  }
  return check_arcs;
}

// The delay arcs' sigma tables added to `lvf`; per arc and table, whether
// the table is split early/late.
std::vector<std::array<bool, 4>> addArcSigmas(Library &lvf, const std::vector<McArc> &benches,
                                              const McStats &st, int samples) {
  std::vector<std::array<bool, 4>> split(benches.size());
  for (size_t b = 0; b < benches.size(); ++b)
    for (size_t t = 0; t < 4; ++t) {
      split[b][t] = skewedTable(st[b][t], samples);
      addSigmaTables(arcOf(lvf, benches[b]), kDelayTables[t], st[b][t], split[b][t]);
    }
  return split;
}

struct McPlayback {
  Json json;   // samples, confidence, rows
  Json fault;  // the planted fault
  bool within = true;
};

// Playback's JSON row of one target.
Json playbackRow(const McArc &b, const Target &t, const SigmaCheck &c) {
  return Json::object().set("cell", b.cell).set("arc", b.arc.id())
      .set("table", kDelayTables[t.table]).set("slew_s", b.slews[t.i])
      .set("load_f", b.loads[t.j]).set("table_sigma_s", c.table_sigma)
      .set("ci_low_s", c.ci_low).set("ci_high_s", c.ci_high)
      .set("playback_sigma_s", c.playback_sigma).set("within", c.within);
}

// Planted fault: the first target's sigma table scaled by 1000.
Json plantedFault(const SigmaCheck &first, double first_playback, int samples,
                  double per_check, const McArc &b, const Target &t) {
  SigmaCheck bad = checkSigma(first.table_sigma * 1000.0, samples, first_playback, per_check);
  return Json::object()
      .set("table", std::string(sigmaTableName(kDelayTables[t.table])) + " of " +
                        shortCellName(b.cell) + " " + b.arc.id())
      .set("table_sigma_s", bad.table_sigma).set("ci_low_s", bad.ci_low)
      .set("ci_high_s", bad.ci_high).set("playback_sigma_s", bad.playback_sigma)
      .set("caught", !bad.within).set("by", "value");
}

// Playback by an independent Monte Carlo of the targets' points.
McPlayback runPlayback(Bench &bench, const Library &lib, const McOptions &opt,
                     const std::vector<McArc> &benches, const McStats &st) {
  std::vector<Target> targets = playbackTargets(benches);
  if (targets.empty())
    throw Error("the playback needs clkinvkapwr_1, isobufsrc_4 or inputisolatch_1 among the "
                "Monte Carlo cells; add one to --cells");
  std::vector<SpiceJob> pjobs;
  for (size_t k = 0; k < targets.size(); k += 2)
    pjobs.push_back(mcPointJob(bench, lib, benches[targets[k].bench], targets[k].i, targets[k].j,
                               opt.playback_seed + static_cast<long>(k) * 7919,
                               opt.playback_samples, "playback_" + std::to_string(k / 2)));
  std::vector<SpiceResult> pres = bench.runner("playback").run(pjobs, "monte carlo playback");
  std::vector<PlaybackSigmas> sigmas;
  for (size_t k = 0; k < targets.size(); ++k) {
    const Target &t = targets[k];
    const McArc &b = benches[t.bench];
    McArcValues pv = readMcPoint(bench, lib, b, pres[k / 2], opt.playback_samples);
    std::vector<double> x;
    for (const auto &s : pv) x.push_back(s[t.table]);
    size_t point = t.i * b.loads.size() + t.j;
    sigmas.push_back({st[t.bench][t.table][point].sigma, stddev(x)});
  }
  PlaybackVerdict v = judgePlayback(sigmas, opt.samples, opt.confidence);
  McPlayback pb;
  pb.within = v.within;
  Json rows = Json::array();
  for (size_t k = 0; k < targets.size(); ++k)
    rows.push(playbackRow(benches[targets[k].bench], targets[k], v.checks[k]));
  pb.json = Json::object().set("samples", opt.playback_samples)
                .set("confidence_family", opt.confidence)
                .set("confidence_per_check", v.per_check).set("rows", rows);
  pb.fault = plantedFault(v.checks[0], v.checks[0].playback_sigma, opt.samples, v.per_check,
                          benches[targets[0].bench], targets[0]);
  return pb;
}

}  // namespace

PocvPath chainAllPocvPath(const std::string &cases_dir) {
  PocvPath p;
  p.netlist = cases_dir + "/chain_all.v";
  p.design = "chain_all";
  p.from = "[get_ports in]";
  p.to = "[get_pins u8/D]";
  p.cases = {{"sleep", 0}, {"sleep_b", 1}, {"en", 1}};
  return p;
}

double pocvPathSigma(const std::string &tcl_dir, const std::string &lvf_path,
                     const PocvPath &path, const std::string &work_dir, bool rise) {
  DeckValues v;
  v.set("liberty", absolutePath(lvf_path)).set("netlist", absolutePath(path.netlist));
  v.set("design", path.design).set("from", path.from).set("to", path.to);
  v.set("input_transition", formatNumber(path.input_transition_ns, "%.10g"));
  v.set("load", formatNumber(path.load_pf, "%.10g"));
  std::vector<DeckRecord> cases;
  for (const auto &c : path.cases)
    cases.push_back({{"port", c.first}, {"level", std::to_string(c.second)}});
  v.setList("cases", cases);
  v.set("edge", rise ? "rise" : "fall");
  v.setList("quantiles", {{{"value", "0"}}, {{"value", "1"}}});
  StaOutput o = runSta(absolutePath(work_dir), std::string("pocv_") + (rise ? "rise" : "fall"),
                       DeckTemplate(tcl_dir, "mc_pocv.tcl").fill(v));
  if (o.warnings + o.errors > 0)
    throw Error("OpenSTA warned reading the LVF library; read " + o.script_path);
  std::regex arr(R"(^\s*([-0-9.]+)\s+data arrival time)");
  std::vector<double> a;
  std::istringstream in(o.text);
  std::smatch m;
  for (std::string l; std::getline(in, l);)
    if (std::regex_search(l, m, arr)) a.push_back(std::stod(m[1]) * 1e-9);
  if (a.size() != 2)
    throw Error("OpenSTA reported " + std::to_string(a.size()) + " arrivals for the POCV path; read " +
                o.script_path);
  return a[1] - a[0];
}

SigmaCheck checkSigma(double table_sigma, int n_table, double playback_sigma,
                      double confidence) {
  SigmaCheck c;
  c.table_sigma = table_sigma;
  c.playback_sigma = playback_sigma;
  SigmaInterval ci = sigmaConfidenceInterval(table_sigma, n_table, confidence);
  c.ci_low = ci.low;
  c.ci_high = ci.high;
  c.within = playback_sigma >= ci.low && playback_sigma <= ci.high;
  return c;
}

PlaybackVerdict judgePlayback(const std::vector<PlaybackSigmas> &sigmas, int n_table,
                              double family_confidence) {
  if (sigmas.empty())
    throw Error("judgePlayback: no playback checks to judge; pass at least one table sigma "
                "with its playback sigma");
  PlaybackVerdict v;
  v.per_check = std::pow(family_confidence, 1.0 / static_cast<double>(sigmas.size()));
  for (const PlaybackSigmas &s : sigmas) {
    v.checks.push_back(checkSigma(s.table_sigma, n_table, s.playback_sigma, v.per_check));
    v.within = v.within && v.checks.back().within;
  }
  return v;
}

McResult runMonteCarlo(const McOptions &opt) {
  if (opt.samples < 2) throw Error("Monte Carlo needs at least 2 samples; use --samples N");
  Library lib = readLiberty(opt.lib_path, {opt.cells.begin(), opt.cells.end()});
  KitPaths kit{pdkRoot()};
  Corner corner = Corner::resolve(opt.corner, kit.pdk_root);
  Bench bench(ToolPaths::locate(), corner, opt.accuracy, kit.spice(), opt.out_dir + "/work", lib);
  int check_samples = opt.check_samples > 0 ? opt.check_samples : opt.samples;
  std::vector<McArc> benches = mcArcs(lib);
  std::vector<McArcValues> nominal =
      runSamples(bench, lib, benches, corner.section, opt.seed, 0, "nominal").front();
  std::vector<std::vector<McArcValues>> samples =
      runSamples(bench, lib, benches, corner.section + "_mm", opt.seed, opt.samples, "sample");
  McStats st = statistics(nominal, samples);

  // The LVF library holds every cell of the nominal one, so a design of all
  // of them links; with --cells only the sampled cells carry sigma tables.
  Library lvf = opt.cells.empty() ? lib : readLiberty(opt.lib_path);
  lvf.name = lib.name + "_lvf";
  std::vector<std::array<bool, 4>> split = addArcSigmas(lvf, benches, st, opt.samples);
  Json check_arcs = addCheckSigmas(bench, lib, lvf, check_samples, opt.seed, opt.check_kinds);
  McResult r;
  r.lvf_path = opt.out_dir + "/" + lvf.name + ".lib";
  writeLibertyFile(lvf, r.lvf_path);

  McPlayback pb = runPlayback(bench, lib, opt, benches, st);
  r.playback_within_ci = pb.within;
  PocvPath chain = chainAllPocvPath(bench.tools().cases_dir);
  double pocv_rise = pocvPathSigma(bench.tools().tcl_dir, r.lvf_path, chain, opt.out_dir, true);
  double pocv_fall = pocvPathSigma(bench.tools().tcl_dir, r.lvf_path, chain, opt.out_dir, false);
  r.json = Json::object()
               .set("library", opt.lib_path)
               .set("pocv_path_sigma_rise_s", pocv_rise)
               .set("pocv_path_sigma_fall_s", pocv_fall)
               .set("lvf_library", r.lvf_path)
               .set("sigma_cells", static_cast<double>(lib.cells.size()))
               .set("samples", opt.samples)
               .set("check_samples", check_samples)
               .set("reltol", opt.accuracy.reltol)
               .set("seeds", Json::array().push(static_cast<double>(opt.seed))
                                 .push(static_cast<double>(opt.seed + opt.samples - 1)))
               .set("section", corner.section + "_mm")
               .set("arcs", arcsJson(benches, st, split, check_arcs))
               .set("playback_within_ci", r.playback_within_ci)
               .set("playback", pb.json)
               .set("fault_sigma_x1000", pb.fault);
  r.markdown = sigmaMarkdown(opt, benches, st, split) +
               mcPlaybackMarkdown(opt, pb.json, pb.within, pb.fault) +
               checksMarkdown(check_arcs, check_samples) +
               pocvMarkdown(opt, pocv_rise, pocv_fall);
  return r;
}

}  // namespace aproscal
