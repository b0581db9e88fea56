// The reference characterization: plans every arc, input and leakage deck of a
// cell set, runs them in one pool, assembles and writes the Liberty.
#include "char/Characterizer.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <sys/resource.h>

#include "char/Assemble.hh"
#include "char/ConstraintChar.hh"
#include "char/DriverWaveform.hh"
#include "char/KitGrid.hh"
#include "liberty/FuncExpr.hh"
#include "liberty/LibertyAst.hh"
#include "spice/MeasureParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace fs = std::filesystem;

const std::vector<std::string> &lpflowCells() {
  static const std::vector<std::string> cells = {
      "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
      "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
      "sky130_fd_sc_hd__lpflow_inputiso0p_1",  "sky130_fd_sc_hd__lpflow_inputiso1n_1",
      "sky130_fd_sc_hd__lpflow_isobufsrc_4",   "sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  return cells;
}

std::string shortCellName(const std::string &cell) {
  size_t p = cell.find("lpflow_");
  return p == std::string::npos ? cell : cell.substr(p);
}

std::string bareCellName(const std::string &cell) {
  const std::string lpflow = "lpflow_";
  size_t p = cell.find(lpflow);
  return p == std::string::npos ? cell : cell.substr(p + lpflow.size());
}

std::string pdkRoot() { return envOr("PDK_ROOT", "/opt/pdk"); }

namespace {

// Header attributes of the kit that our library leaves out: the wire-load
// models they name are not written (UNMET.md todo.format.wire_load; naming
// an absent one is an OpenSTA warning), and the kit file's own revision.
// Every other header attribute is a convention the library carries.
bool leftOutOfHeader(const std::string &attr) {
  return attr == "default_wire_load" || attr == "default_wire_load_mode" || attr == "revision";
}

std::map<std::string, double> lefAreas(const std::string &lef_path) {
  std::map<std::string, double> areas;
  std::istringstream in(readFile(lef_path));
  std::string macro;
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::string w;
    ls >> w;
    if (w == "MACRO") ls >> macro;
    else if (w == "SIZE" && !macro.empty()) {
      double x = 0, y = 0;
      std::string by;
      ls >> x >> by >> y;
      areas[macro] = x * y;
      macro.clear();
    }
  }
  return areas;
}

Cell cellSkeleton(const Cell &ref, const std::map<std::string, double> &areas) {
  Cell c;
  c.name = ref.name;
  auto a = areas.find(ref.name);
  if (a != areas.end()) c.area = a->second;
  c.flags = ref.flags;
  c.complex_flags = ref.complex_flags;
  c.pg_pins = ref.pg_pins;
  c.latch = ref.latch;
  c.ff = ref.ff;
  for (const Pin &rp : ref.pins) {
    Pin p;
    p.name = rp.name;
    p.direction = rp.direction;
    p.function = rp.function;
    p.related_power_pin = rp.related_power_pin;
    p.related_ground_pin = rp.related_ground_pin;
    p.power_down_function = rp.power_down_function;
    p.clock = rp.clock;
    p.flags = rp.flags;
    // Limits are the kit's design rules (request, Conventions), not
    // measured: at tt the kit's grid ends at them, at ss_100C_1v60 it does
    // not (max_capacitance 0.103 pF against a last load of 0.349 pF).
    p.max_capacitance = rp.max_capacitance;
    p.max_transition = rp.max_transition;
    c.pins.push_back(p);
  }
  return c;
}

}  // namespace

Library librarySkeleton(const Library &reference, const std::string &name,
                        const std::string &lef_path) {
  Library lib;
  lib.name = name;
  lib.units = reference.units;
  for (const auto &h : reference.header)
    if (!leftOutOfHeader(h.first)) lib.header.push_back(h);
  lib.operating_conditions = reference.operating_conditions;
  lib.default_operating_conditions = reference.default_operating_conditions;
  lib.voltage_map = reference.voltage_map;
  lib.input_voltages = reference.input_voltages;
  lib.output_voltages = reference.output_voltages;
  lib.templates = reference.templates;
  std::map<std::string, double> areas = lefAreas(lef_path);
  for (const Cell &c : reference.cells) lib.cells.push_back(cellSkeleton(c, areas));
  return lib;
}

std::vector<double> refineGrid(const std::vector<double> &grid, int k) {
  if (k <= 1 || grid.size() < 2) return grid;
  std::vector<double> out;
  for (size_t i = 0; i + 1 < grid.size(); ++i)
    for (int j = 0; j < k; ++j)
      out.push_back(grid[i] * std::pow(grid[i + 1] / grid[i], static_cast<double>(j) / k));
  out.push_back(grid.back());
  return out;
}

namespace {

// Whether a table of n1 x n2 points (n2 = 0: one axis) fits template `t`.
bool templateFits(const TableTemplate &t, size_t n1, size_t n2) {
  auto size = [&](size_t axis) {
    return parseNumberList(t.indices[axis], "template '" + t.name + "' index_" +
                                                std::to_string(axis + 1)).size();
  };
  if (t.indices.empty() || size(0) != n1) return false;
  return n2 == 0 || (t.indices.size() > 1 && size(1) == n2);
}

// The template for a table of n1 x n2 points: `base` (from the kit's
// conventions) when its grid has that size, else a copy named for the size.
std::string refinedTemplate(Library &lib, const std::string &base, size_t n1, size_t n2) {
  const TableTemplate *t = lib.tableTemplate(base);
  if (!t) throw Error("library '" + lib.name + "' has no template '" + base +
                      "'; the conventions library must define it");
  if (templateFits(*t, n1, n2)) return base;
  std::string name = base + "_" + std::to_string(n1) + (n2 ? "x" + std::to_string(n2) : "");
  if (lib.tableTemplate(name)) return name;
  TableTemplate r = *t;
  r.name = name;
  auto index = [](size_t n) {
    std::string s;
    for (size_t i = 1; i <= n; ++i) s += (i > 1 ? ", " : "") + std::to_string(i);
    return s;
  };
  r.indices = {index(n1)};
  if (n2) r.indices.push_back(index(n2));
  lib.templates.push_back(r);
  return name;
}

// The reference arc whose grid an arc takes: the same arc, else (a
// conditional arc the reference lists only as its default) the reference's
// arc of the same pins, type and sense.
const TimingArc &referenceTiming(const Cell &ref, const DerivedArc &a) {
  const Pin *p = ref.pin(a.pin);
  const TimingArc *same_pins = nullptr;
  if (p)
    for (const TimingArc &t : p->timing) {
      if (t.related_pin != a.related_pin || t.timing_type != a.timing_type) continue;
      if (t.when == a.when) return t;
      if (!same_pins && t.timing_sense == a.timing_sense) same_pins = &t;
    }
  if (same_pins && !a.when.empty()) return *same_pins;
  throw Error("reference cell " + ref.name + " has no arc " + a.id());
}

struct Plan {
  struct ArcItem { const Cell *cell; DerivedArc arc; std::vector<double> slews, loads;
                   std::string tmpl; size_t first, count;
                   ArcPointSet set;          // the grid; set.max_load sets the windows
                   double stretch = 1.0;     // windows lengthened by this factor
                   size_t points_per_deck = 0;
                   std::vector<SpiceResult> results; };
  // power: the pin's internal power is written (every pin of a cell with
  // timing); a cell without timing gets the pin's capacitance alone.
  struct InputItem { const Cell *cell; std::string pin; std::vector<double> slews;
                     double load; size_t first, count; bool power = true; };
  struct LeakItem { const Cell *cell; size_t first, count; };
  std::vector<ArcItem> arcs;
  std::vector<InputItem> inputs;
  std::vector<LeakItem> leaks;
  std::vector<SpiceJob> jobs;
};

void checkArcs(const Cell &ref, const std::vector<DerivedArc> &arcs) {
  std::vector<std::string> diffs = diffArcLists(arcs, ref);
  if (diffs.empty()) return;
  std::string msg = "arcs derived from the function strings differ from the kit's:";
  for (const std::string &d : diffs) msg += "\n  " + d;
  throw Unsupported("arcs_differ_from_reference",
                    msg + "\nfix the derivation (src/char/Arcs.cc) before characterizing");
}

// The cell's leakage decks, one per state, appended to `plan`.
void planLeakage(Plan &plan, Bench &bench, const Cell &rc) {
  std::vector<SpiceJob> leak = leakageJobs(bench, rc);
  plan.leaks.push_back({&rc, plan.jobs.size(), leak.size()});
  plan.jobs.insert(plan.jobs.end(), leak.begin(), leak.end());
}

// The slew an input pin of a cell without timing is measured at: the first
// point of the kit's input-transition grid for the pin, the index_1 of its
// input internal_power table in the reference (the kit's 7-point grid,
// from 0.01 ns). Throws Unsupported when the reference gives none.
std::vector<double> untimedPinSlews(const Cell &rc, const Pin &p) {
  for (const InternalPower &ip : p.internal_power)
    if (ip.related_pin.empty() && !ip.rise_power.index_1.empty())
      return {ip.rise_power.index_1.front()};
  throw Unsupported("no_delay_arc",
                    "cell " + rc.name + " pin " + p.name + ": the cell has no timing and the "
                    "reference gives the pin no input-transition grid (an input internal_power "
                    "table), so no slew to measure its capacitance at (extend "
                    "untimedPinSlews)");
}

// Refuses a cell whose netlist gives a device an `area` without a unit
// suffix that is larger than the whole cell's, both in um^2 (the decks'
// `.option scale=1e-6`). The kit's diode_2 gives its one diode
// area=4.347e+11 and perim=2.64e+06 without the suffixes (p, u) that make
// them 0.4347 um^2 and 2.64 um: read as written they are 0.43 m^2 and
// 2.64 m, and the pin would be 427 uF.
void checkDeviceAreas(Bench &bench, const Cell &rc) {
  if (!rc.area) return;
  std::istringstream in(bench.netlist(rc.name).text);
  for (std::string line; std::getline(in, line);)
    for (const std::string &w : words(line)) {
      double um2 = 0.0;
      if (toLower(w).rfind("area=", 0) != 0 || !wholeNumber(w.substr(5), &um2)) continue;
      if (um2 <= *rc.area) continue;
      throw Unsupported(
          "no_delay_arc",
          "cell " + rc.name + " has no delay arc, and its netlist (" + bench.netlistPath() +
              ") gives '" + line + "' " + w + ": " + libertyNumber(um2) + " um^2 at the decks' "
              "scale (.option scale=1e-6), more than the cell's " + libertyNumber(*rc.area) +
              " um^2; the geometry has lost its unit suffix (p for an area in um^2, u for a "
              "perimeter in um). Give a netlist whose geometry carries its units (--netlist)");
    }
}

// A cell without timing (conb_1, the decaps, diode_2, ...): each input
// pin's capacitance from a quiet-input deck at untimedPinSlews' slew with
// no load, and the leakage of every state.
void planUntimedCell(Plan &plan, Bench &bench, const Cell &rc) {
  checkDeviceAreas(bench, rc);
  for (const Pin *p : rc.inputs()) {
    std::vector<double> slews = untimedPinSlews(rc, *p);
    std::vector<SpiceJob> jobs = inputJobs(bench, rc, p->name, slews, 0.0);
    if (jobs.empty())
      throw Error("cell " + rc.name + " pin " + p->name + ": no state of the other inputs "
                  "keeps every output still while it toggles, yet the cell has no arc; "
                  "check the reference's function strings");
    plan.inputs.push_back({&rc, p->name, slews, 0.0, plan.jobs.size(), jobs.size(), false});
    plan.jobs.insert(plan.jobs.end(), jobs.begin(), jobs.end());
  }
  planLeakage(plan, bench, rc);
}

// One cell's delay, input-pin and leakage decks appended to `plan`.
void planCell(Plan &plan, Bench &bench, const Cell &rc, const CharacterizeOptions &opt) {
  std::vector<DerivedArc> arcs = deriveArcs(rc);
  checkArcs(rc, arcs);
  if (arcs.empty()) return planUntimedCell(plan, bench, rc);
  double min_load = 0.0;
  std::vector<double> input_slews;  // the last delay arc's slews
  for (const DerivedArc &a : arcs) {
    if (!a.isDelay()) continue;
    const Table *g = referenceTiming(rc, a).table("cell_rise");
    if (!g) throw Error("reference arc " + a.id() + " of " + rc.name + " has no cell_rise grid");
    std::vector<double> slews = refineGrid(g->index_1, opt.refine);
    std::vector<double> loads = refineGrid(g->index_2, opt.refine);
    ArcPointSet set = gridPointSet(slews, loads);
    set.ccs = opt.ccs;
    size_t per_deck = static_cast<size_t>(opt.rows_per_deck) * loads.size();
    std::vector<SpiceJob> jobs = arcPointJobs(bench, rc, a, set, per_deck);
    plan.arcs.push_back({&rc, a, slews, loads, g->template_name, plan.jobs.size(), jobs.size(),
                         set, 1.0, per_deck, {}});
    plan.jobs.insert(plan.jobs.end(), jobs.begin(), jobs.end());
    min_load = g->index_2.front();
    input_slews = slews;
  }
  if (input_slews.empty())
    throw Unsupported("no_delay_arc",
                      "cell " + rc.name + " has timing checks but no delay arc, so no grid "
                      "for its input pins' slews (extend planCell)");
  for (const Pin *p : rc.inputs()) {
    std::vector<SpiceJob> jobs = inputJobs(bench, rc, p->name, input_slews, min_load);
    if (jobs.empty()) continue;
    plan.inputs.push_back({&rc, p->name, input_slews, min_load, plan.jobs.size(), jobs.size()});
    plan.jobs.insert(plan.jobs.end(), jobs.begin(), jobs.end());
  }
  planLeakage(plan, bench, rc);
}

Plan planJobs(Bench &bench, const Library &ref, const CharacterizeOptions &opt) {
  Plan plan;
  for (const Cell &rc : ref.cells) planCell(plan, bench, rc, opt);
  return plan;
}

// The load a storage cell's timing checks run into: the first load of its
// first output's first reference table.
double checkLoad(const Cell &rc) {
  return rc.outputs().at(0)->timing.at(0).table("cell_rise")->index_2.front();
}

std::vector<SpiceResult> slice(const std::vector<SpiceResult> &all, size_t first, size_t n) {
  return std::vector<SpiceResult>(all.begin() + static_cast<long>(first),
                                  all.begin() + static_cast<long>(first + n));
}

void setCap(Pin &p, double rise_charge, double fall_charge, double v) {
  p.rise_capacitance = rise_charge / v;
  p.fall_capacitance = fall_charge / v;
  p.capacitance = 0.5 * (*p.rise_capacitance + *p.fall_capacitance);
}

}  // namespace

namespace {

// Process section named by a header: the default operating conditions'
// name up to its first underscore (ss_100C_1v40 -> ss).
std::string headerSection(const Library &lib, const std::string &file) {
  std::string oc = lib.default_operating_conditions;
  size_t us = oc.find('_');
  if (oc.empty() || us == std::string::npos || us == 0)
    throw Error(file + ": default_operating_conditions '" + oc +
                "' does not name a process corner (tt_025C_1v80 style)");
  return oc.substr(0, us);
}

void checkHeaderAgrees(const Corner &c, const Library &lib, const std::string &file) {
  double t = lib.headerNumber("nom_temperature"), v = lib.headerNumber("nom_voltage");
  if (std::fabs(t - c.temperature) > 1e-6 || std::fabs(v - c.voltage) > 1e-6)
    throw Error(file + ": nom_temperature " + libertyNumber(t) + " / nom_voltage " +
                libertyNumber(v) + " disagree with the corner name " + c.name + "; check the kit file");
}

// The nearest corner's header moved to this corner's temperature and voltage.
void moveConventions(Library &lib, const Corner &c) {
  double v_old = lib.headerNumber("nom_voltage");
  for (auto &v : lib.voltage_map)
    if (v.second != 0.0 && std::fabs(v.second - v_old) < 1e-9) v.second = c.voltage;
  lib.setHeader("nom_temperature", libertyNumber(c.temperature));
  lib.setHeader("nom_voltage", libertyNumber(c.voltage));
  lib.setHeader("default_operating_conditions", c.name);
  lib.default_operating_conditions = c.name;
  for (OperatingConditions &oc : lib.operating_conditions) {
    oc.name = c.name;
    oc.temperature = c.temperature;
    oc.voltage = c.voltage;
  }
}

}  // namespace

CornerConventions cornerConventions(const std::string &corner_name,
                                    const std::set<std::string> &cells) {
  KitPaths kit{pdkRoot()};
  CornerConventions cc;
  cc.corner = Corner::resolve(corner_name, kit.pdk_root);
  Corner &c = cc.corner;
  if (c.conventions_lib.empty())
    throw Error("corner " + corner_name + ": the kit ships no Liberty of process '" + c.section +
                "' in " + kit.libDir() + " to take conventions from; pick a shipped process");
  cc.library = readLiberty(c.conventions_lib, cells);
  std::string section = headerSection(cc.library, c.conventions_lib);
  if (section != c.section)
    throw Error(c.conventions_lib + ": its operating conditions name process '" + section +
                "', the corner name " + corner_name + " says '" + c.section + "'");
  if (!c.kit_lib.empty()) {
    checkHeaderAgrees(c, cc.library, c.kit_lib);
    c.temperature = cc.library.headerNumber("nom_temperature");
    return cc;
  }
  std::string from = fs::path(c.conventions_lib).filename().string();
  cc.note = "no kit file; conventions, cells and grids from " + from + " with nom_temperature " +
            libertyNumber(c.temperature) + " C and nom_voltage " + libertyNumber(c.voltage) +
            " V (was " +
            libertyNumber(cc.library.headerNumber("nom_temperature")) + " C, " +
            libertyNumber(cc.library.headerNumber("nom_voltage")) + " V)";
  moveConventions(cc.library, c);
  return cc;
}

bool arcPointsSettled(Bench &bench, const Cell &cell, const DerivedArc &arc,
                      const std::vector<SpiceResult> &results) {
  double vout = bench.pinVoltage(cell, *cell.pin(arc.pin));
  bool edge = arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge";
  bool rise1 = edge ? true : arcOutput(cell, arc, true);
  for (const SpiceResult &r : results)
    for (const PointMeasures &pm : parseMeasureLog(r.output).points) {
      // A point that reached its step cap is an error, which a longer
      // window would only repeat: readArcPoints reports it at once.
      if (pm.step_cap > 0) continue;
      for (int e = 1; e <= 2; ++e) {
        auto it = pm.values.find("v" + std::to_string(e));
        bool high = (e == 1) == rise1;
        if (it != pm.values.end() && std::fabs(it->second - (high ? vout : 0.0)) > 0.01 * vout)
          return false;
      }
    }
  return true;
}

namespace {

// One option set in flight: conventions, bench, planned decks, results.
struct Run {
  double pool_wall = -1.0;  // characterizeMany: the shared pool's wall time
  CharacterizeOptions opt;
  std::string name;
  std::string note;
  std::unique_ptr<Library> ref;
  Library lib;
  std::unique_ptr<Bench> bench;
  Plan plan;
  std::vector<const Cell *> shifters;
  size_t first_level_job = 0;
  std::vector<SpiceResult> results;
  std::chrono::steady_clock::time_point t0;
  Json driver_waveform;  // null with ramps
};

std::string driverCell(const CharacterizeOptions &opt) {
  if (!opt.driver_cell.empty()) return opt.driver_cell;
  return opt.ccs ? kDefaultDriverCell : "ramp";
}

// Every slew the delay and input decks run at: the refined grids' index_1
// values, and the slew of each input pin of a cell without timing.
std::vector<double> plannedSlews(const Library &ref, int refine) {
  std::set<double> s;
  for (const Cell &c : ref.cells) {
    std::vector<DerivedArc> arcs = deriveArcs(c);
    if (arcs.empty())
      for (const Pin *p : c.inputs()) s.insert(untimedPinSlews(c, *p).front());
    for (const DerivedArc &a : arcs) {
      if (!a.isDelay()) continue;
      for (double x : refineGrid(referenceTiming(c, a).table("cell_rise")->index_1, refine))
        s.insert(x);
    }
  }
  return {s.begin(), s.end()};
}

// The run's decks, logs and cell netlists.
std::string workDir(const CharacterizeOptions &opt) {
  return opt.work_dir.empty() ? opt.out_dir + "/work" : opt.work_dir;
}

// Measures the driver's waveform, makes it the bench's input edges and
// writes it into the library (normalized_driver_waveform, and
// driver_waveform_rise/fall on every input pin); a cell set without an
// input pin has no edge to shape and gets none.
void setDriverWaveform(Run &run, const std::string &conventions_lib) {
  std::string name = driverCell(run.opt);
  Library drv = readLiberty(conventions_lib, {name});
  const Cell *d = drv.cell(name);
  if (!d)
    throw Error("--driver-cell " + name + ": no such cell in " + conventions_lib +
                "; name a cell of the kit (an inverter or a buffer) or 'ramp'");
  Bench *bench = run.bench.get();
  std::unique_ptr<Bench> own;
  if (!run.opt.driver_netlist.empty()) {
    own = std::make_unique<Bench>(run.bench->tools(), run.bench->corner(), run.opt.accuracy,
                                  run.opt.driver_netlist, workDir(run.opt), *run.ref);
    own->setResume(run.opt.resume);
    bench = own.get();
  }
  std::vector<double> slews = plannedSlews(*run.ref, run.opt.refine);
  if (slews.empty()) return;  // no input pin to drive: pg pins and constant outputs alone
  MeasuredDriverWaveform m =
      measureDriverWaveform(*bench, *d, slews, "driver_waveform_template");
  run.bench->setEdgeShape(m.shape(run.bench->thresholds()));
  run.lib.driver_waveforms = {m.rise, m.fall};
  // The inputs are driven by the measured waveform, not by the ramp the
  // kit's driver_model names.
  auto &h = run.lib.header;
  auto is_driver_model = [](const auto &a) { return a.first == "driver_model"; };
  h.erase(std::remove_if(h.begin(), h.end(), is_driver_model), h.end());
  for (Cell &c : run.lib.cells)
    for (Pin &p : c.pins) {
      if (!p.isInput()) continue;
      p.flags.emplace_back("driver_waveform_rise", m.rise.name);
      p.flags.emplace_back("driver_waveform_fall", m.fall.name);
    }
  Json loads = Json::array();
  for (double c : m.rise_rows.loads) loads.push(c);
  run.driver_waveform = Json::object().set("cell", name).set("rise", m.rise.name)
                            .set("netlist", bench->netlistPath())
                            .set("fall", m.fall.name).set("net_load_f_per_slew", loads);
}

// The CCS library's additions: the vectors' template, and a voltage_map
// entry VDD (OpenSTA's ccs_ceff and prima take the swing from it).
void addCcsConventions(Library &lib, double vdd) {
  lib.templates.push_back({"output_current_template", kCcsTemplate,
                           {"input_net_transition", "total_output_net_capacitance", "time"},
                           {}});
  bool has_vdd = false;
  for (const auto &v : lib.voltage_map) has_vdd = has_vdd || v.first == "VDD";
  if (!has_vdd) lib.voltage_map.emplace_back("VDD", vdd);
}

std::string libName(const CharacterizeOptions &opt) {
  if (!opt.lib_name.empty()) return opt.lib_name;
  std::string name = "aproscal__" + opt.corner;
  for (const auto &s : opt.supplies) name += "__" + s.first + "_" + Corner::voltageName(s.second);
  return name;
}

std::unique_ptr<Run> prepare(const CharacterizeOptions &opt) {
  auto run = std::make_unique<Run>();
  run->t0 = std::chrono::steady_clock::now();
  run->opt = opt;
  KitPaths kit{pdkRoot()};
  std::set<std::string> wanted(opt.cells.begin(), opt.cells.end());
  CornerConventions cc = cornerConventions(opt.corner, wanted);
  run->note = cc.note;
  run->ref = std::make_unique<Library>(std::move(cc.library));
  for (const auto &s : opt.supplies) {
    bool known = false;
    for (const auto &v : run->ref->voltage_map) known = known || v.first == s.first;
    if (!known)
      throw Error("--supply " + s.first + ": the corner's voltage_map has no entry '" +
                  s.first + "'; name one of its voltage_map entries");
    run->ref->setVoltage(s.first, s.second);
  }
  run->name = libName(opt);
  run->lib = librarySkeleton(*run->ref, run->name, kit.lef());
  std::string netlist = opt.netlist_path.empty() ? kit.spice() : opt.netlist_path;
  run->bench = std::make_unique<Bench>(ToolPaths::locate(), cc.corner, opt.accuracy, netlist,
                                       workDir(opt), *run->ref);
  run->bench->setResume(opt.resume);
  if (driverCell(opt) != "ramp") setDriverWaveform(*run, cc.corner.conventions_lib);
  if (opt.ccs) addCcsConventions(run->lib, cc.corner.voltage);
  run->plan = planJobs(*run->bench, *run->ref, opt);
  run->first_level_job = run->plan.jobs.size();
  for (const Cell &c : run->ref->cells) {
    if (!isLevelShifter(c)) continue;
    const Pin *data = nullptr;
    for (const Pin *p : c.inputs()) data = data ? data : p;
    double vsup = run->bench->pinVoltage(c, *data);
    run->plan.jobs.push_back(shifterLevelJob(*run->bench, c, {vsup}, c.name + "__levels"));
    run->shifters.push_back(&c);
  }
  return run;
}

// An arc's grid result from its own decks (ArcChar's readArcResults with
// the item's point set, whose max_load may be stretched).
ArcGridResult gridResult(Bench &bench, const Plan::ArcItem &a) {
  ArcGridResult res;
  res.cell = a.cell->name;
  res.arc = a.arc;
  res.slews = a.slews;
  res.loads = a.loads;
  bool edge = a.arc.timing_type == "rising_edge" || a.arc.timing_type == "falling_edge";
  res.input_rises_for_out_rise =
      edge ? a.arc.timing_type == "rising_edge" : arcOutput(*a.cell, a.arc, true);
  for (const ArcPointResult &p : readArcPoints(bench, *a.cell, a.arc, a.set, a.results)) {
    res.out_rise.push_back(p.out_rise);
    res.out_fall.push_back(p.out_fall);
  }
  return res;
}

bool arcSettled(Bench &bench, const Plan::ArcItem &a) {
  return arcPointsSettled(bench, *a.cell, a.arc, a.results);
}

void assembleArcs(Run &run, Json &arcs_json) {
  Bench &bench = *run.bench;
  Library &lib = run.lib;
  std::map<std::string, bool> cap_done;
  for (const Plan::ArcItem &a : run.plan.arcs) {
    ArcGridResult r = gridResult(bench, a);
    Cell &c = *lib.cell(a.cell->name);
    Pin &out = *c.pin(a.arc.pin);
    size_t n1 = a.slews.size(), n2 = a.loads.size();
    out.timing.push_back(timingFromResult(r, refinedTemplate(lib, a.tmpl, n1, n2)));
    if (run.opt.ccs)
      addCcs(out.timing.back(), r, refinedTemplate(lib, a.tmpl, n1, n2), kCcsTemplate);
    double vout = bench.pinVoltage(c, out);
    const std::string power_tmpl = refinedTemplate(lib, "power_outputs_1", n1, n2);
    for (InternalPower &p : outputPowerFromResult(c, r, power_tmpl, vout))
      out.internal_power.push_back(p);
    Pin &in = *c.pin(a.arc.related_pin);
    if (a.arc.timing_type == "combinational" && !cap_done[c.name + "/" + in.name]) {
      size_t mid = (a.slews.size() / 2) * a.loads.size() + a.loads.size() / 2;
      const EdgeMeasure &up = r.input_rises_for_out_rise ? r.out_rise[mid] : r.out_fall[mid];
      const EdgeMeasure &down = r.input_rises_for_out_rise ? r.out_fall[mid] : r.out_rise[mid];
      setCap(in, up.input_charge, down.input_charge, bench.pinVoltage(c, in));
      cap_done[c.name + "/" + in.name] = true;
    }
    Json aj = Json::object().set("cell", c.name).set("arc", a.arc.id());
    if (a.stretch != 1.0) aj.set("window_stretch", a.stretch);
    arcs_json.push(aj);
  }
  for (const Plan::InputItem &it : run.plan.inputs) {
    InputPinResult r = readInputResults(bench, *it.cell, it.pin, it.slews, it.load,
                                        run.results[it.first]);
    Cell &c = *lib.cell(it.cell->name);
    Pin &in = *c.pin(it.pin);
    if (it.power)
      for (InternalPower &p : inputPowerFromResult(
               c, r, refinedTemplate(lib, "power_inputs_1", it.slews.size(), 0)))
        in.internal_power.push_back(p);
    if (!cap_done[c.name + "/" + in.name]) {
      size_t mid = it.slews.size() / 2;
      setCap(in, r.rise[mid].input_charge, r.fall[mid].input_charge, bench.pinVoltage(c, in));
      cap_done[c.name + "/" + in.name] = true;
    }
  }
}

// The input pins of cells without timing: the slew their capacitance was
// measured at and the value written.
Json untimedPins(const Run &run) {
  Json out = Json::array();
  for (const Plan::InputItem &it : run.plan.inputs) {
    if (it.power) continue;
    const Pin &p = *run.lib.cell(it.cell->name)->pin(it.pin);
    out.push(Json::object().set("cell", it.cell->name).set("pin", it.pin)
                 .set("slew_s", it.slews.front()).set("capacitance_f", *p.capacitance));
  }
  return out;
}

Json assembleLeakage(Run &run) {
  Json leak_json = Json::array();
  for (const Plan::LeakItem &l : run.plan.leaks) {
    std::vector<LeakageResult> lr = readLeakageResults(*run.bench, *l.cell,
                                                       slice(run.results, l.first, l.count));
    setLeakage(*run.lib.cell(l.cell->name), lr);
    for (const LeakageResult &x : lr) {
      Json rails = Json::object();
      for (const auto &kv : x.rail_power) rails.set(kv.first, kv.second);
      leak_json.push(Json::object().set("cell", x.cell).set("when", x.when)
                         .set("total_w", x.total).set("rails_w", rails));
    }
  }
  return leak_json;
}

Json assembleShifters(Run &run) {
  Json out = Json::array();
  for (size_t i = 0; i < run.shifters.size(); ++i) {
    const Cell &rc = *run.shifters[i];
    const SpiceResult &sr = run.results[run.first_level_job + i];
    double vsup = run.bench->pinVoltage(rc, *rc.inputs().front());
    ShifterLevels lv = readShifterLevels(*run.bench, rc, {vsup}, sr, true).front();
    Cell &c = *run.lib.cell(rc.name);
    setShifterLevels(run.lib, c, lv, run.bench->pinVoltage(c, *c.outputs().front()));
    out.push(Json::object().set("cell", c.name).set("input_supply_v", lv.vsup)
                 .set("vil_up", lv.vil_up).set("vih_up", lv.vih_up).set("vih_dn", lv.vih_dn)
                 .set("vil_dn", lv.vil_dn).set("vol", lv.vol).set("voh", lv.voh));
  }
  return out;
}

// Every group of conditional arcs gets its unconditional default (the
// worst state); one JSON row per default with the states' spread.
Json assembleDefaults(Run &run) {
  Json out = Json::array();
  for (const Cell &rc : run.ref->cells)
    for (const DefaultArc &d :
         addDefaultArcs(*run.lib.cell(rc.name), defaultArcs(deriveArcs(rc))))
      out.push(Json::object().set("cell", rc.name).set("arc", d.id).set("states", d.states)
                   .set("worst_when", d.worst_when).set("spread_cell_rise", d.spread_rise)
                   .set("spread_cell_fall", d.spread_fall));
  return out;
}

// Each point of a table of two cases: a pulse width's widths that store a
// 1 and a 0 (into `pulse_rows`), an enable flop's enable check with data
// high and low (into `enable_rows`), and which one the table holds (the
// larger).
void addCaseRows(const std::string &cell, const ConstraintTables &ct, Json &pulse_rows,
                 Json &enable_rows) {
  bool pulse = checkKindOf(ct.arc.timing_type) == CheckKind::MinPulseWidth;
  const char *one_key = pulse ? "store_1_s" : "data_1_s";
  const char *zero_key = pulse ? "store_0_s" : "data_0_s";
  const char *what = pulse ? "store " : "data ";
  for (const CaseResult &one : ct.cases) {
    if (!one.high) continue;
    for (const CaseResult &zero : ct.cases) {
      if (zero.high || zero.table_rise != one.table_rise || zero.i != one.i || zero.j != one.j)
        continue;
      bool rise = one.table_rise != ct.open_low;
      (pulse ? pulse_rows : enable_rows)
          .push(Json::object().set("cell", cell).set("arc", ct.arc.id())
                    .set("table", rise ? "rise_constraint" : "fall_constraint")
                    .set("i", static_cast<int>(one.i)).set("j", static_cast<int>(one.j))
                    .set(one_key, one.value).set(zero_key, zero.value)
                    .set("sets", std::string(what) + (one.value >= zero.value ? "1" : "0")));
    }
  }
}

// The timing checks of every storage cell into the library; returns the
// candidate runs and adds their decks' ngspice process seconds to
// `process_s`; `pulse_rows` gets each pulse width's two data values and
// `enable_rows` each enable check's two data levels.
int constraintRuns(Run &run, Json &pulse_rows, Json &enable_rows, double *process_s) {
  int check_runs = 0;
  if (!run.opt.constraints) return 0;
  for (const Cell &rc : run.ref->cells) {
    if (!storageOf(rc)) continue;
    double load = checkLoad(rc);
    for (const ConstraintTables &ct : characterizeConstraints(
             *run.bench, rc, rc, deriveArcs(rc), load, run.opt.check_tol)) {
      run.lib.cell(rc.name)->pin(ct.arc.pin)->timing.push_back(constraintFromResult(ct));
      check_runs += ct.runs;
      *process_s += ct.process_s;
      addCaseRows(rc.name, ct, pulse_rows, enable_rows);
    }
  }
  return check_runs;
}

// The kit-grid library as the refined run's every refine-th point.
void writeKitGrid(const CharacterizeOptions &opt, const Library &refined,
                  const std::string &refined_path) {
  if (opt.kit_grid_dir.empty()) return;
  if (opt.refine < 2)
    throw Error("--kit-grid " + opt.kit_grid_dir + " needs --refine 2 or more: the kit-grid "
                "library is taken from the refined one");
  std::string name = opt.kit_grid_name.empty() ? "aproscal__" + opt.corner : opt.kit_grid_name;
  Library kit = kitGridSubset(refined, opt.refine, name);
  makeDirs(opt.kit_grid_dir);
  std::string path = opt.kit_grid_dir + "/" + name + ".lib";
  writeLibertyFile(kit, path);
  writeJsonFile(opt.kit_grid_dir + "/characterize.json",
                Json::object()
                    .set("corner", opt.corner)
                    .set("netlist", opt.netlist_kind)
                    .set("liberty", path)
                    .set("derived_from", refined_path)
                    .set("refine", opt.refine)
                    .set("timing_checks", opt.constraints));
}

CharacterizeResult finish(Run &run) {
  const CharacterizeOptions &opt = run.opt;
  double sim_cpu = 0.0;
  size_t decks = run.plan.jobs.size();
  for (const SpiceResult &r : run.results) sim_cpu += r.seconds;
  for (const Plan::ArcItem &a : run.plan.arcs)
    if (a.stretch != 1.0) {
      decks += a.results.size();
      for (const SpiceResult &r : a.results) sim_cpu += r.seconds;
    }
  auto t_finish = std::chrono::steady_clock::now();
  Json arcs_json = Json::array();
  assembleArcs(run, arcs_json);
  Json defaults_json = assembleDefaults(run);
  Json leak_json = assembleLeakage(run);
  Json shifters = assembleShifters(run);
  Json pulse_rows = Json::array(), enable_rows = Json::array();
  double check_process_s = 0.0;
  int check_runs = constraintRuns(run, pulse_rows, enable_rows, &check_process_s);

  CharacterizeResult res;
  res.lib_path = opt.out_dir + "/" + run.name + ".lib";
  writeLibertyFile(run.lib, res.lib_path);
  writeKitGrid(opt, run.lib, res.lib_path);
  double wall =
      secondsSince(run.t0);
  res.summary = Json::object()
                    .set("corner", opt.corner)
                    .set("netlist", opt.netlist_kind)
                    .set("liberty", res.lib_path)
                    .set("decks", decks)
                    .set("refine", opt.refine)
                    .set("wall_s", wall)
                    .set("ngspice_process_s", sim_cpu)
                    .set("timing_check_runs", check_runs)
                    .set("timing_check_process_s", check_process_s)
                    .set("pulse_widths", pulse_rows)
                    .set("enable_checks", enable_rows)
                    .set("arcs", arcs_json)
                    .set("default_arcs", defaults_json)
                    .set("leakage", leak_json);
  if (run.pool_wall >= 0.0) {
    res.summary.set("pool_wall_s", run.pool_wall);
    res.summary.set("post_pool_s", secondsSince(t_finish));
  }
  if (!opt.constraints) res.summary.set("timing_checks", false);
  res.summary.set("ccs", opt.ccs);
  if (run.driver_waveform.kind() != Json::Kind::Null) res.summary.set("driver_waveform", run.driver_waveform);
  if (!run.note.empty()) res.summary.set("conventions", run.note);
  if (!opt.supplies.empty()) {
    Json s = Json::object();
    for (const auto &kv : opt.supplies) s.set(kv.first, kv.second);
    res.summary.set("supplies_v", s);
  }
  if (!run.shifters.empty()) res.summary.set("level_shifters", shifters);
  Json untimed = untimedPins(run);
  if (untimed.size() > 0) res.summary.set("untimed_pins", untimed);
  writeJsonFile(opt.out_dir + "/characterize.json", res.summary);
  res.lib = std::move(run.lib);
  return res;
}

}  // namespace

namespace {

std::string jobName(const Run &run, const std::string &name, bool prefix) {
  return prefix ? run.name + "__" + name : name;
}

// Runs every run's planned decks in one pool, then re-runs the arcs whose
// output did not settle within its windows with the windows doubled (a slow
// corner at low supply needs longer than tt), up to kWindowStretchRounds times.
void runDecks(std::vector<Run *> &runs, const NgspiceRunner &pool, const std::string &label,
              bool prefix) {
  std::vector<SpiceJob> all;
  for (Run *run : runs)
    for (const SpiceJob &j : run->plan.jobs)
      all.push_back({jobName(*run, j.name, prefix), j.deck_text});
  std::vector<SpiceResult> results = pool.run(all, label);
  size_t at = 0;
  for (Run *run : runs) {
    run->results = slice(results, at, run->plan.jobs.size());
    at += run->plan.jobs.size();
    for (Plan::ArcItem &a : run->plan.arcs) a.results = slice(run->results, a.first, a.count);
  }
  for (int round = 1; round <= kWindowStretchRounds; ++round) {
    std::vector<std::pair<Plan::ArcItem *, Run *>> redo;
    std::vector<SpiceJob> jobs;
    std::vector<size_t> counts;
    for (Run *run : runs)
      for (Plan::ArcItem &a : run->plan.arcs) {
        if (arcSettled(*run->bench, a)) continue;
        a.stretch *= 2.0;
        a.set.window_scale = a.stretch;
        a.set.tag = "w" + std::to_string(static_cast<int>(a.stretch)) + "_g";
        std::vector<SpiceJob> js = arcPointJobs(*run->bench, *a.cell, a.arc, a.set,
                                                a.points_per_deck);
        for (const SpiceJob &j : js) jobs.push_back({jobName(*run, j.name, prefix), j.deck_text});
        counts.push_back(js.size());
        redo.emplace_back(&a, run);
      }
    if (redo.empty()) return;
    std::vector<SpiceResult> rr =
        pool.run(jobs, label + ", windows x" + std::to_string(1 << round) + " for " +
                           std::to_string(redo.size()) + " unsettled arcs");
    size_t k = 0;
    for (size_t i = 0; i < redo.size(); ++i) {
      redo[i].first->results = slice(rr, k, counts[i]);
      k += counts[i];
    }
  }
}

}  // namespace

CharacterizeResult characterize(const CharacterizeOptions &opt) {
  std::unique_ptr<Run> run = prepare(opt);
  std::vector<Run *> runs{run.get()};
  runDecks(runs, run->bench->runner("decks"), "characterize " + opt.corner, false);
  return finish(*run);
}

std::vector<CharacterizeResult> characterizeMany(const std::vector<CharacterizeOptions> &opts,
                                                 const std::string &pool_dir,
                                                 std::vector<std::string> *errors) {
  std::vector<std::unique_ptr<Run>> owned;
  std::vector<Run *> runs;
  std::set<std::string> names;
  for (const CharacterizeOptions &o : opts) {
    owned.push_back(prepare(o));
    runs.push_back(owned.back().get());
    if (!names.insert(runs.back()->name).second)
      throw Error("two option sets write the same library " + runs.back()->name +
                  "; give each corner once");
  }
  NgspiceRunner pool(pool_dir, ToolPaths::locate().spiceinit());
  auto t0 = std::chrono::steady_clock::now();
  runDecks(runs, pool, "characterize " + std::to_string(opts.size()) + " corners", true);
  double pool_wall = secondsSince(t0);
  std::vector<CharacterizeResult> out;
  for (Run *run : runs) {
    run->pool_wall = pool_wall;
    try {
      out.push_back(finish(*run));
    } catch (const Error &e) {
      if (!errors) throw;
      errors->push_back(run->opt.corner + ": " + e.what());
      std::fprintf(stderr, "corner %s failed, no Liberty written: %s\n",
                   run->opt.corner.c_str(), e.what());
    }
  }
  return out;
}

size_t planCellDecks(Bench &bench, const Cell &reference_cell, const CharacterizeOptions &opt) {
  Plan plan;
  planCell(plan, bench, reference_cell, opt);
  size_t decks = plan.jobs.size();
  if (isLevelShifter(reference_cell)) {
    const Pin *data = reference_cell.inputs().at(0);
    shifterLevelJob(bench, reference_cell, {bench.pinVoltage(reference_cell, *data)},
                    reference_cell.name + "__levels");
    ++decks;
  }
  if (opt.constraints && storageOf(reference_cell))
    decks += firstCheckRound(bench, reference_cell, reference_cell, deriveArcs(reference_cell),
                             checkLoad(reference_cell))
                 .size();
  return decks;
}

}  // namespace aproscal
