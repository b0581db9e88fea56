// The specification's values in what the project writes, before any table:
// a written library's header, derates and pin limits against the kit's
// Liberty of its corner (request, Conventions: read thresholds, derate,
// units and index grids from the kit's header and match them), the wires'
// R and C against the kit's technology LEF paired with the corner (the SDC
// of the timed paths is sta/SdcCheck.hh's). Each check returns one line per
// mismatch, empty when all agree. Pure, apart from the readers marked so.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/Library.hh"

namespace aproscal {

// What a written library must match, and what its run changed on purpose.
struct SpecReference {
  const Library *kit = nullptr;  // the kit's Liberty of the corner, or the nearest shipped
  // The kit ships this corner: every header value is the kit file's. A
  // corner it lacks keeps the nearest file's header with nom_temperature,
  // nom_voltage, the operating conditions and every supply at the nominal
  // voltage set to the corner's own (its name's).
  bool kit_corner = true;
  std::string corner;            // tt_025C_1v80
  double temperature = 25.0;     // C, the corner name's
  double voltage = 1.8;          // V, the corner name's
  // voltage_map entries the run set (characterize --supply, stated in its
  // characterize.json): the library holds these values instead.
  std::map<std::string, double> supplies;
  // A CCS library adds voltage_map VDD at the corner's voltage: OpenSTA's
  // ccs_ceff and prima take the output swing from it.
  bool ccs = false;
};

// Header attributes the written library leaves out on purpose, each with
// its reason: default_wire_load and default_wire_load_mode (the kit's
// wire-load models are not written, UNMET.md todo.format.wire_load, and
// naming one that is absent is an OpenSTA warning) and the file's own
// revision. A CCS library also leaves out driver_model ("ramp"): its inputs
// are driven by its normalized_driver_waveform.
const std::map<std::string, std::string> &headerOmissions();

// Units, every threshold, slew_derate_from_library, nom_*, default_*
// attributes, delay_model and the other conventions of the kit's header,
// operating_conditions, default_operating_conditions, voltage_map and the
// input_voltage/output_voltage groups.
std::vector<std::string> headerMismatches(const Library &ours, const SpecReference &ref);

// Derates: the set of k_* scaling attributes (the kit's libraries carry
// none) must be the kit's.
std::vector<std::string> derateMismatches(const Library &ours, const Library &kit);

// Pin limits of every cell of `ours` against the kit's same pin: every
// max_capacitance and max_transition the kit sets, equal (1e-6 relative),
// and none it does not set. They are the kit's design rules: at tt its grid
// ends at them, at ss_100C_1v60 it does not.
std::vector<std::string> limitMismatches(const Library &ours, const Library &kit);

// One layer's R and C as the RC paths used them (validate.json rc_layers)
// against the technology LEF's text, read here on its own: ohm_per_um =
// RPERSQ / WIDTH, farad_per_um = (CPERSQDIST x WIDTH + 2 EDGECAPACITANCE)
// x 1e-12, within 1e-9 relative.
std::vector<std::string> layerRcMismatches(const std::string &layer, double ohm_per_um,
                                           double farad_per_um, const std::string &lef_text,
                                           const std::string &lef_name);

// Tcl scripts that apply set_timing_derate (none may: no derate is
// stated), one line each. Reads the files.
std::vector<std::string> derateCommands(const std::vector<std::string> &tcl_paths);

}  // namespace aproscal
