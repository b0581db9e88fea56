// Subcommand `threshold`: the threshold-counting bench (request, Priority 2,
// item 7).
#include <cstdio>
#include <string>
#include <vector>

#include "Cli.hh"
#include "Commands.hh"
#include "methods/threshold/Threshold.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// "1-10" or "1,3,5".
std::vector<int> parseSeeds(const std::string &text) {
  size_t dash = text.find('-');
  std::vector<int> out;
  try {
    if (dash != std::string::npos) {
      int lo = std::stoi(text.substr(0, dash)), hi = std::stoi(text.substr(dash + 1));
      for (int s = lo; s <= hi; ++s) out.push_back(s);
    } else {
      for (const std::string &s : splitList(text)) out.push_back(std::stoi(s));
    }
  } catch (const std::exception &) {
    throw Error("--seeds '" + text + "': give a range A-B or a list A,B,C of whole numbers");
  }
  if (out.empty()) throw Error("--seeds '" + text + "' names no seed; give a range such as 1-10");
  return out;
}

}  // namespace

int cmdThreshold(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"chains", "stages", "seed", "seeds", "json", "md", "corner", "lvf", "work", "pass-points",
          "min-inside", "max-passes", "chains-per-deck", "reltol", "trtol", "slew-ps", "t-read-ps"},
         {"delays-only", "stage-delays", "resume"},
         "aproscal threshold [--chains 16] [--stages 20] [--seed 1] [--json out/threshold.json]"
         " [--md out/threshold.md] [--corner tt_025C_1v80]"
         " [--lvf out/mc/aproscal__tt_025C_1v80_lvf.lib] [--work out/threshold/work]"
         " [--pass-points 10] [--min-inside 8] [--max-passes 6] [--chains-per-deck 0] [--reltol 1e-3] [--trtol 7]"
         " [--slew-ps 20] [--t-read-ps 500] [--delays-only] [--stage-delays]"
         " [--seeds 1-10] [--resume]\n  --seeds A-B: one run per seed (work dirs <work>/seedN), agree_count\n"
         "  --resume: read back the decks an earlier run of the same command finished in --work");
  ThresholdOptions o;
  o.chains = a.integer("chains", o.chains);
  o.stages = a.integer("stages", o.stages);
  o.seed = a.integer("seed", static_cast<int>(o.seed));
  o.corner = a.get("corner", o.corner);
  o.lvf_lib = a.get("lvf", o.lvf_lib);
  o.work_dir = a.get("work", o.work_dir);
  o.pass_points = a.integer("pass-points", o.pass_points);
  o.min_inside = a.integer("min-inside", o.min_inside);
  o.max_passes = a.integer("max-passes", o.max_passes);
  o.chains_per_deck = a.integer("chains-per-deck", o.chains_per_deck);
  o.reltol = a.number("reltol", o.reltol);
  o.trtol = a.number("trtol", o.trtol);
  o.launch_slew = a.number("slew-ps", o.launch_slew * 1e12) * 1e-12;
  o.t_read = a.number("t-read-ps", o.t_read * 1e12) * 1e-12;
  o.delays_only = a.has("delays-only");
  o.stage_delays = a.has("stage-delays");
  o.resume = a.has("resume");
  ThresholdResult r = a.has("seeds") ? runThresholdSeeds(o, parseSeeds(a.get("seeds")))
                                     : runThreshold(o);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.summary.c_str());
  return 0;
}

}  // namespace aproscal
