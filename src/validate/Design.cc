// aproscal design: a routed design timed with two libraries and its worst
// paths replayed in ngspice.
#include "validate/Design.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "report/Compare.hh"
#include "util/Error.hh"
#include "util/Format.hh"
#include "validate/PathSpice.hh"
#include "validate/indep/Common.hh"

namespace aproscal {

namespace {

double relErr(double sta, double spice) { return (sta - spice) / spice; }

// `name`'s cell in the first of `libs` that holds it, or nullptr.
const Cell *cellIn(const std::vector<Library> &libs, const std::string &name) {
  for (const Library &l : libs)
    if (const Cell *c = l.cell(name)) return c;
  return nullptr;
}

// The delay of a conditional arc at the stage's slew and load, as OpenSTA
// reads the table (bilinear, slew first or load first as its template).
double arcDelay(const Library &lib, const TimingArc &arc, const TimedStage &s) {
  const Table *t = arc.table(s.out_rises ? "cell_rise" : "cell_fall");
  if (!t)
    throw Error("design: " + s.cell + " " + s.in_pin + "->" + s.out_pin + " when " + arc.when +
                " has no " + (s.out_rises ? "cell_rise" : "cell_fall") + " table; fix the library");
  return slewFirst(lib, *t, s.cell + " " + s.in_pin + "->" + s.out_pin)
             ? lookup(*t, s.in_slew_s, s.out_load_f)
             : lookup(*t, s.out_load_f, s.in_slew_s);
}

// The worst setup paths of our timing, then its worst hold paths.
std::vector<TimedPath> replayedPaths(const DesignTiming &ours) {
  std::vector<TimedPath> paths = ours.setup_paths;
  paths.insert(paths.end(), ours.hold_paths.begin(), ours.hold_paths.end());
  return paths;
}

// The stage rows of path k: each stage's cell delay in ngspice and as each
// library times it.
void addStages(DesignReport &r, size_t k, const PathComparison &ours,
               const PathComparison &kit) {
  for (size_t i = 0; i < ours.stages.size(); ++i) {
    const StageError &o = ours.stages[i];
    DesignStageRow s;
    s.path = k;
    s.instance = o.instance;
    s.cell = o.cell;
    s.arc = o.arc;
    s.spice_s = o.spice_cell_s;
    s.ours_s = o.sta_cell_s;
    s.kit_s = kit.stages.at(i).sta_cell_s;
    s.ours_rel_err = relErr(s.ours_s, s.spice_s);
    s.kit_rel_err = relErr(s.kit_s, s.spice_s);
    r.stages.push_back(s);
  }
}

// Replays `paths` (ours' arrivals; the kit's in r.kit.retimed) in ngspice.
void replay(DesignReport &r, const std::vector<TimedPath> &paths, const DesignOptions &opt) {
  Library kit_lib = readLiberty(opt.kit.front());
  std::string pdk = pdkRoot();
  Corner corner = Corner::resolve(kit_lib.default_operating_conditions, pdk);
  DesignNets nets = readDesignNets(opt.design.netlist, opt.design.spef, kit_lib,
                                   KitPaths{pdk}.spice(), ToolPaths::locate(), corner,
                                   opt.design.top);
  std::vector<PathReplay> runs = replayPaths(paths, nets, opt.work_dir + "/spice", opt.workers);
  for (size_t k = 0; k < paths.size(); ++k) {
    PathComparison o = comparePath(paths[k], runs.at(k));
    PathComparison c = comparePath(r.kit.retimed.at(k), runs.at(k));
    DesignPathRow row{paths[k].check, paths[k].startpoint, paths[k].endpoint,
                      runs[k].delay_s, o.sta_s, c.sta_s, o.rel_err, c.rel_err};
    r.paths.push_back(row);
    addStages(r, k, o, c);
  }
  r.ours_path_worst_rel_err = worstRelErr(r.paths, true);
  r.kit_path_worst_rel_err = worstRelErr(r.paths, false);
}

}  // namespace

void chooseStates(std::vector<TimedPath> &paths, const std::vector<Library> &libs) {
  for (TimedPath &p : paths)
    for (TimedStage &s : p.stages) {
      const Cell *cell = cellIn(libs, s.cell);
      const Pin *out = cell ? cell->pin(s.out_pin) : nullptr;
      if (!out) continue;
      const Library *lib = nullptr;
      for (const Library &l : libs)
        if (l.cell(s.cell) == cell) lib = &l;
      double best = 0.0;
      int conditional = 0;
      for (const TimingArc &a : out->timing) {
        if (a.related_pin != s.in_pin || a.when.empty() || !a.table("cell_rise")) continue;
        double d = arcDelay(*lib, a, s);
        bool better = p.check == "hold" ? d < best : d > best;
        if (conditional++ == 0 || better) {
          best = d;
          s.when = a.when;
        }
      }
      if (conditional < 2) s.when.clear();
    }
}

bool designWithinBound(const DesignReport &r) {
  return std::fabs(r.ours_path_worst_rel_err) <= kDesignPathBound;
}

double worstRelErr(const std::vector<DesignPathRow> &rows, bool ours) {
  double worst = 0.0;
  for (const DesignPathRow &p : rows) {
    double e = ours ? p.ours_rel_err : p.kit_rel_err;
    if (std::fabs(e) > std::fabs(worst)) worst = e;
  }
  return worst;
}

DesignReport designReport(const DesignOptions &opt) {
  if (opt.ours.empty() || opt.kit.empty())
    throw Error("design: give our library (--lib) and the reference (--reference)");
  if (opt.spice_paths < 0)
    throw Error("design: --spice-paths is " + std::to_string(opt.spice_paths) +
                "; give a count of paths, 0 for none");
  DesignReport r;
  std::fprintf(stderr, "design: timing %s with %s\n", opt.design.netlist.c_str(),
               opt.ours.front().c_str());
  r.ours = timeDesign(opt.design, opt.ours, opt.work_dir + "/ours", opt.spice_paths);
  std::vector<TimedPath> paths = replayedPaths(r.ours);
  std::vector<Library> ours_libs;
  for (const std::string &f : opt.ours) ours_libs.push_back(readLiberty(f));
  chooseStates(paths, ours_libs);
  std::fprintf(stderr, "design: timing it with %s\n", opt.kit.front().c_str());
  r.kit = timeDesign(opt.design, opt.kit, opt.work_dir + "/kit", opt.spice_paths, paths);
  r.compared = compareTimings(r.ours, r.kit);
  if (!paths.empty()) replay(r, paths, opt);
  return r;
}

namespace {

Json slackJson(const SlackDiffStats &s) {
  return Json::object()
      .set("count", s.count)
      .set("median_s", s.median_s)
      .set("median_abs_s", s.median_abs_s)
      .set("p95_abs_s", s.p95_abs_s)
      .set("worst_s", s.worst_s)
      .set("worst_endpoint", s.worst_endpoint);
}

Json powerJson(const PowerTotals &p) {
  return Json::object()
      .set("internal_w", p.internal_w)
      .set("switching_w", p.switching_w)
      .set("leakage_w", p.leakage_w)
      .set("total_w", p.total_w);
}

Json pathsJson(const DesignReport &r) {
  Json paths = Json::array();
  for (const DesignPathRow &p : r.paths)
    paths.push(Json::object()
                   .set("check", p.check)
                   .set("startpoint", p.startpoint)
                   .set("endpoint", p.endpoint)
                   .set("spice_s", p.spice_s)
                   .set("ours_s", p.ours_s)
                   .set("kit_s", p.kit_s)
                   .set("ours_rel_err", p.ours_rel_err)
                   .set("kit_rel_err", p.kit_rel_err));
  return paths;
}

Json stagesJson(const DesignReport &r) {
  Json stages = Json::array();
  for (const DesignStageRow &s : r.stages)
    stages.push(Json::object()
                    .set("path", static_cast<double>(s.path))
                    .set("instance", s.instance)
                    .set("cell", s.cell)
                    .set("arc", s.arc)
                    .set("spice_s", s.spice_s)
                    .set("ours_s", s.ours_s)
                    .set("kit_s", s.kit_s)
                    .set("ours_rel_err", s.ours_rel_err)
                    .set("kit_rel_err", s.kit_rel_err));
  return stages;
}

}  // namespace

Json designJson(const DesignReport &r, const DesignOptions &opt) {
  Json ours = Json::array(), kit = Json::array();
  for (const std::string &l : opt.ours) ours.push(l);
  for (const std::string &l : opt.kit) kit.push(l);
  return Json::object()
      .set("netlist", opt.design.netlist)
      .set("ours", ours)
      .set("kit", kit)
      .set("endpoints", r.compared.setup.count)
      .set("wns_ours_s", r.ours.setup.wns_s)
      .set("wns_kit_s", r.kit.setup.wns_s)
      .set("tns_ours_s", r.ours.setup.tns_s)
      .set("tns_kit_s", r.kit.setup.tns_s)
      .set("hold_worst_ours_s", r.ours.hold.worst_s)
      .set("hold_worst_kit_s", r.kit.hold.worst_s)
      .set("slack_delta_median_s", r.compared.setup.median_s)
      .set("slack_delta_worst_s", r.compared.setup.worst_s)
      .set("setup_slack_delta", slackJson(r.compared.setup))
      .set("hold_slack_delta", slackJson(r.compared.hold))
      .set("power_ours", powerJson(r.ours.power))
      .set("power_kit", powerJson(r.kit.power))
      .set("paths", pathsJson(r))
      .set("ours_path_worst_rel_err", r.ours_path_worst_rel_err)
      .set("kit_path_worst_rel_err", r.kit_path_worst_rel_err)
      .set("stages", stagesJson(r));
}

namespace {

std::string ps(double s) { return formatNumber(s * 1e12, "%.1f"); }
std::string pct(double e) { return formatNumber(100.0 * e, "%+.2f") + " %"; }

}  // namespace

std::string designMarkdown(const DesignReport &r) {
  MarkdownTable t({"", "setup WNS (ps)", "setup TNS (ps)", "worst hold slack (ps)",
                   "power (W)"});
  for (const auto *d : {&r.ours, &r.kit})
    t.row({d == &r.ours ? "ours" : "kit", ps(d->setup.wns_s), ps(d->setup.tns_s),
           ps(d->hold.worst_s), formatNumber(d->power.total_w, "%.4g")});
  MarkdownTable e({"check", "endpoints", "median (ps)", "median |d| (ps)", "p95 |d| (ps)",
                   "worst (ps)", "where"});
  for (const auto *s : {&r.compared.setup, &r.compared.hold})
    e.row({s == &r.compared.setup ? "setup" : "hold", std::to_string(s->count), ps(s->median_s),
           ps(s->median_abs_s), ps(s->p95_abs_s), ps(s->worst_s), s->worst_endpoint});
  MarkdownTable p({"check", "from", "to", "SPICE (ps)", "ours (ps)", "kit (ps)", "ours err",
                   "kit err"});
  for (const DesignPathRow &row : r.paths)
    p.row({row.check, row.startpoint, row.endpoint, ps(row.spice_s), ps(row.ours_s),
           ps(row.kit_s), pct(row.ours_rel_err), pct(row.kit_rel_err)});
  std::vector<DesignStageRow> worst = r.stages;
  std::sort(worst.begin(), worst.end(), [](const DesignStageRow &a, const DesignStageRow &b) {
    return std::fabs(a.ours_rel_err) > std::fabs(b.ours_rel_err);
  });
  MarkdownTable s({"path", "instance", "cell", "arc", "SPICE (ps)", "ours (ps)", "kit (ps)",
                   "ours err", "kit err"});
  for (size_t i = 0; i < worst.size() && i < 10; ++i)
    s.row({std::to_string(worst[i].path), worst[i].instance, worst[i].cell, worst[i].arc,
           ps(worst[i].spice_s), ps(worst[i].ours_s), ps(worst[i].kit_s),
           pct(worst[i].ours_rel_err), pct(worst[i].kit_rel_err)});
  return "## Timing\n\n" + t.str() + "\n## Endpoint slack, ours less the kit's\n\n" + e.str() +
         "\n## Paths against ngspice (launching clock pin to capture pin)\n\n" + p.str() +
         "\n## The ten stages furthest from ngspice (ours)\n\n" + s.str();
}

}  // namespace aproscal
