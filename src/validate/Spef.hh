// SPEF for a gate netlist: one lumped wire capacitance per net, or, for the
// nets given one, a distributed RC network (WireRc.hh).
#pragma once

#include <map>
#include <string>

#include "liberty/Library.hh"
#include "validate/GateNetlist.hh"
#include "validate/WireRc.hh"

namespace aproscal {

// SPEF text: every net of `n` (constants excepted) as a D_NET with its
// connections and `wire_cap` farads on one node. Pin directions come from
// `lib`. Units: 1 NS, 1 PF, 1 OHM.
std::string lumpedSpef(const GateNetlist &n, const Library &lib,
                       const std::map<std::string, double> &wire_cap);

// The same, but a net of `rc_nets` is written as its RC network (its *CAP
// and *RES sections; nodes as SPEF names them, <net>:<k> internal) instead
// of a lumped capacitance.
std::string rcSpef(const GateNetlist &n, const Library &lib,
                   const std::map<std::string, double> &wire_cap,
                   const std::map<std::string, RcNet> &rc_nets);

}  // namespace aproscal
