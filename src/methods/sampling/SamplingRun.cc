// The random-sampling study's runs: the DUT chain's decks (each point's
// raw file written at an absolute path under the work folder), the period
// calibration, the sampling in C++ and the report.
#include "methods/sampling/SamplingRun.hh"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <set>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "methods/sampling/RawFile.hh"
#include "methods/sampling/Sampling.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "sta/Sta.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr double kDelay = 20e-12;  // PULSE delay before the first rise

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
  return Bench::portMap(cell, [&](const Pin &p) {
    if (p.name == arc.related_pin) return "n" + std::to_string(k - 1);
    if (p.name == arc.pin) return "n" + std::to_string(k);
    return "s_" + Bench::railNode(p.name);
  });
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
  StepCap("sampling_chain.sp").addRecords(points, bench.accuracy().tstep).set(v);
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
  std::string script;
};

// The chain through OpenSTA (runDcalc: a warning is an error); point k is
// stage u{k+1}.
StaChain staChain(const Config &c, const SamplingOptions &opt, const std::string &lib_path) {
  std::string dir = c.dir + "/sta";
  makeDirs(dir);
  writeFileAtomic(dir + "/chain.v", chainVerilog(c.cell->name, c.arc.related_pin, c.arc.pin,
                                                 c.arc.side, c.n));
  std::vector<DeckRecord> stages;
  for (int k = 1; k <= c.n; ++k)
    stages.push_back({{"k", std::to_string(k - 1)},
                      {"from", "u" + std::to_string(k) + "/" + c.arc.related_pin},
                      {"to", "u" + std::to_string(k) + "/" + c.arc.pin}});
  DeckValues v;
  v.set("liberty", lib_path).set("netlist", dir + "/chain.v").set("in_port", "in");
  v.set("slew", formatNumber(opt.slew * 1e9, "%.9g")).setList("stages", stages);
  DeckTemplate tcl(ToolPaths::locate().tcl_dir, "sampling_chain.tcl");
  DcalcRun run = runDcalc(dir, "chain", tcl.fill(v), c.n, [&](int k) {
    return "stage u" + std::to_string(k + 1) + " of the " + c.tag + " chain";
  });
  StaChain s;
  s.script = run.script_path;
  for (const DcalcPoint &p : run.points) {
    s.trr += p.rise_delay / c.n;
    s.tff += p.fall_delay / c.n;
    s.stage_rise.push_back(p.rise_delay);
    s.stage_fall.push_back(p.fall_delay);
  }
  s.slew1_rise = run.points.front().rise_slew;
  s.slew1_fall = run.points.front().fall_slew;
  return s;
}

Json errorLawRowJson(const ErrorLawRow &r) {
  return Json::object()
      .set("n_samples", static_cast<double>(r.n_samples))
      .set("repeats", r.repeats)
      .set("rms_err_s", r.rms_err)
      .set("predicted_rms_s", r.predicted_rms)
      .set("rms_ratio", r.rmsRatio())
      .set("max_abs_err_s", r.max_abs_err)
      .set("mean_err_s", r.mean_err)
      .set("worst_ratio", r.worst_ratio)
      .set("exceed_3x", r.exceed_3x)
      .set("p_exceed_3x", r.p_exceed_3x)
      .set("exceed_3x_expected", r.exceed_3x_expected)
      .set("exceed_3x_p_value", r.exceed_3x_p_value)
      .set("rms_err_tff_s", r.rms_err_tff)
      .set("predicted_rms_tff_s", r.predicted_rms_tff)
      .set("worst_ratio_tff", r.worst_ratio_tff);
}

Json timesJson(const StateTimes &t) {
  return Json::object()
      .set("trr_s", t.trr).set("thh_s", t.thh).set("tff_s", t.tff).set("tll_s", t.tll);
}

struct ConfigResult {
  Json json;
  std::vector<std::string> md_cells;
  std::vector<ErrorLawRow> rows;
  StateTimes exact, from_raw;
  double period = 0.0, p_rising = 0.0;
  double slope = 0.0;
  // Against the reference (x / reference - 1): sampled at the largest N_s, exact.
  double err_trr = 0.0, err_tff = 0.0, err_exact_trr = 0.0, err_exact_tff = 0.0;
  LawFigures law;
  std::vector<LawFigures> scan;  // per scanned seed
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

// The error law over every N_s, its slope, the acceptance figures, and the
// optional scan over further seeds.
void runErrorLaw(const Config &c, const StateTimeline &tl, const SamplingOptions &opt,
                 ConfigResult *r) {
  auto start = std::chrono::steady_clock::now();
  int seeds = std::max(1, opt.seed_scan), per_seed = static_cast<int>(opt.n_samples.size());
  for (int s = 0; s < seeds; ++s) {
    uint64_t seed = opt.seed + static_cast<uint64_t>(s);
    std::vector<ErrorLawRow> rows;
    for (size_t i = 0; i < opt.n_samples.size(); ++i) {
      rows.push_back(errorLaw(tl, c.n, r->exact, {opt.n_samples[i]}, opt.repeats,
                              seed + 1000003ULL * i).front());
      double t = secondsSince(start);
      std::fprintf(stderr, "sampling %s: %d/%d error-law rows, %.1f s\n", c.tag.c_str(),
                   s * per_seed + static_cast<int>(i) + 1, seeds * per_seed, t);
    }
    r->scan.push_back(lawFigures(rows));
    if (s == 0) r->rows = rows;
  }
  r->law = r->scan.front();
  r->slope = errorLawSlope(r->rows);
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
      .set("liberty", lib_path).set("sta_script", sta.script)
      .set("sta_trr_s", sta.trr).set("sta_tff_s", sta.tff)
      .set("sampled_trr_s", big.first_trr).set("sampled_tff_s", big.first_tff)
      .set("sampled_n_samples", static_cast<double>(big.n_samples))
      .set("err_exact_trr", r.err_exact_trr).set("err_exact_tff", r.err_exact_tff)
      .set("err_sampled_trr", r.err_trr).set("err_sampled_tff", r.err_tff)
      .set("stages", stages);
}

Json seedScanJson(const ConfigResult &r, const SamplingOptions &opt) {
  Json rms = Json::array(), exceed = Json::array(), p = Json::array();
  for (const LawFigures &f : r.scan)
    rms.push(f.worst_rms_ratio), exceed.push(f.exceed.count), p.push(f.exceed.p_value);
  return Json::object()
      .set("first_seed", static_cast<double>(opt.seed))
      .set("worst_rms_ratio_per_seed", rms)
      .set("exceed_3x_per_seed", exceed)
      .set("exceed_3x_p_value_per_seed", p)
      .set("exceed_3x_expected_per_seed", r.law.exceed.expected);
}

Json configJson(const Config &c, const SamplingOptions &opt, const Thresholds &th,
                const ConfigResult &r, const StaChain &sta, const std::string &lib_path) {
  const std::map<std::string, double> &sl = c.slews[static_cast<size_t>(c.choice.index)];
  Json rows = Json::array();
  for (const ErrorLawRow &row : r.rows) rows.push(errorLawRowJson(row));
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
      .set("worst_rms_ratio", r.law.worst_rms_ratio)
      .set("worst_ratio_to_predicted", r.law.worst_ratio)
      .set("exceed_3x", r.law.exceed.count).set("trials", r.law.exceed.trials)
      .set("exceed_3x_expected", r.law.exceed.expected)
      .set("exceed_3x_p_value", r.law.exceed.p_value)
      .set("seed_scan", seedScanJson(r, opt))
      .set("in_chain_slew", Json::object()
                                .set("spice_rise_s", th.libraryTransition(sl.at("s1r"), true))
                                .set("spice_fall_s", th.libraryTransition(sl.at("s1f"), false))
                                .set("sta_rise_s", sta.slew1_rise).set("sta_fall_s", sta.slew1_fall))
      .set("reference", referenceJson(c, r, sta, lib_path));
}

const std::vector<std::string> &configHeader() {
  static const std::vector<std::string> h = {
      "cell", "N", "T ps", "Trr ps", "Tff ps", "STA Trr ps", "STA Tff ps",
      "sampled Trr ps (N_s max)", "sampled vs STA % rise / fall", "slope",
      "worst rms / predicted rms", "exceed 3x / expected (p-value)",
      "per-repeat max |err| / predicted rms"};
  return h;
}

std::vector<std::string> configCells(const Config &c, const ConfigResult &r,
                                     const StaChain &sta) {
  const ErrorLawRow &big = r.rows.back();
  return {bareCellName(c.cell->name), std::to_string(c.n), formatPs(r.period, "%.1f"),
          formatPs(r.exact.trr, "%.3f"), formatPs(r.exact.tff, "%.3f"),
          formatPs(sta.trr, "%.3f"), formatPs(sta.tff, "%.3f"), formatPs(big.first_trr, "%.3f"),
          formatNumber(100 * (big.first_trr / sta.trr - 1), "%+.2f") + " / " +
              formatNumber(100 * (big.first_tff / sta.tff - 1), "%+.2f"),
          formatNumber(r.slope, "%.4f"), formatNumber(r.law.worst_rms_ratio, "%.3f"),
          std::to_string(r.law.exceed.count) + " / " +
              formatNumber(r.law.exceed.expected, "%.2f") + " (" +
              formatNumber(r.law.exceed.p_value, "%.3g") + ")",
          formatNumber(r.law.worst_ratio, "%.3f")};
}

// Sampling, error law and reference comparison of one calibrated config.
ConfigResult analyse(const Config &c, const SamplingOptions &opt, const Thresholds &th,
                     const std::string &lib_path) {
  ConfigResult r;
  StateTimeline tl = chosenTimeline(c, opt, th, &r);
  runErrorLaw(c, tl, opt, &r);
  StaChain sta = staChain(c, opt, lib_path);
  const ErrorLawRow &big = r.rows.back();
  r.err_exact_trr = r.exact.trr / sta.trr - 1;
  r.err_exact_tff = r.exact.tff / sta.tff - 1;
  r.err_trr = big.first_trr / sta.trr - 1;
  r.err_tff = big.first_tff / sta.tff - 1;
  r.json = configJson(c, opt, th, r, sta, lib_path);
  r.md_cells = configCells(c, r, sta);
  return r;
}

std::string configName(const ConfigResult &r) {
  return r.json["cell"].str() + " x" +
         std::to_string(static_cast<int>(r.json["n_elements"].number()));
}

// The acceptance figures over every configuration (samplingFigures).
SamplingFigures overall(const std::vector<ConfigResult> &results) {
  std::vector<ConfigFigures> configs;
  for (const ConfigResult &r : results)
    configs.push_back({configName(r), r.rows, r.err_trr, r.err_tff, r.err_exact_trr,
                       r.err_exact_tff});
  return samplingFigures(configs);
}

Json samplingSummaryJson(const std::vector<ConfigResult> &results, const SamplingFigures &o,
                         const SamplingOptions &opt) {
  Json cfgs = Json::array(), rows = Json::array();
  for (const ConfigResult &r : results) cfgs.push(r.json);
  for (const ErrorLawRow &row : results.front().rows) rows.push(errorLawRowJson(row));
  return Json::object()
      .set("method", "random sampling («In-Circuit High-Precision Measurements of Timing "
                     "Parameters of Standard Library Cells», section 1, after Maggioni et al. 2003)")
      .set("corner", opt.corner).set("seed", static_cast<double>(opt.seed))
      .set("repeats", opt.repeats)
      .set("primary", configName(results.front()))
      .set("rows", rows)
      .set("slope", o.slope)
      .set("slope_of", "the configuration furthest from -0.5: " + o.slope_of)
      .set("worst_rms_ratio", o.law.worst_rms_ratio)
      .set("worst_rms_ratio_of", o.worst_rms_of)
      .set("exceed_3x_total", o.law.exceed.count).set("trials", o.law.exceed.trials)
      .set("exceed_3x_expected_total", o.law.exceed.expected)
      .set("exceed_3x_p_value", o.law.exceed.p_value)
      .set("exceed_3x_p_value_is", "two-sided, the pooled exceed_3x count of every row of "
                                   "every configuration under the Poisson-binomial "
                                   "distribution of the rows' exact binomial probabilities")
      .set("worst_ratio_to_predicted", o.law.worst_ratio)
      .set("worst_ratio_to_predicted_is",
           "per-repeat maximum |error|/predicted rms, a probability not a bound")
      .set("err_vs_reference", o.err_ref)
      .set("err_vs_reference_exact", o.err_exact)
      .set("configs", cfgs);
}

std::string errorLawTable(const ConfigResult &r) {
  MarkdownTable t({"N_s", "rms / predicted rms", "exceed 3x", "expected", "p-value",
                   "per-repeat max |err| / predicted rms"});
  for (const ErrorLawRow &row : r.rows)
    t.row({std::to_string(row.n_samples), formatNumber(row.rmsRatio(), "%.3f"),
           std::to_string(row.exceed_3x), formatNumber(row.exceed_3x_expected, "%.2f"),
           formatNumber(row.exceed_3x_p_value, "%.3g"), formatNumber(row.worst_ratio, "%.3f")});
  return t.str();
}

std::string summaryText(const SamplingFigures &o, const SamplingOptions &opt,
                        const std::vector<ConfigResult> &results) {
  std::string s = "slope " + formatNumber(o.slope, "%.4f") + " (" + o.slope_of + ")\n" +
                  "worst_rms_ratio " + formatNumber(o.law.worst_rms_ratio, "%.3f") + " (" +
                  o.worst_rms_of + ")\nexceed_3x " + std::to_string(o.law.exceed.count) +
                  " of " + std::to_string(o.law.exceed.trials) + " repeats, " +
                  formatNumber(o.law.exceed.expected, "%.2f") + " expected, p-value " +
                  formatNumber(o.law.exceed.p_value, "%.3g") + "\nworst_ratio_to_predicted " +
                  formatNumber(o.law.worst_ratio, "%.3f") + " (per-repeat maximum, a "
                  "probability not a bound)\nerr_vs_reference " +
                  formatNumber(o.err_ref, "%.4f") + " (exact crossings: " +
                  formatNumber(o.err_exact, "%.4f") + ")\n";
  for (size_t i = 1; i < results.front().scan.size(); ++i) {
    const LawFigures &f = results.front().scan[i];
    s += "seed " + std::to_string(opt.seed + i) + " (" + configName(results.front()) +
         "): worst_rms_ratio " +
         formatNumber(f.worst_rms_ratio, "%.3f") + ", exceed_3x " +
         std::to_string(f.exceed.count) + " (p-value " + formatNumber(f.exceed.p_value, "%.3g") +
         ")\n";
  }
  return s;
}

SamplingResult summarize(const std::vector<Config> &configs, const SamplingOptions &opt,
                         const Thresholds &th) {
  std::vector<ConfigResult> results;
  for (const Config &c : configs) results.push_back(analyse(c, opt, th, opt.reference_lib));
  SamplingFigures o = overall(results);
  SamplingResult out;
  out.json = samplingSummaryJson(results, o, opt);
  MarkdownTable t(configHeader());
  for (const ConfigResult &r : results) t.row(r.md_cells);
  out.markdown = t.str() + "\nError law of " + configName(results.front()) + ":\n\n" +
                 errorLawTable(results.front());
  out.summary = summaryText(o, opt, results);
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

namespace {

void checkOptions(const SamplingOptions &opt) {
  if (opt.repeats < 2 || opt.n_samples.size() < 2)
    throw Error("sampling needs at least 2 repeats and 2 sample counts for the error law");
  if (!(opt.period_ratio > 0.0 && opt.period_ratio < 1.0) || !(opt.margin >= 0.0) ||
      opt.window_periods < 1 || opt.warm_periods < 1)
    throw Error("sampling: the period ratio must lie in (0, 1), the margin be >= 0 and the "
                "warm-up and window hold at least one period; check the options");
}

std::vector<Config> makeConfigs(const SamplingOptions &opt, const Library &conv, Bench &bench) {
  const Thresholds &th = bench.thresholds();
  std::vector<Config> configs;
  for (const std::string &name : opt.cells)
    for (int n : opt.stages) {
      if (n < 1)
        throw Error("chain length " + std::to_string(n) + " is not positive; use --stages 1,4");
      Config c;
      c.cell = conv.cell(name);
      c.n = n;
      c.arc = passArc(*c.cell);
      c.tag = bareCellName(name) + "_n" + std::to_string(n);
      c.dir = opt.work_dir + "/" + c.tag;
      makeDirs(c.dir);
      c.vin = bench.pinVoltage(*c.cell, *c.cell->pin(c.arc.related_pin));
      c.vout = bench.pinVoltage(*c.cell, *c.cell->pin(c.arc.pin));
      c.tr = th.rampTime(opt.slew, true);
      c.tf = th.rampTime(opt.slew, false);
      configs.push_back(c);
    }
  return configs;
}

// Step 1 of the calibration: one long period per config, for the delays.
void runLongPeriods(Bench &bench, const SamplingOptions &opt, std::vector<Config> &configs) {
  std::vector<SpiceJob> jobs;
  for (Config &c : configs)
    jobs.push_back(chainJob(bench, c, opt, "long", {2e-9 + 0.6e-9 * c.n}, nullptr));
  std::vector<SpiceResult> res = bench.runner("sampling").run(jobs, "sampling: long period");
  for (size_t i = 0; i < configs.size(); ++i)
    configs[i].longest = readPoint(parseMeasureLog(res[i].output), 0, 2e-9 + 0.6e-9 * configs[i].n,
                                   configs[i], opt, res[i].deck_path, nullptr);
}

// Step 2: shrink T over a geometric sweep; keep the shortest that passes.
void runSweep(Bench &bench, const SamplingOptions &opt, std::vector<Config> &configs) {
  std::vector<SpiceJob> jobs;
  std::vector<std::vector<double>> periods;
  for (Config &c : configs) {
    periods.push_back(candidatePeriods(c.longest, opt, std::max(c.tr, c.tf)));
    jobs.push_back(chainJob(bench, c, opt, "sweep", periods.back(), &c.raws));
  }
  std::vector<SpiceResult> res = bench.runner("sampling").run(jobs, "sampling: period sweep");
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
}

}  // namespace

SamplingResult runSampling(const SamplingOptions &options) {
  SamplingOptions opt = options;
  opt.work_dir = absolutePath(opt.work_dir);
  opt.reference_lib = absolutePath(opt.reference_lib);
  checkOptions(opt);
  KitPaths kit{pdkRoot()};
  Corner corner = Corner::resolve(opt.corner, kit.pdk_root);
  if (corner.kit_lib.empty())
    throw Error("no kit Liberty for corner " + opt.corner + " under " + kit.libDir() +
                "; the header conventions come from it");
  std::set<std::string> wanted(opt.cells.begin(), opt.cells.end());
  Library conv = readLiberty(corner.kit_lib, wanted);
  readLiberty(opt.reference_lib, wanted);  // fails early, naming the file, if absent
  Bench bench(ToolPaths::locate(), corner, Accuracy(), kit.spice(), opt.work_dir, conv);
  std::vector<Config> configs = makeConfigs(opt, conv, bench);
  runLongPeriods(bench, opt, configs);
  runSweep(bench, opt, configs);
  return summarize(configs, opt, bench.thresholds());
}

}  // namespace aproscal
