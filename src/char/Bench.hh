// Everything a characterization deck needs about the process, the corner,
// the cell and the library conventions, in one place.
#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "char/CellNetlist.hh"
#include "char/Stimulus.hh"
#include "liberty/Library.hh"
#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"

namespace aproscal {

// Where the tool's own files are: decks/, build/models/.
struct ToolPaths {
  std::string decks_dir;
  std::string tcl_dir;
  std::string cases_dir;   // tests/cases: the designs the validation maps
  std::string models_dir;  // <section>.inc files and .spiceinit from setup
  // Finds them from the executable's location (build/aproscal ->
  // ../decks, ../tcl, build/models), overridable by APROSCAL_DECKS,
  // APROSCAL_TCL and APROSCAL_MODELS.
  static ToolPaths locate();
  // build/models/<section>.inc; throws "run scripts/setup" when missing.
  std::string modelInclude(const std::string &section) const;
  std::string spiceinit() const;
};

// A process corner as the kit's Liberty file for it states it.
struct Corner {
  std::string name;     // tt_025C_1v80
  std::string section;  // model section of sky130.lib.spice: tt, ss, ff, ...
  double temperature = 25.0;
  double voltage = 0.0;  // nominal supply the name states (1v80: 1.8 V)
  std::string kit_lib;  // path of the kit's Liberty for this corner, or ""
  // The kit Liberty whose header gives the conventions: kit_lib, or for a
  // corner the kit ships no file for, the nearest shipped corner of the
  // same process (same voltage when one exists, then nearest temperature).
  std::string conventions_lib;

  // Resolves a corner name against $PDK_ROOT (no file is read); throws
  // naming the files it looked for when the kit has no corner of that
  // process at all.
  static Corner resolve(const std::string &name, const std::string &pdk_root);

  // Names of the corners the kit ships Liberty for (sky130_fd_sc_hd__<c>.lib,
  // *_ccsnoise files left out), sorted.
  static std::vector<std::string> kitCorners(const std::string &pdk_root);
  // The kit's corners, plus ss and ff at -40 C and 125 C where the kit has
  // no file: one per voltage the kit ships for that process at the nearest
  // shipped temperature.
  static std::vector<std::string> studyCorners(const std::string &pdk_root);
  // The name of a corner: ss, 125, 1.6 -> ss_125C_1v60; -40 -> n40C.
  static std::string makeName(const std::string &section, double temperature, double voltage);
  // A voltage as corner names write it: 1.8 -> "1v80".
  static std::string voltageName(double voltage);
};

// Simulator accuracy for every transient deck.
struct Accuracy {
  double chgtol = 1e-16, reltol = 1e-5, trtol = 1.0;
  double tstep = 100e-12;  // also the largest internal step
};

// Paths of the kit's files for sky130_fd_sc_hd.
struct KitPaths {
  std::string pdk_root;
  std::string libDir() const;
  std::string spice() const;  // schematic netlists
  std::string lef() const;
};

class Bench {
public:
  Bench(ToolPaths tools, Corner corner, Accuracy acc, std::string netlist_path,
        std::string work_dir, const Library &conventions);

  const Corner &corner() const { return corner_; }
  const Accuracy &accuracy() const { return acc_; }
  const Thresholds &thresholds() const { return thr_; }
  // The input edges of the delay and input decks: linear ramps unless set
  // to a measured driver waveform.
  const EdgeShape &edgeShape() const { return shape_; }
  void setEdgeShape(EdgeShape shape) { shape_ = std::move(shape); }
  const Library &conventions() const { return conv_; }
  const ToolPaths &tools() const { return tools_; }
  const std::string &workDir() const { return work_dir_; }
  const std::string &netlistPath() const { return netlist_path_; }

  // The cell's subckt, read once and written to <work>/cells/<cell>.sp
  // with the subcircuits of the netlist file it calls.
  const CellNetlist &netlist(const std::string &cell);
  std::string netlistFile(const std::string &cell);

  // Voltage of a pin: its related_power_pin's voltage_map value.
  double pinVoltage(const Cell &cell, const Pin &pin) const;
  double pgVoltage(const Cell &cell, const std::string &pg_pin) const;

  // Values every deck takes: models, netlist, options, temperature,
  // supply rails (list `rails`: name, node, volts).
  DeckValues commonValues(const Cell &cell);
  // Node of a rail in the decks (lower-case pg_pin name).
  static std::string railNode(const std::string &pg_pin);
  // The one port-to-node map of an instance of `cell` (for instancePorts):
  // each pg_pin to rail_prefix + railNode(pg_pin), each signal pin, in the
  // Liberty's order, to node_of(pin).
  static std::vector<std::pair<std::string, std::string>> portMap(
      const Cell &cell, const std::function<std::string(const Pin &)> &node_of,
      const std::string &rail_prefix = "");

  DeckTemplate deck(const std::string &name) const;
  // A pool in <work dir>/<sub_dir>; with setResume, a deck whose text a
  // finished run there already had is read back, not run (NgspiceRunner).
  NgspiceRunner runner(const std::string &sub_dir) const;
  void setResume(bool resume) { resume_ = resume; }

private:
  ToolPaths tools_;
  Corner corner_;
  Accuracy acc_;
  std::string netlist_path_;
  std::string work_dir_;
  const Library &conv_;
  Thresholds thr_;
  EdgeShape shape_;
  std::map<std::string, CellNetlist> netlists_;
  bool resume_ = false;
};

}  // namespace aproscal
