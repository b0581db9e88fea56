// SPEF for a gate netlist with one lumped wire capacitance per net.
#pragma once

#include <map>
#include <string>

#include "liberty/Library.hh"
#include "validate/GateNetlist.hh"

namespace aproscal {

// SPEF text: every net of `n` (constants excepted) as a D_NET with its
// connections and `wire_cap` farads on one node. Pin directions come from
// `lib`. Units: 1 NS, 1 PF, 1 OHM.
std::string lumpedSpef(const GateNetlist &n, const Library &lib,
                       const std::map<std::string, double> &wire_cap);

}  // namespace aproscal
