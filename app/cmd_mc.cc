// The `mc` subcommand: Monte Carlo samples, LVF tables, playback.
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "mc/MonteCarlo.hh"
#include "util/Files.hh"

namespace aproscal {

int cmdMc(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"lib", "corner", "out", "samples", "check-samples", "seed", "playback-samples", "reltol",
          "cells", "checks", "json", "md"},
         {},
         "aproscal mc [--lib NOMINAL.lib] [--samples 100] [--check-samples N] [--seed 1] "
         "[--playback-samples 400] [--reltol 1e-5] [--cells a,b] [--checks setup,hold,min_pulse_width] "
         "[--out out/mc] [--json F] [--md F]\n"
         "  --checks: which timing checks get sigma (default all)");
  McOptions opt;
  opt.lib_path = a.get("lib", "out/tt/aproscal__tt_025C_1v80.lib");
  opt.corner = a.get("corner", opt.corner);
  opt.out_dir = a.get("out", opt.out_dir);
  opt.samples = a.integer("samples", opt.samples);
  opt.seed = static_cast<long>(a.number("seed", static_cast<double>(opt.seed)));
  opt.playback_samples = a.integer("playback-samples", opt.playback_samples);
  opt.check_samples = a.integer("check-samples", opt.check_samples);
  opt.accuracy.reltol = a.number("reltol", opt.accuracy.reltol);
  if (a.has("checks")) opt.check_kinds = splitList(a.get("checks"));
  for (std::string rest = a.get("cells", ""); !rest.empty();) {
    size_t comma = rest.find(',');
    std::string c = rest.substr(0, comma);
    opt.cells.push_back(c.rfind("sky130_", 0) == 0 ? c : "sky130_fd_sc_hd__lpflow_" + c);
    rest = comma == std::string::npos ? "" : rest.substr(comma + 1);
  }
  McResult r = runMonteCarlo(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("wrote %s\nplayback_within_ci %s\n", r.lvf_path.c_str(),
              r.playback_within_ci ? "true" : "false");
  return 0;
}

}  // namespace aproscal
