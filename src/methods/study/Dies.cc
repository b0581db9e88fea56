// The die study's runs: the kit's process statistics and their nominal
// values, one include file per die, the dies' structure and reference
// decks, and the corner libraries' predictions.
#include "methods/study/Dies.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "char/Characterizer.hh"
#include "char/Stimulus.hh"
#include "methods/chain/ChainPower.hh"
#include "methods/ring/RingMath.hh"
#include "methods/ring/RingSta.hh"
#include "methods/study/StudyMath.hh"
#include "report/Stats.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

// The .include paths of a model section file (build/models/<section>.inc).
std::vector<std::string> sectionIncludes(const std::string &section_path) {
  std::istringstream in(readFile(section_path));
  std::string line;
  std::vector<std::string> out;
  while (std::getline(in, line)) {
    if (line.rfind(".include \"", 0) != 0) continue;
    size_t end = line.find('"', 10);
    if (end != std::string::npos) out.push_back(line.substr(10, end - 10));
  }
  return out;
}

// The statistics the die section can take: the kit's `vary` names that
// some included file defines as a plain global parameter.
std::vector<ProcessParam> processParams(const std::string &section_path,
                                        std::vector<std::string> *unmodelled) {
  std::set<std::string> defined;
  std::string global;
  for (const std::string &f : sectionIncludes(section_path)) {
    std::string text = readFile(f);
    for (const std::string &n : globalParamNames(text)) defined.insert(n);
    const std::string name = "/models_global.spice";
    if (f.size() >= name.size() && f.compare(f.size() - name.size(), name.size(), name) == 0)
      global = f;
  }
  if (global.empty())
    throw Error(section_path + " includes no models_global.spice, where the kit states its "
                "process statistics; rerun scripts/models build/models");
  std::vector<ProcessParam> out;
  for (const ProcessVary &v : parseProcessStatistics(readFile(global), global)) {
    if (defined.count(v.name)) out.push_back({v, 0.0});
    else unmodelled->push_back(v.name);
  }
  return out;
}

std::vector<DeckRecord> probeRecords(const std::vector<ProcessParam> &params) {
  std::vector<DeckRecord> r;
  for (size_t i = 0; i < params.size(); ++i)
    r.push_back({{"i", std::to_string(i)}, {"name", params[i].vary.name}});
  return r;
}

// Reads each parameter's nominal value in the die section (no draw).
void readNominals(Bench &bench, const std::string &section, std::vector<ProcessParam> &params) {
  DeckValues v;
  v.set("section", bench.tools().modelInclude(section)).set("section_name", section);
  v.set("count", std::to_string(params.size())).setList("probes", probeRecords(params));
  std::vector<SpiceResult> res = bench.runner("decks").run(
      {{"die_probe", bench.deck("die_probe.sp").fill(v)}}, "die study: nominal parameters");
  MeasureLog log = parseMeasureLog(res.front().output);
  for (size_t i = 0; i < params.size(); ++i) {
    MeasureContext ctx{res.front().deck_path, "-", "process parameter " + params[i].vary.name,
                       "nominal"};
    params[i].nominal = requireMeasure(log, 0, "pv_" + std::to_string(i), ctx);
  }
}

// Writes die d's include file (mismatch on or off) and returns its path.
std::string dieInclude(Bench &bench, const DiesOptions &opt, const std::string &section,
                       const std::vector<ProcessParam> &params, const DieResult &d,
                       bool mismatch) {
  DeckValues v;
  v.set("die", std::to_string(d.die)).set("seed", std::to_string(opt.seed));
  v.set("source", "the kit's models_global.spice").set("section_name", section);
  v.set("section", bench.tools().modelInclude(section)).set("mismatch", mismatch ? "1" : "0");
  std::vector<DeckRecord> recs;
  for (size_t i = 0; i < params.size(); ++i)
    recs.push_back({{"name", params[i].vary.name}, {"value", spiceNumber(d.values[i])}});
  v.setList("params", recs);
  std::string path = absolutePath(opt.work_dir + "/die_" + std::to_string(d.die) +
                                  (mismatch ? "_mm" : "_ref") + ".inc");
  writeFileAtomic(path, bench.deck("die_process.sp").fill(v));
  return path;
}

// The per-arc reference deck of one die (decks/die_arc.sp).
SpiceJob arcJob(RingContext &ctx, const RingSpec &ring, const RoscNominal &nom,
                const std::string &models, int die) {
  Bench &b = *ctx.bench;
  DeckValues v;
  v.set("models", models).set("inv_cell", ctx.inv->name);
  v.setList("netlists", {{{"path", b.netlistFile(ctx.inv->name)}}});
  const Accuracy &acc = b.accuracy();
  v.set("chgtol", acc.chgtol).set("reltol", acc.reltol).set("trtol", acc.trtol);
  v.set("tstep", acc.tstep).set("temp", b.corner().temperature);
  std::vector<DeckRecord> rails;
  for (const RingRail &r : ringRails(b, *ctx.inv, *ctx.gate))
    if (r.group == "inverter") rails.push_back({{"node", r.node}, {"volts", spiceNumber(r.volts)}});
  v.setList("rails", rails);
  double vdd = b.pinVoltage(*ctx.inv, *ctx.inv->pin(ring.inv.out));
  const Thresholds &th = b.thresholds();
  v.set("vdd", vdd).set("vin_r", th.input_rise * vdd).set("vin_f", th.input_fall * vdd);
  v.set("vout_r", th.output_rise * vdd).set("vout_f", th.output_fall * vdd);
  std::vector<DeckRecord> stages;
  for (int k = 1; k <= 5; ++k)
    stages.push_back({{"k", std::to_string(k)},
                      {"ports", ringStagePorts(b, *ctx.inv, ring, k, ringNode(k - 1))}});
  v.setList("stages", stages);
  double gap = std::max(0.5e-9, 20.0 * nom.t_inv_ref);
  Pwl in(0.0);
  in.rampAt(0.1e-9, vdd, th.rampTime(nom.in_slew_rise, true));
  in.rampAt(0.1e-9 + gap, 0.0, th.rampTime(nom.in_slew_fall, false));
  double tstop = 0.1e-9 + 2.0 * gap;
  v.set("in_pwl", in.text()).set("tstop", tstop);
  StepCap("die_arc.sp").addTran(acc.tstep, tstop).set(v);
  return {"die_arc_" + std::to_string(die), b.deck("die_arc.sp").fill(v)};
}

}  // namespace

void summarizeDie(DieResult &d, int n) {
  double k = static_cast<double>(d.samples.size());
  if (k < 1 || !(d.t_ref > 0.0))
    throw Error("die " + std::to_string(d.die) + " has no structures or no reference delay");
  d.t_c = d.t_inv_2a = d.t_inv_2b = d.t_inv_meas = d.leak_stage = d.p_dyn = d.p_leak = 0.0;
  for (const RoscSample &s : d.samples) {
    d.t_c += s.t_c / k;
    d.t_inv_2a += s.t_inv_2a / k;
    d.t_inv_2b += s.t_inv_2b / k;
    d.t_inv_meas += s.t_inv_meas / k;
    d.leak_stage += s.p_leak_inv / n / k;
    d.p_dyn += s.p_dyn / k;
    d.p_leak += s.p_leak / k;
  }
  d.err_2a = relErr(d.t_inv_2a, d.t_ref);
  d.err_2b = relErr(d.t_inv_2b, d.t_ref);
}

DiesWorst worstDieErrors(const std::vector<DieResult> &dies) {
  std::vector<double> die_2a, die_2b, structure_2b;
  for (const DieResult &d : dies) {
    die_2a.push_back(d.err_2a);
    die_2b.push_back(d.err_2b);
    for (const RoscSample &s : d.samples) structure_2b.push_back(s.err_2b);
  }
  return {maxAbs(die_2a), maxAbs(die_2b), maxAbs(structure_2b)};
}

void checkDrawShared(const std::vector<DieResult> &dies,
                     const std::vector<ProcessParam> &params) {
  for (const DieResult &d : dies)
    for (const RoscSample &s : d.samples)
      for (size_t i = 0; i < params.size(); ++i) {
        double want = d.values.at(i), got = s.probes.at(i);
        // ngspice prints 7 significant digits.
        if (std::fabs(got - want) > 1e-5 * std::max(std::fabs(want), 1e-30))
          throw Error("die " + std::to_string(d.die) + ", structure setseed " +
                      std::to_string(s.seed) + ": " + params[i].vary.name + " reads " +
                      formatNumber(got, "%.6g") + " in the deck, the die drew " +
                      formatNumber(want, "%.6g") +
                      "; the die's draw is not shared by its structures (check the die "
                      "section build/models/*_die.inc from scripts/models)");
      }
  if (dies.size() >= 2 && !params.empty() && dies[0].values == dies[1].values)
    throw Error("dies 0 and 1 drew the same process values; the draw is not redrawn per die");
}

namespace {

// Die d's structures and reference, read and derived.
void readDie(RingContext &ctx, const RingSpec &ring, const DiesOptions &opt,
             const RoscNominal &nom, const SpiceResult &rosc, const SpiceResult &arc,
             size_t n_probes, DieResult &d) {
  long seed0 = opt.seed + static_cast<long>(d.die) * opt.structures;
  std::vector<RingRail> rails = ringRails(*ctx.bench, *ctx.inv, *ctx.gate);
  for (const RoscRaw &raw : readRoscArray(*ctx.bench, *ctx.inv, *ctx.gate, ring, seed0, 0,
                                          opt.structures, rosc, n_probes))
    d.samples.push_back(deriveRosc(raw, opt.stages, nom.t_gate_lib, rails));
  MeasureLog log = parseMeasureLog(arc.output);
  MeasureContext c{arc.deck_path, ctx.inv->name, "A->Y in the ring, die " +
                   std::to_string(d.die) + " (mismatch off)", "stage 3 of 5"};
  d.t_ref_fall = requireMeasure(log, 0, "tf", c);
  d.t_ref_rise = requireMeasure(log, 0, "tr", c);
  d.t_ref = 0.5 * (d.t_ref_rise + d.t_ref_fall);
  summarizeDie(d, opt.stages);
}

// The corner libraries, characterized here unless given.
std::map<std::string, std::string> cornerLibs(const DiesOptions &opt) {
  std::map<std::string, std::string> libs = opt.corner_libs;
  std::string cond = opt.corner.substr(opt.corner.find('_'));  // "_025C_1v80"
  std::vector<CharacterizeOptions> todo;
  for (const std::string &p : {std::string("ss"), std::string("ff")}) {
    if (libs.count(p)) continue;
    CharacterizeOptions c;
    c.corner = p + cond;
    c.out_dir = opt.work_dir + "/corners/" + c.corner;
    c.cells = {opt.inverter, opt.enable};
    c.constraints = false;
    todo.push_back(c);
  }
  if (!todo.empty()) {
    std::vector<CharacterizeResult> res = characterizeMany(todo, opt.work_dir + "/corners/pool");
    for (size_t i = 0; i < res.size(); ++i) libs[todo[i].corner.substr(0, 2)] = res[i].lib_path;
  }
  libs["tt"] = opt.lib_path;
  return libs;
}

CornerPrediction predict(const DiesOptions &opt, const std::string &name,
                         const std::string &lib) {
  CornerPrediction p;
  p.name = name;
  p.lib = lib;
  p.corner = name + opt.corner.substr(opt.corner.find('_'));
  RingContext c(opt.inverter, opt.enable, lib, p.corner,
                opt.work_dir + "/corners/sta_" + name, ringAccuracy());
  RingSpec ring = c.ring(opt.stages);
  p.t_c = staRingTiming(c.sta, ring).period();
  p.t_inv_2a = tInvFormula(p.t_c, opt.stages);
  p.leak_stage = chainLeakagePerStage(*c.inv, ring.inv.in, chainInputLevels(ring));
  return p;
}

void placeCorners(DiesResult &r) {
  std::vector<double> t_c, leak;
  for (const DieResult &d : r.dies) t_c.push_back(d.t_c), leak.push_back(d.leak_stage);
  for (CornerPrediction &p : r.corners) {
    p.t_c_quantile = fractionBelow(t_c, p.t_c);
    p.leak_quantile = fractionBelow(leak, p.leak_stage);
  }
}

}  // namespace

DiesResult runDies(const DiesOptions &opt) {
  auto t0 = std::chrono::steady_clock::now();
  if (opt.dies < 2 || opt.structures < 2)
    throw Error("--dies and --structures must be at least 2 (the variance components need "
                "two dies of two structures)");
  makeDirs(opt.work_dir);
  RingContext ctx(opt.inverter, opt.enable, opt.lib_path, opt.corner, opt.work_dir,
                  ringAccuracy());
  DiesResult r;
  r.section = ctx.corner.section + "_die";
  std::string section_path = ctx.bench->tools().modelInclude(r.section);
  if (!fileExists(section_path))
    throw Error(section_path + " is missing; run scripts/models build/models (it writes the "
                "die sections)");
  r.params = processParams(section_path, &r.unmodelled);
  readNominals(*ctx.bench, r.section, r.params);
  r.nominal = runRoscNominal(ctx, opt.stages);
  RingSpec ring = ctx.ring(opt.stages);
  RoscDeckModels die_models;
  for (const ProcessParam &p : r.params) die_models.probes.push_back(p.vary.name);
  std::vector<SpiceJob> jobs;
  for (int d = 0; d < opt.dies; ++d) {
    DieResult die;
    die.die = d;
    die.z = dieNormals(static_cast<uint64_t>(opt.seed), d, r.params.size());
    for (size_t i = 0; i < r.params.size(); ++i)
      die.values.push_back(  // as the deck states it
          std::stod(spiceNumber(processValue(r.params[i].vary, r.params[i].nominal, die.z[i]))));
    die_models.models = dieInclude(*ctx.bench, opt, r.section, r.params, die, true);
    jobs.push_back(roscArrayJob(*ctx.bench, *ctx.inv, *ctx.gate, ring, r.section,
                                opt.seed + static_cast<long>(d) * opt.structures, 0,
                                opt.structures, r.nominal.t_c, "die_" + std::to_string(d),
                                die_models));
    jobs.push_back(arcJob(ctx, ring, r.nominal,
                          dieInclude(*ctx.bench, opt, r.section, r.params, die, false), d));
    r.dies.push_back(die);
  }
  NgspiceRunner runner = ctx.bench->runner("decks");
  double cpu0 = childrenCpuSeconds();
  std::vector<SpiceResult> res = runner.run(jobs, "die study");
  for (int d = 0; d < opt.dies; ++d)
    readDie(ctx, ring, opt, r.nominal, res[2 * d], res[2 * d + 1], r.params.size(), r.dies[d]);
  checkDrawShared(r.dies, r.params);
  std::map<std::string, std::string> libs = cornerLibs(opt);
  for (const char *name : {"ss", "tt", "ff"})
    r.corners.push_back(predict(opt, name, libs.at(name)));
  placeCorners(r);
  r.cpu_s = childrenCpuSeconds() - cpu0;
  r.wall_s = secondsSince(t0);
  return r;
}

}  // namespace aproscal
