// The Rosc/Inv array of Yang, Gao and Yu, «Research on a Measurement Circuit
// for UDSM CMOS Process Parameter Variation» (section 3, Fig. 2) under
// mismatch: K ring/chain structures (the ring method's structure,
// RingCircuit.hh), each its own mismatch draw of the kit's tt_mm models,
// each measured in chain mode (static rail currents with the enable off:
// leakage) and oscillating (period t_c, rail power, the gate's own in-ring
// delay). Per structure:
//   t_inv by 2a  t_c / (2 (n + 2))                    (section 3, eq. (3))
//   t_inv by 2b  (t_c / 2 - t_gate) / n, t_gate from the reference Liberty
//                at the nominal ring's in-ring point (OpenSTA, RingSta.hh)
//   t_inv measured  (t_c / 2 - t_gate,measured) / n: the exact mean stage
//                delay of that structure (RingMath.hh: t_c / 2 = n t_inv +
//                t_gate over a whole period)
//   P_dyn = P_tot - P_leak (section 3, eq. (1)), over every rail of the
//                structure and over the inverters' rails alone
// and over the array the statistics of «Measurement Circuit for UDSM CMOS
// Process Parameter Variation», section 4: (max - min) / min for delay and
// dynamic power, max / min for leakage.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "methods/ring/Ring.hh"
#include "methods/ring/RingCircuit.hh"
#include "methods/study/StudyMath.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Json.hh"

namespace aproscal {

struct RoscArrayOptions {
  std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
  std::string enable = "sky130_fd_sc_hd__lpflow_inputiso0p_1";
  std::string lib_path = "out/tt/aproscal__tt_025C_1v80.lib";
  std::string corner = "tt_025C_1v80";
  // Model section of the structures: "<process>_mm" (mismatch, the default
  // derived from the corner), or "mc" (the kit's mc section; in ngspice its
  // process AGAUSS terms are drawn anew at every use, so per device like
  // mismatch, not per structure: measured. Dies.hh draws per die).
  std::string section;
  std::string work_dir = "out/study/rosc";
  // Odd (the enable gate does not invert). 25 stages: about 1.8 s of
  // ngspice CPU per structure on this machine, K = 100 about 3 min, inside
  // the CI's share. The cost grows as n^2 (n stages times a period that
  // grows with n): 101 stages took 30 s per structure, so the ring of the
  // paper's test chip («Measurement Circuit for UDSM CMOS Process Parameter
  // Variation», section 3: 500 stages; --stages 499 or 501) is about 12 min
  // per structure.
  int stages = 25;
  int structures = 100;  // K
  long seed = 1;         // structure k draws with setseed seed + k
  int per_deck = 5;      // structures per deck (models load once a deck)
};

// One structure as read from its deck.
struct RoscRaw {
  long seed = 0;
  double t_c = 0.0;
  double gate_rise = 0.0, gate_fall = 0.0;  // the gate's in-ring delays
  std::map<std::string, double> leak_w, osc_w;  // by RingRail::node, W delivered
  std::vector<double> probes;  // the die study's process parameters as read
};

// One structure, derived.
struct RoscSample {
  long seed = 0;
  double t_c = 0.0;
  double t_gate_meas = 0.0;            // mean(gate_rise, gate_fall)
  double t_inv_2a = 0.0, t_inv_2b = 0.0, t_inv_meas = 0.0;
  double err_2a = 0.0, err_2b = 0.0;   // against t_inv_meas, relative
  double p_leak = 0.0, p_tot = 0.0, p_dyn = 0.0;              // every rail
  double p_leak_inv = 0.0, p_tot_inv = 0.0, p_dyn_inv = 0.0;  // inverters' rails
  // Leakage of each rail that delivers power (nonzero volts), by
  // RingRail::node: the channel leakage (KAPWR, VPWR) varies with mismatch,
  // the well junctions (VPB) do not.
  std::map<std::string, double> leak_rail_w;
  std::vector<double> probes;  // RoscRaw::probes (the die study)
};

// Pure: the derivations of one structure of `n` stages, with `t_gate_lib`
// the reference Liberty's gate delay for 2b.
RoscSample deriveRosc(const RoscRaw &raw, int n, double t_gate_lib,
                      const std::vector<RingRail> &rails);

// The array's statistics.
struct RoscArrayStats {
  SpreadStats t_inv_2a, t_inv_2b, t_inv_meas, t_gate_meas;
  SpreadStats p_dyn, p_dyn_inv, p_leak, p_leak_inv;
  std::map<std::string, SpreadStats> leak_rail;   // by rail node
  double worst_err_2a = 0.0, worst_err_2b = 0.0;  // |.| over the structures
};
RoscArrayStats roscArrayStats(const std::vector<RoscSample> &samples);

// The nominal structure (the corner's own section, no mismatch) and its
// reference from the Liberty, for comparison with the array.
struct RoscNominal {
  double t_c = 0.0;
  double t_inv_ref = 0.0;  // Liberty via OpenSTA at the in-ring load
  double t_gate_lib = 0.0; // Liberty via OpenSTA: the 2b gate delay
  double p_leak = 0.0, p_dyn = 0.0, p_leak_inv = 0.0, p_dyn_inv = 0.0;
  double in_slew_rise = 0.0, in_slew_fall = 0.0;  // STA: into the gate's data pin
};

// Runs the nominal ring of `stages` (the corner's own section, no
// mismatch) and its Liberty reference at the in-ring load it measured.
RoscNominal runRoscNominal(RingContext &ctx, int stages);

// A die's models for the array's decks (the die study): the include file
// of the die's draw (empty: the section's own) and the process parameters
// the deck reads back per structure (pv_<i>).
struct RoscDeckModels {
  std::string models;
  std::vector<std::string> probes;
};

struct RoscArrayResult {
  RoscNominal nominal;
  std::vector<RoscSample> samples;
  RoscArrayStats stats;
  std::string section;
  double cpu_s = 0.0;   // CPU of the array's ngspice processes
  double wall_s = 0.0;
  Json json;
};

// The decks of the array: structures [first, first + count) per deck.
// `t_c_guess` (the nominal period) sizes the run.
SpiceJob roscArrayJob(Bench &bench, const Cell &inv, const Cell &gate, const RingSpec &ring,
                      const std::string &section, long seed, int first, int count,
                      double t_c_guess, const std::string &name,
                      const RoscDeckModels &die = {});

// Reads the `count` structures of one deck. Throws naming the deck, the
// cells, the structure's seed and the measure on a failed measure.
std::vector<RoscRaw> readRoscArray(const Bench &bench, const Cell &inv, const Cell &gate,
                                   const RingSpec &ring, long seed, int first, int count,
                                   const SpiceResult &result, size_t n_probes = 0);

// Runs the nominal ring and its STA reference, then the array (progress on
// stderr). Throws aproscal::Error on any failed run or measure.
RoscArrayResult runRoscArray(const RoscArrayOptions &opt);

// The JSON of a result (what `study` writes under "rosc_array").
Json roscArrayJson(const RoscArrayOptions &opt, const RoscArrayResult &r);

}  // namespace aproscal
