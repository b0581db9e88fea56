// Subcommand of the study (request, Priority 2, item 8): every method's
// verdict under scripts/bounds.txt, the dies and the Rosc/Inv array, and
// the statistics of «Research on a Measurement Circuit for UDSM CMOS Process
// Parameter Variation», section 4.
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "methods/study/Dies.hh"
#include "methods/study/GateBounds.hh"
#include "methods/study/Study.hh"
#include "methods/study/StudyScores.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// The bounds file: --bounds, else GateBounds::defaultPath().
std::string boundsPath(const Args &a) {
  return a.has("bounds") ? a.get("bounds") : GateBounds::defaultPath();
}

// `study --dies D`: the die study instead of the method study. Exits
// kExitBoundMissed when the gate's bound on the dies' 2b (bounds.txt's
// dies.method_err_2b_worst) is missed.
int runDiesCommand(const Args &a) {
  GateBounds bounds = GateBounds::read(boundsPath(a));
  DiesOptions o;
  o.dies = a.integer("dies", o.dies);
  o.structures = a.integer("structures", o.structures);
  o.stages = a.integer("stages", o.stages);
  o.seed = a.integer("seed", static_cast<int>(o.seed));
  o.inverter = lpflowCellName(a.get("inverter", o.inverter));
  o.enable = lpflowCellName(a.get("enable", o.enable));
  o.lib_path = a.get("lib", o.lib_path);
  o.corner = a.get("corner", o.corner);
  o.work_dir = checkedWorkDir(a.get("work", "out/study/dies"));
  for (const std::string &item : splitList(a.get("corner-libs", ""))) {
    size_t eq = item.find('=');
    if (eq == std::string::npos)
      throw Error("--corner-libs '" + item + "' is not NAME=PATH (e.g. ss=out/ss/x.lib)");
    o.corner_libs[item.substr(0, eq)] = item.substr(eq + 1);
  }
  std::string json = a.get("json", "out/dies.json"), md = a.get("md", "out/dies.md");
  DiesResult r = runDies(o);
  Json j = diesJson(o, r);
  writeJsonFile(json, j);
  writeFileAtomic(md, diesMarkdown(o, r, j));
  std::printf("dies: %d x %d structures; delay spread %.4f, P_dyn spread %.4f, leakage "
              "max/min %.3f; method 2b worst over dies %.4f; corner coverage t_inv %.2f, "
              "leakage %.2f; wrote %s and %s\n",
              o.dies, o.structures, j["delay_spread"].number(), j["pdyn_spread"].number(),
              j["leak_ratio"].number(), j["method_err_by_die"]["2b"].number(),
              j["corner_coverage"]["t_inv"].number(), j["corner_coverage"]["leakage"].number(),
              json.c_str(), md.c_str());
  MethodScore s = scoreDies(j, json, bounds).front();
  std::printf("dies: %s\n", verdictText(s).c_str());
  return s.pass ? 0 : kExitBoundMissed;
}

}  // namespace

int cmdStudy(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"json", "md", "lib", "out", "steps", "structures", "stages", "seed", "section",
          "per-deck", "inverter", "enable", "corner", "work", "mc-samples", "chains",
          "chain-stages", "compare", "dies", "corner-libs", "bounds"},
         {"rerun", "reuse-stale"},
         "aproscal study [--json out/study.json] [--md reports/study_tt.md] "
         "[--lib out/tt/aproscal__tt_025C_1v80.lib] [--out out] "
         "[--steps ring,chain,sampling,beat,mc,threshold,dies[,array]] [--rerun] [--reuse-stale] "
         "[--structures 100] [--stages 25 (the paper: 500)] [--seed 1] [--section tt_mm|mc] "
         "[--per-deck 5] [--inverter clkinvkapwr_1] [--enable inputiso0p_1] "
         "[--corner tt_025C_1v80] [--work out/study/rosc] [--mc-samples 100] [--chains 16] "
         "[--chain-stages 20] [--compare OTHER/rosc_array.json,...] "
         "[--bounds scripts/bounds.txt (or APROSCAL_BOUNDS)]\n"
         "  aproscal study --dies D [--structures 16] [--stages 25] [--seed 1] "
         "[--json out/dies.json] [--md out/dies.md] [--work out/study/dies] "
         "[--corner-libs ss=LIB,ff=LIB] [--bounds F]: the die study (process and mismatch; "
         "the corner "
         "libraries are characterized unless given)");
  if (a.has("dies")) return runDiesCommand(a);
  StudyOptions opt;
  opt.json = a.get("json", opt.json);
  opt.md = a.get("md", opt.md);
  opt.lib = a.get("lib", opt.lib);
  opt.out_dir = a.get("out", opt.out_dir);
  opt.log_dir = opt.out_dir + "/study/logs";
  if (a.has("steps")) opt.steps = splitList(a.get("steps"));
  opt.bounds = boundsPath(a);
  opt.rerun = a.has("rerun");
  opt.reuse_stale = a.has("reuse-stale");
  opt.mc_samples = a.integer("mc-samples", opt.mc_samples);
  opt.threshold_chains = a.integer("chains", opt.threshold_chains);
  opt.threshold_stages = a.integer("chain-stages", opt.threshold_stages);
  if (a.has("compare")) opt.compare_arrays = splitList(a.get("compare"));
  RoscArrayOptions &r = opt.array;
  r.lib_path = opt.lib;
  r.structures = a.integer("structures", r.structures);
  r.stages = a.integer("stages", r.stages);
  r.seed = a.integer("seed", static_cast<int>(r.seed));
  r.section = a.get("section", r.section);
  r.per_deck = a.integer("per-deck", r.per_deck);
  r.inverter = a.get("inverter", r.inverter);
  r.enable = a.get("enable", r.enable);
  r.corner = a.get("corner", r.corner);
  r.work_dir = checkedWorkDir(a.get("work", opt.out_dir + "/study/rosc"));
  StudyResult res = runStudy(opt, selfExecutable());
  writeJsonFile(opt.json, res.json);
  writeFileAtomic(opt.md, res.markdown);
  for (const MethodScore &s : res.scores)
    std::printf("%s: %s\n", s.name.c_str(), verdictText(s).c_str());
  for (const StepStatus &s : res.steps)
    if (s.status == "failed")
      std::printf("step %s failed: %s\n", s.name.c_str(), s.detail.c_str());
  std::printf("wrote %s and %s; plots: /usr/bin/python3 scripts/plot.py %s/\n", opt.json.c_str(),
              opt.md.c_str(), opt.out_dir.c_str());
  // Exit 1 when a step gave no JSON; a method's failed bound is its verdict
  // in the report, not a failure of the study.
  return res.all_ran ? 0 : 1;
}

}  // namespace aproscal
