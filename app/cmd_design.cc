// Subcommand `design`: a placed-and-routed design timed with our library
// and with the kit's, and its worst paths replayed in ngspice.
#include <cstdio>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "util/Files.hh"
#include "util/Json.hh"
#include "validate/Design.hh"

namespace aproscal {

namespace {

const char *kUsage =
    "aproscal design --netlist V --spef S --sdc C --top MODULE --lib OURS.lib[,more.lib]\n"
    "                --reference KIT.lib [--spice-paths N] [--work out/design] [--json F]\n"
    "                [--md F]\n"
    "  OpenSTA reads the design with each library alone (every instance bound to a\n"
    "  cell of it): setup and hold WNS and TNS, every endpoint's slack difference\n"
    "  (median, 95th percentile, worst), report_power; our N worst setup and N worst\n"
    "  hold paths (default 2 each) timed again with the reference through the same\n"
    "  pins and replayed in ngspice (the kit's subcircuits, every net's SPEF RC, the\n"
    "  other fanout as loads), path by path and stage by stage. Exit 3 when our worst\n"
    "  replayed path is more than 5 % from ngspice (the figures are written).";

}  // namespace

int cmdDesign(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"netlist", "spef", "sdc", "top", "lib", "reference", "spice-paths", "work", "json",
          "md"},
         {}, kUsage);
  DesignOptions o;
  o.design = {a.require("netlist"), a.require("spef"), a.require("sdc"), a.require("top")};
  o.ours = splitList(a.require("lib"));
  o.kit = splitList(a.require("reference"));
  o.spice_paths = a.integer("spice-paths", o.spice_paths);
  o.work_dir = checkedWorkDir(a.get("work", o.work_dir));
  DesignReport r = designReport(o);
  if (a.has("json")) writeJsonFile(a.get("json"), designJson(r, o));
  std::string md = designMarkdown(r);
  if (a.has("md")) writeFileAtomic(a.get("md"), md);
  std::printf("%s", md.c_str());
  return designWithinBound(r) ? 0 : kExitBoundMissed;
}

}  // namespace aproscal
