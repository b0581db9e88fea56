// Corners and the level shifter with two supplies: the level shifter's
// working floor, its Magic extraction, the off-grid check of a corner's (or
// the level shifter's) library, and the corners report and methods table.
#include "corners/Corners.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "char/Bench.hh"
#include "char/CellNetlist.hh"
#include "liberty/LibertyReader.hh"
#include "methods/extract/ExtractCheck.hh"
#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "util/Text.hh"

namespace aproscal {

namespace fs = std::filesystem;

std::optional<double> lowestWorkingSupply(const std::vector<ShifterLevels> &sweep) {
  std::vector<ShifterLevels> s = sweep;
  std::sort(s.begin(), s.end(),
            [](const ShifterLevels &a, const ShifterLevels &b) { return a.vsup > b.vsup; });
  std::optional<double> lowest;
  for (const ShifterLevels &p : s) {
    if (!p.works) break;
    lowest = p.vsup;
  }
  return lowest;
}

FloorResult shifterFloor(const FloorOptions &opt) {
  if (!(opt.step > 0.0) || opt.to < opt.from)
    throw Error("floor sweep from " + formatNumber(opt.from, "%g") + " V to " + formatNumber(opt.to, "%g") +
                " V in steps of " + formatNumber(opt.step, "%g") + " V is empty; check --from/--to/--step");
  CornerConventions cc = cornerConventions(opt.corner, {opt.cell});
  KitPaths kit{pdkRoot()};
  std::string netlist = opt.netlist_path.empty() ? kit.spice() : opt.netlist_path;
  Bench bench(ToolPaths::locate(), cc.corner, Accuracy(), netlist, opt.work_dir, cc.library);
  const Cell &cell = *cc.library.cell(opt.cell);
  if (!isLevelShifter(cell))
    throw Error("cell " + opt.cell + " is not a level shifter (is_level_shifter) in " +
                cc.corner.conventions_lib);
  std::vector<double> vsups;
  int n = static_cast<int>(std::floor((opt.to - opt.from) / opt.step + 1e-9));
  for (int k = 0; k <= n; ++k) vsups.push_back(opt.from + k * opt.step);
  SpiceJob job = shifterLevelJob(bench, cell, vsups, "floor");
  std::vector<SpiceResult> rs = bench.runner("floor").run({job}, "level shifter floor");
  FloorResult r;
  r.corner = opt.corner;
  r.sweep = readShifterLevels(bench, cell, vsups, rs.front(), false);
  r.lowest_working = lowestWorkingSupply(r.sweep);
  Json pts = Json::array();
  for (const ShifterLevels &p : r.sweep) {
    Json j = Json::object().set("vsup", p.vsup).set("works", p.works).set("vol0", p.vol0)
                 .set("voh", p.voh).set("vol", p.vol);
    if (p.thresholds)
      j.set("vil_up", p.vil_up).set("vih_up", p.vih_up).set("vih_dn", p.vih_dn)
          .set("vil_dn", p.vil_dn);
    pts.push(j);
  }
  r.json = Json::object()
               .set("corner", opt.corner)
               .set("cell", opt.cell)
               .set("output_supply_v", bench.pinVoltage(cell, *cell.outputs().front()))
               .set("criterion", "input ramps 0 -> supply -> 0 over 100 ns each; works when "
                                 "the output is below 10 % of VPWR, above 90 %, then below "
                                 "10 % again at the ends of the holds")
               .set("lowest_working_v", r.lowest_working ? Json(*r.lowest_working) : Json())
               .set("sweep", pts);
  return r;
}

std::string dropCapacitorOnlyNodes(const std::string &spice, std::vector<std::string> *removed,
                                   double *farads) {
  std::set<std::string> anchored;  // ports and device terminals
  std::istringstream in(spice);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  for (const std::string &line : lines) {
    std::vector<std::string> w = words(line);
    if (w.empty()) continue;
    char k = static_cast<char>(std::toupper(static_cast<unsigned char>(w[0][0])));
    if (w[0] == ".subckt" || w[0] == ".SUBCKT") anchored.insert(w.begin() + 2, w.end());
    else if (k != 'C' && k != '*' && k != '.' && k != '+') {
      for (size_t i = 1; i < w.size() && w[i].find('=') == std::string::npos; ++i)
        anchored.insert(w[i]);
    }
  }
  anchored.insert("0");
  std::set<std::string> dropped;
  double c_out = 0.0;
  std::string out;
  for (const std::string &line : lines) {
    std::vector<std::string> w = words(line);
    bool cap = !w.empty() && (w[0][0] == 'C' || w[0][0] == 'c') && w.size() >= 4;
    if (cap && (!anchored.count(w[1]) || !anchored.count(w[2]))) {
      for (int i : {1, 2})
        if (!anchored.count(w[i])) dropped.insert(w[i]);
      c_out += spiceValue(w[3], "capacitor " + w[0]);
      continue;
    }
    out += line + "\n";
  }
  if (removed) removed->assign(dropped.begin(), dropped.end());
  if (farads) *farads = c_out;
  return out;
}

std::string extractCell(const std::string &cell, const std::string &work_dir_in) {
  std::string work = absolutePath(work_dir_in);
  KitPaths kit{pdkRoot()};
  std::string mag = kit.pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/mag/" + cell + ".mag";
  std::string rc = kit.pdk_root + "/sky130A/libs.tech/magic/sky130A.magicrc";
  for (const std::string &f : {mag, rc})
    if (!fileExists(f)) throw Error(f + " not found; set PDK_ROOT to the kit's root");
  makeDirs(work);
  fs::copy_file(mag, work + "/" + cell + ".mag", fs::copy_options::overwrite_existing);
  std::string out = work + "/" + cell + ".magic.spice";
  std::string tcl = ToolPaths::locate().tcl_dir + "/extract_cell.tcl";
  std::string cmd = "cd '" + work + "' && EXTRACT_CELL='" + cell + "' EXTRACT_STYLE=c " +
                    "EXTRACT_OUT='" + out + "' magic -dnull -noconsole -rcfile '" + rc + "' '" +
                    tcl + "' > magic.log 2>&1";
  if (std::system(cmd.c_str()) != 0 || !fileExists(out))
    throw Error("Magic failed to extract " + cell + "; read " + work + "/magic.log "
                "(is magic 8.3 on PATH?)");
  std::vector<std::string> removed;
  double farads = 0.0;
  std::string clean = dropCapacitorOnlyNodes(readFile(out), &removed, &farads);
  std::string note = "* aproscal: capacitors of nodes no device touches removed (" +
                     formatFf(farads, "%.4g") + " fF):";
  for (const std::string &n : removed) note += " " + n;
  std::string path = work + "/" + cell + ".spice";
  writeFileAtomic(path, note + "\n" + clean);
  return path;
}

OffGridCheck offGridCheck(const std::string &lib_path_in, const std::string &corner_name,
                          const std::string &netlist_path, const std::string &work_in,
                          int n_random, uint64_t seed) {
  std::string lib_path = absolutePath(lib_path_in), work = absolutePath(work_in);
  Library lib = readLiberty(lib_path);
  OffGridCheck r;
  DeckValues v;
  v.set("liberty", lib_path);
  StaOutput sta = runSta(work, "read", DeckTemplate(ToolPaths::locate().tcl_dir,
                                                    "corners_read.tcl").fill(v));
  PlaybackRun run;
  run.corner = corner_name;
  run.netlist = netlist_path;
  run.n_random = n_random;
  run.seed = seed;
  r.playback = offGridPlayback(lib, lib_path, work + "/offgrid", run);
  r.sta_warnings = sta.warnings + sta.errors + r.playback.sta_warnings;
  double worst = std::fabs(r.playback.worst_rel_err);
  r.json = Json::object()
               .set("library", lib_path)
               .set("corner", corner_name)
               .set("sta_warnings", r.sta_warnings)
               .set("offgrid_worst_rel_err", worst)
               .set("offgrid_worst_where", r.playback.worst_where)
               .set("offgrid_worst_raw_rel_err", r.playback.worst_raw_rel_err)
               .set("offgrid", playbackJson(r.playback));
  std::string supplies;
  for (const auto &kv : lib.voltage_map)
    supplies += kv.first + " " + formatNumber(kv.second, "%g") + " V, ";
  r.markdown = "# Off-grid check of " + lib.name + "\n\nSupplies (voltage_map): " + supplies +
               "corner " + corner_name + ". OpenSTA warnings and errors: " +
               std::to_string(r.sta_warnings) + ". Worst off-grid error against direct ngspice " +
               "runs: " + formatPercent(worst) + " (" + r.playback.worst_where + ").\n\n" +
               playbackMarkdown(r.playback);
  return r;
}

namespace {

Json readIf(const std::string &path) {
  return fileExists(path) ? readJsonFile(path) : Json();
}

}  // namespace

CornerRow readCornerRow(const std::string &corner, const std::string &dir,
                        const std::vector<std::string> &refined_dirs) {
  CornerRow row;
  row.corner = corner;
  row.kit_file = !Corner::resolve(corner, pdkRoot()).kit_lib.empty();
  Json ch = readIf(dir + "/" + corner + "/characterize.json");
  if (ch.kind() == Json::Kind::Object) {
    row.characterized = true;
    row.char_cpu_s = ch["ngspice_process_s"].number();
    if (ch.has("post_pool_s")) row.char_wall_s = ch["post_pool_s"].number();
    if (ch.has("conventions")) row.note = ch["conventions"].str();
    if (ch.has("timing_checks")) row.timing_checks = ch["timing_checks"].boolean();
  }
  Json cmp = readIf(dir + "/" + corner + "/compare.json");
  if (cmp.kind() == Json::Kind::Object) row.median_vs_kit = cmp["median_rel_err"].number();
  for (const std::string &rd : refined_dirs) {
    Json val = readIf(rd + "/" + corner + "/validate.json");
    if (val.kind() != Json::Kind::Object) continue;
    row.offgrid_worst = val["offgrid_worst_rel_err"].number();
    row.offgrid_where = val["offgrid_worst_where"].str();
    row.validate_pass = val["pass"].boolean();
    row.validate_wall_s = val.has("wall_s") ? val["wall_s"].number() : -1.0;
    Json rch = readIf(rd + "/" + corner + "/characterize.json");
    if (rch.kind() == Json::Kind::Object) {
      row.refined_cpu_s = rch["ngspice_process_s"].number();
      row.refine = rch.has("refine") ? static_cast<int>(rch["refine"].number()) : 0;
    }
  }
  return row;
}

std::string cornersMarkdown(const std::vector<CornerRow> &rows) {
  auto pct = [](double v) { return v < 0 ? std::string("not run") : formatPercent(v); };
  auto sec = [](double v) { return v < 0 ? std::string("-") : formatNumber(v, "%.0f"); };
  MarkdownTable t({"corner", "median vs kit", "off-grid worst vs SPICE", "refine", "pass",
                   "latch checks", "ngspice CPU s (kit grid)", "checks+assembly wall s",
                   "ngspice CPU s (refined)", "validate wall s"});
  for (const CornerRow &r : rows) {
    std::string median = !r.kit_file ? "no kit file"
                         : r.characterized ? pct(r.median_vs_kit) : "no Liberty";
    std::string checks = !r.characterized ? "-" : (r.timing_checks ? "yes" : "no");
    t.row({r.corner, median, pct(r.offgrid_worst), r.refine > 0 ? std::to_string(r.refine) : "-",
           r.offgrid_worst < 0 ? "-" : (r.validate_pass ? "yes" : "NO"), checks,
           sec(r.char_cpu_s), sec(r.char_wall_s), sec(r.refined_cpu_s), sec(r.validate_wall_s)});
  }
  std::string md = t.str();
  std::string notes;
  for (const CornerRow &r : rows)
    if (!r.note.empty()) notes += "- " + r.corner + ": " + r.note + "\n";
  if (!notes.empty())
    md += "\nCorners without a kit file (direct SPICE is their only reference):\n\n" + notes;
  return md;
}

CornerMediansVerdict judgeCornerMedians(const std::vector<CornerRow> &rows, double bound) {
  CornerMediansVerdict v;
  for (const CornerRow &r : rows) {
    if (!r.kit_file) continue;
    if (r.median_vs_kit >= 0.0 && r.median_vs_kit <= bound) continue;
    v.pass = false;
    v.past.push_back(r.corner);
  }
  return v;
}

namespace {

// The beat's DUT errors as "name +x.x %", worst first.
std::string beatDutErrors(const Json &beat) {
  std::vector<std::pair<double, std::string>> errs;
  const Json &rows = beat["rows"];
  for (size_t i = 0; i < rows.size(); ++i)
    errs.emplace_back(rows[i]["rel_err"].number(), bareCellName(rows[i]["dut"].str()));
  std::sort(errs.begin(), errs.end(), [](const auto &a, const auto &b) {
    return std::fabs(a.first) > std::fabs(b.first);
  });
  std::string s;
  for (const auto &e : errs) s += (s.empty() ? "" : ", ") + e.second + " " + formatSignedPercent(e.first);
  return s;
}

}  // namespace

std::string cornerMethodsMarkdown(const std::vector<CornerMethods> &rows) {
  auto field = [](const Json &j, const char *key) {
    return j.kind() == Json::Kind::Object ? formatPercent(j[key].number()) : std::string("not run");
  };
  double worst_2b = 0.0, worst_beat = 0.0;
  MarkdownTable t({"corner", "ring 2b held-out worst", "ring 2c held-out worst",
                   "2a measured - predicted", "beat worst", "beat per DUT (rel. err, worst first)"});
  for (const CornerMethods &r : rows) {
    if (r.ring.kind() == Json::Kind::Object)
      worst_2b = std::max(worst_2b, r.ring["worst_err_gate_corrected_heldout"].number());
    if (r.beat.kind() == Json::Kind::Object)
      worst_beat = std::max(worst_beat, r.beat["worst_rel_err"].number());
    t.row({r.corner, field(r.ring, "worst_err_gate_corrected_heldout"),
           field(r.ring, "worst_err_fit_heldout"), field(r.ring, "worst_formula_prediction_diff"),
           field(r.beat, "worst_rel_err"),
           r.beat.kind() == Json::Kind::Object ? beatDutErrors(r.beat) : "-"});
  }
  return t.str() + "\nWorst over the corners run: ring 2b held-out " + formatPercent(worst_2b) +
         ", beat " + formatPercent(worst_beat) + ".\n";
}

}  // namespace aproscal
