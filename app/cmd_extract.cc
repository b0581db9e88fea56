// The `extract` subcommand: checks Magic-extracted netlists (both styles,
// written by scripts/extract) against the kit's schematic netlist.
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "char/Characterizer.hh"
#include "methods/extract/ExtractReport.hh"
#include "util/Files.hh"
#include "util/Json.hh"

namespace aproscal {

// With --ext-vs-kit: the per-table change between two characterized runs
// (from three `aproscal compare` JSON files) instead of the netlist check.
int cmdExtract(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"c", "rc", "schematic", "json", "md", "substrate", "ext-vs-kit", "sch-vs-kit",
          "ext-vs-sch"},
         {},
         "aproscal extract --c LUMPED_C.spice --rc EXTRESIST.spice --schematic KIT.spice "
         "[--json F] [--md F.md] [--substrate VNB]\n"
         "  or: aproscal extract --ext-vs-kit F.json --sch-vs-kit F.json --ext-vs-sch F.json "
         "--md F.md");
  if (a.has("ext-vs-kit")) {
    std::string md = runDeltaMarkdown(readJsonFile(a.require("ext-vs-kit")),
                                      readJsonFile(a.require("sch-vs-kit")),
                                      readJsonFile(a.require("ext-vs-sch")));
    writeFileAtomic(a.require("md"), md);
    std::printf("wrote %s\n", a.get("md").c_str());
    return 0;
  }
  ExtractCheckResult r =
      checkExtraction(a.require("schematic"), a.require("c"), a.require("rc"), lpflowCells(),
                      a.get("substrate", "VNB"));
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.summary.c_str());
  return r.pass ? 0 : kExitBoundMissed;
}

}  // namespace aproscal
