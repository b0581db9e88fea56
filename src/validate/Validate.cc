#include "validate/Validate.hh"

#include <cmath>
#include <cstdio>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "validate/Playback.hh"

namespace aproscal {

namespace {

std::string fmt(double v, const char *f) {
  char b[64];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

int staReadWarnings(const std::string &lib_path, const std::string &work_dir) {
  StaOutput o = runSta(work_dir, "read_liberty", "read_liberty " + lib_path + "\n");
  return o.warnings + o.errors;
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
  Bench bench(ToolPaths::locate(), corner, Accuracy(), netlist, opt.work_dir, lib);

  ValidateResult r;
  int sta_warnings = staReadWarnings(opt.lib_path, opt.work_dir);
  PlaybackResult pb = offGridPlayback(bench, lib, opt.lib_path, opt.work_dir + "/offgrid",
                                      opt.n_random, opt.seed);
  sta_warnings += pb.sta_warnings;
  double offgrid = std::fabs(pb.worst_rel_err);
  r.pass = sta_warnings == 0 && offgrid <= opt.offgrid_bound;
  r.json = Json::object()
               .set("library", opt.lib_path)
               .set("offgrid_worst_rel_err", offgrid)
               .set("offgrid_worst_where", pb.worst_where)
               .set("offgrid_bound", opt.offgrid_bound)
               .set("sta_warnings", sta_warnings)
               .set("pass", r.pass)
               .set("offgrid", playbackJson(pb));
  r.markdown = "# Validation of " + lib.name + "\n\n## Off-grid playback\n\n" +
               "Worst |OpenSTA - ngspice| / max(|ngspice|, " +
               fmt(100 * kNearZeroFraction, "%.0f") + " % of the input transition) over " +
               std::to_string(pb.rows.size()) + " values: " + fmt(100 * offgrid, "%.2f") +
               " % (" + pb.worst_where + "); " + std::to_string(pb.near_zero) +
               " values are near zero; the worst plain relative error is " +
               fmt(100 * pb.worst_raw_rel_err, "%.2f") + " %.\n\n" + playbackMarkdown(pb);
  r.summary = "offgrid_worst_rel_err " + fmt(offgrid, "%.4f") + " (" + pb.worst_where +
              ")\nsta_warnings " + std::to_string(sta_warnings) + "\n";
  return r;
}

}  // namespace aproscal
