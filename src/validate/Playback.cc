#include "validate/Playback.hh"

#include <cmath>
#include <cstdio>
#include <map>
#include <random>

#include "char/Arcs.hh"
#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

std::string fmt(double v, const char *f) {
  char b[64];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

struct ArcJob {
  const Cell *cell;
  DerivedArc arc;
  ArcPointSet set;
  size_t first_job = 0, n_jobs = 0;
  int first_sta_point = 0;
};

std::string instanceName(size_t i) { return "u" + std::to_string(i); }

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

PlaybackResult offGridPlayback(Bench &bench, const Library &lib, const std::string &lib_path_in,
                               const std::string &work_dir_in, int n_random, uint64_t seed) {
  std::string lib_path = absolutePath(lib_path_in), work_dir = absolutePath(work_dir_in);
  std::vector<ArcJob> arcs;
  std::vector<SpiceJob> jobs;
  std::vector<VerilogInstance> instances;
  std::vector<DeckRecord> sta_points;
  for (size_t ci = 0; ci < lib.cells.size(); ++ci) {
    const Cell &cell = lib.cells[ci];
    VerilogInstance inst{cell.name, instanceName(ci), {}, {}};
    for (const Pin &p : cell.pins) (p.isInput() ? inst.inputs : inst.outputs).push_back(p.name);
    instances.push_back(inst);
    for (const DerivedArc &a : deriveArcs(cell)) {
      if (!a.isDelay()) continue;
      const TimingArc *t = nullptr;
      for (const TimingArc &ta : cell.pin(a.pin)->timing)
        if (ta.id(a.pin) == a.id()) t = &ta;
      if (!t || !t->table("cell_rise"))
        throw Error(lib_path + ": cell " + cell.name + " has no tables for arc " + a.id() +
                    "; characterize it first");
      const Table &g = *t->table("cell_rise");
      ArcJob aj{&cell, a, {}, jobs.size(), 0, static_cast<int>(sta_points.size())};
      aj.set.points = offGridPoints(g.index_1, g.index_2, n_random, seed + ci * 131 + arcs.size());
      aj.set.max_load = g.index_2.back();
      aj.set.data_slew = g.index_1.front();
      aj.set.tag = "off";
      std::vector<SpiceJob> js = arcPointJobs(bench, cell, a, aj.set, 16);
      aj.n_jobs = js.size();
      jobs.insert(jobs.end(), js.begin(), js.end());
      for (const ArcPoint &p : aj.set.points)
        sta_points.push_back({{"k", std::to_string(sta_points.size())},
                              {"slew", fmt(p.slew * 1e9, "%.9g")},
                              {"load", fmt(p.load * 1e12, "%.9g")},
                              {"in_port", inst.name + "_" + a.related_pin},
                              {"out_port", inst.name + "_" + a.pin},
                              {"from", inst.name + "/" + a.related_pin},
                              {"to", inst.name + "/" + a.pin}});
      arcs.push_back(aj);
    }
  }
  makeDirs(work_dir);
  writeFileAtomic(work_dir + "/playback.v", oneLevelVerilog(instances));
  DeckValues tv;
  tv.set("liberty", lib_path).set("netlist", work_dir + "/playback.v");
  tv.setList("points", sta_points);
  DeckTemplate tcl(bench.tools().tcl_dir, "dcalc_points.tcl");
  StaOutput sta = runSta(work_dir, "playback", tcl.fill(tv));
  auto dcalc = parseDcalc(sta.text);
  std::vector<SpiceResult> results = bench.runner("playback").run(jobs, "off-grid playback");

  PlaybackResult res;
  res.sta_warnings = sta.warnings + sta.errors;
  for (const ArcJob &aj : arcs) {
    std::vector<SpiceResult> mine(results.begin() + static_cast<long>(aj.first_job),
                                  results.begin() + static_cast<long>(aj.first_job + aj.n_jobs));
    std::vector<ArcPointResult> spice = readArcPoints(bench, *aj.cell, aj.arc, aj.set, mine);
    for (size_t k = 0; k < spice.size(); ++k) {
      int sp = aj.first_sta_point + static_cast<int>(k);
      for (const char *edge : {"rise", "fall"}) {
        auto pit = dcalc.find(sp);
        if (pit == dcalc.end() || !pit->second.count(edge))
          throw Error("OpenSTA reported no " + std::string(edge) + " arc for " + aj.cell->name +
                      " " + aj.arc.id() + " at playback point " + std::to_string(sp) +
                      "; read " + sta.script_path);
        const DcalcValue &dv = pit->second.at(edge);
        const EdgeMeasure &m = std::string(edge) == "rise" ? spice[k].out_rise : spice[k].out_fall;
        for (int which = 0; which < 2; ++which) {
          PlaybackRow row;
          row.cell = aj.cell->name;
          row.arc = aj.arc.id();
          row.table = which == 0 ? "cell_" + std::string(edge) : std::string(edge) + "_transition";
          row.slew = aj.set.points[k].slew;
          row.load = aj.set.points[k].load;
          row.sta = (which == 0 ? dv.delay : dv.slew) * 1e-9;
          row.spice = which == 0 ? m.delay : m.transition;
          row.rel_err = (row.sta - row.spice) / row.spice;
          double floor = kNearZeroFraction * row.slew;
          row.near_zero = std::fabs(row.spice) < floor;
          row.scored_err = (row.sta - row.spice) / std::max(std::fabs(row.spice), floor);
          row.midpoint = k + static_cast<size_t>(n_random) < spice.size();
          res.near_zero += row.near_zero;
          res.worst_raw_rel_err = std::max(res.worst_raw_rel_err, std::fabs(row.rel_err));
          if (std::fabs(row.scored_err) > std::fabs(res.worst_rel_err)) {
            res.worst_rel_err = row.scored_err;
            res.worst_where = row.cell + " " + row.arc + " " + row.table + " at slew " +
                              fmt(row.slew * 1e9, "%.4g") + " ns, load " +
                              fmt(row.load * 1e12, "%.4g") + " pF";
          }
          res.rows.push_back(row);
        }
      }
    }
  }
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
      .set("worst_rel_err", std::fabs(r.worst_rel_err))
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
  std::vector<std::string> order;
  for (const PlaybackRow &x : r.rows) {
    std::string key = "| " + x.cell.substr(x.cell.find("lpflow_")) + " | " + x.arc + " | " + x.table;
    if (!worst.count(key)) order.push_back(key);
    worst[key] = std::max(worst[key], std::fabs(x.scored_err));
    raw[key] = std::max(raw[key], std::fabs(x.rel_err));
    near[key] += x.near_zero;
  }
  std::string md = "| cell | arc | table | worst % | worst raw % | near-zero values |\n"
                   "|---|---|---|---:|---:|---:|\n";
  for (const std::string &k : order)
    md += k + " | " + fmt(100 * worst[k], "%.2f") + " | " + fmt(100 * raw[k], "%.2f") + " | " +
          std::to_string(near[k]) + " |\n";
  return md;
}

}  // namespace aproscal
