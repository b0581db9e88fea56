// The step-cap table: each deck kind's measured budget of accepted time
// points, and the cap a deck of a given size gets from it.
#include "spice/StepCap.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>

#include "util/Error.hh"

namespace aproscal {

// How the budgets were measured (ngspice 45, this machine): every analysis
// of every deck the runs below wrote, its accepted time points read from
// its log ("No. of Data Rows"), divided by its quiet steps (StepCap.hh) and,
// for the threshold bench, by its chains; `measured` is the largest over all
// of them, rounded up.
//  - The end-to-end gate (scripts/gate): the 8 lpflow cells at tt on the
//    refined, kit and CCS grids with the latch checks, their extracted
//    netlists, dfxtp_1, the level shifter, three CCS cells at ss_n40C_1v28,
//    every validation, ring n = 11..99, chain, Monte Carlo of clkinvkapwr_1
//    and clkbufkapwr_2, threshold 16 x 20 and 64 x 20, dies 10 x 16, beat at
//    tt and at ss_n40C_1v28.
//  - The larger and the documented runs: threshold 64 x 200 (4 chains a
//    deck, delays only), 4 x 4, and 16 x 20 at reltol 1e-5, trtol 1 (the
//    report's accuracy check); ring n = 11..99 at ss_n40C_1v28; dies 36 x 2
//    (the 36 dies' process spread of the documented 36 x 63: an analysis
//    holds one structure, so 63 a die count alike); Monte Carlo of
//    inputisolatch_1 with its checks; the level shifter's supply-floor
//    sweep; nand2_4, and4_1 and o311ai_0; the ctests of label spice (1 ps
//    steps at reltol 1e-6 among them); the delay decks of the 8 cells with
//    their windows stretched x2, x4 and x8 (the characterizer's settle
//    re-runs) at tt and at ss_n40C_1v28.
//
// The densest analyses are the shortest windows (a whole edge in 50 quiet
// steps); a stretched window adds quiet steps and no edges, so its count
// per quiet step falls (comb_arc 13.6 at x1, 5.9 at x8; latch_enable_arc
// 29.8, 11.9), and so do slow corners (ring n = 99: 50.2 at tt, 12.7 at
// ss_n40C_1v28). The threshold bench's chains share time steps where their
// edges are close; its count per quiet step and chain is 3.16 at 4 x 4,
// 1.96 at 64 x 200 with 4 chains a deck and 0.84 at 16 x 20, all at its
// reltol 1e-3 and trtol 7, and 15.44 at 16 x 20 with reltol 1e-5 and trtol
// 1: the row holds the last, so runs at the bench's own accuracy use at
// most 2 % of their cap.
//
// The margin is 10 for every kind: every measured analysis stays at or
// below a tenth of its cap, and a crawl stops after at most 10x the densest
// measured run of its kind. The leakage bench at abstol 1e-16 A (about 1 ns
// steps through its 1 ms window: a million points, ~9 minutes a deck)
// stops at its cap of 9710 points (measured: nand2_4, A low and B high,
// 19.6 s of CPU, 23 us into the window) and fails. Planted faults must fail
// on a value, not on a simulator error (request, Acceptance): the gate's
// fault runs are among the measured ones, a tenth of their caps at most.
// Raise a budget only with a measured count of a normal run.
const std::vector<StepBudget> &stepBudgets() {
  const char *q = "quiet step";
  static const std::vector<StepBudget> table = {
      {"comb_arc.sp", q, 16.7, "validate playback of the tt CCS library, inputisolatch_1 D->Q", 10},
      {"latch_enable_arc.sp", q, 41.9, "dfxtp_1 CLK->Q, smallest slew and load, tt", 10},
      {"latch_constraint.sp", q, 19.5, "inputisolatch_1 min_pulse_width, refined grid, tt", 10},
      {"leakage.sp", q, 19.4, "dfxtp_1, one of its 8 states, tt", 10},
      {"quiet_input.sp", q, 3.7, "dfxtp_1 CLK toggling, tt", 10},
      {"driver_waveform.sp", q, 8.1, "clkinvkapwr_1 unloaded, tt (ss_n40C_1v28 lower)", 10},
      {"ls_levels.sp", q, 1.2, "lsbuf_lh_isowell_4 levels and supply-floor sweep", 10},
      {"mc_cell.sp", q, 30.3, "inputisolatch_1, one sample, tt_mm", 10},
      {"mc_point.sp", q, 12.7, "inputisolatch_1 playback, tt_mm", 10},
      {"mc_checks.sp", q, 17.9, "inputisolatch_1 checks under mismatch, tt_mm", 10},
      {"path_timing.sp", q, 23.5, "parity8 path 2, tt CCS library validation", 10},
      {"rc_path_timing.sp", q, 12.7, "rc_chain path 1, met1/met2 RC wires, tt", 10},
      {"path_replay.sp", q, 24.0,
       "tests/fixtures/gcd: its 8 worst max paths, 2 from input ports, 2 min paths (4 to 12 "
       "stages, subcircuit and pin-capacitance loads), tt (densest: to dpath.a_reg.out[8])", 10},
      {"ring_osc.sp", q, 50.2, "ring n = 99, tt (n = 11..99; ss_n40C_1v28 lower)", 10},
      {"beat_two_rings.sp", q, 86.7, "beat, DUT clkbufkapwr_2, tt (ss_n40C_1v28 lower)", 10},
      {"beat_load_check.sp", q, 1.02, "beat load check, clkinvkapwr_4, 1 ps step", 10},
      {"sampling_chain.sp", q, 14.5, "clkbufkapwr_2 x 4, longest period, tt", 10},
      {"study_rosc.sp", q, 33.9, "dies 36 x 2 (and 10 x 16), 25 stages", 10},
      {"die_arc.sp", q, 5.5, "dies 36, the per-arc reference", 10},
      {"indep_delay.sp", q, 4.91,
       "the independent grid check's 14 decks of one copy, their points one transient each, "
       "dfxtp_1 CLK->Q, tt (the off-grid playback's 13 decks of 44 points: 3.87, "
       "inputisolatch_1 D->Q)", 10},
      {"indep_pin_cap.sp", q, 1.80, "the independent pin-capacitance check, edfxtp_1 DE, tt "
       "(1.792; inputisolatch_1 D 1.749)", 10},
      {"indep_check.sp", "quiet step x candidate copy of the deck", 1.92,
       "the independent timing-check tests' 50 decks of 2 or 4 copies, the densest of them "
       "(planted-fault candidates included), tt", 10},
      {"indep_power.sp", "quiet step x grid-point copy of the deck", 7.31,
       "the independent power check's 9 decks, clkinvkapwr_8 A->Y (2 copies), tt", 10},
      {"indep_sigma.sp", q, 11.85,
       "the independent sigma check's 24 decks (20 copies sharing one input), clkbufkapwr_2 "
       "A->X at (3,3), tt_mm", 10},
      {"indep_ccs_current.sp", q, 1.099,
       "the independent CCS current check, isobufsrc_4 SLEEP->X at (1,1), tt", 10},
      {"indep_ccs_receiver.sp", q, 2.582,
       "the independent receiver-capacitance check, inputisolatch_1 D->Q at (1,1), tt", 10},
      {"threshold_chains.sp", "quiet step x chain of the deck", 15.5,
       "threshold 16 x 20 at reltol 1e-5, trtol 1 (at 1e-3, 7: 3.16 at 4 x 4)", 10},
  };
  return table;
}

const StepBudget &stepBudget(const std::string &deck) {
  for (const StepBudget &b : stepBudgets())
    if (b.deck == deck) return b;
  throw Error("deck " + deck + " has no step budget in src/spice/StepCap.cc; measure its "
              "accepted time points per quiet step on the runs the project makes and add a row");
}

double largestStep(double tstep, double tstop, double tmax) {
  return tmax > 0.0 ? tmax : std::min(tstep, tstop / 50.0);
}

double quietSteps(double tstep, double tstop, double tmax) {
  return tstop / largestStep(tstep, tstop, tmax);
}

StepCap::StepCap(const std::string &deck, double copies)
    : budget_(stepBudget(deck)), copies_(copies) {
  if (!(copies > 0.0))
    throw Error("deck " + deck + ": the step cap needs a positive count of copies, not " +
                std::to_string(copies));
}

StepCap &StepCap::addTran(double tstep, double tstop, double tmax) {
  if (!(tstep > 0.0) || !(tstop > 0.0))
    throw Error("deck " + budget_.deck + ": a transient needs tstep and tstop above 0 for "
                "its step cap (tstep " + std::to_string(tstep) + ", tstop " +
                std::to_string(tstop) + ")");
  steps_ = std::max(steps_, quietSteps(tstep, tstop, tmax));
  return *this;
}

StepCap &StepCap::addRecords(const std::vector<DeckRecord> &points, double tstep) {
  auto number = [&](const DeckRecord &r, const char *key, double fallback) {
    auto it = r.find(key);
    return it == r.end() ? fallback : std::strtod(it->second.c_str(), nullptr);
  };
  for (const DeckRecord &r : points) {
    if (!r.count("tstop"))
      throw Error("deck " + budget_.deck + ": a point record has no tstop for its step cap");
    addTran(number(r, "tstep", tstep), number(r, "tstop", 0.0), number(r, "tmax", 0.0));
  }
  return *this;
}

long StepCap::count() const {
  if (steps_ <= 0.0)
    throw Error("deck " + budget_.deck + ": its step cap was asked before any transient was "
                "added; add each of the deck's transients (StepCap::addTran)");
  return static_cast<long>(std::ceil(budget_.margin * budget_.measured * copies_ * steps_));
}

void StepCap::set(DeckValues &v) const {
  v.set("step_cap", std::to_string(count()));
}

}  // namespace aproscal
