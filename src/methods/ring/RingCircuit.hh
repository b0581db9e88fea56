// The Rosc/Inv test structure of Yang, Gao and Yu, «Research on a
// Measurement Circuit for UDSM CMOS Process Parameter Variation» (section 3,
// Fig. 1): n inverter stages closed by an isolation cell used as the enable
// gate. Enable on: a ring oscillator; enable off: a static inverter chain.
//
// Nodes: x0 is the gate output and stage 1's input; stage k drives x<k>;
// x<n> drives the gate's data input. Instances: g (the gate), i1 ... i<n>.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/Library.hh"
#include "methods/ring/RingMath.hh"
#include "spice/NgspiceRunner.hh"

namespace aproscal {

// How an isolation cell gates the ring, read from its function string.
struct EnableGate {
  std::string cell;
  std::string data_pin, enable_pin, output_pin;
  bool enable_level = false;     // enable pin level that passes the data pin
  bool disabled_output = false;  // output level with the enable off
};

// Finds the data and enable pins of a two-input non-inverting gate: the
// data pin is the one the output follows at one level of the other pin, and
// at the other level the output is constant. Throws naming the cell when no
// pin qualifies (e.g. an inverting or latching cell).
EnableGate enableGateOf(const Cell &gate);

struct InverterPins {
  std::string cell, in, out;
};
// One input, one output whose function is the input inverted; throws naming
// the cell otherwise.
InverterPins inverterOf(const Cell &inv);

struct RingSpec {
  InverterPins inv;
  EnableGate gate;
  int n = 11;  // odd: the gate does not invert
};

// Throws unless n is odd and at least 3.
void checkStageCount(int n);

// Input level of each stage (1 ... n) in the static chain (enable off).
std::vector<bool> chainInputLevels(const RingSpec &ring);

// Verilog of the ring broken at the gate's data input: port ring_in drives
// the gate's data pin, port en its enable pin, stage n drives port ring_out.
// Pure.
std::string ringVerilog(const RingSpec &ring);

// When the deck measures, in periods of the ring.
struct RingWindow {
  // The ring is periodic from its first full period: the t_c of periods 1-2
  // and 3-7 after the enable agree within 1e-5 (n = 11), so one period is
  // skipped and one measured by default.
  int skip_periods = 1;     // whole periods after the enable before t1
  int periods = 1;          // t1 to t2
  double t_enable = 0.2e-9; // the enable switches on
  double enable_ramp = 10e-12;
  // Rising crossings of x0 counted from t = 0 at t1 and t2.
  int riseAtT1() const { return skip_periods + 1; }
  int riseAtT2() const { return skip_periods + 1 + periods; }
  // Simulated time needed when the period is about `t_c`, with margin.
  double stopTime(double t_c, bool disabled_output) const;
};

// A supply of the ring: one voltage source per pg_pin and per group
// (inverters, gate), so that each rail's current is its own.
struct RingRail {
  std::string node;   // i_kapwr, g_vpwr, ...
  std::string pg_pin; // KAPWR, VPWR, ...
  std::string group;  // "inverter" or "gate"
  double volts = 0.0;
};
std::vector<RingRail> ringRails(const Bench &bench, const Cell &inv, const Cell &gate);

// The values every ring deck shares: cells, models of `section`, netlists,
// accuracy, temperature, rails, and the enable's PWL switching the ring on
// at t_enable. Checks the stage count.
DeckValues ringDeckValues(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                          const std::string &section, double t_enable, double enable_ramp);

// The cell's one output pin with a function; throws naming the cell and
// `role` (e.g. "a ring stage") otherwise.
const Pin &singleOutput(const Cell &cell, const std::string &role);

// Subckt ports of one instance of `cell` (Bench::portMap): pg pins on
// rail_prefix + their rail node, signal pins on `nodes` by pin name. Throws
// naming the cell, the pin and `where` (the bench) when a pin has no node.
std::string cellPorts(Bench &bench, const Cell &cell,
                      const std::map<std::string, std::string> &nodes,
                      const std::string &rail_prefix, const std::string &where);

// Node x<k> of the ring (x0 the gate's output, x<k> stage k's output).
std::string ringNode(int k);

// Subckt ports (Bench::portMap, rails g_<rail>) of the gate with its data
// input at `data_node`, its enable at "en" and its output at x0.
std::string ringGatePorts(Bench &bench, const Cell &gate, const RingSpec &ring,
                          const std::string &data_node);
// Subckt ports (rails i_<rail>) of stage k with its input at `in_node`,
// its output at x<k>.
std::string ringStagePorts(Bench &bench, const Cell &inv, const RingSpec &ring, int k,
                           const std::string &in_node);
// The static chain's levels (enable off) of x0 ... x<n> as .nodeset records,
// high at `v_out`: Newton starts there, no gmin stepping.
std::vector<DeckRecord> ringNodeset(const RingSpec &ring, double v_out);

// The deck (decks/ring_osc.sp) of one ring. `t_c_guess` sizes the run.
SpiceJob ringJob(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                 double t_c_guess, const RingWindow &window, const std::string &name);

// What one ring deck measured.
struct RingSim {
  int n = 0;
  double t1 = 0.0, t2 = 0.0, t_c = 0.0;
  // Power each rail delivers (W, V * I): static with the enable off, and
  // averaged over the whole periods from t1 to t2.
  std::map<std::string, double> leak_w, osc_w;  // by RingRail::node
  // The load the ring really presents, as charge per edge over the input
  // voltage (F): a middle stage's input (stage probeStage) and the gate's
  // data input, on their rising and falling edges. The Miller charge drawn
  // while the loading stage's own output switches is included.
  double c_stage_rise = 0.0, c_stage_fall = 0.0;
  double c_gate_rise = 0.0, c_gate_fall = 0.0;
  // The probed stage's own delays in the ring (output edges), a diagnostic
  // of how the Liberty's ramp-driven, capacitor-loaded tables fit a stage
  // driven and loaded by its neighbours.
  StageDelay stage_delay;
  double frequency() const { return 1.0 / t_c; }
};

// Reads a ring deck's log; throws naming the deck, cell, n and measure on a
// failed measure or a simulator error.
RingSim readRingSim(const Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                    const RingWindow &window, const SpiceResult &result);

// Sum of a RingSim power map over the rails of one group.
double groupPower(const std::map<std::string, double> &power_w,
                  const std::vector<RingRail> &rails, const std::string &group);

// The stage whose input the deck probes for its in-ring load: the one
// after the middle of the chain, (n + 1) / 2 + 1.
int probeStage(const RingSpec &ring);

// Accuracy of the ring decks: reltol 1e-4 and trtol 3 with the 100 ps step
// keep t_c within 0.1 % of a 1 ps / reltol 1e-6 reference (RingSpiceTest
// shows it; measured 0.034 % at n = 11, 0.015 % with trtol 1) at a third of
// the cost of reltol 1e-5, trtol 1.
Accuracy ringAccuracy();

}  // namespace aproscal
