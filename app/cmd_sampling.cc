// Subcommand `sampling`: the random-sampling method (mission item 4).
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "Cli.hh"
#include "Commands.hh"
#include "char/Characterizer.hh"
#include "methods/sampling/SamplingRun.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

double listNumber(const std::string &x, const char *option) {
  char *end = nullptr;
  double v = std::strtod(x.c_str(), &end);
  if (end == x.c_str() || *end)
    throw Error(std::string("--") + option + ": '" + x + "' is not a number; give a comma list");
  return v;
}

std::vector<std::string> samplingCellList(const std::string &text) {
  const std::vector<std::string> &known = samplingCells();
  if (text == "all") return known;
  std::vector<std::string> out;
  for (const std::string &x : splitList(text)) {
    std::string full = x.rfind("sky130_", 0) == 0 ? x : "sky130_fd_sc_hd__lpflow_" + x;
    bool ok = false;
    for (const std::string &k : known) ok = ok || k == full;
    if (!ok) {
      std::string names;
      for (const std::string &k : known) names += " " + bareCellName(k);
      throw Error("--cells: '" + x + "' is not a non-inverting cell of the set; use 'all' or"
                  " a comma list of:" + names);
    }
    out.push_back(full);
  }
  return out;
}

}  // namespace

int cmdSampling(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"json", "md", "corner", "cells", "stages", "slew-ps", "samples", "repeats", "seed", "seed-scan",
          "margin", "settle-tol", "reference", "work"},
         {},
         "aproscal sampling [--json out/sampling.json] [--md F.md] [--cells clkbufkapwr_2,...|all]"
         " [--stages 1,4] [--slew-ps 20] [--samples 100,...,1000000] [--repeats 200]"
         " [--seed 1] [--seed-scan K] [--margin 0.5] [--settle-tol 0.002] [--corner tt_025C_1v80]"
         " [--reference out/tt/aproscal__tt_025C_1v80.lib] [--work out/sampling/work]");
  SamplingOptions opt;
  opt.corner = a.get("corner", opt.corner);
  if (a.has("cells")) opt.cells = samplingCellList(a.get("cells"));
  if (a.has("stages")) {
    opt.stages.clear();
    for (const std::string &s : splitList(a.get("stages"))) opt.stages.push_back(static_cast<int>(listNumber(s, "stages")));
  }
  opt.slew = a.number("slew-ps", opt.slew * 1e12) * 1e-12;
  if (a.has("samples")) {
    opt.n_samples.clear();
    for (const std::string &s : splitList(a.get("samples")))
      opt.n_samples.push_back(static_cast<uint64_t>(listNumber(s, "samples")));
  }
  opt.repeats = a.integer("repeats", opt.repeats);
  opt.seed = static_cast<uint64_t>(a.number("seed", static_cast<double>(opt.seed)));
  opt.seed_scan = a.integer("seed-scan", opt.seed_scan);
  opt.margin = a.number("margin", opt.margin);
  opt.settle_tol = a.number("settle-tol", opt.settle_tol);
  opt.reference_lib = a.get("reference", opt.reference_lib);
  opt.work_dir = a.get("work", opt.work_dir);
  SamplingResult r = runSampling(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.summary.c_str());
  return 0;
}

}  // namespace aproscal
