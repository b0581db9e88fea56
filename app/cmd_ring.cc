// Subcommands of the ring-oscillator structure: ring (mission item 2) and
// chain (mission item 3).
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "methods/chain/Chain.hh"
#include "methods/ring/Ring.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// --work must lie under out/ (or a build directory): the decks, logs and
// raw results are never committed.
std::string workDir(const Args &a, const std::string &fallback) {
  std::string w = a.get("work", a.get("out", fallback));
  std::string abs = absolutePath(w);
  bool under_out = abs.find("/out/") != std::string::npos ||
                   (abs.size() >= 4 && abs.compare(abs.size() - 4, 4, "/out") == 0);
  bool under_build = abs.find("/build") != std::string::npos;
  if (!under_out && !under_build)
    throw Error("--work " + w + " is outside out/ and build*/; runs write decks and logs there, "
                "which must stay out of git: give a directory under out/");
  return w;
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
  opt.inverter = a.get("inverter", opt.inverter);
  opt.enable = a.get("enable", opt.enable);
  opt.lib_path = a.get("lib", opt.lib_path);
  opt.corner = a.get("corner", opt.corner);
  opt.work_dir = workDir(a, opt.work_dir);
  if (a.has("stages")) opt.stages = parseCounts(a.get("stages"), "stages");
  if (a.has("calibration")) opt.calibration = parseCounts(a.get("calibration"), "calibration");
  opt.window.periods = a.integer("periods", opt.window.periods);
  if (opt.window.periods < 1) throw Error("--periods must be at least 1");
  RingResult r = runRing(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.markdown.c_str());
  // The mission's bound: 2b within 5 % over the held-out stage counts. The
  // 2a prediction check is reported (JSON formula_prediction_pass) but is
  // not the mission's acceptance.
  return r.worst_err_gate_corrected_heldout <= 0.05 ? 0 : 1;
}

int cmdChain(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"inverter", "enable", "lib", "corner", "out", "work", "stages", "periods", "json", "md"},
         {},
         "aproscal chain [--inverter clkinvkapwr_1|_4|_8] [--enable inputiso0p_1|inputiso1n_1|"
         "isobufsrc_4] [--lib out/tt/aproscal__tt_025C_1v80.lib] [--corner tt_025C_1v80] "
         "[--work out/chain] [--stages 51] [--periods 1] [--json out/chain.json] [--md F.md]");
  ChainOptions opt;
  opt.inverter = a.get("inverter", opt.inverter);
  opt.enable = a.get("enable", opt.enable);
  opt.lib_path = a.get("lib", opt.lib_path);
  opt.corner = a.get("corner", opt.corner);
  opt.work_dir = workDir(a, opt.work_dir);
  opt.n = a.integer("stages", opt.n);
  opt.window.periods = a.integer("periods", opt.window.periods);
  if (opt.window.periods < 1) throw Error("--periods must be at least 1");
  ChainResult r = runChain(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s%s", r.markdown.c_str(), r.summary.c_str());
  return 0;
}

}  // namespace aproscal
