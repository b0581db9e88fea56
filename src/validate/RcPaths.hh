// The RC paths of `validate`: tests/cases/rc_chain.v with real wires on
// every internal net, met1 and met2 at the kit's per-um resistance and
// capacitance (read from its technology LEF at run time), lengths from 50
// to 2000 um, seeded.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/GateNetlist.hh"
#include "validate/Paths.hh"
#include "validate/WireRc.hh"

namespace aproscal {

struct RcWireOptions {
  double lo_um = 50.0, hi_um = 2000.0;  // shortest and longest piece
  double max_section_um = 100.0;        // one pi section per 100 um or part
  // A driver's wires may hold at most this share of its table's largest
  // load, split evenly over its pieces, so no arc is timed far outside its
  // table.
  double load_share = 0.5;
  uint64_t seed = 1;
};

// The wire pieces of every net an instance drives and no port touches: one
// piece from the driver to a lone sink; for several sinks a trunk from the
// driver to the junction <net>:0 and one branch per sink. Lengths are
// spanLengths(pieces, lo, hi) placed by assignLengths within each driver's
// limit; layers alternate over the pieces in netlist order.
std::map<std::string, std::vector<WirePiece>> designWires(const GateNetlist &n,
                                                          const Library &lib,
                                                          const std::vector<LayerRc> &layers,
                                                          const RcWireOptions &opt);

// met1 and met2 of the kit's technology LEF at `tech_lef`.
std::vector<LayerRc> kitLayers(const std::string &tech_lef);

// The design: `netlist_path` (rc_chain.v) with designWires on its nets and
// rcChainPaths.
PathDesign rcChainDesign(const std::string &netlist_path, const Library &lib,
                         const std::vector<LayerRc> &layers, const RcWireOptions &opt);

// in rise and fall to out (through the latch), out_b1 and out_b2.
std::vector<PathSpec> rcChainPaths();

}  // namespace aproscal
