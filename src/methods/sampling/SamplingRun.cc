#include "methods/sampling/SamplingRun.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <set>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "methods/sampling/RawFile.hh"
#include "methods/sampling/Sampling.hh"
#include "spice/MeasureParser.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr double kDelay = 20e-12;  // PULSE delay before the first rise

std::string shortName(const std::string &cell) {
  size_t p = cell.find("lpflow_");
  return p == std::string::npos ? cell : cell.substr(p + 7);
}

// One DUT configuration: a cell, a chain length and what the runs found.
struct Config {
  const Cell *cell = nullptr;
  int n = 1;
  DerivedArc arc;
  std::string tag, dir;
  double vin = 0.0, vout = 0.0, tr = 0.0, tf = 0.0;
  CalibrationPoint longest;
  std::vector<CalibrationPoint> sweep;  // longest first, then the candidates
  std::vector<std::string> raws;        // raw file per candidate
  // Per candidate: slews s1r, s1f, sor, sof and stage delays drK, dfK.
  std::vector<std::map<std::string, double>> slews;
  CalibrationChoice choice;
};

// The arc that carries the data input to the output with the side inputs in
// their pass state; the DUT must be non-inverting.
DerivedArc passArc(const Cell &cell) {
  for (const DerivedArc &a : deriveArcs(cell))
    if (a.isDelay() && a.timing_type == "combinational" && a.timing_sense == "positive_unate" &&
        a.related_pin == "A")
      return a;
  throw Error("cell " + cell.name + " has no non-inverting A -> output arc; the sampling DUT "
              "takes a non-inverting cell: lpflow_clkbufkapwr_2, inputiso0p_1, inputiso1n_1 or "
              "isobufsrc_4");
}

std::vector<std::pair<std::string, std::string>> stagePorts(const Cell &cell,
                                                            const DerivedArc &arc, int k) {
  std::vector<std::pair<std::string, std::string>> m;
  for (const PgPin &pg : cell.pg_pins) m.emplace_back(pg.name, Bench::railNode(pg.name));
  for (const Pin &p : cell.pins) {
    if (p.name == arc.related_pin) m.emplace_back(p.name, "n" + std::to_string(k - 1));
    else if (p.name == arc.pin) m.emplace_back(p.name, "n" + std::to_string(k));
    else m.emplace_back(p.name, "s_" + Bench::railNode(p.name));
  }
  return m;
}

DeckValues chainValues(Bench &bench, const Config &c, const SamplingOptions &opt) {
  const Thresholds &th = bench.thresholds();
  DeckValues v = bench.commonValues(*c.cell);
  v.scalars.erase("tstep");  // the step follows the period (pointRecord)
  v.set("vin", c.vin).set("in_node", "n0").set("out_node", "n" + std::to_string(c.n));
  v.set("vin_th_r", th.input_rise * c.vin).set("vin_th_f", th.input_fall * c.vin);
  v.set("vout_th_r", th.output_rise * c.vout).set("vout_th_f", th.output_fall * c.vout);
  v.set("s1_lo_r", th.slew_lower_rise * c.vout).set("s1_hi_r", th.slew_upper_rise * c.vout);
  v.set("s1_lo_f", th.slew_lower_fall * c.vout).set("s1_hi_f", th.slew_upper_fall * c.vout);
  v.set("r_first", opt.warm_periods + 1);
  std::vector<DeckRecord> sides, stages, periods, links;
  for (const auto &kv : c.arc.side)
    sides.push_back({{"name", "s_" + Bench::railNode(kv.first)},
                     {"node", "s_" + Bench::railNode(kv.first)},
                     {"volts", spiceNumber(kv.second ? bench.pinVoltage(*c.cell,
                                                                         *c.cell->pin(kv.first))
                                                     : 0.0)}});
  const CellNetlist &nl = bench.netlist(c.cell->name);
  for (int k = 1; k <= c.n + 1; ++k)
    stages.push_back({{"k", std::to_string(k)},
                      {"ports", instancePorts(nl, stagePorts(*c.cell, c.arc, k))}});
  for (int k = 1; k <= c.n; ++k)
    links.push_back({{"k", std::to_string(k)},
                     {"a", "n" + std::to_string(k - 1)},
                     {"y", "n" + std::to_string(k)}});
  for (int j = 0; j < opt.window_periods; ++j)
    periods.push_back({{"j", std::to_string(j)},
                       {"r", std::to_string(opt.warm_periods + j + 1)},
                       {"rn", std::to_string(opt.warm_periods + j + 2)}});
  v.setList("sides", sides).setList("stages", stages).setList("periods", periods);
  v.setList("links", links);
  return v;
}

DeckRecord pointRecord(const Bench &bench, const Config &c, const SamplingOptions &opt, int k,
                       double period, const std::string &raw) {
  double tstop = kDelay + (opt.warm_periods + opt.window_periods) * period + c.tr + 0.05 * period;
  return {{"k", std::to_string(k)},
          {"td", spiceNumber(kDelay)},
          {"tr", spiceNumber(c.tr)},
          {"tf", spiceNumber(c.tf)},
          {"pw", spiceNumber(period / 2 - (c.tr + c.tf) / 2)},
          {"per", spiceNumber(period)},
          {"tstep", spiceNumber(period / 200)},
          {"tmax", spiceNumber(std::min(bench.accuracy().tstep, period / 100))},
          {"tstop", spiceNumber(tstop)},
          {"raw", raw}};
}

SpiceJob chainJob(Bench &bench, const Config &c, const SamplingOptions &opt,
                  const std::string &name, const std::vector<double> &periods,
                  std::vector<std::string> *raws) {
  DeckValues v = chainValues(bench, c, opt);
  std::vector<DeckRecord> points;
  for (size_t k = 0; k < periods.size(); ++k) {
    std::string raw = c.dir + "/" + name + "_" + std::to_string(k) + ".raw";
    if (raws) raws->push_back(raw);
    points.push_back(pointRecord(bench, c, opt, static_cast<int>(k), periods[k], raw));
  }
  v.setList("points", points);
  return {c.tag + "_" + name, bench.deck("sampling_chain.sp").fill(v)};
}

// Chain times of one point: the mean over the measured periods.
CalibrationPoint readPoint(const MeasureLog &log, int k, double period, const Config &c,
                           const SamplingOptions &opt, const std::string &deck,
                           std::map<std::string, double> *slews) {
  MeasureContext ctx{deck, c.cell->name, c.arc.id() + " x" + std::to_string(c.n),
                     "period " + formatNumber(period * 1e9, "%.5g") + " ns"};
  CalibrationPoint p;
  p.period = period;
  for (int j = 0; j < opt.window_periods; ++j) {
    std::string s = "_" + std::to_string(j);
    p.trr += requireMeasure(log, k, "trr" + s, ctx) / opt.window_periods;
    p.thh += requireMeasure(log, k, "thh" + s, ctx) / opt.window_periods;
    p.tff += requireMeasure(log, k, "tff" + s, ctx) / opt.window_periods;
    p.tll += requireMeasure(log, k, "tll" + s, ctx) / opt.window_periods;
  }
  if (slews) {
    for (const char *m : {"s1r", "s1f", "sor", "sof"}) (*slews)[m] = requireMeasure(log, k, m, ctx);
    for (int i = 1; i <= c.n; ++i)
      for (std::string m : {"dr", "df"}) {
        m += std::to_string(i);
        (*slews)[m] = requireMeasure(log, k, m, ctx);
      }
  }
  return p;
}

std::vector<double> candidatePeriods(const CalibrationPoint &longest, const SamplingOptions &opt,
                                     double ramp) {
  double d = std::max(longest.trr, longest.tff);
  double bound = 2.0 * (1.0 + opt.margin) * d;  // where min(Thh, Tll) meets the margin
  double hi = std::min(longest.period * opt.period_ratio, 4.0 * bound);
  double lo = std::max(0.8 * bound, 4.0 * ramp);
  std::vector<double> ts;
  for (double t = hi; t >= lo; t *= opt.period_ratio) ts.push_back(t);
  return ts;
}

struct StaChain {
  double trr = 0.0, tff = 0.0;            // per element, s
  double slew1_rise = 0.0, slew1_fall = 0.0;  // first stage's output, s
  std::vector<double> stage_rise, stage_fall;  // per stage, s
  int warnings = 0;
  std::string script;
};

StaChain staChain(const Config &c, const SamplingOptions &opt, const std::string &lib_path) {
  std::string dir = c.dir + "/sta";
  makeDirs(dir);
  writeFileAtomic(dir + "/chain.v", chainVerilog(c.cell->name, c.arc.related_pin, c.arc.pin,
                                                 c.arc.side, c.n));
  std::vector<DeckRecord> stages;
  for (int k = 1; k <= c.n; ++k)
    stages.push_back({{"k", std::to_string(k)},
                      {"from", "u" + std::to_string(k) + "/" + c.arc.related_pin},
                      {"to", "u" + std::to_string(k) + "/" + c.arc.pin}});
  DeckValues v;
  v.set("liberty", lib_path).set("netlist", dir + "/chain.v").set("in_port", "in");
  v.set("slew", formatNumber(opt.slew * 1e9, "%.9g")).setList("stages", stages);
  DeckTemplate tcl(ToolPaths::locate().tcl_dir, "sampling_chain.tcl");
  StaOutput o = runSta(dir, "chain", tcl.fill(v));
  auto dc = parseDcalc(o.text);
  StaChain s;
  s.warnings = o.warnings + o.errors;
  s.script = o.script_path;
  for (int k = 1; k <= c.n; ++k) {
    auto it = dc.find(k);
    if (it == dc.end() || !it->second.count("rise") || !it->second.count("fall"))
      throw Error("OpenSTA reported no rise and fall delay for stage u" + std::to_string(k) +
                  " of the " + c.tag + " chain; read " + o.script_path + " and its log");
    s.trr += it->second.at("rise").delay * 1e-9 / c.n;
    s.tff += it->second.at("fall").delay * 1e-9 / c.n;
    s.stage_rise.push_back(it->second.at("rise").delay * 1e-9);
    s.stage_fall.push_back(it->second.at("fall").delay * 1e-9);
    if (k == 1) {
      s.slew1_rise = it->second.at("rise").slew * 1e-9;
      s.slew1_fall = it->second.at("fall").slew * 1e-9;
    }
  }
  return s;
}

Json rowJson(const ErrorLawRow &r) {
  return Json::object()
      .set("n_samples", static_cast<double>(r.n_samples))
      .set("repeats", r.repeats)
      .set("rms_err_s", r.rms_err)
      .set("predicted_rms_s", r.predicted_rms)
      .set("ratio", r.rms_err / r.predicted_rms)
      .set("max_abs_err_s", r.max_abs_err)
      .set("mean_err_s", r.mean_err)
      .set("worst_ratio", r.worst_ratio)
      .set("beyond_3x", r.beyond_3x)
      .set("rms_err_tff_s", r.rms_err_tff)
      .set("predicted_rms_tff_s", r.predicted_rms_tff)
      .set("worst_ratio_tff", r.worst_ratio_tff);
}

Json timesJson(const StateTimes &t) {
  return Json::object().set("trr_s", t.trr).set("thh_s", t.thh).set("tff_s", t.tff).set("tll_s", t.tll);
}

struct ConfigResult {
  Json json;
  std::string md_row;
  std::vector<ErrorLawRow> rows;
  StateTimes exact, from_raw;
  double period = 0.0, p_rising = 0.0;
  double slope = 0.0, worst_ratio = 0.0, err_sampled = 0.0, err_exact = 0.0;
  double expected_beyond = 0.0;
  double log_p_none = 0.0;  // log P(every repeat within 3x), binomial
  int beyond = 0, trials = 0;
  std::vector<double> scan_worst;  // worst ratio per scanned seed
};

// The timeline of the chosen period's raw file, and the exact times from
// the deck's .measure (mean over the window's periods), per element.
StateTimeline chosenTimeline(const Config &c, const SamplingOptions &opt, const Thresholds &th,
                             ConfigResult *r) {
  size_t ci = static_cast<size_t>(c.choice.index);
  const CalibrationPoint &m = c.sweep[ci + 1];
  const std::string &raw_path = c.raws[ci];
  RawPlot plot = readRawFile(raw_path).front();
  Levels lv{th.input_rise * c.vin, th.input_fall * c.vin, th.output_rise * c.vout,
            th.output_fall * c.vout};
  r->period = m.period;
  StateTimeline tl = stateTimeline(
      plot.vector("time", raw_path), plot.vector("v(n0)", raw_path),
      plot.vector("v(n" + std::to_string(c.n) + ")", raw_path), lv,
      kDelay + opt.warm_periods * m.period, m.period, opt.window_periods, false, raw_path);
  r->exact = {m.trr / c.n, m.thh / c.n, m.tff / c.n, m.tll / c.n};
  r->from_raw = crossingTimes(tl, c.n);
  r->p_rising = m.trr / m.period;
  return tl;
}

// The error law over every N_s, its slope, the 3x count against the
// binomial expectation, and the optional scan over further seeds.
void runErrorLaw(const Config &c, const StateTimeline &tl, const SamplingOptions &opt,
                 ConfigResult *r) {
  auto start = std::chrono::steady_clock::now();
  int total = static_cast<int>(opt.n_samples.size()) * std::max(1, opt.seed_scan);
  for (int s = 0; s < std::max(1, opt.seed_scan); ++s) {
    uint64_t seed = opt.seed + static_cast<uint64_t>(s);
    std::vector<ErrorLawRow> rows;
    for (size_t i = 0; i < opt.n_samples.size(); ++i) {
      rows.push_back(errorLaw(tl, c.n, r->exact, {opt.n_samples[i]}, opt.repeats,
                              seed + 1000003ULL * i).front());
      double t = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
      std::fprintf(stderr, "sampling %s: %d/%d error-law rows, %.1f s\n", c.tag.c_str(),
                   s * static_cast<int>(opt.n_samples.size()) + static_cast<int>(i) + 1, total, t);
    }
    double worst = 0.0;
    for (const ErrorLawRow &row : rows) worst = std::max(worst, row.worst_ratio);
    r->scan_worst.push_back(worst);
    if (s == 0) r->rows = rows;
  }
  std::vector<double> xs, ys;
  for (const ErrorLawRow &row : r->rows) {
    xs.push_back(static_cast<double>(row.n_samples));
    ys.push_back(row.rms_err);
    r->worst_ratio = std::max(r->worst_ratio, row.worst_ratio);
    r->beyond += row.beyond_3x;
    r->trials += row.repeats;
    double q = binomialBeyond(row.n_samples, r->p_rising, 3.0);
    r->expected_beyond += row.repeats * q;
    r->log_p_none += row.repeats * std::log1p(-q);
  }
  r->slope = logLogSlope(xs, ys);
}

Json calibrationJson(const Config &c, const SamplingOptions &opt) {
  Json cal = Json::array();
  for (const CalibrationPoint &q : c.sweep)
    cal.push(Json::object().set("period_s", q.period).set("trr_chain_s", q.trr)
                 .set("thh_chain_s", q.thh).set("tff_chain_s", q.tff).set("tll_chain_s", q.tll));
  return Json::object()
      .set("margin", opt.margin).set("settle_tol", opt.settle_tol)
      .set("longest_period_s", c.longest.period)
      .set("stopped_because", c.choice.reason).set("sweep", cal);
}

Json referenceJson(const Config &c, const ConfigResult &r, const StaChain &sta,
                   const std::string &lib_path) {
  const std::map<std::string, double> &sl = c.slews[static_cast<size_t>(c.choice.index)];
  const ErrorLawRow &big = r.rows.back();
  Json stages = Json::array();
  for (int k = 1; k <= c.n; ++k) {
    std::string i = std::to_string(k);
    stages.push(Json::object().set("stage", k)
                    .set("spice_rise_s", sl.at("dr" + i)).set("sta_rise_s", sta.stage_rise[k - 1])
                    .set("spice_fall_s", sl.at("df" + i)).set("sta_fall_s", sta.stage_fall[k - 1]));
  }
  return Json::object()
      .set("liberty", lib_path).set("sta_script", sta.script).set("sta_warnings", sta.warnings)
      .set("sta_trr_s", sta.trr).set("sta_tff_s", sta.tff)
      .set("sampled_trr_s", big.first_trr).set("sampled_tff_s", big.first_tff)
      .set("sampled_n_samples", static_cast<double>(big.n_samples))
      .set("err_exact_trr", r.exact.trr / sta.trr - 1).set("err_exact_tff", r.exact.tff / sta.tff - 1)
      .set("err_sampled_trr", big.first_trr / sta.trr - 1)
      .set("err_sampled_tff", big.first_tff / sta.tff - 1)
      .set("stages", stages);
}

Json configJson(const Config &c, const SamplingOptions &opt, const Thresholds &th,
                const ConfigResult &r, const StaChain &sta, const std::string &lib_path) {
  const std::map<std::string, double> &sl = c.slews[static_cast<size_t>(c.choice.index)];
  Json rows = Json::array(), scan = Json::array();
  for (const ErrorLawRow &row : r.rows) rows.push(rowJson(row));
  int scan_within = 0;
  for (double w : r.scan_worst) scan.push(w), scan_within += w <= 3.0;
  return Json::object()
      .set("cell", c.cell->name).set("n_elements", c.n)
      .set("input_slew_s", opt.slew).set("input_ramp_s", c.tr)
      .set("period_s", r.period)
      .set("calibration", calibrationJson(c, opt))
      .set("window_periods", opt.window_periods)
      .set("exact_per_element", timesJson(r.exact))
      .set("raw_crossings_per_element", timesJson(r.from_raw))
      .set("raw_minus_measure_trr_s", r.from_raw.trr - r.exact.trr)
      .set("p_rising", r.p_rising)
      .set("rows", rows)
      .set("slope", r.slope)
      .set("worst_ratio_to_predicted", r.worst_ratio)
      .set("beyond_3x", r.beyond).set("trials", r.trials)
      .set("expected_beyond_3x", r.expected_beyond)
      .set("p_all_within_3x", std::exp(r.log_p_none))
      .set("seed_scan", Json::object().set("first_seed", static_cast<double>(opt.seed))
                            .set("worst_ratio_per_seed", scan)
                            .set("seeds_within_3x", scan_within))
      .set("in_chain_slew", Json::object()
                                .set("spice_rise_s", th.libraryTransition(sl.at("s1r"), true))
                                .set("spice_fall_s", th.libraryTransition(sl.at("s1f"), false))
                                .set("sta_rise_s", sta.slew1_rise).set("sta_fall_s", sta.slew1_fall))
      .set("reference", referenceJson(c, r, sta, lib_path));
}

std::string mdRow(const Config &c, const ConfigResult &r, const StaChain &sta) {
  const ErrorLawRow &big = r.rows.back();
  return "| " + shortName(c.cell->name) + " | " + std::to_string(c.n) + " | " +
         formatNumber(r.period * 1e12, "%.1f") + " | " + formatNumber(r.exact.trr * 1e12, "%.3f") + " | " +
         formatNumber(r.exact.tff * 1e12, "%.3f") + " | " + formatNumber(sta.trr * 1e12, "%.3f") + " | " +
         formatNumber(sta.tff * 1e12, "%.3f") + " | " + formatNumber(big.first_trr * 1e12, "%.3f") + " | " +
         formatNumber(100 * (big.first_trr / sta.trr - 1), "%+.2f") + " / " +
         formatNumber(100 * (big.first_tff / sta.tff - 1), "%+.2f") + " | " + formatNumber(r.slope, "%.4f") +
         " | " + formatNumber(r.worst_ratio, "%.3f") + " | " + std::to_string(r.beyond) + " / " +
         formatNumber(r.expected_beyond, "%.2f") + " |\n";
}

// Sampling, error law and reference comparison of one calibrated config.
ConfigResult analyse(const Config &c, const SamplingOptions &opt, const Thresholds &th,
                     const std::string &lib_path) {
  ConfigResult r;
  StateTimeline tl = chosenTimeline(c, opt, th, &r);
  runErrorLaw(c, tl, opt, &r);
  StaChain sta = staChain(c, opt, lib_path);
  const ErrorLawRow &big = r.rows.back();
  r.err_exact = std::max(std::fabs(r.exact.trr / sta.trr - 1), std::fabs(r.exact.tff / sta.tff - 1));
  r.err_sampled =
      std::max(std::fabs(big.first_trr / sta.trr - 1), std::fabs(big.first_tff / sta.tff - 1));
  r.json = configJson(c, opt, th, r, sta, lib_path);
  r.md_row = mdRow(c, r, sta);
  return r;
}

SamplingResult summarize(const std::vector<Config> &configs, const SamplingOptions &opt,
                         const Thresholds &th) {
  SamplingResult out;
  Json cfgs = Json::array();
  double worst = 0.0, err_ref = 0.0, err_exact = 0.0, expected = 0.0, log_p_none = 0.0;
  int beyond = 0, trials = 0;
  out.slope_ok = true;
  std::string table;
  std::vector<double> scan_worst;
  std::vector<ConfigResult> results;
  for (const Config &c : configs) results.push_back(analyse(c, opt, th, opt.reference_lib));
  for (const ConfigResult &r : results) {
    cfgs.push(r.json);
    worst = std::max(worst, r.worst_ratio);
    err_ref = std::max(err_ref, r.err_sampled);
    err_exact = std::max(err_exact, r.err_exact);
    expected += r.expected_beyond;
    log_p_none += r.log_p_none;
    beyond += r.beyond;
    trials += r.trials;
    out.slope_ok = out.slope_ok && std::fabs(r.slope + 0.5) <= 0.05;
    table += r.md_row;
    scan_worst.resize(r.scan_worst.size(), 0.0);
    for (size_t i = 0; i < r.scan_worst.size(); ++i)
      scan_worst[i] = std::max(scan_worst[i], r.scan_worst[i]);
  }
  int scan_within = 0;
  for (double w : scan_worst) scan_within += w <= 3.0;
  out.within_3x = worst <= 3.0;
  const ConfigResult &primary = results.front();
  Json rows = Json::array();
  for (const ErrorLawRow &row : primary.rows) rows.push(rowJson(row));
  out.json = Json::object()
      .set("method", "random sampling (seed 001, Maggioni et al. 2003)")
      .set("corner", opt.corner).set("seed", static_cast<double>(opt.seed))
      .set("repeats", opt.repeats)
      .set("primary", primary.json["cell"].str() + " x" +
                          std::to_string(static_cast<int>(primary.json["n_elements"].number())))
      .set("rows", rows)
      .set("slope", primary.slope)
      .set("slope_bound", "-0.5 +- 0.05").set("slope_ok", out.slope_ok)
      .set("worst_ratio_to_predicted", worst)
      .set("within_3x", out.within_3x)
      .set("beyond_3x", beyond).set("trials", trials)
      .set("expected_beyond_3x", expected)
      .set("p_all_within_3x", std::exp(log_p_none))
      .set("seeds_scanned", static_cast<int>(scan_worst.size()))
      .set("seeds_all_within_3x", scan_within)
      .set("err_vs_reference", err_ref)
      .set("err_vs_reference_exact", err_exact)
      .set("configs", cfgs);
  out.markdown =
      "| cell | N | T ps | Trr ps | Tff ps | STA Trr ps | STA Tff ps | sampled Trr ps (N_s max) | "
      "sampled vs STA % rise / fall | slope | worst err / predicted rms | beyond 3x / expected |\n"
      "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n" + table;
  out.summary = "slope " + formatNumber(primary.slope, "%.4f") + " (all within -0.5 +- 0.05: " +
                (out.slope_ok ? "yes" : "no") + ")\nworst_ratio_to_predicted " +
                formatNumber(worst, "%.3f") + " (" + std::to_string(beyond) + " of " +
                std::to_string(trials) + " repeats beyond 3x; binomial expectation " +
                formatNumber(expected, "%.2f") + ")\nerr_vs_reference " + formatNumber(err_ref, "%.4f") +
                " (exact crossings: " + formatNumber(err_exact, "%.4f") + ")\n";
  if (scan_worst.size() > 1)
    out.summary += "seeds " + std::to_string(opt.seed) + ".." +
                   std::to_string(opt.seed + scan_worst.size() - 1) + ": every repeat within 3x in " +
                   std::to_string(scan_within) + " of " + std::to_string(scan_worst.size()) +
                   " (binomial probability " + formatNumber(std::exp(log_p_none), "%.2f") + ")\n";
  return out;
}

}  // namespace

const std::vector<std::string> &samplingCells() {
  static const std::vector<std::string> cells = {
      "sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso0p_1",
      "sky130_fd_sc_hd__lpflow_inputiso1n_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4"};
  return cells;
}

std::string chainVerilog(const std::string &cell, const std::string &in_pin,
                         const std::string &out_pin, const std::map<std::string, bool> &sides,
                         int n_elements) {
  if (n_elements < 1) throw Error("a sampling chain needs at least one element");
  auto net = [&](int k) {
    if (k == 0) return std::string("in");
    if (k == n_elements) return std::string("out");
    return "n" + std::to_string(k);
  };
  std::string v = "module top (in, out);\n  input in;\n  output out;\n";
  for (int k = 1; k <= n_elements + 1; ++k)
    if (k != n_elements) v += "  wire n" + std::to_string(k) + ";\n";
  for (int k = 1; k <= n_elements + 1; ++k) {
    v += "  " + cell + " u" + std::to_string(k) + " (." + in_pin + "(" + net(k - 1) + ")";
    for (const auto &kv : sides) v += ", ." + kv.first + (kv.second ? "(1'b1)" : "(1'b0)");
    v += ", ." + out_pin + "(" + net(k) + "));\n";
  }
  return v + "endmodule\n";
}

SamplingResult runSampling(const SamplingOptions &options) {
  SamplingOptions opt = options;
  opt.work_dir = absolutePath(opt.work_dir);
  opt.reference_lib = absolutePath(opt.reference_lib);
  if (opt.repeats < 2 || opt.n_samples.size() < 2)
    throw Error("sampling needs at least 2 repeats and 2 sample counts for the error law");
  if (!(opt.period_ratio > 0.0 && opt.period_ratio < 1.0) || !(opt.margin >= 0.0) ||
      opt.window_periods < 1 || opt.warm_periods < 1)
    throw Error("sampling: the period ratio must lie in (0, 1), the margin be >= 0 and the "
                "warm-up and window hold at least one period; check the options");
  KitPaths kit{pdkRoot()};
  Corner corner = Corner::resolve(opt.corner, kit.pdk_root);
  if (corner.kit_lib.empty())
    throw Error("no kit Liberty for corner " + opt.corner + " under " + kit.libDir() +
                "; the header conventions come from it");
  std::set<std::string> wanted(opt.cells.begin(), opt.cells.end());
  Library conv = readLiberty(corner.kit_lib, wanted);
  readLiberty(opt.reference_lib, wanted);  // fails early, naming the file, if absent
  Bench bench(ToolPaths::locate(), corner, Accuracy(), kit.spice(), opt.work_dir, conv);
  const Thresholds &th = bench.thresholds();

  std::vector<Config> configs;
  for (const std::string &name : opt.cells)
    for (int n : opt.stages) {
      if (n < 1) throw Error("chain length " + std::to_string(n) + " is not positive; use --stages 1,4");
      Config c;
      c.cell = conv.cell(name);
      c.n = n;
      c.arc = passArc(*c.cell);
      c.tag = shortName(name) + "_n" + std::to_string(n);
      c.dir = opt.work_dir + "/" + c.tag;
      makeDirs(c.dir);
      c.vin = bench.pinVoltage(*c.cell, *c.cell->pin(c.arc.related_pin));
      c.vout = bench.pinVoltage(*c.cell, *c.cell->pin(c.arc.pin));
      c.tr = th.rampTime(opt.slew, true);
      c.tf = th.rampTime(opt.slew, false);
      configs.push_back(c);
    }

  // Step 1 of the calibration: one long period per config, for the delays.
  std::vector<SpiceJob> jobs;
  for (Config &c : configs)
    jobs.push_back(chainJob(bench, c, opt, "long", {2e-9 + 0.6e-9 * c.n}, nullptr));
  std::vector<SpiceResult> res = bench.runner("sampling").run(jobs, "sampling: long period");
  for (size_t i = 0; i < configs.size(); ++i)
    configs[i].longest = readPoint(parseMeasureLog(res[i].output), 0, 2e-9 + 0.6e-9 * configs[i].n,
                                   configs[i], opt, res[i].deck_path, nullptr);
  // Step 2: shrink T over a geometric sweep; keep the shortest that passes.
  jobs.clear();
  std::vector<std::vector<double>> periods;
  for (Config &c : configs) {
    periods.push_back(candidatePeriods(c.longest, opt, std::max(c.tr, c.tf)));
    jobs.push_back(chainJob(bench, c, opt, "sweep", periods.back(), &c.raws));
  }
  res = bench.runner("sampling").run(jobs, "sampling: period sweep");
  for (size_t i = 0; i < configs.size(); ++i) {
    Config &c = configs[i];
    MeasureLog log = parseMeasureLog(res[i].output);
    c.sweep.push_back(c.longest);
    for (size_t k = 0; k < periods[i].size(); ++k) {
      c.slews.emplace_back();
      c.sweep.push_back(readPoint(log, static_cast<int>(k), periods[i][k], c, opt,
                                  res[i].deck_path, &c.slews.back()));
    }
    c.choice = choosePeriod(c.sweep, opt.margin, opt.settle_tol);
    if (c.choice.index < 1)
      throw Error("calibration of " + c.tag + " kept no swept period (" + c.choice.reason +
                  "); read " + res[i].deck_path + " and widen --margin or the sweep");
    c.choice.index -= 1;  // index into the candidates (sweep[0] is the longest)
  }
  return summarize(configs, opt, th);
}

}  // namespace aproscal
