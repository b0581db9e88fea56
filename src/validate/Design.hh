// A placed-and-routed design timed with our library and with the kit's,
// endpoint by endpoint, and its worst paths replayed at transistor level
// (aproscal design): the figures a timing engineer trusts a library by.
#pragma once

#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "sta/DesignTiming.hh"
#include "util/Json.hh"

namespace aproscal {

struct DesignOptions {
  DesignInputs design;
  std::vector<std::string> ours;  // our Liberty files
  std::vector<std::string> kit;   // the reference's
  std::string work_dir = "out/design";
  int spice_paths = 2;  // worst setup paths replayed, and as many worst hold paths
  int workers = 0;      // ngspice processes; <= 0: one per core
};

// One replayed path: its delay from the launching clock pin to the
// capture pin in SPICE and as each library times it.
struct DesignPathRow {
  std::string check, startpoint, endpoint;
  double spice_s = 0.0, ours_s = 0.0, kit_s = 0.0;
  double ours_rel_err = 0.0, kit_rel_err = 0.0;  // (sta - spice) / spice
};

// One stage of a replayed path: cell delay plus the wire after it.
struct DesignStageRow {
  size_t path = 0;
  std::string instance, cell, arc;
  double spice_s = 0.0, ours_s = 0.0, kit_s = 0.0;
  double ours_rel_err = 0.0, kit_rel_err = 0.0;
};

struct DesignReport {
  DesignTiming ours, kit;
  TimingComparison compared;
  std::vector<DesignPathRow> paths;
  std::vector<DesignStageRow> stages;
  double ours_path_worst_rel_err = 0.0, kit_path_worst_rel_err = 0.0;  // signed, largest magnitude
};

// Times the design with each library (ours' worst paths timed again with
// the kit's, through the same pins) and replays those paths in ngspice.
DesignReport designReport(const DesignOptions &opt);

// Each stage's side state (TimedStage::when): where `libs` (ours, in read
// order) hold several conditional arcs for the stage's pins, the one
// OpenSTA times it by, read from the tables at the stage's slew and load:
// the slowest for a setup path, the fastest for a hold path; so that
// ngspice runs the state the library is compared in. Empty otherwise.
void chooseStates(std::vector<TimedPath> &paths, const std::vector<Library> &libs);

// The bound on our worst replayed path (scripts/bounds.txt
// design.ours_path_worst_rel_err; serves request, CI: at most 10 % over
// whole timed paths, held to 5 %).
constexpr double kDesignPathBound = 0.05;

// Whether our worst replayed path lies within kDesignPathBound (true when
// no path was replayed); pure.
bool designWithinBound(const DesignReport &r);

// The rows' worst relative errors (signed, the largest magnitude); pure.
double worstRelErr(const std::vector<DesignPathRow> &rows, bool ours);

Json designJson(const DesignReport &r, const DesignOptions &opt);
std::string designMarkdown(const DesignReport &r);

}  // namespace aproscal
