// validate: OpenSTA's silent reads, Yosys mapping, off-grid playback and
// timed paths (lumped and RC wires) of a written Liberty.
#include "validate/Validate.hh"

#include <algorithm>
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
#include "validate/RcPaths.hh"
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

// Every timed path: the lumped designs and the RC design, and what the RC
// wires were made of.
struct AllPaths {
  PathsResult all;  // every row; worst, warnings and mismatches over both
  PathsResult rc;
  PathDesign rc_design;
  std::vector<std::string> rc_calcs;
  std::vector<LayerRc> layers;
  std::string rc_corner;  // the technology LEF's corner paired with the process
  std::string tech_lef;
};

AllPaths timeAllPaths(Bench &bench, const Library &lib, const ValidateOptions &opt,
                      const std::string &parity_netlist) {
  const ToolPaths &tools = bench.tools();
  AllPaths a;
  PathDesign pd{"parity8", parity_netlist, parityPaths(), {}, 100.0};
  PathDesign cd{"chain_all", tools.cases_dir + "/chain_all.v", chainPaths(), {}, 100.0};
  for (const PathDesign &d : {pd, cd})
    addPaths(a.all, timePaths(bench, lib, opt.lib_path, d, opt.work_dir + "/paths",
                              {opt.delay_calc}));
  a.rc_corner = rcCornerOf(bench.corner().section);
  a.tech_lef = kitTechLef(pdkRoot(), a.rc_corner);
  a.layers = kitLayers(a.tech_lef);
  RcWireOptions wo;
  wo.seed = opt.seed;
  a.rc_design = rcChainDesign(tools.cases_dir + "/rc_chain.v", lib, a.layers, wo);
  a.rc_calcs = {opt.delay_calc};
  for (const std::string &c : delayCalculators())
    if (opt.rc_all_calcs && c != opt.delay_calc) a.rc_calcs.push_back(c);
  a.rc = timePaths(bench, lib, opt.lib_path, a.rc_design, opt.work_dir + "/paths", a.rc_calcs);
  addPaths(a.all, a.rc);
  return a;
}

Json pathRowJson(const PathRow &p) {
  Json j = Json::object().set("design", p.design).set("path", p.name)
               .set("out_edge", p.out_rise ? "rise" : "fall").set("sta_max_s", p.sta_max)
               .set("sta_min_s", p.sta_min).set("spice_s", p.spice)
               .set("rel_err", p.worst_rel_err);
  if (p.stages.empty()) return j;
  Json calcs = Json::object(), stages = Json::array();
  for (const auto &f : p.by_calc)
    calcs.set(f.first, Json::object().set("sta_max_s", f.second.sta_max)
                           .set("sta_min_s", f.second.sta_min).set("rel_err", f.second.rel_err));
  for (const StageRow &s : p.stages)
    stages.push(Json::object().set("pin", s.pin).set("sta_s", s.sta).set("spice_s", s.spice));
  return j.set("by_delay_calc", calcs).set("stages", stages);
}

Json rcJson(const AllPaths &a) {
  Json rows = Json::array(), wires = Json::array(), layers = Json::object(), calcs = Json::object();
  for (const PathRow &p : a.rc.rows) rows.push(pathRowJson(p));
  for (const auto &net : a.rc_design.wires)
    for (const WirePiece &w : net.second)
      wires.push(Json::object().set("net", net.first).set("from", w.from).set("to", w.to)
                     .set("layer", w.layer.layer).set("length_um", w.length_um)
                     .set("sections", piSections(w.length_um, a.rc_design.max_section_um)));
  for (const LayerRc &l : a.layers)
    layers.set(l.layer, Json::object().set("ohm_per_um", l.ohm_per_um)
                            .set("farad_per_um", l.farad_per_um));
  for (const auto &w : a.rc.worst_by_calc) calcs.set(w.first, w.second);
  return Json::object().set("rows", rows).set("wires", wires).set("layers", layers)
      .set("tech_lef", a.tech_lef).set("by_calc", calcs);
}

Json validateJson(const ValidateOptions &opt, const PlaybackResult &pb, const AllPaths &paths,
                  const YosysMapResult &parity, const YosysMapResult &latch, int sta_warnings,
                  int yosys_errors, bool pass) {
  Json rows = Json::array();
  for (const PathRow &p : paths.all.rows)
    if (p.stages.empty()) rows.push(pathRowJson(p));
  Json rc = rcJson(paths);
  return Json::object()
      .set("library", opt.lib_path)
      .set("delay_calc", opt.delay_calc)
      .set("offgrid_worst_rel_err", offgridWorstRelErr(pb))
      .set("offgrid_worst_where", pb.worst_where)
      .set("offgrid_bound", opt.offgrid_bound)
      .set("path_worst_rel_err", paths.all.worst_rel_err)
      .set("rc_path_worst_rel_err", paths.rc.worst_rel_err)
      .set("rc_paths_by_delay_calc", rc["by_calc"])
      .set("path_bound", opt.path_bound)
      .set("path_edge_mismatches", paths.all.edge_mismatches)
      .set("sta_warnings", sta_warnings)
      .set("yosys_errors", yosys_errors)
      .set("parity_equivalent", parity.equivalent)
      .set("parity_cells", cellsJson(parity))
      .set("latch_cells", cellsJson(latch))
      .set("pass", pass)
      .set("paths", rows)
      .set("rc_paths", rc["rows"])
      .set("rc_wires", rc["wires"])
      .set("rc_layers", rc["layers"])
      .set("rc_tech_lef", rc["tech_lef"])
      .set("rc_corner", paths.rc_corner)
      .set("corner", opt.corner)
      .set("path_input_transition_s", kPathSlew)
      .set("path_output_load_f", kPathOutLoad)
      .set("work_dir", opt.work_dir)
      .set("offgrid", playbackJson(pb));
}

std::string nsText(double s) { return formatNumber(s * 1e9, "%.4f"); }

std::string rcMarkdown(const AllPaths &a) {
  std::string md = "\n## RC paths (real wires, OpenSTA vs ngspice)\n\nWires of `rc_chain` "
                   "(per-um R and C from " + a.tech_lef + ": RPERSQ / WIDTH, CPERSQDIST x "
                   "WIDTH + 2 x EDGECAPACITANCE):\n\n";
  MarkdownTable w({"net", "from", "to", "layer", "um", "sections", "R ohm", "C fF"});
  for (const auto &net : a.rc_design.wires)
    for (const WirePiece &p : net.second)
      w.row({net.first, p.from, p.to, p.layer.layer, formatNumber(p.length_um, "%.0f"),
             std::to_string(piSections(p.length_um, a.rc_design.max_section_um)),
             formatNumber(p.layer.ohm_per_um * p.length_um, "%.1f"),
             formatFf(p.layer.farad_per_um * p.length_um, "%.2f")});
  std::vector<std::string> head = {"path", "out", "ngspice ns"};
  for (const std::string &c : a.rc_calcs) head.insert(head.end(), {c + " ns", c + " err %"});
  MarkdownTable t(head);
  const PathRow *worst = nullptr;
  for (const PathRow &p : a.rc.rows) {
    std::vector<std::string> r = {p.name, p.out_rise ? "rise" : "fall", nsText(p.spice)};
    for (const std::string &c : a.rc_calcs)
      r.insert(r.end(), {nsText(p.by_calc.at(c).sta_max), formatNumber(100 * p.by_calc.at(c).rel_err, "%.2f")});
    t.row(r);
    if (!worst || p.worst_rel_err > worst->worst_rel_err) worst = &p;
  }
  md += w.str() + "\n" + t.str();
  if (!worst) return md;
  MarkdownTable s({"pin", "STA arrival ns", "ngspice ns", "error ps"});
  for (const StageRow &x : worst->stages)
    s.row({x.pin, nsText(x.sta), nsText(x.spice), formatPs(x.sta - x.spice)});
  return md + "\nStages of the worst path under " + a.rc_calcs[0] + " (" + worst->name +
         "; arrivals from the input's threshold crossing, ngspice at half the supply):\n\n" +
         s.str();
}

std::string resultMarkdown(const Library &lib, const ValidateOptions &opt, const PlaybackResult &pb,
                           const AllPaths &paths, const YosysMapResult &parity,
                           const YosysMapResult &latch) {
  std::string md = "# Validation of " + lib.name + " (delay calculator " + opt.delay_calc +
                   ")\n\n## Yosys\n\nParity (8-bit XOR) mapped with this library alone: ";
  for (const auto &kv : parity.cells)
    md += shortCellName(kv.first) + " x" + std::to_string(kv.second) + ", ";
  md += std::string("proved equal to the RTL by SAT: ") + (parity.equivalent ? "yes" : "NO") + ". Latch: ";
  for (const auto &kv : latch.cells)
    md += shortCellName(kv.first) + " x" + std::to_string(kv.second) + " ";
  md += "\n\n## Off-grid playback\n\nWorst |OpenSTA - ngspice| / max(|ngspice|, " +
        formatNumber(100 * kNearZeroFraction, "%.0f") + " % of the input transition) over " +
        std::to_string(pb.rows.size()) + " values: " + formatPercent(offgridWorstRelErr(pb)) +
        " (" + pb.worst_where + "); " + std::to_string(pb.near_zero) +
        " values are near zero; the worst plain relative error is " +
        formatPercent(pb.worst_raw_rel_err) + ".\n\n" + playbackMarkdown(pb);
  MarkdownTable t({"design", "path", "out", "STA max ns", "STA min ns", "ngspice ns", "error %"});
  for (const PathRow &p : paths.all.rows)
    if (p.stages.empty())
      t.row({p.design, p.name, p.out_rise ? "rise" : "fall", nsText(p.sta_max), nsText(p.sta_min),
             nsText(p.spice), formatNumber(100 * p.worst_rel_err, "%.2f")});
  return md + "\n## Timed paths (SPEF wire caps, OpenSTA vs ngspice)\n\n" + t.str() +
         rcMarkdown(paths);
}

std::string validateSummary(const ValidateOptions &opt, double offgrid, const PlaybackResult &pb,
                        const AllPaths &paths, int sta_warnings, int yosys_errors,
                        bool parity_equivalent, bool latch_mapped, bool pass) {
  std::string s = "delay_calc " + opt.delay_calc + "\noffgrid_worst_rel_err " +
                  formatNumber(offgrid, "%.4f") + " (" + pb.worst_where + ")\n" +
                  "path_worst_rel_err " + formatNumber(paths.all.worst_rel_err, "%.4f") +
                  "\nrc_path_worst_rel_err " + formatNumber(paths.rc.worst_rel_err, "%.4f") + "\n";
  for (const auto &w : paths.rc.worst_by_calc)
    s += "  rc " + w.first + " " + formatNumber(w.second, "%.4f") + "\n";
  return s + "sta_warnings " + std::to_string(sta_warnings) + "\nyosys_errors " +
         std::to_string(yosys_errors) + "\nparity_equivalent " +
         (parity_equivalent ? "true" : "false") + "\nlatch_mapped " +
         (latch_mapped ? "true" : "false") + "\npass " + (pass ? "true" : "false") + "\n";
}

}  // namespace

int staWarningCount(int liberty_read, const PlaybackResult &pb, const PathsResult &paths) {
  return liberty_read + pb.sta_warnings + paths.sta_warnings;
}

ValidateResult validateLibrary(const ValidateOptions &options) {
  ValidateOptions opt = options;
  opt.lib_path = absolutePath(opt.lib_path);
  opt.work_dir = absolutePath(opt.work_dir);
  std::vector<std::string> calcs = delayCalculators();
  if (std::find(calcs.begin(), calcs.end(), opt.delay_calc) == calcs.end())
    throw Error("validate: unknown delay calculator '" + opt.delay_calc +
                "'; use dmp_ceff_elmore, dmp_ceff_two_pole, ccs_ceff, prima or arnoldi");
  Library lib = readLiberty(opt.lib_path);
  KitPaths kit{pdkRoot()};
  Corner corner = Corner::resolve(opt.corner, kit.pdk_root);
  std::string netlist = opt.netlist_path.empty() ? kit.spice() : opt.netlist_path;
  ToolPaths tools = ToolPaths::locate();
  Bench bench(tools, corner, Accuracy(), netlist, opt.work_dir, lib);
  bench.setEdgeShape(edgeShapeOf(lib));

  ValidateResult r;
  int liberty_read = staReadWarnings(opt.lib_path, opt.work_dir);
  YosysMapResult parity = yosysMap(tools.tcl_dir, opt.work_dir + "/yosys",
                                   tools.cases_dir + "/parity8.v", "parity8", opt.lib_path, true);
  YosysMapResult latch = yosysMap(tools.tcl_dir, opt.work_dir + "/yosys",
                                  tools.cases_dir + "/latch1.v", "latch1", opt.lib_path, false);
  int yosys_errors = parity.errors + latch.errors + parity.internal_cells + latch.internal_cells;
  bool latch_mapped = latch.cells.count("sky130_fd_sc_hd__lpflow_inputisolatch_1") > 0;
  PlaybackRun run;
  run.corner = opt.corner;
  run.netlist = opt.netlist_path;
  run.n_random = opt.n_random;
  run.seed = opt.seed;
  run.delay_calc = opt.delay_calc;
  PlaybackResult pb = offGridPlayback(lib, opt.lib_path, opt.work_dir + "/offgrid", run);
  AllPaths paths;
  if (opt.paths && parity.errors == 0) paths = timeAllPaths(bench, lib, opt, parity.mapped_path);
  int sta_warnings = staWarningCount(liberty_read, pb, paths.all);
  double offgrid = offgridWorstRelErr(pb);
  r.pass = sta_warnings == 0 && yosys_errors == 0 && parity.equivalent && latch_mapped &&
           offgrid <= opt.offgrid_bound &&
           (!opt.paths || (paths.all.worst_rel_err <= opt.path_bound && paths.all.edge_mismatches == 0));
  r.json = validateJson(opt, pb, paths, parity, latch, sta_warnings, yosys_errors, r.pass);
  r.markdown = resultMarkdown(lib, opt, pb, paths, parity, latch);
  r.summary = validateSummary(opt, offgrid, pb, paths, sta_warnings, yosys_errors, parity.equivalent,
                          latch_mapped, r.pass);
  return r;
}

}  // namespace aproscal
