// The threshold-counting bench: the chain decks (M chains, drivers, flops),
// the sweep of clock periods in passes, and the counts they read.
#include "methods/threshold/Threshold.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <set>
#include <string>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "fit/Distributions.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Units.hh"
#include "mc/MonteCarlo.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/threshold/ThresholdMath.hh"
#include "methods/threshold/ThresholdReport.hh"
#include "report/Compare.hh"
#include "report/Stats.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr double kFirstLaunch = 0.6e-9;  // after the initializing clock pulse
constexpr double kInitClock = 0.1e-9;
constexpr double kReclockAfterRead = 20e-12;

constexpr const char *kPsUnit = "%.3f ps";  // periods in messages

struct Launch {
  bool rising = true;
  double period = 0.0;
};

// The chains of one deck: a memory bound (every mismatched transistor
// instance carries its own model, ~0.6 MB in ngspice) splits the M chains
// into groups; each group draws its own realization (seed + 7919 * g) and
// runs the same launch schedule, so the count at a period sums the groups.
struct ChainGroup {
  int first = 0, count = 0;
  long seed = 0;
  std::vector<DeckRecord> drivers, stage_list, flops, chain_meas, stage_meas;
  std::string saved;
};

// Everything fixed for a run: cells, rails, values every deck shares.
struct ThresholdPlan {
  const ThresholdOptions *opt = nullptr;
  Bench *bench = nullptr;
  const Cell *inv = nullptr, *drv = nullptr, *flop = nullptr;
  double vdd = 0.0, ramp_rise = 0.0, ramp_fall = 0.0;
  int mid = 1;
  std::vector<ChainGroup> groups;
  std::vector<DeckRecord> netlists;
};

std::string chainNode(int chain, int k) {
  return "c" + std::to_string(chain) + "_" + std::to_string(k);
}

// The subckt ports of one instance of `cell` in the threshold decks.
std::string benchPorts(const ThresholdPlan &p, const Cell &cell,
                       const std::map<std::string, std::string> &nodes) {
  return cellPorts(*p.bench, cell, nodes, "", "the threshold bench");
}

// Ports of the three cells; the flop is the kit's dfxtp (rails VGND VNB VPB
// VPWR, all among the inverter's, whose rails the deck drives).
void chainRecords(const ThresholdPlan &p, int i, ChainGroup &g) {
  const ThresholdOptions &o = *p.opt;
  std::string is = std::to_string(i);
  g.drivers.push_back(
      {{"i", is}, {"ports", benchPorts(p, *p.drv, {{"A", "launch"}, {"X", chainNode(i, 0)}})}});
  for (int k = 1; k <= o.stages; ++k)
    g.stage_list.push_back(
        {{"name", is + "_" + std::to_string(k)},
         {"ports", benchPorts(p, *p.inv, {{"A", chainNode(i, k - 1)}, {"Y", chainNode(i, k)}})}});
  std::map<std::string, std::string> flop{
      {"CLK", "clk"}, {"D", chainNode(i, o.stages)}, {"Q", "q" + is}};
  g.flops.push_back({{"i", is}, {"ports", benchPorts(p, *p.flop, flop)}});
  g.chain_meas.push_back({{"i", is}});
  g.saved += " " + chainNode(i, 0) + " " + chainNode(i, p.mid) + " " + chainNode(i, o.stages) +
             " q" + is;
  if (!o.stage_delays) return;
  for (int k = 1; k <= o.stages; ++k) {
    bool in_rises = (k - 1) % 2 == 0;  // in the rising launch
    std::string ks = is + "_" + std::to_string(k);
    for (bool rising : {true, false}) {
      bool in_up = in_rises == rising;
      g.stage_meas.push_back({{"name", (rising ? "ta" : "tb") + ks}, {"a", chainNode(i, k - 1)},
                              {"y", chainNode(i, k)}, {"in_edge", in_up ? "rise" : "fall"},
                              {"out_edge", in_up ? "fall" : "rise"}});
    }
    if (k != p.mid && k != o.stages) g.saved += " " + chainNode(i, k);
  }
}

void instanceRecords(ThresholdPlan &p) {
  const ThresholdOptions &o = *p.opt;
  int per = o.chains_per_deck > 0 ? o.chains_per_deck : o.chains;
  for (int first = 0; first < o.chains; first += per) {
    ChainGroup g;
    g.first = first;
    g.count = std::min(per, o.chains - first);
    g.seed = o.seed + 7919L * static_cast<long>(p.groups.size());
    for (int i = first; i < first + g.count; ++i) chainRecords(p, i, g);
    p.groups.push_back(std::move(g));
  }
  for (const std::string &c : {o.inverter, o.driver, o.flop})
    p.netlists.push_back({{"path", p.bench->netlistFile(c)}});
}

// Launch and clock waveforms and read instants of one deck.
struct Timing {
  std::string launch_pwl, clk_pwl;
  std::vector<double> t_read;
  double tstop = 0.0;
};

Timing deckTiming(const ThresholdPlan &p, const std::vector<Launch> &ls, double settle) {
  const ThresholdOptions &o = *p.opt;
  double pmax = 0.0;
  for (const Launch &l : ls) pmax = std::max(pmax, l.period);
  double base = std::max(pmax, settle);  // every chain settled, every capture done
  Pwl launch(0.0), clk(0.0);
  auto pulse = [&](double edge) {  // a clock pulse whose rising 50 % point is `edge`
    clk.rampAt(edge - p.ramp_rise / 2, p.vdd, p.ramp_rise);
    clk.rampAt(edge - p.ramp_rise / 2 + o.clk_high, 0.0, p.ramp_fall);
  };
  pulse(kInitClock);
  Timing t;
  double tk = kFirstLaunch;
  for (const Launch &l : ls) {
    double ramp = l.rising ? p.ramp_rise : p.ramp_fall;
    launch.rampAt(tk - ramp / 2, l.rising ? p.vdd : 0.0, ramp);
    pulse(tk + l.period);  // the capture edge
    t.t_read.push_back(tk + l.period + o.t_read);
    // Re-clock the settled value so that every capture starts from Q = the
    // value before its launch, as under a free-running clock.
    double reclock = tk + base + o.t_read + kReclockAfterRead;
    pulse(reclock);
    t.tstop = reclock;
    // The next launch reaches D a chain's delay later: Q settles from the
    // re-clock long before the next capture.
    tk = reclock + o.clk_high + o.gap;
  }
  t.launch_pwl = launch.text();
  t.clk_pwl = clk.text();
  return t;
}

SpiceJob deckJob(const ThresholdPlan &p, const ChainGroup &g, const std::vector<Launch> &ls,
                 double settle, const std::string &name) {
  const ThresholdOptions &o = *p.opt;
  const Thresholds &th = p.bench->thresholds();
  Timing t = deckTiming(p, ls, settle);
  DeckValues v = p.bench->commonValues(*p.inv);
  v.scalars.erase("netlist");
  v.scalars.erase("cell");
  v.set("models", p.bench->tools().modelInclude(p.bench->corner().section + "_mm"));
  v.set("section", p.bench->corner().section + "_mm");
  v.set("reltol", o.reltol).set("trtol", o.trtol).set("tstop", t.tstop);
  v.set("chains", std::to_string(g.count)).set("stages", std::to_string(o.stages));
  v.set("mid", std::to_string(p.mid)).set("seed", std::to_string(g.seed));
  v.set("inv", o.inverter).set("drv", o.driver).set("flop", o.flop).set("vdd", p.vdd);
  v.set("launch_pwl", t.launch_pwl).set("clk_pwl", t.clk_pwl).set("saved", g.saved);
  v.set("vth", th.input_rise * p.vdd);
  v.set("end_on_rise", o.stages % 2 == 0 ? "rise" : "fall");
  v.set("end_on_fall", o.stages % 2 == 0 ? "fall" : "rise");
  v.set("s_lo_r", th.slew_lower_rise * p.vdd).set("s_hi_r", th.slew_upper_rise * p.vdd);
  v.set("s_lo_f", th.slew_lower_fall * p.vdd).set("s_hi_f", th.slew_upper_fall * p.vdd);
  std::vector<DeckRecord> launches;
  for (size_t k = 0; k < ls.size(); ++k)
    launches.push_back({{"point", std::to_string(k + 1)}, {"t_read", spiceNumber(t.t_read[k])}});
  v.setList("netlists", p.netlists).setList("drivers", g.drivers);
  v.setList("stage_list", g.stage_list).setList("flops", g.flops);
  v.setList("chain_meas", g.chain_meas).setList("launches", launches);
  v.setList("stage_meas", g.stage_meas);
  StepCap("threshold_chains.sp", g.count).addTran(p.bench->accuracy().tstep, t.tstop).set(v);
  return {name, p.bench->deck("threshold_chains.sp").fill(v)};
}

// Appends the group's chains' measures of point 0 to `c`.
void readChains(const MeasureLog &log, const ThresholdPlan &p, const ChainGroup &g,
                const std::string &deck, ChainMeasures &c) {
  for (int i = g.first; i < g.first + g.count; ++i) {
    MeasureContext ctx{deck, p.opt->inverter, "chain " + std::to_string(i),
                       "first rising and falling launch"};
    std::string is = std::to_string(i);
    c.dr.push_back(requireMeasure(log, 0, "dr" + is, ctx));
    c.df.push_back(requireMeasure(log, 0, "df" + is, ctx));
    c.br.push_back(requireMeasure(log, 0, "br" + is, ctx));
    c.bf.push_back(requireMeasure(log, 0, "bf" + is, ctx));
    c.sr.push_back(requireMeasure(log, 0, "sr" + is, ctx));
    c.sf.push_back(requireMeasure(log, 0, "sf" + is, ctx));
    if (!p.opt->stage_delays) continue;
    c.stage_rise.emplace_back();
    c.stage_fall.emplace_back();
    for (int k = 1; k <= p.opt->stages; ++k) {
      std::string ks = is + "_" + std::to_string(k);
      c.stage_rise.back().push_back(requireMeasure(log, 0, "ta" + ks, ctx));
      c.stage_fall.back().push_back(requireMeasure(log, 0, "tb" + ks, ctx));
    }
  }
}

// Appends the group's flop reads of every launch: q[launch] gets g.count values.
void readFlops(const MeasureLog &log, const ThresholdPlan &p, const ChainGroup &g,
               const std::string &deck, const std::vector<Launch> &ls,
               std::vector<std::vector<double>> &q) {
  const ThresholdOptions &o = *p.opt;
  q.resize(ls.size());
  for (size_t k = 0; k < ls.size(); ++k) {
    std::string where = "launch " + std::to_string(k) + (ls[k].rising ? " (rising" : " (falling") +
                        ", P = " + formatPs(ls[k].period, kPsUnit) + ")";
    for (int i = g.first; i < g.first + g.count; ++i) {
      MeasureContext ctx{deck, o.flop, "flop " + std::to_string(i), where};
      q[k].push_back(requireMeasure(log, static_cast<int>(k) + 1, "qr" + std::to_string(i), ctx));
    }
  }
}

// Counts every launch of one part of a pass (all groups' reads in chain order).
void countLaunches(const ThresholdPlan &p, const std::string &decks, const std::vector<Launch> &ls,
                   const std::vector<std::vector<double>> &q, EdgeRun *rise, EdgeRun *fall) {
  for (size_t k = 0; k < ls.size(); ++k) {
    bool new_high = ls[k].rising == (p.opt->stages % 2 == 0);
    ArrivalCount a = countArrivals(q[k], p.vdd, new_high);
    if (!a.unresolved.empty())
      throw Error("decks " + decks + ", launch " + std::to_string(k) + " (P = " +
                  formatPs(ls[k].period, kPsUnit) + "): flop " + std::to_string(a.unresolved[0]) +
                  " reads " +
                  std::to_string(q[k][a.unresolved[0]]) + " V, between 10 % and 90 % of the "
                  "supply at the read instant (metastable); rerun with another --seed or a "
                  "longer --t-read-ps");
    EdgeRun *e = ls[k].rising ? rise : fall;
    e->points.push_back({ls[k].period, static_cast<double>(a.count)});
    std::vector<bool> c;
    for (double v : q[k]) c.push_back((v >= 0.5 * p.vdd) == new_high);
    e->caught.push_back(c);
  }
}

// The delay of a chain of S stages loaded by the next stage, from the
// library's nominal tables: the prior that places the first sweep. The
// in-chain slew is the fixed point of the transition tables.
double priorEstimate(const Library &lvf, const ThresholdOptions &o) {
  const Cell *inv = lvf.cell(o.inverter), *drv = lvf.cell(o.driver);
  const Pin *a = inv->pin("A");
  double load = a->capacitance.value_or(0.0);
  const TimingArc &ia = inv->pin("Y")->timing.at(0);
  const TimingArc &da = drv->pin("X")->timing.at(0);
  double s_r = o.launch_slew, s_f = o.launch_slew;
  for (int k = 0; k < 20; ++k) {
    double nr = lookup(*ia.table("rise_transition"), s_f, load);
    double nf = lookup(*ia.table("fall_transition"), s_r, load);
    s_r = nr;
    s_f = nf;
  }
  double stage = 0.5 * (lookup(*ia.table("cell_rise"), s_f, load) +
                        lookup(*ia.table("cell_fall"), s_r, load));
  double buf = lookup(*da.table("cell_rise"), o.launch_slew, load);
  return buf + o.stages * stage;
}

double settleHint(const ThresholdRun &s, int chains, double estimate) {
  double hint = 1.5 * estimate;  // past the first sweep's top, 1.3 x estimate
  bool all = true;
  double worst = 0.0;
  for (const EdgeRun *e : {&s.rise, &s.fall}) {
    CountBracket b = bracketOf(monotoneCounts(e->points, chains), chains);
    all = all && b.hasHigh();
    if (b.hasHigh()) worst = std::max(worst, b.high);
  }
  return all ? worst : hint;
}

void absorbChains(ThresholdRun &s, const ChainMeasures &c) {
  if (s.chains.dr.empty()) {
    s.chains = c;
    return;
  }
  for (size_t i = 0; i < c.dr.size(); ++i) {
    s.max_delay_diff = std::max(s.max_delay_diff, std::fabs(c.dr[i] - s.chains.dr[i]));
    s.max_delay_diff = std::max(s.max_delay_diff, std::fabs(c.df[i] - s.chains.df[i]));
  }
}

// One pass: the launches split into parts that run in parallel, each part
// one deck per chain group.
void runPass(const ThresholdPlan &p, ThresholdRun &s, int pass, const std::vector<double> &pr,
             const std::vector<double> &pf, double settle) {
  const ThresholdOptions &o = *p.opt;
  NgspiceRunner runner(p.bench->workDir() + "/pass" + std::to_string(pass),
                       p.bench->tools().spiceinit());
  runner.setResume(o.resume);
  if (pr.empty() || pf.empty())
    throw Error("internal: threshold pass " + std::to_string(pass) + " has no period for the " +
                (pr.empty() ? "rising" : "falling") + " edge; report this as a bug");
  size_t pairs = std::max(pr.size(), pf.size()), n_groups = p.groups.size();
  size_t parts = std::max<size_t>(
      1, std::min(pairs, static_cast<size_t>(std::max(1, runner.workers())) / n_groups));
  std::vector<std::vector<Launch>> plans(parts);
  for (size_t j = 0; j < pairs; ++j) {
    plans[j % parts].push_back({true, pr[std::min(j, pr.size() - 1)]});
    plans[j % parts].push_back({false, pf[std::min(j, pf.size() - 1)]});
  }
  std::vector<SpiceJob> jobs;
  for (size_t d = 0; d < parts; ++d)
    for (size_t g = 0; g < n_groups; ++g)
      jobs.push_back(deckJob(p, p.groups[g], plans[d], settle,
                             "threshold_p" + std::to_string(pass) + "_d" + std::to_string(d) +
                                 "_g" + std::to_string(g)));
  auto t0 = std::chrono::steady_clock::now();
  std::vector<SpiceResult> res = runner.run(jobs, "threshold pass " + std::to_string(pass));
  double secs = secondsSince(t0);
  for (size_t d = 0; d < parts; ++d) {
    ChainMeasures c;
    std::vector<std::vector<double>> q;
    for (size_t g = 0; g < n_groups; ++g) {
      const SpiceResult &r = res[d * n_groups + g];
      MeasureLog log = parseMeasureLog(r.output);
      readChains(log, p, p.groups[g], r.deck_path, c);
      readFlops(log, p, p.groups[g], r.deck_path, plans[d], q);
    }
    absorbChains(s, c);
    countLaunches(p, res[d * n_groups].deck_path + " ...", plans[d], q, &s.rise, &s.fall);
  }
  s.decks += static_cast<int>(jobs.size());
  s.passes.push(Json::object().set("pass", pass).set("launches", static_cast<int>(2 * pairs))
                    .set("decks", static_cast<int>(jobs.size())).set("seconds", secs));
}

// One edge's next periods: inside a bracket that still lacks periods,
// placed from the chains' measured path delays (sweepFromPaths); else the
// operator's sweep (nextSweep). A `min_inside` no count reaches keeps a
// finished edge sampling.
std::vector<double> edgeSweep(const ThresholdPlan &p, const ThresholdRun &s, bool rising,
                              int min_inside, double estimate, int n = 0) {
  const ThresholdOptions &o = *p.opt;
  n = std::max(n, o.pass_points);
  const EdgeRun &e = rising ? s.rise : s.fall;
  std::vector<CountPoint> sorted = monotoneCounts(e.points, o.chains);
  CountBracket b = bracketOf(sorted, o.chains);
  if (b.hasLow() && b.hasHigh() && b.inside < min_inside && !s.chains.dr.empty()) {
    std::vector<double> path, periods;
    for (int i = 0; i < o.chains; ++i)
      path.push_back(rising ? s.chains.br[i] + s.chains.dr[i] : s.chains.bf[i] + s.chains.df[i]);
    for (const CountPoint &c : e.points) periods.push_back(c.period);
    return sweepFromPaths(path, periods, e.caught, n,
                          std::max(0, std::min(min_inside, o.min_inside) - b.inside));
  }
  return nextSweep(sorted, o.chains, n, min_inside, estimate);
}

// The sweep: passes of decks until both edges have enough periods inside
// their brackets.
ThresholdRun sweep(const ThresholdPlan &p, double estimate) {
  const ThresholdOptions &o = *p.opt;
  ThresholdRun s;
  s.rise.rising = true;
  s.fall.rising = false;
  s.passes = Json::array();
  if (o.delays_only) {
    runPass(p, s, 1, {2.0 * estimate}, {2.0 * estimate}, 2.0 * estimate);
    return s;
  }
  for (int pass = 1;; ++pass) {
    std::vector<double> pr = edgeSweep(p, s, true, o.min_inside, estimate);
    std::vector<double> pf = edgeSweep(p, s, false, o.min_inside, estimate);
    if (pr.empty() && pf.empty()) break;
    if (pass > o.max_passes)
      throw Error("the sweep did not bracket both edges with " + std::to_string(o.min_inside) +
                  " periods inside after " + std::to_string(o.max_passes) +
                  " passes; raise --max-passes or --pass-points");
    // A finished edge keeps sampling inside its bracket (no count of
    // periods inside satisfies it): the decks alternate edges, and the
    // shorter list takes as many periods.
    const int always = std::numeric_limits<int>::max();
    if (pr.empty()) pr = edgeSweep(p, s, true, always, estimate);
    if (pf.empty()) pf = edgeSweep(p, s, false, always, estimate);
    int most = static_cast<int>(std::max(pr.size(), pf.size()));
    if (static_cast<int>(pr.size()) < most) pr = edgeSweep(p, s, true, always, estimate, most);
    if (static_cast<int>(pf.size()) < most) pf = edgeSweep(p, s, false, always, estimate, most);
    runPass(p, s, pass, pr, pf, settleHint(s, o.chains, estimate));
    CountBracket br = bracketOf(monotoneCounts(s.rise.points, o.chains), o.chains);
    CountBracket bf = bracketOf(monotoneCounts(s.fall.points, o.chains), o.chains);
    std::fprintf(stderr, "threshold pass %d: rising %d inside [%s, %s], falling %d inside [%s, %s]\n",
                 pass, br.inside, formatPs(br.low, kPsUnit).c_str(),
                 formatPs(br.high, kPsUnit).c_str(), bf.inside, formatPs(bf.low, kPsUnit).c_str(),
                 formatPs(bf.high, kPsUnit).c_str());
  }
  return s;
}

// The bench's launch path as a gate netlist (the driver, then the S
// inverters to a port loaded by one inverter input) and OpenSTA's POCV
// sigma of it on the LVF library, both edges, with the input transition
// and load its script sets.
void pocvSigmas(const ThresholdOptions &opt, const Library &lvf, const std::string &tcl_dir,
                ThresholdRun &s) {
  std::string v = "// aproscal threshold: the launch path (written by the run)\n"
                  "module threshold_path (input in, output out);\n";
  for (int k = 0; k < opt.stages; ++k) v += "  wire n" + std::to_string(k) + ";\n";
  v += "  " + opt.driver + " drv (.A(in), .X(n0));\n";
  for (int k = 1; k <= opt.stages; ++k)
    v += "  " + opt.inverter + " s" + std::to_string(k) + " (.A(n" + std::to_string(k - 1) +
         "), .Y(" + (k == opt.stages ? std::string("out") : "n" + std::to_string(k)) + "));\n";
  v += "endmodule\n";
  PocvPath path;
  path.netlist = opt.work_dir + "/threshold_path.v";
  writeFileAtomic(path.netlist, v);
  path.design = "threshold_path";
  path.from = "[get_ports in]";
  path.to = "[get_ports out]";
  path.input_transition_ns = opt.launch_slew / kNs;
  path.load_pf = *lvf.cell(opt.inverter)->pin("A")->capacitance / kPf;
  s.pocv_rise = pocvPathSigma(tcl_dir, opt.lvf_lib, path, opt.work_dir, true);
  s.pocv_fall = pocvPathSigma(tcl_dir, opt.lvf_lib, path, opt.work_dir, false);
  s.pocv_ran = true;
  s.pocv_input_transition = path.input_transition_ns * kNs;
  s.pocv_load = path.load_pf * kPf;
}

}  // namespace

ThresholdResult runThreshold(const ThresholdOptions &opt) {
  if (opt.chains < 2 || opt.stages < 1)
    throw Error("--chains must be at least 2 and --stages at least 1");
  auto t0 = std::chrono::steady_clock::now();
  KitPaths kit{pdkRoot()};
  Corner corner = Corner::resolve(opt.corner, kit.pdk_root);
  if (corner.conventions_lib.empty())
    throw Error("corner " + opt.corner + ": no kit Liberty for its header conventions");
  if (!fileExists(opt.lvf_lib))
    throw Error("the Monte Carlo LVF Liberty '" + opt.lvf_lib + "' is missing; run "
                "`aproscal mc --samples 100 --out out/mc` first or give --lvf");
  Library conv = readLiberty(corner.conventions_lib, {opt.inverter, opt.driver, opt.flop});
  for (const std::string &c : {opt.inverter, opt.driver, opt.flop})
    if (!conv.cell(c))
      throw Error(corner.conventions_lib + " has no cell " + c + "; choose a cell of the kit");
  // Whole: the flop is there only when the Monte Carlo library holds it.
  Library lvf = readLiberty(opt.lvf_lib);
  Bench bench(ToolPaths::locate(), corner, Accuracy(), kit.spice(), opt.work_dir, conv);
  ThresholdPlan p;
  p.opt = &opt;
  p.bench = &bench;
  p.inv = conv.cell(opt.inverter);
  p.drv = conv.cell(opt.driver);
  p.flop = conv.cell(opt.flop);
  p.vdd = bench.pinVoltage(*p.inv, *p.inv->pin("A"));
  p.ramp_rise = bench.thresholds().rampTime(opt.launch_slew, true);
  p.ramp_fall = bench.thresholds().rampTime(opt.launch_slew, false);
  p.mid = std::max(1, opt.stages / 2);
  instanceRecords(p);
  double estimate = priorEstimate(lvf, opt);
  ThresholdRun s = sweep(p, estimate);
  s.estimate = estimate;
  s.vdd = p.vdd;
  pocvSigmas(opt, lvf, bench.tools().tcl_dir, s);
  s.seconds = secondsSince(t0);
  return thresholdReport(opt, lvf, bench.thresholds(), s);
}

ThresholdResult runThresholdSeeds(const ThresholdOptions &opt, const std::vector<int> &seeds) {
  if (seeds.empty()) throw Error("--seeds names no seed; give a range such as 1-10");
  Json runs = Json::array();
  MarkdownTable t({"seed", "edge", "sigma fit ps", "in-context path ps", "CI of fit ps",
                   "agrees"});
  int agree = 0;
  for (int seed : seeds) {
    ThresholdOptions o = opt;
    o.seed = seed;
    o.work_dir = opt.work_dir + "/seed" + std::to_string(seed);
    ThresholdResult r = runThreshold(o);
    agree += r.agrees;
    for (size_t e = 0; e < r.json["edges"].size(); ++e) {
      const Json &j = r.json["edges"][e];
      t.row({std::to_string(seed), j["edge"].str(), formatPs(j["sigma_fit_s"].number(), "%.3f"),
             formatPs(j["sigma_pred_path_s"].number(), "%.3f"),
             "[" + formatPs(j["ci_low_s"].number(), "%.3f") + ", " +
                 formatPs(j["ci_high_s"].number(), "%.3f") + "]",
             j["pred_agrees"].boolean() ? "yes" : "no"});
    }
    runs.push(r.json);
    std::fprintf(stderr, "threshold seeds: seed %d agrees %s (%d of %zu so far)\n", seed,
                 r.agrees ? "yes" : "no", agree, seeds.size());
  }
  ThresholdResult out;
  out.agrees = 2 * agree > static_cast<int>(seeds.size());
  out.json = Json::object().set("seeds", static_cast<int>(seeds.size())).set("agree_count", agree)
                 .set("chains", opt.chains).set("stages", opt.stages).set("runs", runs);
  out.markdown = "# Threshold counting over " + std::to_string(seeds.size()) + " seeds, " +
                 std::to_string(opt.chains) + " x " + std::to_string(opt.stages) + "\n\n" +
                 t.str() + "\nA seed agrees when both edges' in-context predictions lie inside "
                 "their fits' intervals: " + std::to_string(agree) + " of " +
                 std::to_string(seeds.size()) + ".\n";
  out.summary = "threshold seeds: " + std::to_string(agree) + " of " +
                std::to_string(seeds.size()) + " agree\n";
  return out;
}

}  // namespace aproscal
