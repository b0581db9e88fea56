// Off-grid playback: OpenSTA's delays and transitions at points no table
// holds against direct ngspice runs, and the worst error over them.
#include "validate/Playback.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <random>

#include "char/Arcs.hh"
#include "char/Characterizer.hh"
#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

constexpr size_t kPointsPerDeck = 16;

struct ArcRun {
  const Cell *cell;
  DerivedArc arc;
  ArcPointSet set;
  int first_sta_point = 0;
  std::vector<SpiceResult> results;
};

const Table &delayGrid(const Cell &cell, const DerivedArc &a, const std::string &lib_path) {
  for (const TimingArc &ta : cell.pin(a.pin)->timing)
    if (ta.id(a.pin) == a.id() && ta.table("cell_rise")) return *ta.table("cell_rise");
  throw Error(lib_path + ": cell " + cell.name + " has no tables for arc " + a.id() +
              "; characterize it first");
}

// Runs every arc's decks in one pool, then re-runs unsettled arcs with
// doubled windows.
void runArcs(Bench &bench, std::vector<ArcRun> &arcs) {
  NgspiceRunner pool = bench.runner("playback");
  for (int round = 0; round <= kWindowStretchRounds; ++round) {
    std::vector<SpiceJob> jobs;
    std::vector<std::pair<size_t, size_t>> spans;  // arc index, job count
    for (size_t i = 0; i < arcs.size(); ++i) {
      ArcRun &a = arcs[i];
      if (round > 0) {
        if (arcPointsSettled(bench, *a.cell, a.arc, a.results)) continue;
        a.set.window_scale *= 2.0;
        a.set.tag = "w" + std::to_string(static_cast<int>(a.set.window_scale)) + "_off";
      }
      std::vector<SpiceJob> js = arcPointJobs(bench, *a.cell, a.arc, a.set, kPointsPerDeck);
      spans.emplace_back(i, js.size());
      jobs.insert(jobs.end(), js.begin(), js.end());
    }
    if (jobs.empty()) return;
    std::string label = round == 0 ? "off-grid playback"
                                   : "off-grid playback, windows x" + std::to_string(1 << round);
    std::vector<SpiceResult> rs = pool.run(jobs, label);
    size_t k = 0;
    for (const auto &s : spans) {
      arcs[s.first].results.assign(rs.begin() + static_cast<long>(k),
                                   rs.begin() + static_cast<long>(k + s.second));
      k += s.second;
    }
  }
}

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

// Every delay arc of every cell at its off-grid points, and the OpenSTA
// points (one instance per cell in a one-level netlist) that time them.
struct PlaybackPlan {
  std::vector<ArcRun> arcs;
  std::vector<VerilogInstance> instances;
  std::vector<DeckRecord> sta_points;
};

PlaybackPlan playbackPlan(const Library &lib, const std::string &lib_path, int n_random,
                          uint64_t seed) {
  PlaybackPlan pl;
  for (size_t ci = 0; ci < lib.cells.size(); ++ci) {
    const Cell &cell = lib.cells[ci];
    VerilogInstance inst{cell.name, "u" + std::to_string(ci), {}, {}};
    for (const Pin &p : cell.pins) (p.isInput() ? inst.inputs : inst.outputs).push_back(p.name);
    pl.instances.push_back(inst);
    for (const DerivedArc &a : deriveArcs(cell)) {
      if (!a.isDelay()) continue;
      const Table &g = delayGrid(cell, a, lib_path);
      ArcRun r{&cell, a, {}, static_cast<int>(pl.sta_points.size()), {}};
      r.set.points =
          offGridPoints(g.index_1, g.index_2, n_random, seed + ci * 131 + pl.arcs.size());
      r.set.max_load = g.index_2.back();
      r.set.data_slew = g.index_1.front();
      r.set.tag = "off";
      for (const ArcPoint &p : r.set.points)
        pl.sta_points.push_back({{"k", std::to_string(pl.sta_points.size())},
                                 {"slew", formatNumber(p.slew * 1e9, "%.9g")},
                                 {"load", formatNumber(p.load * 1e12, "%.9g")},
                                 {"in_port", inst.name + "_" + a.related_pin},
                                 {"out_port", inst.name + "_" + a.pin},
                                 {"from", inst.name + "/" + a.related_pin},
                                 {"to", inst.name + "/" + a.pin}});
      pl.arcs.push_back(r);
    }
  }
  return pl;
}

// One arc's rows, unscored: per point and output edge, the delay and the
// transition of OpenSTA against ngspice.
void addArcRows(std::vector<PlaybackRow> &rows, const ArcRun &a,
                const std::vector<ArcPointResult> &spice,
                const std::map<int, std::map<std::string, DcalcValue>> &dcalc,
                const std::string &script_path, int n_random) {
  for (size_t k = 0; k < spice.size(); ++k) {
    int sp = a.first_sta_point + static_cast<int>(k);
    for (const char *edge : {"rise", "fall"}) {
      auto it = dcalc.find(sp);
      if (it == dcalc.end() || !it->second.count(edge))
        throw Error("OpenSTA reported no " + std::string(edge) + " arc for " + a.cell->name +
                    " " + a.arc.id() + " at playback point " + std::to_string(sp) +
                    "; read " + script_path);
      const DcalcValue &dv = it->second.at(edge);
      bool rise = std::string(edge) == "rise";
      const EdgeMeasure &m = rise ? spice[k].out_rise : spice[k].out_fall;
      for (int which = 0; which < 2; ++which) {
        PlaybackRow row;
        row.cell = a.cell->name;
        row.arc = a.arc.id();
        row.table = which == 0 ? "cell_" + std::string(edge) : std::string(edge) + "_transition";
        row.slew = a.set.points[k].slew;
        row.load = a.set.points[k].load;
        row.sta = (which == 0 ? dv.delay : dv.slew) * 1e-9;
        row.spice = which == 0 ? m.delay : m.transition;
        row.midpoint = k + static_cast<size_t>(n_random) < spice.size();
        rows.push_back(row);
      }
    }
  }
}

}  // namespace

PlaybackResult offGridPlayback(Bench &bench, const Library &lib, const std::string &lib_path_in,
                               const std::string &work_dir_in, int n_random, uint64_t seed,
                               const std::string &delay_calc) {
  std::string lib_path = absolutePath(lib_path_in), work_dir = absolutePath(work_dir_in);
  PlaybackPlan pl = playbackPlan(lib, lib_path, n_random, seed);
  makeDirs(work_dir);
  writeFileAtomic(work_dir + "/playback.v", oneLevelVerilog(pl.instances));
  DeckValues tv;
  tv.set("liberty", lib_path).set("netlist", work_dir + "/playback.v");
  tv.set("delay_calc", delay_calc).set("readout", bench.tools().tcl_dir + "/arc_readout.tcl");
  tv.setList("points", pl.sta_points);
  StaOutput sta = runSta(work_dir, "playback",
                         DeckTemplate(bench.tools().tcl_dir, "dcalc_points.tcl").fill(tv));
  auto dcalc = parseDcalc(sta.text);
  runArcs(bench, pl.arcs);

  std::vector<PlaybackRow> rows;
  for (const ArcRun &a : pl.arcs)
    addArcRows(rows, a, readArcPoints(bench, *a.cell, a.arc, a.set, a.results), dcalc,
               sta.script_path, n_random);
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
