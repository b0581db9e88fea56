#include "validate/Faults.hh"

#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "report/Compare.hh"
#include "report/Stats.hh"
#include "spice/DeckTemplate.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "validate/Paths.hh"
#include "validate/Playback.hh"

namespace aproscal {

namespace {

const char *kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
const char *kIso = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
constexpr double kPlaybackTol = 0.05;  // the off-grid bound
constexpr double kPathTol = 0.10;      // the timed-path bound
constexpr double kKitMedianTol = 0.25; // the plain-netlist median bound vs the kit
constexpr double kExtractedMedianTol = 0.10;  // the extracted-netlist bound

Bench makeBench(const FaultOptions &opt, const Library &lib, const std::string &work,
                const std::string &netlist = "") {
  KitPaths kit{pdkRoot()};
  Bench bench(ToolPaths::locate(), Corner::resolve(opt.corner, kit.pdk_root), Accuracy(),
              netlist.empty() ? kit.spice() : netlist, work, lib);
  // Timed with the input edges the clean library was characterized with
  // (a planted fault must not move the reference's stimulus).
  bench.setEdgeShape(edgeShapeOf(readLiberty(opt.lib_path)));
  return bench;
}

// Worst scored playback error on one arc of one cell, OpenSTA reading
// `lib_path`, midpoints of the grid only. The independent delay check's
// decks run under `spice_dir` (default `work`)/spice, reading back any deck
// of the same text a run there finished: a fault that moves only the
// Liberty's values (a swap) plays back the very decks of the clean library.
double playbackOnArc(const FaultOptions &opt, const std::string &lib_path,
                     const std::string &cell, const std::string &arc, const std::string &work,
                     const std::string &spice_dir = "") {
  Library all = readLiberty(lib_path);
  Library one = all;
  one.cells.clear();
  if (!all.cell(cell)) throw Error(lib_path + " has no cell " + cell);
  one.cells.push_back(*all.cell(cell));
  PlaybackRun run;
  run.corner = opt.corner;
  run.spice_dir = (spice_dir.empty() ? work : spice_dir) + "/spice";
  run.resume = true;
  PlaybackResult r = offGridPlayback(one, lib_path, work, run);
  double worst = 0.0;
  for (const PlaybackRow &row : r.rows)
    if (row.arc == arc) worst = std::max(worst, std::fabs(row.scored_err));
  return worst;
}

TimingArc *findArc(Library &lib, const std::string &cell, const std::string &arc,
                   std::string *pin_name) {
  Cell *c = lib.cell(cell);
  if (!c) throw Error("library has no cell " + cell);
  for (Pin &p : c->pins)
    for (TimingArc &t : p.timing)
      if (t.id(p.name) == arc) {
        *pin_name = p.name;
        return &t;
      }
  throw Error("cell " + cell + " has no arc " + arc);
}

// The isobufsrc_4 arc whose cell_rise and cell_fall differ most (median of
// |rise - fall| / mean over the grid).
std::string mostAsymmetricArc(const Library &lib, const std::string &cell) {
  std::string best;
  double best_asym = -1.0;
  for (const Pin &p : lib.cell(cell)->pins)
    for (const TimingArc &t : p.timing) {
      const Table *r = t.table("cell_rise"), *f = t.table("cell_fall");
      if (!r || !f) continue;
      std::vector<double> a;
      for (size_t k = 0; k < r->values.size(); ++k)
        a.push_back(std::fabs(r->values[k] - f->values[k]) /
                    (0.5 * (std::fabs(r->values[k]) + std::fabs(f->values[k]))));
      double m = median(a);
      if (m > best_asym) best_asym = m, best = t.id(p.name);
    }
  return best;
}

FaultOutcome swapFault(const FaultOptions &opt, const std::string &cell, std::string arc) {
  Library lib = readLiberty(opt.lib_path);
  if (arc.empty()) arc = mostAsymmetricArc(lib, cell);
  std::string pin;
  TimingArc *t = findArc(lib, cell, arc, &pin);
  Table rise = *t->table("cell_rise"), fall = *t->table("cell_fall");
  Table tr = *t->table("rise_transition"), tf = *t->table("fall_transition");
  t->setTable("cell_rise", fall);
  t->setTable("cell_fall", rise);
  t->setTable("rise_transition", tf);
  t->setTable("fall_transition", tr);
  std::string work = opt.work_dir + "/swap_" + shortCellName(cell);
  std::string path = work + "/swapped.lib";
  writeLibertyFile(lib, path);
  FaultOutcome f{"rise and fall swapped", cell + " " + arc, 0.0, kPlaybackTol, 0.0, false, "", ""};
  std::string clean = opt.work_dir + "/clean_" + shortCellName(cell);
  f.clean_figure = playbackOnArc(opt, absolutePath(opt.lib_path), cell, arc, clean);
  f.figure = playbackOnArc(opt, absolutePath(path), cell, arc, work, clean);
  f.caught = f.figure > f.tolerance;
  f.by = "value";
  return f;
}

FaultOutcome unitFault(const FaultOptions &opt, const std::string &what) {
  std::string text = readFile(opt.lib_path);
  std::regex re = what == "time_unit" ? std::regex(R"(time_unit : "1ns";)")
                                      : std::regex(R"(capacitive_load_unit \(1, "pf"\);)");
  std::string repl = what == "time_unit" ? "time_unit : \"1ps\";"
                                         : "capacitive_load_unit (1, \"ff\");";
  std::string faulty = std::regex_replace(text, re, repl);
  if (faulty == text)
    throw Error("the library header has no '" + what + "' in the expected form; the fault "
                "cannot be planted");
  std::string work = opt.work_dir + "/unit_" + what;
  std::string path = work + "/unit.lib";
  writeFileAtomic(path, faulty);
  FaultOutcome f{what + " off by 1000", std::string(kInv) + " A->Y", 0.0, kPlaybackTol, 0.0,
                 false, "", ""};
  f.figure = playbackOnArc(opt, absolutePath(path), kInv, "A->Y", work);
  f.clean_figure = playbackOnArc(opt, absolutePath(opt.lib_path), kInv, "A->Y",
                                 opt.work_dir + "/clean_" + shortCellName(kInv));
  f.caught = f.figure > f.tolerance;
  f.by = "value";
  return f;
}

FaultOutcome senseFault(const FaultOptions &opt) {
  Library lib = readLiberty(opt.lib_path);
  std::string pin;
  TimingArc *t = findArc(lib, kInv, "A->Y", &pin);
  t->timing_sense = "positive_unate";
  std::string work = absolutePath(opt.work_dir + "/sense");
  std::string path = work + "/sense.lib";
  writeLibertyFile(lib, path);
  Bench bench = makeBench(opt, lib, work);
  PathDesign d{"chain_all", ToolPaths::locate().cases_dir + "/chain_all.v", chainPaths(), {}, 100.0};
  PathsResult r = timePaths(bench, lib, path, d, work);
  Library clean_lib = readLiberty(opt.lib_path);
  PathsResult clean = timePaths(bench, clean_lib, opt.lib_path, d, work + "/clean");
  FaultOutcome f{"timing_sense negative_unate -> positive_unate",
                 std::string(kInv) + " A->Y on the chain_all path", r.worst_rel_err, kPathTol,
                 clean.worst_rel_err, false, "value", ""};
  f.caught = r.worst_rel_err > kPathTol || r.edge_mismatches > 0;
  if (r.edge_mismatches > 0)
    f.arc += " (OpenSTA's output edge differs from ngspice's on " +
             std::to_string(r.edge_mismatches) + " of " + std::to_string(r.rows.size()) + " paths)";
  return f;
}

// Median |error| of clkinvkapwr_1's cell_fall against the kit when
// characterized from `netlist`.
double cellFallMedian(const FaultOptions &opt, const std::string &netlist,
                      const std::string &out_dir, const Library &kit_lib) {
  CharacterizeOptions co;
  co.corner = opt.corner;
  co.cells = {kInv};
  co.out_dir = out_dir;
  co.netlist_path = netlist;
  co.netlist_kind = "fault check";
  co.constraints = false;
  co.lib_name = "nmos_check";
  CharacterizeResult r = characterize(co);
  for (const TableComparison &t : compareLibraries(r.lib, kit_lib).tables)
    if (t.table == "cell_fall") return t.median_rel_err;
  throw Error("no cell_fall for " + std::string(kInv) + " in " + r.lib_path);
}

// The NMOS of clkinvkapwr_1 with its length doubled, characterized and
// compared with the kit's cell_fall. On the extracted netlist the bound is
// the extracted one (10 %); the schematic netlist runs 16 % faster than the
// kit, so there the fault (+29 % on the fall delay) lands as far on the
// other side and the plain bound (25 %) cannot see it.
FaultOutcome lengthFault(const FaultOptions &opt) {
  KitPaths kit{pdkRoot()};
  bool extracted = !opt.extracted_netlist.empty();
  CellNetlist n = readCellNetlist(extracted ? opt.extracted_netlist : kit.spice(), kInv);
  std::regex nfet(R"((sky130_fd_pr__nfet_01v8\s.*\bl=)([0-9.eE+-]+))");
  std::smatch m;
  std::string out;
  bool doubled = false;
  std::istringstream in(n.text);
  for (std::string l; std::getline(in, l);) {
    if (!doubled && std::regex_search(l, m, nfet)) {
      l = m.prefix().str() + m[1].str() + spiceNumber(2 * std::stod(m[2])) + m.suffix().str();
      doubled = true;
    }
    out += l + "\n";
  }
  if (!doubled) throw Error("no nfet line in " + std::string(kInv) + "; cannot plant the fault");
  std::string work = absolutePath(opt.work_dir + "/nmos_length");
  writeFileAtomic(work + "/long_nmos.spice", out);
  writeFileAtomic(work + "/clean.spice", n.text);
  Library kit_lib = readLiberty(Corner::resolve(opt.corner, kit.pdk_root).kit_lib, {kInv});
  FaultOutcome f{"NMOS length doubled in the netlist",
                 std::string(kInv) + " A->Y cell_fall (median vs the kit, " +
                     (extracted ? "extracted" : "schematic") + " netlist)",
                 0.0, extracted ? kExtractedMedianTol : kKitMedianTol, 0.0, false, "value", ""};
  f.figure = cellFallMedian(opt, work + "/long_nmos.spice", work + "/long", kit_lib);
  f.clean_figure = cellFallMedian(opt, work + "/clean.spice", work + "/clean", kit_lib);
  f.caught = f.figure > f.tolerance;
  return f;
}

}  // namespace

std::vector<PlantedFault> libraryFaults() {
  return {
      {"swap isobufsrc", [](const FaultOptions &o) { return swapFault(o, kIso, ""); }},
      {"swap clkinv", [](const FaultOptions &o) { return swapFault(o, kInv, "A->Y"); }},
      {"time unit", [](const FaultOptions &o) { return unitFault(o, "time_unit"); }},
      {"cap unit", [](const FaultOptions &o) { return unitFault(o, "capacitive_load_unit"); }},
      {"timing sense", [](const FaultOptions &o) { return senseFault(o); }},
      {"nmos length", [](const FaultOptions &o) { return lengthFault(o); }},
  };
}

std::string faultId(const std::string &name) {
  std::string id;
  for (char c : name) id += c == ' ' ? '_' : c;
  return id;
}

std::vector<PlantedFault> selectFaults(const std::vector<PlantedFault> &all,
                                       const std::string &ids) {
  if (ids.empty()) return all;
  std::vector<PlantedFault> out;
  std::stringstream in(ids);
  for (std::string id; std::getline(in, id, ',');) {
    size_t before = out.size();
    for (const PlantedFault &f : all)
      if (faultId(f.name) == id) out.push_back(f);
    if (out.size() == before) {
      std::string known;
      for (const PlantedFault &f : all) known += " " + faultId(f.name);
      throw Error("--only names '" + id + "', which is no planted fault's id; the ids are:" +
                  known);
    }
  }
  return out;
}

std::vector<FaultOutcome> runFaults(const std::vector<PlantedFault> &faults,
                                    const FaultOptions &opt) {
  std::vector<FaultOutcome> out;
  for (size_t i = 0; i < faults.size(); ++i) {
    std::fprintf(stderr, "faults: %zu/%zu %s\n", i + 1, faults.size(), faults[i].name.c_str());
    try {
      out.push_back(faults[i].run(opt));
      out.back().id = faultId(faults[i].name);
    } catch (const std::exception &e) {
      out.push_back({faults[i].name, "", 0.0, 0.0, 0.0, false, std::string("error: ") + e.what(),
                     faultId(faults[i].name)});
    }
  }
  return out;
}

std::string faultsMarkdown(const std::vector<FaultOutcome> &rows) {
  MarkdownTable t({"fault", "arc", "figure", "tolerance", "clean figure", "caught", "by"});
  for (const FaultOutcome &f : rows)
    t.row({f.name, f.arc, formatNumber(f.figure, "%.4g"), formatNumber(f.tolerance, "%.4g"),
           formatNumber(f.clean_figure, "%.4g"), f.caught ? "yes" : "NO", f.by});
  return t.str();
}

}  // namespace aproscal
