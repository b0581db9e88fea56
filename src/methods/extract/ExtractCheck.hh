// Checks of a Magic-extracted cell netlist against the kit's schematic one:
// ports by name, devices by (model, W, L), and the capacitance each node
// sees in the lumped-C and the extresist (RC) styles. Pure functions over
// netlist text; no Magic and no ngspice.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/CellNetlist.hh"
#include "util/Json.hh"

namespace aproscal {

// A SPICE number with an optional scale suffix (f p n u m k meg g t), as
// ngspice reads it; trailing unit letters after the suffix are ignored.
// Throws aproscal::Error naming `where` when it is not a number.
double spiceValue(const std::string &text, const std::string &where);

struct ExtDevice {
  std::string name, model;
  std::vector<std::string> nets;  // d g s b
  double w = 0.0, l = 0.0;        // in scale units (um under scale=1e-6)
};

struct ExtTwoTerminal {
  std::string a, b;
  double value = 0.0;  // F or ohm
};

struct ExtNetlist {
  CellNetlist cell;
  std::vector<ExtDevice> devices;
  std::vector<ExtTwoTerminal> caps, resistors;
};

// Splits the devices (X lines), capacitors and resistors of a subckt.
ExtNetlist parseExtNetlist(const CellNetlist &n);

// An extresist subnode (`Y.t2`, `A.n0`) belongs to its net (`Y`, `A`).
std::string baseNet(const std::string &node);

struct PortCheck {
  bool same_set = false;    // same names (case-sensitive)
  bool same_order = false;  // also the same order on the .subckt line
  std::vector<std::string> missing;  // in the schematic, not extracted
  std::vector<std::string> extra;    // extracted, not in the schematic
};
PortCheck comparePorts(const std::vector<std::string> &schematic,
                       const std::vector<std::string> &extracted);

struct DeviceCheck {
  bool match = false;  // equal multisets of (model, W, L), W and L to 1e-4
  int schematic_count = 0, extracted_count = 0;
  double schematic_width = 0.0, extracted_width = 0.0;  // sum of W
  std::vector<std::string> differences;  // "model w l: schematic n, extracted m"
};
DeviceCheck compareDevices(const ExtNetlist &schematic, const ExtNetlist &extracted);

// One cell's part of extract.json's pass (serving request, Acceptance and
// CI: the 10 % once the netlists are extracted judges their parasitics
// alone): the schematic's ports as a set, and its devices one to one
// (model, W, L, terminals), in both the lumped-C and the extresist netlist.
// The node capacitances are reported, not judged. Pure.
struct ExtractCellVerdict {
  PortCheck ports_c, ports_rc;
  DeviceCheck devices_c, devices_rc;
  bool pass = false;  // all four hold
};
ExtractCellVerdict judgeExtractedCell(const ExtNetlist &schematic, const ExtNetlist &c,
                                      const ExtNetlist &rc);
// extract.json's pass: every cell's verdict passes (true for no cells).
bool extractionPasses(const std::vector<ExtractCellVerdict> &cells);

// Capacitance a net sees, its extresist subnodes merged into it; a
// capacitor inside one net (both ends on it) counts for nothing.
struct NetCap {
  double total = 0.0;     // every capacitor touching the net
  double substrate = 0.0; // to the substrate net (`substrate`, e.g. VNB)
  double coupling = 0.0;  // to any other net
};
std::map<std::string, NetCap> netCapacitance(const ExtNetlist &n,
                                             const std::string &substrate);

// Sum of resistor values per net (subnodes merged), a crude size figure.
std::map<std::string, double> netResistance(const ExtNetlist &n);

struct StyleComparison {
  std::string net;
  NetCap c, rc;
  // (rc.substrate - c.substrate) / c.coupling: 1 when the RC style adds the
  // net's coupling capacitance a second time as capacitance to substrate.
  double excess_over_coupling = 0.0;
};
std::vector<StyleComparison> compareStyles(const ExtNetlist &c, const ExtNetlist &rc,
                                           const std::string &substrate);

// The whole check of one cell as JSON (ports, devices, per-net capacitance
// in both styles).
Json extractCellJson(const ExtNetlist &schematic, const ExtNetlist &c, const ExtNetlist &rc,
                     const std::string &substrate);

}  // namespace aproscal
