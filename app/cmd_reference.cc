// Subcommands of the reference characterization: characterize, compare,
// validate.
#include <cstdio>
#include <set>
#include <string>

#include "Cli.hh"
#include "Commands.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "report/Compare.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/Validate.hh"

namespace aproscal {

int cmdCharacterize(int argc, char **argv) {
  Args a(argc, argv, 2, {"corner", "out", "netlist", "rows-per-deck", "refine", "name"},
         {"no-checks"},
         "aproscal characterize [--corner tt_025C_1v80] [--out out/tt] "
         "[--netlist FILE.spice] [--refine K] [--name LIB] [--no-checks]");
  CharacterizeOptions opt;
  opt.corner = a.get("corner", opt.corner);
  opt.out_dir = a.get("out", "out/" + opt.corner.substr(0, 2));
  if (a.has("netlist")) {
    opt.netlist_path = a.get("netlist");
    opt.netlist_kind = "extracted";
  }
  opt.rows_per_deck = a.integer("rows-per-deck", opt.rows_per_deck);
  opt.refine = a.integer("refine", opt.refine);
  opt.lib_name = a.get("name", "");
  opt.constraints = !a.has("no-checks");
  CharacterizeResult r = characterize(opt);
  std::printf("wrote %s (%.1f s)\n", r.lib_path.c_str(), r.summary["wall_s"].number());
  return 0;
}

int cmdCompare(int argc, char **argv) {
  Args a(argc, argv, 2, {"lib", "reference", "json", "md"}, {},
         "aproscal compare --lib OURS.lib --reference KIT.lib [--json F] [--md F.md]");
  std::string ours_path = a.require("lib"), ref_path = a.require("reference");
  Library ours = readLiberty(ours_path);
  std::set<std::string> cells;
  for (const Cell &c : ours.cells) cells.insert(c.name);
  Library ref = readLiberty(ref_path, cells);
  Comparison c = compareLibraries(ours, ref);
  if (a.has("json")) writeJsonFile(a.get("json"), comparisonJson(c, ours_path, ref_path));
  if (a.has("md"))
    writeFileAtomic(a.get("md"), comparisonMarkdown(c, "Characterized " + ours.name +
                                                           " against " + ref.name));
  std::printf("median_rel_err %.4f over %zu delay tables (worst point %.4f)\n",
              c.median_rel_err, c.tables.size(), c.max_rel_err);
  return 0;
}

int cmdValidate(int argc, char **argv) {
  Args a(argc, argv, 2, {"lib", "corner", "json", "md", "netlist", "random", "seed", "work"}, {},
         "aproscal validate --lib OURS.lib [--corner tt_025C_1v80] [--json F] [--md F] "
         "[--netlist F.spice] [--random N] [--seed S]");
  ValidateOptions opt;
  opt.lib_path = a.require("lib");
  opt.corner = a.get("corner", opt.corner);
  opt.netlist_path = a.get("netlist", "");
  opt.n_random = a.integer("random", opt.n_random);
  opt.seed = static_cast<uint64_t>(a.number("seed", static_cast<double>(opt.seed)));
  opt.work_dir = a.get("work", opt.lib_path + ".validate");
  ValidateResult r = validateLibrary(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.summary.c_str());
  return r.pass ? 0 : 1;
}

}  // namespace aproscal
