// Real wires for the RC paths: the per-um resistance and capacitance of a
// routing layer read from the kit's technology LEF, a wire split into pi
// sections, and the RC network of one net (the same elements go into the
// SPEF OpenSTA reads and the deck ngspice runs). Pure functions.
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace aproscal {

// One routing layer at its minimum width.
struct LayerRc {
  std::string layer;
  double ohm_per_um = 0.0;
  double farad_per_um = 0.0;  // area (CPERSQDIST x WIDTH) plus two edges
};

// The kit's technology LEF for sky130_fd_sc_hd at an RC corner ("min",
// "nom", "max"):
// <pdk_root>/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__<rc>.tlef.
// The three differ in the metals' RESISTANCE RPERSQ (met1 0.105, 0.125,
// 0.145 ohm/square), not in their capacitance.
std::string kitTechLef(const std::string &pdk_root, const std::string &rc_corner = "nom");

// The RC corner paired with a process section: tt with nom, ss with max, ff
// with min, as LibreLane, the kit's own flow, pairs them for its sign-off
// corners (max_ss_100C_1v60 for setup, min_ff_n40C_1v95 for hold,
// nom_tt_025C_1v80; its STA runs every pairing of min/nom/max with
// tt/ss/ff and these are the extremes it signs off on). Throws naming the
// section for any other.
std::string rcCornerOf(const std::string &process_section);

// Reads `layer`'s block of a LEF technology text: WIDTH (um), RESISTANCE
// RPERSQ (ohm/square), CAPACITANCE CPERSQDIST (pF/um^2) and EDGECAPACITANCE
// (pF/um per edge). ohm_per_um = RPERSQ / WIDTH; farad_per_um = (CPERSQDIST
// x WIDTH + 2 x EDGECAPACITANCE) x 1e-12. Throws naming `where` and the
// layer when the block or one of its four values is absent.
LayerRc readLayerRc(const std::string &lef_text, const std::string &layer,
                    const std::string &where);

// Pi sections of a wire: one per `max_section_um` or part of it, at least one.
int piSections(double length_um, double max_section_um);

// One straight piece of wire between two SPEF nodes ("u3:Y", "n3:1", a port).
struct WirePiece {
  std::string from, to;
  double length_um = 0.0;
  LayerRc layer;
};

struct RcRes {
  std::string a, b;
  double ohms = 0.0;
};

// The RC network of one net: grounded capacitors per node (first-seen order,
// summed per node) and resistors, in SPEF node names.
struct RcNet {
  std::vector<std::pair<std::string, double>> caps;  // node, F
  std::vector<RcRes> res;
  void addCap(const std::string &node, double farads);
  double totalCap() const;
};

// The network of `net`'s pieces: each piece as piSections(length,
// max_section_um) equal pi sections (C/2, R, C/2) through internal nodes
// <net>:1, <net>:2, ... numbered across the pieces in order.
RcNet rcNetOf(const std::string &net, const std::vector<WirePiece> &pieces,
              double max_section_um);

// The deck node of a SPEF node: "u3:Y" -> "u3__Y", "n3:2" -> "n3__2", a
// port as spiceNet names it.
std::string spiceNode(const std::string &spef_node);

// `count` lengths log-spaced from lo to hi (both included), um.
std::vector<double> spanLengths(int count, double lo_um, double hi_um);

// Which length goes to which piece: the lengths shuffled by `seed`, tried
// until every piece's length is within its limit (limit_um[i]); throws
// when 1000 shuffles find none. Returns lengths[perm[i]] per piece.
std::vector<double> assignLengths(const std::vector<double> &lengths,
                                  const std::vector<double> &limit_um, uint64_t seed);

}  // namespace aproscal
