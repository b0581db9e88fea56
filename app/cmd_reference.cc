// Subcommands of the reference characterization: characterize, compare,
// validate.
#include <cstdio>
#include <cstdlib>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "Cli.hh"
#include "Commands.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "report/Compare.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/AllFaults.hh"
#include "validate/Validate.hh"

namespace aproscal {

namespace {

// "LOWLVPWR=1.2,VPWR=1.8" -> voltage_map overrides.
std::vector<std::pair<std::string, double>> parseSupplies(const std::string &s) {
  std::vector<std::pair<std::string, double>> out;
  for (const std::string &item : splitList(s)) {
    size_t eq = item.find('=');
    char *end = nullptr;
    double v = eq == std::string::npos ? 0.0 : std::strtod(item.c_str() + eq + 1, &end);
    if (eq == std::string::npos || eq == 0 || end == item.c_str() + eq + 1 || *end != '\0')
      throw Error("--supply '" + item + "' is not NAME=VOLTS (e.g. LOWLVPWR=1.2)");
    out.emplace_back(item.substr(0, eq), v);
  }
  return out;
}

std::vector<std::string> cellList(const std::string &s) {
  std::vector<std::string> out;
  for (const std::string &c : splitList(s))
    out.push_back(c.rfind("sky130_fd_sc_hd__", 0) == 0 ? c : "sky130_fd_sc_hd__" + c);
  return out;
}

// compare.json / compare.md beside a corner's Liberty when the kit ships it.
void compareWithKit(const CharacterizeResult &r, const std::string &out_dir) {
  Corner corner = Corner::resolve(r.summary["corner"].str(), pdkRoot());
  if (corner.kit_lib.empty()) return;
  std::set<std::string> cells;
  for (const Cell &c : r.lib.cells) cells.insert(c.name);
  Library kit = readLiberty(corner.kit_lib, cells);
  Comparison c = compareLibraries(r.lib, kit);
  writeJsonFile(out_dir + "/compare.json", comparisonJson(c, r.lib_path, corner.kit_lib));
  writeFileAtomic(out_dir + "/compare.md",
                  comparisonMarkdown(c, "Characterized " + r.lib.name + " against " + kit.name));
  std::printf("%s: median_rel_err %.4f over %zu delay tables vs %s\n", corner.name.c_str(),
              c.median_rel_err, c.tables.size(), kit.name.c_str());
}

// The options every corner shares, from the command line.
CharacterizeOptions characterizeOptions(const Args &a) {
  CharacterizeOptions opt;
  if (a.has("netlist")) {
    opt.netlist_path = a.get("netlist");
    opt.netlist_kind = "extracted";
  }
  opt.rows_per_deck = a.integer("rows-per-deck", opt.rows_per_deck);
  opt.refine = a.integer("refine", opt.refine);
  opt.lib_name = a.get("name", "");
  opt.kit_grid_dir = a.get("kit-grid", "");
  opt.kit_grid_name = a.get("kit-grid-name", "");
  opt.constraints = !a.has("no-checks");
  opt.ccs = a.has("ccs");
  if (a.has("driver-cell")) {
    std::string d = a.get("driver-cell");
    opt.driver_cell = d == "ramp" ? d : cellList(d).at(0);
  }
  opt.driver_netlist = a.get("driver-netlist", "");
  if (a.has("work")) opt.work_dir = checkedWorkDir(a.get("work"));
  opt.resume = a.has("resume");
  if (a.has("cells")) opt.cells = cellList(a.get("cells"));
  if (a.has("supply")) opt.supplies = parseSupplies(a.get("supply"));
  return opt;
}

}  // namespace

int cmdCharacterize(int argc, char **argv) {
  Args a(argc, argv, 2,
         {"corner", "out", "netlist", "rows-per-deck", "refine", "name", "cells", "supply",
          "kit-grid", "kit-grid-name", "driver-cell", "driver-netlist", "work"},
         {"no-checks", "ccs", "resume"},
         "aproscal characterize [--corner tt_025C_1v80 | NAME,NAME,... | all] [--out out/tt] "
         "[--netlist FILE.spice] [--refine K] [--name LIB] [--cells C1,C2] "
         "[--supply LOWLVPWR=1.2,...] [--no-checks] [--kit-grid DIR [--kit-grid-name LIB]] "
         "[--ccs] [--driver-cell CELL|ramp] [--driver-netlist F] [--work DIR] [--resume]\n"
         "  --work DIR: decks, logs and cell netlists (default <out>/work)\n"
         "  --resume: read back every deck of the work folder that a run finished with the "
         "same text instead of running it again (a killed run, or a second library that "
         "shares the first one's timing checks)\n"
         "  --ccs: also CCS output_current_rise/fall and receiver_capacitance1/2 on every "
         "delay arc; the input edges are then the measured waveform of --driver-cell "
         "(default lpflow_clkinvkapwr_1; 'ramp' keeps linear ramps), read from "
         "--driver-netlist (default: the netlist characterized)\n"
         "  --kit-grid DIR (with --refine K): also write the kit-grid library, every K-th "
         "point of the refined one, to DIR\n"
         "  --corner all: every corner the kit ships plus ss/ff at -40/125 C; each to "
         "<out>/<corner>/ (default out/), all decks in one ngspice pool, compare.json per "
         "corner with a kit file");
  CharacterizeOptions opt = characterizeOptions(a);
  std::string corner_arg = a.get("corner", opt.corner);
  std::vector<std::string> corners =
      corner_arg == "all" ? Corner::studyCorners(pdkRoot()) : splitList(corner_arg);
  bool many = corner_arg == "all" || corners.size() > 1;
  if (!many) {
    opt.corner = corners.at(0);
    opt.out_dir = a.get("out", "out/" + opt.corner.substr(0, 2));
    CharacterizeResult r = characterize(opt);
    std::printf("wrote %s (%.1f s)\n", r.lib_path.c_str(), r.summary["wall_s"].number());
    // On the kit's grid the tables compare point by point with the kit's.
    if (opt.refine <= 1) compareWithKit(r, opt.out_dir);
    return 0;
  }
  if (!opt.lib_name.empty() || !opt.kit_grid_dir.empty())
    throw Error("--name and --kit-grid apply to one corner; leave them out with several "
                "corners");
  std::string root = a.get("out", "out");
  std::vector<CharacterizeOptions> opts;
  for (const std::string &c : corners) {
    CharacterizeOptions o = opt;
    o.corner = c;
    o.out_dir = root + "/" + c;
    opts.push_back(o);
  }
  std::vector<std::string> errors;
  std::vector<CharacterizeResult> rs = characterizeMany(opts, root + "/work_corners", &errors);
  for (const CharacterizeResult &r : rs) {
    std::printf("wrote %s\n", r.lib_path.c_str());
    compareWithKit(r, root + "/" + r.summary["corner"].str());
  }
  for (const std::string &e : errors) std::printf("FAILED %s\n", e.c_str());
  return errors.empty() ? 0 : 1;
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
  Args a(argc, argv, 2,
         {"lib", "corner", "json", "md", "netlist", "random", "seed", "work", "delay-calc"},
         {"rc-one-calc"},
         "aproscal validate --lib OURS.lib [--corner tt_025C_1v80] [--json F] [--md F] "
         "[--netlist F.spice] [--random N] [--seed S] [--delay-calc NAME] [--rc-one-calc]\n"
         "  --delay-calc: OpenSTA delay calculator for the off-grid playback and the timed "
         "paths: dmp_ceff_elmore (default, OpenSTA's), dmp_ceff_two_pole, ccs_ceff, prima, "
         "arnoldi\n"
         "  the RC paths (tests/cases/rc_chain.v, met1/met2 wires of 50-2000 um) are also "
         "timed under every other calculator unless --rc-one-calc");
  ValidateOptions opt;
  opt.lib_path = a.require("lib");
  opt.corner = a.get("corner", opt.corner);
  opt.netlist_path = a.get("netlist", "");
  opt.n_random = a.integer("random", opt.n_random);
  opt.seed = static_cast<uint64_t>(a.number("seed", static_cast<double>(opt.seed)));
  opt.work_dir = a.get("work", opt.lib_path + ".validate");
  opt.delay_calc = a.get("delay-calc", opt.delay_calc);
  opt.rc_all_calcs = !a.has("rc-one-calc");
  ValidateResult r = validateLibrary(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  std::printf("%s", r.summary.c_str());
  return r.pass ? 0 : kExitBoundMissed;
}

int cmdFaults(int argc, char **argv) {
  Args a(argc, argv, 2, {"lib", "corner", "json", "md", "work", "extracted", "ring", "mc", "ccs", "only"},
         {},
         "aproscal faults [--lib CLEAN.lib] [--corner tt_025C_1v80] [--extracted F.spice] "
         "[--ring out/ring.json] [--mc out/mc.json] [--ccs CCS.lib] "
         "[--only ID,ID] [--json F] [--md F]");
  FaultOptions opt;
  opt.corner = a.get("corner", opt.corner);
  opt.work_dir = a.get("work", "out/faults");
  opt.lib_path = a.get("lib", "");
  opt.extracted_netlist = a.get("extracted", "");
  opt.ring_report = a.get("ring", "");
  opt.mc_report = a.get("mc", "");
  opt.ccs_lib = a.get("ccs", "");
  std::vector<PlantedFault> faults = selectFaults(allFaults(), a.get("only", ""));
  if (opt.lib_path.empty()) {
    // The checks hold a clean library to the off-grid bound, which the
    // kit's coarse grid cannot meet (see reports/validation_tt.md): use a
    // refined one, characterized here when absent.
    CharacterizeOptions co;
    co.corner = opt.corner;
    co.out_dir = opt.work_dir + "/clean";
    co.refine = 2;
    co.lib_name = "aproscal__" + opt.corner + "_r2";
    opt.lib_path = co.out_dir + "/" + co.lib_name + ".lib";
    if (!fileExists(opt.lib_path)) characterize(co);
  }
  std::vector<FaultOutcome> rows = runFaults(faults, opt);
  Json arr = Json::array();
  bool all = true;
  for (const FaultOutcome &f : rows) {
    arr.push(faultJson(f));
    all = all && f.caught && f.by == "value";
  }
  if (a.has("json"))
    writeJsonFile(a.get("json"), Json::object().set("library", opt.lib_path).set("faults", arr)
                                     .set("all_caught_by_value", all));
  std::string md = faultsMarkdown(rows);
  if (a.has("md")) writeFileAtomic(a.get("md"), md);
  std::printf("%s", md.c_str());
  return all ? 0 : kExitBoundMissed;
}

}  // namespace aproscal
