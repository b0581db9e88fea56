// Subcommand of the study (mission item 8): every method's verdict, the
// Rosc/Inv array under mismatch and the seed paper's statistics.
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "methods/study/Study.hh"
#include "util/Files.hh"

namespace aproscal {

int cmdStudy(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"json", "md", "lib", "out", "steps", "structures", "stages", "seed", "section",
          "per-deck", "inverter", "enable", "corner", "work", "mc-samples", "chains",
          "chain-stages", "compare"},
         {"rerun", "reuse-stale"},
         "aproscal study [--json out/study.json] [--md reports/study_tt.md] "
         "[--lib out/tt/aproscal__tt_025C_1v80.lib] [--out out] "
         "[--steps ring,chain,sampling,beat,mc,threshold,array] [--rerun] [--reuse-stale] "
         "[--structures 100] [--stages 25 (the paper: 500)] [--seed 1] [--section tt_mm|mc] "
         "[--per-deck 5] [--inverter clkinvkapwr_1] [--enable inputiso0p_1] "
         "[--corner tt_025C_1v80] [--work out/study/rosc] [--mc-samples 100] [--chains 16] "
         "[--chain-stages 20] [--compare OTHER/rosc_array.json,...]");
  StudyOptions opt;
  opt.json = a.get("json", opt.json);
  opt.md = a.get("md", opt.md);
  opt.lib = a.get("lib", opt.lib);
  opt.out_dir = a.get("out", opt.out_dir);
  opt.log_dir = opt.out_dir + "/study/logs";
  if (a.has("steps")) opt.steps = splitList(a.get("steps"));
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
