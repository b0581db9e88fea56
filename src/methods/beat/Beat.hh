// The phase-accumulation method (request, Priority 1, item 5) of
// Matkarimov, Paltashev and Churaev, «In-Circuit High-Precision Measurements
// of Timing Parameters of Standard Library Cells», section 2: two ring
// oscillators differing in one DUT cell run in one transient; the
// time their phase difference takes to accumulate whole turns gives the
// period difference and so the DUT's delay. Scored against the same
// difference computed by OpenSTA from our reference Liberty on the two
// ring netlists.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "methods/beat/BeatCircuit.hh"
#include "methods/beat/BeatMath.hh"
#include "methods/beat/BeatSta.hh"
#include "methods/ring/Ring.hh"
#include "util/Json.hh"

namespace aproscal {

struct BeatOptions : RingRunOptions {
  // The beat reads a period difference that is a few percent of each
  // ring's period: the characterization's trtol 1, not the ring's 3.
  BeatOptions() {
    work_dir = "out/beat";
    accuracy.trtol = 1.0;
  }
  std::vector<std::string> duts = defaultBeatDuts();
  int n = 11;  // ring A's inverters
  BeatWindow window;
  double partial_turns = 0.5;  // the fit repeated on less than one turn
  // The load-matched design (loadMatched): the DUT's driver carries the
  // DUT and the ring inverter in both rings.
  bool load_matched = false;

  static std::vector<std::string> defaultBeatDuts();
};

// The part of t_dut (dT / (2 copies)) made by the cells around the DUT:
// the DUT's driver, the DUT and the cell after it in ring B, minus their
// counterparts in ring A, each at its in-ring point; from the ngspice
// probes and from STA. `driver_*` is the driver's share alone.
struct LocalTerms {
  double spice = 0.0, sta = 0.0, driver_spice = 0.0, driver_sta = 0.0;
};

struct BeatRow {
  std::string dut;
  DutPlacement placement = DutPlacement::Inserted;
  int copies = 1;
  // Simulation: periods, the beat and the fits.
  BeatEstimate beat;
  PhaseFit fit, fit_partial;
  bool partial_fitted = false;  // two phase samples lay within the partial turns
  double d_t_direct = 0.0;  // T_B - T_A from the period fits
  double t_dut_beat = 0.0, t_dut_fit = 0.0, t_dut_fit_partial = 0.0;
  // Reference: OpenSTA periods of both rings.
  double t_a_sta = 0.0, t_b_sta = 0.0, t_dut_ref = 0.0;
  double rel_err = 0.0, rel_err_fit = 0.0, rel_err_fit_partial = 0.0;
  // A second reference, not the acceptance: STA with every ring net
  // loaded by the charge its input draws until it crosses vth (measured in
  // the same deck, mean of both edges) instead of the full charge per
  // transition that the Liberty's pin capacitance holds.
  double t_dut_ref_mid = 0.0, rel_err_mid = 0.0;
  // OpenSTA's NLDM timing at the Liberty's pin capacitances (the reference
  // itself on an NLDM library; beside the CCS receiver model on a CCS one).
  double t_dut_ref_nldm = 0.0, rel_err_nldm = 0.0;
  // Diagnostics: the (first) DUT's own delay in ring B, from STA and
  // measured in the simulated ring; ring A's cell at the DUT's position
  // (the inverter a swap replaces, else the one that follows the DUT in B).
  StageDelay dut_sta, dut_spice, replaced_sta, replaced_spice;
  LocalTerms local;
  // The DUT's driver (the inverter before it) in ring B: STA and ngspice in
  // the ring; for a swapped inverter also the load check (the driver alone,
  // into a lumped capacitor and into the DUT, at the ring's slews).
  StageDelay driver_sta, driver_spice;
  bool load_checked = false;
  LoadCheck load_check;
  std::map<std::string, ProbeSim> probes;  // pb0 (DUT's driver), pb1 (DUT), ..., pa0, ...
  // Loads measured in the rings against the Liberty pin capacitances.
  double c_dut_in = 0.0, c_dut_in_lib = 0.0, c_next = 0.0, c_ring_a = 0.0, c_inv_lib = 0.0;
  double sim_time = 0.0, deck_seconds = 0.0;
};

struct BeatResult {
  std::vector<BeatRow> rows;
  double worst_rel_err = 0.0;       // over every row, beat and fit
  double worst_rel_err_beat = 0.0, worst_rel_err_fit = 0.0, worst_rel_err_fit_partial = 0.0;
  double worst_rel_err_mid = 0.0;
  double worst_rel_err_nldm = 0.0;
  double sim_time_total = 0.0, deck_seconds_total = 0.0;
  double cpu_children_s = 0.0, wall_s = 0.0;
  Json json;
  std::string markdown;
};

// The worst |relative error| of each reading over `rows` (every DUT, at
// every ring length of a sweep); pure. `overall` is the figure the
// acceptance bounds (beat.json worst_rel_err; request, Acceptance: method
// 5 within 5 %): the larger of the beat's and the phase fit's over every
// row. The partial fit and the mid-swing and NLDM references are reported
// beside it, not in it.
struct BeatWorst {
  double overall = 0.0, beat = 0.0, fit = 0.0, fit_partial = 0.0, mid = 0.0, nldm = 0.0;
};
BeatWorst beatWorst(const std::vector<BeatRow> &rows);

// STA on ring A and each ring B, one deck per DUT in the NgspiceRunner
// pool, then the beat and the fits. Throws aproscal::Error on any failed
// run or measure.
BeatResult runBeat(const BeatOptions &opt);

// runBeat at each ring length in `stages` (ring A's inverters), each in
// <work_dir>/n<N> when there are several; rows carry their n, the worst
// errors are over every length. One length is runBeat itself.
BeatResult runBeatSweep(const BeatOptions &opt, const std::vector<int> &stages);

// The row's figures from one simulation and the two STA periods; pure.
// `skip` rising edges of each ring are dropped as start-up. t_dut is
// dT / (2 copies) on both sides. With `fit_only` (under two turns
// recorded) the phase fit over the record is the reading.
BeatRow deriveBeat(const std::string &dut, const DutSpec &spec, const BeatSim &sim,
                   int skip, double t_a_sta, double t_b_sta, double partial_turns,
                   bool fit_only = false);

}  // namespace aproscal
