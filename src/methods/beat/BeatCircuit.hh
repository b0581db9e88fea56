// The two rings of the phase-accumulation method: ring A, the ring
// oscillator of the ring method (n clkinvkapwr stages closed by an
// isolation cell as the enable gate), and ring B, the same ring holding the
// DUT. A non-inverting DUT is inserted after a middle stage with its side
// input held at the level that passes the data input (isolation cells: the
// enable level; the latch: transparent); an inverter DUT cannot be inserted
// without changing the ring's polarity, so it replaces that middle stage;
// the ring's own inverter would replace itself, so a pair of it is
// inserted instead (two inverters keep the polarity).
//
// A ring is a list of cells in signal order: cell 0 is the enable gate,
// cell k drives node k, cell 0's data input is the last node.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "methods/beat/BeatMath.hh"
#include "methods/ring/RingCircuit.hh"
#include "spice/NgspiceRunner.hh"

namespace aproscal {

// A side input held constant; `enable` marks the ring's enable, switched
// on in the deck and set by case analysis in OpenSTA.
struct HeldPin {
  std::string pin;
  bool level = false;
  bool enable = false;
};

struct RingCell {
  std::string inst;  // g, i1 ... in, d
  std::string cell, in_pin, out_pin;
  bool inverting = false;
  std::vector<HeldPin> held;
};

// A cell hanging on a ring node as a dummy load: its input on the output of
// ring cell `node`, its output unloaded, its side inputs held.
struct RingLoad {
  RingCell cell;
  size_t node = 0;
};

struct BeatRing {
  std::string name;  // "a" or "b": node and instance prefix in the deck
  std::vector<RingCell> cells;
  std::vector<RingLoad> loads;  // dummies (the load-matched design)
};

enum class DutPlacement { Inserted, Swapped, InsertedPair };
const char *placementName(DutPlacement p);

struct DutSpec {
  RingCell cell;  // inst "d" (and "d2" for a pair)
  DutPlacement placement = DutPlacement::Inserted;
  // DUT instances in ring B: the period difference holds each one's rise
  // and fall.
  int copies() const { return placement == DutPlacement::InsertedPair ? 2 : 1; }
};

// Reads how a DUT goes into the ring from its Liberty function: a buffer is
// inserted; a two-input isolation cell is inserted with its enable pin held
// at the passing level (enableGateOf); a latch is inserted with its enable
// held transparent and its data_in pin in the ring; an inverter is swapped,
// unless it is the ring's own inverter `ring_inverter` (a pair of it is
// inserted). Throws naming the cell for anything else.
DutSpec dutOf(const Cell &cell, const std::string &ring_inverter);

// Ring A: the enable gate and n inverters.
BeatRing referenceRing(const InverterPins &inv, const EnableGate &gate, int n);

// The inverter the DUT sits after (inserted) or replaces (swapped):
// the middle one, (n + 1) / 2, so both neighbours are ring inverters.
int dutStage(int n);

// Ring B: ring A with the DUT (or the pair) after inverter `stage`, or in
// its place.
BeatRing dutRing(const BeatRing &a, const DutSpec &dut, int stage);

// The load-matched design real test chips use: the node that drives the
// DUT in ring B drives, in each ring, both the DUT and the ring's own
// inverter (one in the loop, the other as a dummy load), so the DUT's
// driver sees the same load in both rings. Returns (ring A, ring B) with
// the dummies added; a pair of the ring's own inverter is matched already
// and comes back unchanged.
std::pair<BeatRing, BeatRing> loadMatched(const BeatRing &a, const BeatRing &b,
                                          const DutSpec &dut);

// Index in ring.cells of the instance named `inst`; throws when absent.
// The last DUT instance of ring B is lastDutIndex.
size_t cellIndex(const BeatRing &ring, const std::string &inst);
size_t lastDutIndex(const BeatRing &ring);

// Verilog module `ring` of the ring broken at the enable gate's data
// input: port ring_in drives cell 0's data pin, the last cell drives port
// ring_out, every held pin has its own port <inst>_<pin>. Pure.
std::string beatRingVerilog(const BeatRing &ring);

// How long to simulate: the phase record starts after `skip_periods` and
// spans `turns` whole turns of the beat predicted from the estimated
// periods; `margin` covers a period longer than its estimate.
struct BeatWindow {
  int skip_periods = 2;
  // The STA estimate of the beat may be short by the reference error (15 %
  // for the swapped clkinvkapwr_4): 3 planned turns keep >= 2 crossings.
  double turns = 3.0;
  double t_enable = 0.2e-9, enable_ramp = 10e-12;
  double margin = 1.15;
  // The record spans at least this many periods (a phase fit on a short
  // ring's fraction of a turn needs edges to fit).
  double min_record_periods = 10.0;
};
struct BeatPlan {
  int edges_a = 0, edges_b = 0;  // rising edges of each ring's node 0 measured
  double tstop = 0.0;
  double beat_estimate = 0.0;
};
// Pure. Throws when the periods are equal (no beat) or not positive.
BeatPlan planBeat(double t_a, double t_b, const BeatWindow &w);

// A 0 V source in front of one cell's input: the charge that input draws
// per edge and that cell's in-ring delays.
struct ProbeSpec {
  std::string name;  // lower case: measure names start with it
  int ring = 0;      // 0: ring A, 1: ring B
  size_t cell = 0;   // index in the ring's cells
};

// The deck decks/beat_two_rings.sp: both rings in one transient, enables
// switched together.
SpiceJob beatJob(Bench &bench, const Library &lib, const BeatRing &a, const BeatRing &b,
                 const std::vector<ProbeSpec> &probes, const BeatPlan &plan,
                 const BeatWindow &window, const std::string &name);

struct ProbeSim {
  double c_rise = 0.0, c_fall = 0.0;  // charge per input edge over V, F
  // Charge drawn until the input crosses vth, over vth: the lumped
  // capacitor that would hold the driver to the same 50 % crossing.
  double c_mid_rise = 0.0, c_mid_fall = 0.0;
  StageDelay delay;                   // the probed cell's output edges, s
  double cMean() const { return 0.5 * (c_rise + c_fall); }
  double cMidMean() const { return 0.5 * (c_mid_rise + c_mid_fall); }
};
struct BeatSim {
  std::vector<double> edges_a, edges_b;  // all measured rising edges of node 0
  std::map<std::string, ProbeSim> probes;
  double seconds = 0.0;                  // ngspice wall time of the deck
};
// Throws naming the deck, DUT, measure on any failed measure.
BeatSim readBeatSim(const Bench &bench, const Library &lib, const BeatRing &a, const BeatRing &b,
                    const std::vector<ProbeSpec> &probes, const BeatPlan &plan,
                    const SpiceResult &result);

// The load check of a swapped inverter (decks/beat_load_check.sp): the
// DUT's driver, an inverter, driven by ramps of the given slews (library
// transitions), once into a lumped capacitor `cap`, once into the load
// inverter itself (its output loaded by `tail_cap`). Delays of the
// driver's output edges, as a Liberty table would state them.
struct LoadCheck {
  StageDelay lumped, inverter_load;
};
SpiceJob loadCheckJob(Bench &bench, const Cell &driver, const Cell &load, double cap,
                      double tail_cap, double slew_rise, double slew_fall,
                      const std::string &name);
LoadCheck readLoadCheck(const Cell &driver, const Cell &load, const SpiceResult &result);

}  // namespace aproscal
