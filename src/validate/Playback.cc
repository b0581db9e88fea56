// Off-grid playback: OpenSTA's delays and transitions at points no table
// holds against the independent delay check's ngspice runs
// (decks/indep_delay.sp), and the worst error over them.
#include "validate/Playback.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <random>
#include <set>
#include <utility>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"
#include "validate/indep/DelayCheck.hh"

namespace aproscal {

namespace {

PlaybackRow scored(PlaybackRow row) {
  row.rel_err = (row.sta - row.spice) / row.spice;
  double floor = kNearZeroFraction * row.slew;
  row.near_zero = std::fabs(row.spice) < floor;
  row.scored_err = (row.sta - row.spice) / std::max(std::fabs(row.spice), floor);
  return row;
}

}  // namespace

std::vector<ArcPoint> offGridPoints(const std::vector<double> &slews,
                                    const std::vector<double> &loads, int n_random,
                                    uint64_t seed) {
  std::vector<ArcPoint> pts;
  for (size_t i = 0; i + 1 < slews.size(); ++i)
    for (size_t j = 0; j + 1 < loads.size(); ++j)
      pts.push_back({std::sqrt(slews[i] * slews[i + 1]), std::sqrt(loads[j] * loads[j + 1])});
  std::mt19937_64 rng(seed);
  std::uniform_real_distribution<double> u(0.0, 1.0);
  auto logUniform = [&](double lo, double hi) {
    return std::exp(std::log(lo) + u(rng) * (std::log(hi) - std::log(lo)));
  };
  for (int k = 0; k < n_random; ++k)
    pts.push_back({logUniform(slews.front(), slews.back()), logUniform(loads.front(), loads.back())});
  return pts;
}

PlaybackResult scorePlayback(const std::vector<PlaybackRow> &rows) {
  PlaybackResult res;
  for (const PlaybackRow &in : rows) {
    PlaybackRow row = scored(in);
    res.near_zero += row.near_zero;
    res.worst_raw_rel_err = std::max(res.worst_raw_rel_err, std::fabs(row.rel_err));
    if (std::fabs(row.scored_err) > std::fabs(res.worst_rel_err)) {
      res.worst_rel_err = row.scored_err;
      res.worst_where = row.cell + " " + row.arc + " " + row.table + " at slew " +
                        formatNumber(row.slew * 1e9, "%.4g") + " ns, load " +
                        formatNumber(row.load * 1e12, "%.4g") + " pF";
    }
    res.rows.push_back(row);
  }
  return res;
}

double offgridWorstRelErr(const PlaybackResult &r) { return std::fabs(r.worst_rel_err); }

namespace {

// One delay arc of the library at its off-grid points, and where OpenSTA's
// readings of them start.
struct ArcPlan {
  const Cell *cell = nullptr;
  std::string id;  // TimingArc::id
  std::vector<ArcPoint> points;
  int first_sta_point = 0;
};

// Every delay arc (one with a cell_rise table) of every cell at its
// off-grid points, and the OpenSTA points (one instance per cell in a
// one-level netlist) that time them.
struct PlaybackPlan {
  std::vector<ArcPlan> arcs;
  std::map<std::string, size_t> by_arc;  // "cell|arc" -> arcs index
  std::vector<VerilogInstance> instances;
  std::vector<DeckRecord> sta_points;
};

std::string arcKey(const std::string &cell, const std::string &arc) { return cell + "|" + arc; }

// Throws when two delay arcs of a cell join the same pins: OpenSTA's
// report between them would stand for one of them only.
void requireOneArcPerPins(const Cell &cell, const std::string &lib_path) {
  std::set<std::pair<std::string, std::string>> seen;
  for (const Pin *out : cell.outputs())
    for (const TimingArc &t : out->timing)
      if (t.table("cell_rise") && !seen.emplace(t.related_pin, out->name).second)
        throw Error(lib_path + ": cell " + cell.name + " has several delay arcs from " +
                    t.related_pin + " to " + out->name + " (conditional arcs or several "
                    "timing types); the playback compares one arc between two pins with "
                    "OpenSTA's, so play back a library with one of them");
}

// The arc's plan: its points on its cell_rise grid and OpenSTA's points.
void planArc(PlaybackPlan &pl, const Cell &cell, const VerilogInstance &inst, const Pin &out,
             const TimingArc &t, uint64_t seed, int n_random) {
  const Table &g = *t.table("cell_rise");
  ArcPlan a{&cell, t.id(out.name), offGridPoints(g.index_1, g.index_2, n_random, seed),
            static_cast<int>(pl.sta_points.size())};
  for (const ArcPoint &p : a.points)
    pl.sta_points.push_back({{"k", std::to_string(pl.sta_points.size())},
                             {"slew", formatNumber(p.slew * 1e9, "%.9g")},
                             {"load", formatNumber(p.load * 1e12, "%.9g")},
                             {"in_port", inst.name + "_" + t.related_pin},
                             {"out_port", inst.name + "_" + out.name},
                             {"from", inst.name + "/" + t.related_pin},
                             {"to", inst.name + "/" + out.name}});
  pl.by_arc[arcKey(cell.name, a.id)] = pl.arcs.size();
  pl.arcs.push_back(a);
}

PlaybackPlan playbackPlan(const Library &lib, const std::string &lib_path, int n_random,
                          uint64_t seed) {
  PlaybackPlan pl;
  for (size_t ci = 0; ci < lib.cells.size(); ++ci) {
    const Cell &cell = lib.cells[ci];
    requireOneArcPerPins(cell, lib_path);
    VerilogInstance inst{cell.name, "u" + std::to_string(ci), {}, {}};
    for (const Pin &p : cell.pins) (p.isInput() ? inst.inputs : inst.outputs).push_back(p.name);
    pl.instances.push_back(inst);
    for (const Pin *out : cell.outputs())
      for (const TimingArc &t : out->timing)
        if (t.table("cell_rise"))
          planArc(pl, cell, inst, *out, t, seed + ci * 131 + pl.arcs.size(), n_random);
  }
  return pl;
}

// The independent check's points of an arc: its plan's, off the grid.
DelayPoints planPoints(const PlaybackPlan &pl) {
  return [&pl](const Library &, const Cell &cell, const Pin &out, const TimingArc &arc) {
    auto it = pl.by_arc.find(arcKey(cell.name, arc.id(out.name)));
    if (it == pl.by_arc.end())
      throw Error("the playback planned no points for " + cell.name + " " + arc.id(out.name) +
                  "; report this");
    std::vector<DelayPoint> points;
    for (const ArcPoint &p : pl.arcs[it->second].points)
      points.push_back({p.slew, p.load, std::nullopt});
    return points;
  };
}

// The measured values by arc and point: "cell|arc" -> point -> table -> s.
using Measured = std::map<std::string, std::map<size_t, std::map<std::string, double>>>;

// ngspice's side: every arc of the plan measured by the independent check.
Measured measurePlan(const Library &lib, const PlaybackPlan &pl, const std::string &work_dir,
                     const PlaybackRun &run) {
  DelayRun d;
  d.run_dir = run.spice_dir.empty() ? work_dir + "/spice" : run.spice_dir;
  d.workers = defaultWorkers();
  d.resume = run.resume;
  d.corner = run.corner;
  d.supplies = lib.voltage_map;
  d.netlist = run.netlist;
  d.points = planPoints(pl);
  d.one_state = true;
  Measured m;
  for (const DelayValue &v : measureDelays(lib, d).values)
    m[arcKey(v.cell, v.arc)][v.point_index][v.table] = v.measured;
  return m;
}

// ngspice's value of an arc's table at a point; throws when it is missing.
double spiceAt(const Measured &m, const ArcPlan &a, size_t k, const std::string &table) {
  auto arc = m.find(arcKey(a.cell->name, a.id));
  if (arc != m.end() && arc->second.count(k) && arc->second.at(k).count(table))
    return arc->second.at(k).at(table);
  throw Error("the independent delay check returned no " + table + " for " + a.cell->name +
              " " + a.id + " at playback point " + std::to_string(k) + "; report this");
}

// One arc's rows, unscored: per point and output edge, the delay and the
// transition of OpenSTA against ngspice.
void addArcRows(std::vector<PlaybackRow> &rows, const ArcPlan &a, const Measured &spice,
                const std::map<int, std::map<std::string, DcalcValue>> &dcalc,
                const std::string &script_path, int n_random) {
  for (size_t k = 0; k < a.points.size(); ++k) {
    int sp = a.first_sta_point + static_cast<int>(k);
    for (const std::string edge : {"rise", "fall"}) {
      auto it = dcalc.find(sp);
      if (it == dcalc.end() || !it->second.count(edge))
        throw Error("OpenSTA reported no " + edge + " arc for " + a.cell->name + " " + a.id +
                    " at playback point " + std::to_string(sp) + "; read " + script_path);
      const DcalcValue &dv = it->second.at(edge);
      for (int which = 0; which < 2; ++which) {
        PlaybackRow row;
        row.cell = a.cell->name;
        row.arc = a.id;
        row.table = which == 0 ? "cell_" + edge : edge + "_transition";
        row.slew = a.points[k].slew;
        row.load = a.points[k].load;
        row.sta = (which == 0 ? dv.delay : dv.slew) * 1e-9;
        row.spice = spiceAt(spice, a, k, row.table);
        row.midpoint = k + static_cast<size_t>(n_random) < a.points.size();
        rows.push_back(row);
      }
    }
  }
}

}  // namespace

PlaybackResult offGridPlayback(const Library &lib, const std::string &lib_path_in,
                               const std::string &work_dir_in, const PlaybackRun &run) {
  std::string lib_path = absolutePath(lib_path_in), work_dir = absolutePath(work_dir_in);
  PlaybackPlan pl = playbackPlan(lib, lib_path, run.n_random, run.seed);
  makeDirs(work_dir);
  writeFileAtomic(work_dir + "/playback.v", oneLevelVerilog(pl.instances));
  std::string tcl_dir = ToolPaths::locate().tcl_dir;
  DeckValues tv;
  tv.set("liberty", lib_path).set("netlist", work_dir + "/playback.v");
  tv.set("delay_calc", run.delay_calc).set("readout", tcl_dir + "/arc_readout.tcl");
  tv.setList("points", pl.sta_points);
  StaOutput sta = runSta(work_dir, "playback", DeckTemplate(tcl_dir, "dcalc_points.tcl").fill(tv));
  auto dcalc = parseDcalc(sta.text);
  Measured spice = measurePlan(lib, pl, work_dir, run);

  std::vector<PlaybackRow> rows;
  for (const ArcPlan &a : pl.arcs)
    addArcRows(rows, a, spice, dcalc, sta.script_path, run.n_random);
  PlaybackResult res = scorePlayback(rows);
  res.sta_warnings = sta.warnings + sta.errors;
  return res;
}

Json playbackJson(const PlaybackResult &r) {
  Json rows = Json::array();
  for (const PlaybackRow &x : r.rows)
    rows.push(Json::object().set("cell", x.cell).set("arc", x.arc).set("table", x.table)
                  .set("slew_s", x.slew).set("load_f", x.load).set("sta_s", x.sta)
                  .set("spice_s", x.spice).set("rel_err", x.rel_err)
                  .set("scored_err", x.scored_err).set("near_zero", x.near_zero)
                  .set("kind", x.midpoint ? "midpoint" : "random"));
  return Json::object()
      .set("worst_rel_err", offgridWorstRelErr(r))
      .set("worst_where", r.worst_where)
      .set("worst_raw_rel_err", r.worst_raw_rel_err)
      .set("near_zero_values", r.near_zero)
      .set("near_zero_fraction_of_slew", kNearZeroFraction)
      .set("points", r.rows.size())
      .set("rows", rows);
}

std::string playbackMarkdown(const PlaybackResult &r) {
  std::map<std::string, double> worst, raw;
  std::map<std::string, int> near;
  std::vector<std::pair<std::string, const PlaybackRow *>> order;
  for (const PlaybackRow &x : r.rows) {
    std::string key = x.cell + "|" + x.arc + "|" + x.table;
    if (!worst.count(key)) order.emplace_back(key, &x);
    worst[key] = std::max(worst[key], std::fabs(x.scored_err));
    raw[key] = std::max(raw[key], std::fabs(x.rel_err));
    near[key] += x.near_zero;
  }
  MarkdownTable t({"cell", "arc", "table", "worst %", "worst raw %", "near-zero values"});
  for (const auto &k : order)
    t.row({shortCellName(k.second->cell), k.second->arc, k.second->table,
           formatNumber(100 * worst[k.first], "%.2f"), formatNumber(100 * raw[k.first], "%.2f"),
           std::to_string(near[k.first])});
  return t.str();
}

}  // namespace aproscal
