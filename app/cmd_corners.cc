// aproscal corners: list, validate, floor, lsbuf, offgrid, report.
// Characterizing corners is `aproscal characterize --corner all`.
#include <chrono>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <string>
#include <vector>

#include "Cli.hh"
#include "Commands.hh"
#include "char/Characterizer.hh"
#include "corners/Corners.hh"
#include "liberty/LibertyReader.hh"
#include "methods/beat/Beat.hh"
#include "methods/ring/Ring.hh"
#include "report/Compare.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

const char *kUsage =
    "aproscal corners <list|validate|floor|lsbuf|offgrid|report|methods> [options]\n"
    "  list                                  corners of --corner all, conventions source\n"
    "  validate --dir D [--corners all|a,b]  sta read + off-grid playback of\n"
    "                                        D/<c>/aproscal__<c>.lib per corner\n"
    "  floor [--corner C] [--netlist F] [--from V --to V --step V] [--json F]\n"
    "  lsbuf [--out out/lsbuf] [--corner tt_025C_1v80] [--low 1.2] [--refine 2] [--ccs]\n"
    "        [--no-floor]                    (no lowest-working-supply sweep: the gate's)\n"
    "  offgrid --lib F --corner C [--netlist F] [--work D] [--json F] [--md F]\n"
    "  report --dir D --refined D2[,D3] [--corners all|a,b] --md reports/corners.md\n"
    "                                        (per corner the last refined dir validated;\n"
    "                                        exit 3 when a kit corner's median misses 25 %)\n"
    "  methods --dir D [--corners all|a,b] [--keep] [--md F]\n"
    "                                        ring and beat on D/<c>/aproscal__<c>.lib at\n"
    "                                        each corner (D/<c>/ring.json, beat.json);\n"
    "                                        --keep reuses JSON newer than the Liberty";

// Every corner's median error against the kit's tables (request,
// Acceptance: at most 25 % against the shipped tables).
constexpr double kCornerMedianBound = 0.25;

std::vector<std::string> cornerArg(const Args &a) {
  std::string c = a.get("corners", "all");
  return c == "all" ? Corner::studyCorners(pdkRoot()) : splitList(c);
}

int cornersList(int argc, char **argv) {
  Args a(argc, argv, 3, {}, {}, kUsage);
  for (const std::string &c : Corner::studyCorners(pdkRoot())) {
    Corner k = Corner::resolve(c, pdkRoot());
    std::printf("%-14s section %-3s %6.1f C %.2f V  %s\n", c.c_str(), k.section.c_str(),
                k.temperature, k.voltage,
                k.kit_lib.empty() ? ("no kit file; conventions from " +
                                     k.conventions_lib.substr(k.conventions_lib.rfind('/') + 1))
                                        .c_str()
                                  : "kit file");
  }
  return 0;
}

int cornersValidate(int argc, char **argv) {
  Args a(argc, argv, 3, {"dir", "corners", "random", "seed"}, {}, kUsage);
  std::string dir = a.require("dir");
  bool all_pass = true;
  for (const std::string &c : cornerArg(a)) {
    auto t0 = std::chrono::steady_clock::now();
    std::string lib = dir + "/" + c + "/aproscal__" + c + ".lib";
    if (!fileExists(lib))
      throw Error(lib + " is missing; run aproscal characterize --corner " + c +
                  " --refine 2 --out " + dir + " first");
    OffGridCheck r = offGridCheck(lib, c, "", dir + "/" + c + "/validate", a.integer("random", 8),
                                  static_cast<uint64_t>(a.number("seed", 1)));
    double worst = r.json["offgrid_worst_rel_err"].number();
    bool pass = r.sta_warnings == 0 && worst <= 0.05;
    Json j = r.json;
    j.set("pass", pass).set("wall_s", secondsSince(t0));
    writeJsonFile(dir + "/" + c + "/validate.json", j);
    writeFileAtomic(dir + "/" + c + "/validate.md", r.markdown);
    std::printf("%-14s sta_warnings %d offgrid_worst %.4f (%s) pass %s (%.0f s)\n", c.c_str(),
                r.sta_warnings, worst, r.playback.worst_where.c_str(), pass ? "true" : "false",
                secondsSince(t0));
    all_pass = all_pass && pass;
  }
  return all_pass ? 0 : kExitBoundMissed;
}

int cornersFloor(int argc, char **argv) {
  Args a(argc, argv, 3, {"corner", "netlist", "from", "to", "step", "json", "work"}, {}, kUsage);
  FloorOptions opt;
  opt.corner = a.get("corner", opt.corner);
  opt.netlist_path = a.get("netlist", "");
  opt.from = a.number("from", opt.from);
  opt.to = a.number("to", opt.to);
  opt.step = a.number("step", opt.step);
  opt.work_dir = a.get("work", "out/lsbuf/floor_" + opt.corner);
  FloorResult r = shifterFloor(opt);
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (r.lowest_working)
    std::printf("%s: lowest working input supply %.3f V\n", opt.corner.c_str(), *r.lowest_working);
  else
    std::printf("%s: does not shift at %.3f V\n", opt.corner.c_str(), opt.to);
  return 0;
}

int cornersOffgrid(int argc, char **argv) {
  Args a(argc, argv, 3, {"lib", "corner", "netlist", "work", "json", "md", "random", "seed"}, {},
         kUsage);
  std::string lib = a.require("lib");
  OffGridCheck r = offGridCheck(lib, a.require("corner"), a.get("netlist", ""),
                                a.get("work", lib + ".offgrid"), a.integer("random", 8),
                                static_cast<uint64_t>(a.number("seed", 1)));
  if (a.has("json")) writeJsonFile(a.get("json"), r.json);
  if (a.has("md")) writeFileAtomic(a.get("md"), r.markdown);
  double worst = r.json["offgrid_worst_rel_err"].number();
  std::printf("sta_warnings %d\noffgrid_worst_rel_err %.4f (%s)\n", r.sta_warnings, worst,
              r.playback.worst_where.c_str());
  return r.sta_warnings == 0 && worst <= 0.05 ? 0 : kExitBoundMissed;
}

// The level shifter end to end: extraction, equal supplies vs the kit,
// split supplies refined and checked off-grid, and the floor.
int cornersLsbuf(int argc, char **argv) {
  Args a(argc, argv, 3, {"out", "corner", "low", "refine", "netlist"},
         {"no-extract", "ccs", "no-floor"}, kUsage);
  std::string out = a.get("out", "out/lsbuf");
  std::string corner = a.get("corner", "tt_025C_1v80");
  double low = a.number("low", 1.2);
  const std::string cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4";
  std::string netlist = a.has("netlist") ? a.get("netlist") : extractCell(cell, out + "/extract");
  CharacterizeOptions eq;
  eq.corner = corner;
  eq.cells = {cell};
  eq.netlist_path = netlist;
  eq.netlist_kind = "extracted";
  eq.out_dir = out + "/equal";
  CharacterizeResult r_eq = characterize(eq);
  Corner k = Corner::resolve(corner, pdkRoot());
  Library kit = readLiberty(k.conventions_lib, {cell});
  Comparison cmp = compareLibraries(r_eq.lib, kit);
  writeJsonFile(eq.out_dir + "/compare.json", comparisonJson(cmp, r_eq.lib_path, k.conventions_lib));
  writeFileAtomic(eq.out_dir + "/compare.md",
                  comparisonMarkdown(cmp, "Level shifter at equal supplies against " + kit.name));
  CharacterizeOptions split_opt = eq;
  split_opt.supplies = {{"LOWLVPWR", low}};
  split_opt.refine = a.integer("refine", 2);
  split_opt.out_dir = out + "/split";
  if (a.has("ccs")) {
    // The driver waveform from the kit's schematic clkinvkapwr_1: the
    // extracted netlist holds the level shifter alone.
    split_opt.ccs = true;
    split_opt.driver_netlist = KitPaths{pdkRoot()}.spice();
    split_opt.out_dir = out + "/split_ccs";
  }
  CharacterizeResult r_split = characterize(split_opt);
  OffGridCheck chk =
      offGridCheck(r_split.lib_path, corner, netlist, split_opt.out_dir + "/offgrid", 8, 1);
  writeJsonFile(split_opt.out_dir + "/offgrid.json", chk.json);
  writeFileAtomic(split_opt.out_dir + "/offgrid.md", chk.markdown);
  FloorResult fl;
  if (!a.has("no-floor")) {
    FloorOptions fo;
    fo.corner = corner;
    fo.netlist_path = netlist;
    fo.work_dir = out + "/floor";
    fl = shifterFloor(fo);
    writeJsonFile(out + "/floor.json", fl.json);
  }
  double worst = chk.json["offgrid_worst_rel_err"].number();
  std::printf("equal supplies: median_rel_err %.4f vs %s\n", cmp.median_rel_err, kit.name.c_str());
  std::printf("split supplies (LOWLVPWR %.2f V): %s, sta_warnings %d, offgrid_worst %.4f (%s)\n",
              low, r_split.lib_path.c_str(), chk.sta_warnings, worst,
              chk.playback.worst_where.c_str());
  if (fl.lowest_working)
    std::printf("lowest working LOWLVPWR at %s: %.3f V\n", corner.c_str(), *fl.lowest_working);
  return chk.sta_warnings == 0 && worst <= 0.05 ? 0 : kExitBoundMissed;
}

int cornersReport(int argc, char **argv) {
  Args a(argc, argv, 3, {"dir", "refined", "corners", "md"}, {}, kUsage);
  std::string dir = a.get("dir", "out");
  std::vector<std::string> refined = splitList(a.get("refined", "out/corners_r2"));
  std::vector<CornerRow> rows;
  for (const std::string &c : cornerArg(a)) rows.push_back(readCornerRow(c, dir, refined));
  std::string md = cornersMarkdown(rows);
  if (a.has("md")) writeFileAtomic(a.get("md"), md);
  std::printf("%s", md.c_str());
  CornerMediansVerdict v = judgeCornerMedians(rows, kCornerMedianBound);
  for (const std::string &c : v.past)
    std::fprintf(stderr, "corners report: %s: median error against the kit missing or past "
                 "%.0f %%\n", c.c_str(), 100.0 * kCornerMedianBound);
  return v.pass ? 0 : kExitBoundMissed;
}

// `path` was written after `lib` (a figure of this Liberty, not an older one).
bool newerThan(const std::string &path, const std::string &lib) {
  return fileExists(path) &&
         std::filesystem::last_write_time(path) > std::filesystem::last_write_time(lib);
}

// Runs `method` at `corner` into D/<corner>/<name>.json and .md unless
// --keep finds them newer than the Liberty; returns the JSON.
template <class Run>
Json cornerMethod(const std::string &dir, const std::string &name, const std::string &lib,
                  bool keep, Run run) {
  std::string json = dir + "/" + name + ".json";
  if (keep && newerThan(json, lib)) {
    std::fprintf(stderr, "corners methods: keeping %s\n", json.c_str());
    return readJsonFile(json);
  }
  auto r = run(dir + "/" + name);
  writeJsonFile(json, r.json);
  writeFileAtomic(dir + "/" + name + ".md", r.markdown);
  return r.json;
}

// Ring (2a/2b/2c) and beat on each corner's own library, at the corner's
// models, temperature and supply; the methods table of reports/corners.md.
int cornersMethods(int argc, char **argv) {
  Args a(argc, argv, 3, {"dir", "corners", "md"}, {"keep"}, kUsage);
  std::string dir = a.get("dir", "out/corners_ccs");
  std::vector<CornerMethods> rows;
  bool pass = true;
  for (const std::string &c : cornerArg(a)) {
    std::string cdir = dir + "/" + c, lib = cdir + "/aproscal__" + c + ".lib";
    if (!fileExists(lib))
      throw Error(lib + " is missing; run aproscal characterize --corner all --ccs --no-checks "
                  "--out " + dir + " first");
    auto t0 = std::chrono::steady_clock::now();
    CornerMethods m{c, Json(), Json()};
    m.ring = cornerMethod(cdir, "ring", lib, a.has("keep"), [&](const std::string &work) {
      RingOptions o;
      o.lib_path = lib;
      o.corner = c;
      o.work_dir = work;
      return runRing(o);
    });
    m.beat = cornerMethod(cdir, "beat", lib, a.has("keep"), [&](const std::string &work) {
      BeatOptions o;
      o.lib_path = lib;
      o.corner = c;
      o.work_dir = work;
      return runBeatSweep(o, {o.n});
    });
    double ring = m.ring["worst_err_gate_corrected_heldout"].number();
    double beat = m.beat["worst_rel_err"].number();
    std::printf("%-14s ring 2b held-out worst %.4f, beat worst %.4f (%.0f s)\n", c.c_str(), ring,
                beat, secondsSince(t0));
    std::fflush(stdout);
    pass = pass && ring <= 0.05 && beat <= 0.05;
    rows.push_back(m);
  }
  std::string md = cornerMethodsMarkdown(rows);
  if (a.has("md")) writeFileAtomic(a.get("md"), md);
  std::printf("%s", md.c_str());
  return pass ? 0 : kExitBoundMissed;
}

}  // namespace

int cmdCorners(int argc, char **argv) {
  struct Sub {
    const char *name;
    int (*run)(int, char **);
  };
  static const Sub subs[] = {{"list", cornersList},       {"validate", cornersValidate},
                             {"floor", cornersFloor},     {"lsbuf", cornersLsbuf},
                             {"offgrid", cornersOffgrid}, {"report", cornersReport},
                             {"methods", cornersMethods}};
  for (const Sub &s : subs)
    if (argc >= 3 && std::strcmp(argv[2], s.name) == 0) return s.run(argc, argv);
  throw Error(std::string("unknown or missing corners subcommand; usage:\n") + kUsage);
}

}  // namespace aproscal
