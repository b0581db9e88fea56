#include "char/Characterizer.hh"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <sys/resource.h>

#include "char/Assemble.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

const std::vector<std::string> &lpflowCells() {
  static const std::vector<std::string> cells = {
      "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
      "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
      "sky130_fd_sc_hd__lpflow_inputiso0p_1",  "sky130_fd_sc_hd__lpflow_inputiso1n_1",
      "sky130_fd_sc_hd__lpflow_isobufsrc_4",   "sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  return cells;
}

std::string pdkRoot() { return envOr("PDK_ROOT", "/opt/pdk"); }

namespace {

// Header attributes that carry the kit's conventions into our library.
const std::vector<std::string> &conventionAttrs() {
  static const std::vector<std::string> a = {
      "delay_model", "bus_naming_style", "input_threshold_pct_rise",
      "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
      "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
      "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
      "default_operating_conditions", "default_max_transition", "default_fanout_load",
      "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
      "default_cell_leakage_power", "default_leakage_power_density"};
  return a;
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
  c.pg_pins = ref.pg_pins;
  c.latch = ref.latch;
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
  for (const std::string &a : conventionAttrs())
    for (const auto &h : reference.header)
      if (h.first == a) lib.header.push_back(h);
  lib.operating_conditions = reference.operating_conditions;
  lib.default_operating_conditions = reference.default_operating_conditions;
  lib.voltage_map = reference.voltage_map;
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

// The template for a refined table: a copy of `base` named for its size.
std::string refinedTemplate(Library &lib, const std::string &base, size_t n1, size_t n2) {
  if (n1 == 7 && (n2 == 7 || n2 == 0)) return base;
  std::string name = base + "_" + std::to_string(n1) + (n2 ? "x" + std::to_string(n2) : "");
  if (lib.tableTemplate(name)) return name;
  const TableTemplate *t = lib.tableTemplate(base);
  if (!t) throw Error("library '" + lib.name + "' has no template '" + base + "'");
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

const TimingArc &referenceTiming(const Cell &ref, const DerivedArc &a) {
  const Pin *p = ref.pin(a.pin);
  if (p)
    for (const TimingArc &t : p->timing)
      if (t.related_pin == a.related_pin && t.timing_type == a.timing_type &&
          t.when == a.when)
        return t;
  throw Error("reference cell " + ref.name + " has no arc " + a.id());
}

struct Plan {
  struct ArcItem { const Cell *cell; DerivedArc arc; std::vector<double> slews, loads;
                   std::string tmpl; size_t first, count; };
  struct InputItem { const Cell *cell; std::string pin; std::vector<double> slews;
                     double load; size_t first, count; };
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
  throw Error(msg + "\nfix the derivation (src/char/Arcs.cc) before characterizing");
}

Plan planJobs(Bench &bench, const Library &ref, const CharacterizeOptions &opt) {
  Plan plan;
  for (const Cell &rc : ref.cells) {
    std::vector<DerivedArc> arcs = deriveArcs(rc);
    checkArcs(rc, arcs);
    double min_load = 0.0;
    for (const DerivedArc &a : arcs) {
      if (!a.isDelay()) continue;
      const Table *g = referenceTiming(rc, a).table("cell_rise");
      if (!g) throw Error("reference arc " + a.id() + " of " + rc.name + " has no cell_rise grid");
      std::vector<double> slews = refineGrid(g->index_1, opt.refine);
      std::vector<double> loads = refineGrid(g->index_2, opt.refine);
      std::vector<SpiceJob> jobs = arcJobs(bench, rc, a, slews, loads, opt.rows_per_deck);
      plan.arcs.push_back({&rc, a, slews, loads, g->template_name, plan.jobs.size(), jobs.size()});
      plan.jobs.insert(plan.jobs.end(), jobs.begin(), jobs.end());
      min_load = g->index_2.front();
    }
    for (const Pin *p : rc.inputs()) {
      const std::vector<double> &slews = plan.arcs.back().slews;
      std::vector<SpiceJob> jobs = inputJobs(bench, rc, p->name, slews, min_load);
      if (jobs.empty()) continue;
      plan.inputs.push_back({&rc, p->name, slews, min_load, plan.jobs.size(), jobs.size()});
      plan.jobs.insert(plan.jobs.end(), jobs.begin(), jobs.end());
    }
    std::vector<SpiceJob> leak = leakageJobs(bench, rc);
    plan.leaks.push_back({&rc, plan.jobs.size(), leak.size()});
    plan.jobs.insert(plan.jobs.end(), leak.begin(), leak.end());
  }
  return plan;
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

CharacterizeResult characterize(const CharacterizeOptions &opt) {
  auto t0 = std::chrono::steady_clock::now();
  std::string root = pdkRoot();
  KitPaths kit{root};
  Corner corner = Corner::resolve(opt.corner, root);
  if (corner.kit_lib.empty())
    throw Error("corner " + opt.corner + " has no kit Liberty in " + kit.libDir() +
                "; characterize a shipped corner");
  std::set<std::string> wanted(opt.cells.begin(), opt.cells.end());
  Library ref = readLiberty(corner.kit_lib, wanted);
  std::string name = opt.lib_name.empty() ? "aproscal__" + opt.corner : opt.lib_name;
  Library lib = librarySkeleton(ref, name, kit.lef());
  std::string netlist = opt.netlist_path.empty() ? kit.spice() : opt.netlist_path;
  Bench bench(ToolPaths::locate(), corner, opt.accuracy, netlist, opt.out_dir + "/work", ref);

  Plan plan = planJobs(bench, ref, opt);
  std::vector<SpiceResult> results = bench.runner("decks").run(plan.jobs, "characterize " + opt.corner);
  double sim_cpu = 0.0;
  for (const SpiceResult &r : results) sim_cpu += r.seconds;

  Json arcs_json = Json::array();
  std::map<std::string, bool> cap_done;
  for (const Plan::ArcItem &a : plan.arcs) {
    ArcGridResult r = readArcResults(bench, *a.cell, a.arc, a.slews, a.loads,
                                     slice(results, a.first, a.count));
    Cell &c = *lib.cell(a.cell->name);
    Pin &out = *c.pin(a.arc.pin);
    size_t n1 = a.slews.size(), n2 = a.loads.size();
    out.timing.push_back(timingFromResult(r, refinedTemplate(lib, a.tmpl, n1, n2)));
    out.max_capacitance = a.loads.back();
    double vout = bench.pinVoltage(c, out);
    const std::string power_tmpl = refinedTemplate(lib, "power_outputs_1", n1, n2);
    for (InternalPower &p : outputPowerFromResult(c, r, power_tmpl, vout))
      out.internal_power.push_back(p);
    Pin &in = *c.pin(a.arc.related_pin);
    in.max_transition = a.slews.back();
    if (a.arc.timing_type == "combinational" && !cap_done[c.name + "/" + in.name]) {
      size_t mid = (a.slews.size() / 2) * a.loads.size() + a.loads.size() / 2;
      const EdgeMeasure &up = r.input_rises_for_out_rise ? r.out_rise[mid] : r.out_fall[mid];
      const EdgeMeasure &down = r.input_rises_for_out_rise ? r.out_fall[mid] : r.out_rise[mid];
      setCap(in, up.input_charge, down.input_charge, bench.pinVoltage(c, in));
      cap_done[c.name + "/" + in.name] = true;
    }
    arcs_json.push(Json::object().set("cell", c.name).set("arc", a.arc.id()));
  }
  for (const Plan::InputItem &it : plan.inputs) {
    InputPinResult r = readInputResults(bench, *it.cell, it.pin, it.slews, it.load,
                                        results[it.first]);
    Cell &c = *lib.cell(it.cell->name);
    Pin &in = *c.pin(it.pin);
    for (InternalPower &p : inputPowerFromResult(
             c, r, refinedTemplate(lib, "power_inputs_1", it.slews.size(), 0)))
      in.internal_power.push_back(p);
    if (!cap_done[c.name + "/" + in.name]) {
      size_t mid = it.slews.size() / 2;
      setCap(in, r.rise[mid].input_charge, r.fall[mid].input_charge, bench.pinVoltage(c, in));
      cap_done[c.name + "/" + in.name] = true;
    }
  }
  Json leak_json = Json::array();
  for (const Plan::LeakItem &l : plan.leaks) {
    std::vector<LeakageResult> lr = readLeakageResults(bench, *l.cell,
                                                       slice(results, l.first, l.count));
    setLeakage(*lib.cell(l.cell->name), lr);
    for (const LeakageResult &x : lr) {
      Json rails = Json::object();
      for (const auto &kv : x.rail_power) rails.set(kv.first, kv.second);
      leak_json.push(Json::object().set("cell", x.cell).set("when", x.when)
                         .set("total_w", x.total).set("rails_w", rails));
    }
  }
  int check_runs = 0;
  if (opt.constraints)
    for (const Cell &rc : ref.cells) {
      if (!rc.latch) continue;
      double load = rc.outputs().at(0)->timing.at(0).table("cell_rise")->index_2.front();
      for (const ConstraintTables &ct :
           characterizeConstraints(bench, rc, rc, deriveArcs(rc), load, opt.check_tol)) {
        lib.cell(rc.name)->pin(ct.arc.pin)->timing.push_back(constraintFromResult(ct));
        check_runs += ct.runs;
      }
    }

  CharacterizeResult res;
  res.lib_path = opt.out_dir + "/" + name + ".lib";
  writeLibertyFile(lib, res.lib_path);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  res.summary = Json::object()
                    .set("corner", opt.corner)
                    .set("netlist", opt.netlist_kind)
                    .set("liberty", res.lib_path)
                    .set("decks", plan.jobs.size())
                    .set("wall_s", wall)
                    .set("ngspice_process_s", sim_cpu)
                    .set("timing_check_runs", check_runs)
                    .set("arcs", arcs_json)
                    .set("leakage", leak_json);
  writeJsonFile(opt.out_dir + "/characterize.json", res.summary);
  res.lib = std::move(lib);
  return res;
}

}  // namespace aproscal
