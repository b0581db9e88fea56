// Subcommand beat: phase accumulation between two ring oscillators that
// differ in one DUT cell (mission item 5).
#include <cstdio>
#include <sstream>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "methods/beat/Beat.hh"
#include "methods/ring/Ring.hh"
#include "methods/study/StudyScores.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

std::vector<std::string> parseCells(const std::string &text) {
  std::vector<std::string> cells;
  std::istringstream in(text);
  for (std::string c; std::getline(in, c, ',');)
    if (!c.empty()) cells.push_back(lpflowCellName(c));
  if (cells.empty()) throw Error("--duts lists no cell; give e.g. clkbufkapwr_2,inputiso0p_1");
  return cells;
}

}  // namespace

int cmdBeat(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"inverter", "enable", "duts", "lib", "corner", "work", "stages", "turns", "skip",
          "partial-turns", "json", "md"},
         {"load-matched"},
         "aproscal beat [--duts clkinvkapwr_1,...,inputisolatch_1] [--stages 11[,21,51,99]] "
         "[--inverter clkinvkapwr_1] [--enable inputiso0p_1] "
         "[--lib out/tt/aproscal__tt_025C_1v80.lib] [--corner tt_025C_1v80] [--work out/beat] "
         "[--turns 3] [--skip 2] [--partial-turns 0.5] [--load-matched] [--json out/beat.json] [--md F.md]\n"
         "  --load-matched: the DUT's driver carries the DUT and the ring's inverter in both "
         "rings (one in the loop, the other a dummy load), as test chips match loads");
  BeatOptions opt;
  opt.inverter = a.get("inverter", opt.inverter);
  opt.enable = a.get("enable", opt.enable);
  if (a.has("duts")) opt.duts = parseCells(a.get("duts"));
  opt.lib_path = a.get("lib", opt.lib_path);
  opt.corner = a.get("corner", opt.corner);
  opt.work_dir = checkedWorkDir(a.get("work", opt.work_dir));
  std::vector<int> stages;
  for (const std::string &s : splitList(a.get("stages", std::to_string(opt.n))))
    stages.push_back(std::stoi(s));
  opt.window.turns = a.number("turns", opt.window.turns);
  opt.window.skip_periods = a.integer("skip", opt.window.skip_periods);
  opt.partial_turns = a.number("partial-turns", opt.partial_turns);
  opt.load_matched = a.has("load-matched");
  if (!(opt.window.turns > 0.0))
    throw Error("--turns " + std::to_string(opt.window.turns) + ": plan a positive number of "
                "turns (under 2, the phase fit alone gives the reading)");
  if (opt.window.skip_periods < 1) throw Error("--skip must be at least 1 (start-up period)");
  if (!(opt.partial_turns > 0.0 && opt.partial_turns < 1.0))
    throw Error("--partial-turns must lie between 0 and 1 (a fit on less than one turn)");
  BeatResult r = runBeatSweep(opt, stages);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.markdown.c_str());
  // The exit code's bound is bounds.txt's (request, Acceptance: method 5
  // within 5 %).
  return boundHolds("beat.worst_rel_err", r.worst_rel_err) ? 0 : kExitBoundMissed;
}

}  // namespace aproscal
