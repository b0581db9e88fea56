# Threshold counting (mission item 7), tt_025C_1v80

Seed paper 000, Fig. 3 and 4: M chains launched together, a flop at each
chain end, the clock period P swept; the count of flops that caught the
launch against P is the CDF of the path delay. `aproscal threshold`,
`decks/threshold_chains.sp`, `src/methods/threshold/`. All figures below come
from the runs named in each section (JSON under `out/threshold*`).

## Bench

- Chains: S x `sky130_fd_sc_hd__lpflow_clkinvkapwr_1`, models `tt_mm`
  (MC_MM_SWITCH=1). Every transistor draws its own AGAUSS, so every chain,
  driver and flop has its own realization. `setseed <seed>` then `reset`, no
  `.option seed`.
- Launch: one ideal PWL ramp (20 ps library slew) drives one
  `lpflow_clkbufkapwr_2` per chain. The drivers are identical cells with an
  identical load (one inverter input): these are the paper's balanced
  buffers. Their mismatch is real and is measured (driver delays `br`/`bf`).
- Sampler: `sky130_fd_sc_hd__dfxtp_1`, the kit's positive-edge D flop
  (subckt from `sky130_fd_sc_hd.spice`). I chose it because it samples D at
  one clock edge, which is what the paper's output flip-flop does.
  `lpflow_inputisolatch_1` is transparent while enabled: its Q would follow
  the chain during the open phase, and its sampling instant would be the
  closing edge plus a latch-specific offset. One ideal clock drives every
  CLK, so there is no skew. P is measured from the launch's 50 % point to
  the capture edge's 50 % point.
- One transient holds many launches. They alternate rising and falling
  (both launch edges), each with its own clock offset P_k, and Q is read
  500 ps after the capture edge.
- After every capture, once all chains have settled, the bench re-clocks the
  flops. Every capture then starts from Q = the value before its launch, as
  under a free-running clock. Without this, the count fell with a longer P:
  dfxtp_1's setup depends on its previous Q. At 4 x 4 the count went
  1 → 0 → 1 over 216 → 225 → 234 ps.
- Sweep, driven by counts only: pass 1 uses 10 periods geometric over
  [0.5, 2] x a prior from the LVF library's nominal tables. Later passes put
  10 periods inside [last P with count 0, first P with count M]. The sweep
  stops when 8 or more periods lie strictly inside. Each pass is split over
  the worker decks; every deck uses the same seed and the same netlist, so
  the realization is the same.
- The same deck measures each chain's own delay (c_0 → c_S, 50 %), the
  driver delay, the mid-chain slews, and (with `--stage-delays`) every
  stage's delay.
- Fit: maximum likelihood for interval-censored normal data. Between two
  sampled periods the count rises by dn, so dn thresholds lie in that
  interval. Newton with Eigen on (mu, log sigma). sigma_fit = sigma_ML x
  sqrt(M/(M-1)), the sample-sd scale that the chi-square interval is stated
  for. A probit regression is reported beside it as a check.
- The flop's setup offset moves mu and not sigma: unit test
  `ThresholdFit.SetupOffsetShiftsMuNotSigma`. Its chain-to-chain spread
  adds to sigma. Because the simulation can read each flop, the per-flop
  threshold minus the path delay gives that offset.

## Prediction from item 6 (`out/mc/aproscal__tt_025C_1v80_lvf.lib`, 100 samples)

The in-chain point is measured in the deck:
- slew (mid-chain 20–80 %): rise 21.9 ps, fall 21.2 ps;
- load: the next stage's A capacitance, 2.452 fF.

An inverter chain alternates edges. After a rising launch, odd stages take
the cell_fall arc (their input rises) and even stages take cell_rise, so
with independent stages:

sigma_chain^2 = ceil(S/2) sigma_fall(slew_rise, C)^2 + floor(S/2) sigma_rise(slew_fall, C)^2

The falling launch swaps the two counts. For S = 20 this is
sqrt(20) x rms(sigma_rise, sigma_fall), that is
sqrt(10 x 2.148^2 + 10 x 0.341^2) = **6.876 ps**, with
`ocv_sigma_cell_fall` = 2.148 ps and `ocv_sigma_cell_rise` = 0.341 ps (both
`early_and_late`). The report also gives the prediction with the driver's
own LVF sigma added in quadrature: clkbufkapwr_2 at 20 ps into 2.452 fF is
3.370 ps (rise) and 1.791 ps (fall).

## CI run: 16 chains x 20 stages, seed 1

Command: `APROSCAL_JOBS=2 taskset -c 0,1 aproscal threshold --chains 16 --stages 20 --json out/threshold.json`

**The interval M sets:** 95 %, chi-square on 15 degrees of freedom: sigma in
[0.739 s, 1.548 s] for a fitted s.

| launch | sigma fit | probit | sd of per-flop thresholds | sigma chain (true) | sigma driver+chain | sigma MC | MC + driver | 95 % CI of fit | MC in CI |
|---|---|---|---|---|---|---|---|---|---|
| rising | 12.245 | 12.639 | 12.327 | 8.659 | 10.347 | 6.876 | 7.658 | [9.045, 18.952] | no |
| falling | 9.807 | 10.070 | 9.878 | 7.230 | 7.762 | 6.876 | 7.106 | [7.244, 15.178] | no |

- All figures in ps. `agrees` = false.
- mu_fit is 668.2 ps (rising) and 716.2 ps (falling), against mean paths of
  638.0 and 644.0 ps. The flop offsets (setup) are 30.2 ± 3.4 ps and
  72.2 ± 6.1 ps.
- The sweep's finest step is 1.5 ps (rising) and 0.9 ps (falling).

Seed 2, same command with `--seed 2`:
- rising: fit 8.733 ps (per-flop 8.777), true 9.257 ps, CI [6.451, 13.516]:
  the MC value 6.891 ps is inside;
- falling: fit 11.836 ps, true 10.176 ps, CI [8.744, 18.319]: outside.

The count fit reproduces the sd of the individually read flop thresholds
to within 1.0 % on all four edges. Counting and fitting are therefore sound.
The disagreement is in what the bench measures and what the prediction
leaves out.

Time, on 2 cores (`taskset -c 0,1`, `APROSCAL_JOBS=2`, machine load
average 7–10 from other sessions): 2 min 45 s and 3 min 15 s. Each run is
3 passes, 60 launches and 6 decks. Bound: 5 min. An earlier setting with 12
periods per pass took 3 min 18 s and 5 min 06 s; it was lowered to 10 for
cost only.

## What does not hold, and the measured reasons

The MC sigma is not inside the fit's interval (3 of 4 edges over two seeds).
There are two measured causes.

1. **The bench measures driver + chain + flop.** The bench sees only counts,
   so they cannot be told apart, as the paper notes for T_buff. At S = 20
   they are not small:

   | seed 1 | chain | driver + chain | + flop offsets in quadrature | per-flop thresholds |
   |---|---|---|---|---|
   | rising | 8.66 | 10.35 | 10.90 | 12.33 |
   | falling | 7.23 | 7.76 | 9.85 | 9.88 |

   Values are sigma in ps. dfxtp_1 is not in the mission's cell set, so
   item 6 has no LVF for its setup, and the prediction cannot include it.
   At S = 200 the chain term dominates: the driver spread is 3.3 ps against
   27.9 ps for the chain.

2. **Independent stages do not hold in a chain.**
   - Command: `aproscal threshold --chains 64 --stages 20 --chains-per-deck 16 --delays-only --stage-delays`,
     35 s on 3 jobs.
   - The chains' own sigma is 9.42 ps (rising launch, 95 % CI
     [8.02, 11.40]) and 9.28 ps (falling, CI [7.90, 11.24]). The
     independent-stage MC figure of 6.88 ps is outside both intervals.
   - Per stage, in the chain:
     - stages with a falling output: sigma 2.26 / 2.32 ps, against the
       LVF's 2.15 ps;
     - stages with a rising output: sigma **0.88 ps, against the LVF's
       0.34 ps**. Their delay inherits the spread of the falling input
       slew that the previous stage's weak NMOS makes. The LVF table is
       taken at a fixed ideal ramp.
   - Neighbouring stages correlate at +0.36 / +0.43, and Var(chain) /
     Σ Var(stage) = 1.53 / 1.47. Check: 10 x (2.256² + 0.876²) x 1.533 =
     (9.48 ps)², against 9.42 ps measured.
   - At 16 chains this is hidden by the wide interval: seed 1's chain sigma
     of 8.66 ps has a CI of [6.40, 13.40], which contains 6.88.
   - Even the 100-sample LVF's own ±14 % (95 %) does not close the gap.

What the mismatch-only model leaves out in any case:
- global (die-to-die) process variation: `tt_mm` has MC_PR_SWITCH=0;
- wire and layout parasitics: the chains are schematic netlists;
- supply and ground noise, and temperature gradients;
- the clock: the paper's VCO has jitter and a real clock tree has skew.
  Here the clock is ideal.

## Paper size, 64 x 200

**The sweep was not run: it is not feasible on this machine.**
- ngspice keeps one model per mismatched transistor instance, about
  0.6 MB each. One 64 x 200 deck (about 40 000 transistors) was killed at
  24 GB by the OOM killer.
- Split into 4-chain decks (`--chains-per-deck 4`; each group draws
  seed + 7919 g and runs the same launch schedule, and the counts add), a
  deck takes 1.6 GB and about 100 s of CPU per launch on the loaded
  machine. 16 decks x about 60 launches is about 27 CPU-hours.

Measured instead: `--chains 64 --stages 200 --chains-per-deck 4 --delays-only`
(654 s on 3 jobs). The chains' own sigma is 27.89 ps (rising; 95 % CI
[23.75, 33.77]) and 26.69 ps (falling; CI [22.73, 32.32]). The MC
prediction sqrt(200) x rms = 21.76 ps is outside both, for the reason in
cause 2.

## Resolution

The paper's statement is one stage in S.
- This run: 1/20 = **5 %** of the chain delay, one stage being 29.0 ps of
  579.7 ps. The sweep's step reached 0.9–1.5 ps.
- Paper size: 1/200 = **0.5 %**, one stage being 29.4 ps of 5.88 ns (from
  the 64 x 200 run).

Unit test `ThresholdPrediction.PaperResolution` recomputes 1/200 = 0.5 %
and 1/500 = 0.2 %.

## Numerics

The bench runs at reltol 1e-3 and trtol 7 (`--reltol`, `--trtol`), for cost.
Against reltol 1e-5 and trtol 1 on the same seed (16 x 20, delays only):
- every chain shifts by +2.60 ps in common, which does not change sigma;
- the per-chain deviation is 0.18 ps sd and 0.37 ps at most;
- sigma_true is 8.54 against 8.65 ps (rising) and 7.17 against 7.20 ps
  (falling).

Decks of one seed agree on each chain's delay within 0.76 ps: numerical,
because the decks have different clock timings. The count is pooled (as an
isotonic fit) if it ever falls; it did not fall in the runs above
(`count_falls` = 0).
