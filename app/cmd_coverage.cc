// Subcommand `coverage`: what of a reference library the engine can
// characterize, without running ngspice, and what it does not build yet.
#include <cstdio>
#include <string>
#include <vector>

#include "Cli.hh"
#include "Commands.hh"
#include "char/Coverage.hh"
#include "util/Error.hh"
#include "util/Json.hh"

namespace aproscal {

namespace {

const char *kUsage =
    "aproscal coverage --reference KIT.lib [--corner C] [--written a.lib,b.lib] [--json F]\n"
    "                  [--work out/coverage]\n"
    "  every cell of the reference planned as characterize plans it (arcs from the\n"
    "  functional description checked against the reference's, decks written in\n"
    "  memory, no ngspice run); the reasons cells are refused, the timing types\n"
    "  and formats not built. --written: the libraries a run wrote (their cells count\n"
    "  as characterized; every format a command claims must be in them).\n"
    "  Exit 0 when everything is built, 3 when something is not (the figures are\n"
    "  written; UNMET.md lists them), 1 on an error or a claimed format not found.";

}  // namespace

int cmdCoverage(int argc, char **argv) {
  Args a(argc, argv, 2, {"reference", "corner", "written", "json", "work"}, {}, kUsage);
  CoverageOptions o;
  o.reference = a.require("reference");
  o.corner = a.get("corner");
  o.written = splitList(a.get("written"));
  o.work_dir = checkedWorkDir(a.get("work", o.work_dir));
  CoverageReport r = coverage(o);
  Json j = coverageJson(r);
  if (a.has("json")) writeJsonFile(a.get("json"), j);
  std::printf("%s", coverageText(r).c_str());
  std::vector<std::string> unfound = unfoundFormats(r);
  for (const std::string &u : unfound) std::fprintf(stderr, "aproscal coverage: %s\n", u.c_str());
  if (!unfound.empty()) return 1;
  return j["missing"].size() == 0 ? 0 : kExitBoundMissed;
}

}  // namespace aproscal
