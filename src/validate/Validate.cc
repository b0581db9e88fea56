#include "validate/Validate.hh"

#include <cmath>
#include <cstdio>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "validate/Paths.hh"
#include "validate/Playback.hh"
#include "validate/Yosys.hh"

namespace aproscal {

namespace {

int staReadWarnings(const std::string &lib_path, const std::string &work_dir) {
  StaOutput o = runSta(work_dir, "read_liberty", "read_liberty " + lib_path + "\n");
  return o.warnings + o.errors;
}

Json cellsJson(const YosysMapResult &y) {
  Json c = Json::object();
  for (const auto &kv : y.cells) c.set(kv.first, kv.second);
  return c;
}

Json validateJson(const ValidateOptions &opt, const PlaybackResult &pb, const PathsResult &paths,
                  const YosysMapResult &parity, const YosysMapResult &latch, int sta_warnings,
                  int yosys_errors, bool pass) {
  Json rows = Json::array();
  for (const PathRow &p : paths.rows)
    rows.push(Json::object().set("design", p.design).set("path", p.name)
                  .set("out_edge", p.out_rise ? "rise" : "fall").set("sta_max_s", p.sta_max)
                  .set("sta_min_s", p.sta_min).set("spice_s", p.spice)
                  .set("rel_err", p.worst_rel_err));
  return Json::object()
      .set("library", opt.lib_path)
      .set("offgrid_worst_rel_err", std::fabs(pb.worst_rel_err))
      .set("offgrid_worst_where", pb.worst_where)
      .set("offgrid_bound", opt.offgrid_bound)
      .set("path_worst_rel_err", paths.worst_rel_err)
      .set("path_bound", opt.path_bound)
      .set("path_edge_mismatches", paths.edge_mismatches)
      .set("sta_warnings", sta_warnings)
      .set("yosys_errors", yosys_errors)
      .set("parity_equivalent", parity.equivalent)
      .set("parity_cells", cellsJson(parity))
      .set("latch_cells", cellsJson(latch))
      .set("pass", pass)
      .set("paths", rows)
      .set("offgrid", playbackJson(pb));
}

std::string resultMarkdown(const Library &lib, const PlaybackResult &pb, const PathsResult &paths,
                           const YosysMapResult &parity, const YosysMapResult &latch) {
  std::string md = "# Validation of " + lib.name + "\n\n## Yosys\n\nParity (8-bit XOR) mapped with this library alone: ";
  for (const auto &kv : parity.cells)
    md += shortCellName(kv.first) + " x" + std::to_string(kv.second) + ", ";
  md += std::string("proved equal to the RTL by SAT: ") + (parity.equivalent ? "yes" : "NO") + ". Latch: ";
  for (const auto &kv : latch.cells)
    md += shortCellName(kv.first) + " x" + std::to_string(kv.second) + " ";
  md += "\n\n## Off-grid playback\n\nWorst |OpenSTA - ngspice| / max(|ngspice|, " +
        formatNumber(100 * kNearZeroFraction, "%.0f") + " % of the input transition) over " +
        std::to_string(pb.rows.size()) + " values: " + formatPercent(std::fabs(pb.worst_rel_err)) +
        " (" + pb.worst_where + "); " + std::to_string(pb.near_zero) +
        " values are near zero; the worst plain relative error is " +
        formatPercent(pb.worst_raw_rel_err) + ".\n\n" + playbackMarkdown(pb);
  MarkdownTable t({"design", "path", "out", "STA max ns", "STA min ns", "ngspice ns", "error %"});
  for (const PathRow &p : paths.rows)
    t.row({p.design, p.name, p.out_rise ? "rise" : "fall", formatNumber(p.sta_max * 1e9, "%.4f"),
           formatNumber(p.sta_min * 1e9, "%.4f"), formatNumber(p.spice * 1e9, "%.4f"),
           formatNumber(100 * p.worst_rel_err, "%.2f")});
  return md + "\n## Timed paths (SPEF wire caps, OpenSTA vs ngspice)\n\n" + t.str();
}

}  // namespace

ValidateResult validateLibrary(const ValidateOptions &options) {
  ValidateOptions opt = options;
  opt.lib_path = absolutePath(opt.lib_path);
  opt.work_dir = absolutePath(opt.work_dir);
  Library lib = readLiberty(opt.lib_path);
  KitPaths kit{pdkRoot()};
  Corner corner = Corner::resolve(opt.corner, kit.pdk_root);
  std::string netlist = opt.netlist_path.empty() ? kit.spice() : opt.netlist_path;
  ToolPaths tools = ToolPaths::locate();
  Bench bench(tools, corner, Accuracy(), netlist, opt.work_dir, lib);

  ValidateResult r;
  int sta_warnings = staReadWarnings(opt.lib_path, opt.work_dir);
  YosysMapResult parity = yosysMap(tools.tcl_dir, opt.work_dir + "/yosys",
                                   tools.cases_dir + "/parity8.v", "parity8", opt.lib_path, true);
  YosysMapResult latch = yosysMap(tools.tcl_dir, opt.work_dir + "/yosys",
                                  tools.cases_dir + "/latch1.v", "latch1", opt.lib_path, false);
  int yosys_errors = parity.errors + latch.errors + parity.internal_cells + latch.internal_cells;
  bool latch_mapped = latch.cells.count("sky130_fd_sc_hd__lpflow_inputisolatch_1") > 0;
  PlaybackResult pb = offGridPlayback(bench, lib, opt.lib_path, opt.work_dir + "/offgrid",
                                      opt.n_random, opt.seed);
  sta_warnings += pb.sta_warnings;
  PathsResult paths;
  if (opt.paths && parity.errors == 0) {
    PathDesign pd{"parity8", parity.mapped_path, parityPaths()};
    PathDesign cd{"chain_all", tools.cases_dir + "/chain_all.v", chainPaths()};
    for (const PathDesign &d : {pd, cd}) {
      PathsResult one = timePaths(bench, lib, opt.lib_path, d, opt.work_dir + "/paths");
      paths.rows.insert(paths.rows.end(), one.rows.begin(), one.rows.end());
      paths.worst_rel_err = std::max(paths.worst_rel_err, one.worst_rel_err);
      paths.sta_warnings += one.sta_warnings;
      paths.edge_mismatches += one.edge_mismatches;
    }
    sta_warnings += paths.sta_warnings;
  }
  double offgrid = std::fabs(pb.worst_rel_err);
  r.pass = sta_warnings == 0 && yosys_errors == 0 && parity.equivalent && latch_mapped &&
           offgrid <= opt.offgrid_bound &&
           (!opt.paths || (paths.worst_rel_err <= opt.path_bound && paths.edge_mismatches == 0));
  r.json = validateJson(opt, pb, paths, parity, latch, sta_warnings, yosys_errors, r.pass);
  r.markdown = resultMarkdown(lib, pb, paths, parity, latch);
  r.summary = "offgrid_worst_rel_err " + formatNumber(offgrid, "%.4f") + " (" + pb.worst_where + ")\n" +
              "path_worst_rel_err " + formatNumber(paths.worst_rel_err, "%.4f") + "\nsta_warnings " +
              std::to_string(sta_warnings) + "\nyosys_errors " + std::to_string(yosys_errors) +
              "\nparity_equivalent " + (parity.equivalent ? "true" : "false") +
              "\nlatch_mapped " + (latch_mapped ? "true" : "false") + "\npass " +
              (r.pass ? "true" : "false") + "\n";
  return r;
}

}  // namespace aproscal
