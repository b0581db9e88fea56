// Delay, transition, internal energy and pin charge of one delay arc over a
// grid of (input slew, output load) points: deck generation and reading.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Arcs.hh"
#include "char/Bench.hh"
#include "spice/MeasureParser.hh"

namespace aproscal {

// One output edge at one grid point.
struct EdgeMeasure {
  double delay = 0.0;       // s, input threshold to output threshold
  double transition = 0.0;  // s, library transition (derated)
  double input_charge = 0.0;  // C into the related pin over its ramp (combinational)
  std::map<std::string, double> rail_energy;  // J per pg_pin over the window
  double window = 0.0;      // s
  // With CCS (ArcPointSet::ccs): the related pin's charge from its edge's
  // start to its delay threshold and from there to its far slew threshold,
  // each over the voltage it moved (receiver capacitance 1 and 2 of the
  // input edge that made this output edge), and the current into the load
  // (times from the input edge's start).
  double receiver_c1 = 0.0, receiver_c2 = 0.0;
  CurrentVector current;
};

// Fractions of the output swing at which a CCS vector samples the current
// (the slew and delay thresholds included).
std::vector<double> ccsFractions(const Thresholds &thr);

// A CCS vector from the output's crossing times of `fractions` and the
// load current there: a point of zero current before the first and after
// the last crossing, placed so that the trapezoid charge of the end
// segments equals the charge the load takes outside the measured
// fractions. Times are shifted by -t_start. Pure; throws on a current of
// the wrong sign or times that do not increase, naming `where`.
CurrentVector ccsVector(const std::vector<double> &fractions, const std::vector<double> &times,
                        const std::vector<double> &currents, double load, double swing,
                        double t_start, double t_reference, const std::string &where);

struct ArcGridResult {
  std::string cell;
  DerivedArc arc;
  std::vector<double> slews, loads;  // index_1, index_2
  std::vector<EdgeMeasure> out_rise, out_fall;  // row-major slews x loads
  bool input_rises_for_out_rise = true;  // edge of the related pin
};

// Any list of (input slew, output load) points of one arc.
struct ArcPoint {
  double slew = 0.0, load = 0.0;
};
struct ArcPointSet {
  std::vector<ArcPoint> points;
  double max_load = 0.0;   // the arc's grid's largest load (sets the windows)
  double data_slew = 0.0;  // a latch's data edges (the grid's smallest slew)
  std::string tag;         // deck name part
  double window_scale = 1.0;  // multiplies both output windows (slow corners)
  bool ccs = false;        // also receiver capacitances and CCS vectors
};
struct ArcPointResult {
  EdgeMeasure out_rise, out_fall;
};

// The bench node of a pin of the cell under test: "out" for output
// `out_pin`, "o_<pin>" for the other outputs, "in" for input `in_pin`,
// "s_<pin>" for the side inputs (pin names lower-cased).
std::string dutNode(const Pin &p, const std::string &out_pin, const std::string &in_pin);

// Decks for a point set, `points_per_deck` points in each.
std::vector<SpiceJob> arcPointJobs(Bench &bench, const Cell &cell, const DerivedArc &arc,
                                   const ArcPointSet &set, size_t points_per_deck);
// Results in point order. Throws, naming deck, cell, arc and point, on any
// failed or missing measure or an output that did not settle.
std::vector<ArcPointResult> readArcPoints(Bench &bench, const Cell &cell,
                                          const DerivedArc &arc, const ArcPointSet &set,
                                          const std::vector<SpiceResult> &results);
// The grid as a point set, row-major.
ArcPointSet gridPointSet(const std::vector<double> &slews, const std::vector<double> &loads);

// Builds the decks for one arc's grid: `rows_per_deck` slew rows in each.
std::vector<SpiceJob> arcJobs(Bench &bench, const Cell &cell, const DerivedArc &arc,
                              const std::vector<double> &slews,
                              const std::vector<double> &loads, int rows_per_deck);

// Reads an arc's results from its decks' logs (in arcJobs order). Throws,
// naming deck, cell, arc and point, on any failed or missing measure or an
// output that did not settle.
ArcGridResult readArcResults(Bench &bench, const Cell &cell, const DerivedArc &arc,
                             const std::vector<double> &slews,
                             const std::vector<double> &loads,
                             const std::vector<SpiceResult> &results);

}  // namespace aproscal
