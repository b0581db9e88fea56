// Subcommands of the ring-oscillator structure: ring (mission item 2) and
// chain (mission item 3).
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "methods/chain/Chain.hh"
#include "methods/ring/Ring.hh"
#include "methods/study/StudyScores.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// The options ring and chain share: cells, Liberty, corner, work directory
// (--work, else --out) and measured periods.
template <class Options>
void readCommonOptions(const Args &a, Options *opt) {
  opt->inverter = a.get("inverter", opt->inverter);
  opt->enable = a.get("enable", opt->enable);
  opt->lib_path = a.get("lib", opt->lib_path);
  opt->corner = a.get("corner", opt->corner);
  opt->work_dir = checkedWorkDir(a.get("work", a.get("out", opt->work_dir)));
  opt->window.periods = a.integer("periods", opt->window.periods);
  if (opt->window.periods < 1) throw Error("--periods must be at least 1");
}

// Writes --json and --md when given.
template <class Result>
void writeOutputs(const Args &a, const Result &r) {
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
}

}  // namespace

int cmdRing(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"inverter", "enable", "lib", "corner", "out", "work", "stages", "calibration",
          "periods", "json", "md"},
         {},
         "aproscal ring [--inverter clkinvkapwr_1|_4|_8] [--enable inputiso0p_1|inputiso1n_1|"
         "isobufsrc_4] [--lib out/tt/aproscal__tt_025C_1v80.lib] [--corner tt_025C_1v80] "
         "[--work out/ring] [--stages 11,15,...,99] [--calibration 11,27,55,99] [--periods 1] "
         "[--json out/ring.json] [--md F.md]");
  RingOptions opt;
  readCommonOptions(a, &opt);
  if (a.has("stages")) opt.stages = parseCounts(a.get("stages"), "stages");
  if (a.has("calibration")) opt.calibration = parseCounts(a.get("calibration"), "calibration");
  RingResult r = runRing(opt);
  writeOutputs(a, r);
  std::printf("%s", r.markdown.c_str());
  // The exit code's bound is bounds.txt's (request, Acceptance: 2b within
  // 5 % over the held-out stage counts); the other figures are the gate's.
  return boundHolds("ring.worst_err_gate_corrected_heldout", r.worst_err_gate_corrected_heldout)
             ? 0
             : kExitBoundMissed;
}

int cmdChain(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"inverter", "enable", "lib", "corner", "out", "work", "stages", "periods", "json", "md"},
         {},
         "aproscal chain [--inverter clkinvkapwr_1|_4|_8] [--enable inputiso0p_1|inputiso1n_1|"
         "isobufsrc_4] [--lib out/tt/aproscal__tt_025C_1v80.lib] [--corner tt_025C_1v80] "
         "[--work out/chain] [--stages 51] [--periods 1] [--json out/chain.json] [--md F.md]");
  ChainOptions opt;
  readCommonOptions(a, &opt);
  opt.n = a.integer("stages", opt.n);
  ChainResult r = runChain(opt);
  writeOutputs(a, r);
  std::printf("%s%s", r.markdown.c_str(), r.summary.c_str());
  return 0;
}

}  // namespace aproscal
