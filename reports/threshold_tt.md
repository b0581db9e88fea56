# Threshold counting (request, Priority 2, item 7), tt_025C_1v80

## Item 6's prediction of the same path, and the flop in the library

**The prediction.** `src/mc/PathSigma.hh` (pure, Eigen, unit tests
`PathSigma.*` against the closed form of a hand-made 3-stage path) walks
the bench's path through the LVF library's NLDM tables and propagates
mismatch to first order: each stage's delay and output slew move with its
own mismatch (`ocv_sigma_cell_*`, `ocv_sigma_*_transition` at its in-path
point) and with its input slew (slopes of `cell_*` and `*_transition` by
central differences, +-5 %), so a stage inherits part of its predecessor's
slew spread and neighbours correlate. The LVF carries no correlation
between a stage's own delay and own slew deviations; the model takes 1 (one
switching device moves both; 0 is the other bound, unit-tested). The path
is the driver (clkbufkapwr_2 from the launch's 20 ps), the S inverters and,
when the LVF library holds the flop with setup sigma, the flop's setup at
the clock's 20 ps and the last stage's slew (`ocv_sigma_rise/fall_constraint`,
its slope in the data slew from the nominal setup table), the last stage
loaded by the flop's D pin. Beside it: the plain independent-stage sum at
the same in-path slews and OpenSTA's POCV sigma of the same path
(`threshold_path.v`, written by the run; POCV adds stages independently and
carries no slew variance).

**Checked against direct Monte Carlo of the path** (`aproscal threshold
--chains 64 --stages 20 --delays-only --stage-delays --chains-per-deck 16`,
seed 1, 62 s on 2 cores; the gate runs it, bound `threshold_t64.agrees`):

| launch | chains' own sigma | 95 % CI (63 dof) | in-context chain | independent, in-path slews | old MC (ideal ramps) | OpenSTA POCV (driver + chain) |
|---|---:|---|---:|---:|---:|---:|
| rising | 9.416 | [8.021, 11.404] | **8.937** | 7.567 | 6.882 | 7.568 |
| falling | 9.277 | [7.902, 11.236] | **8.749** | 7.001 | 6.882 | 7.001 |

(ps; the independent and POCV columns include the driver.) Per stage and
per pair, predicted against measured:

| | rising launch, predicted / measured | falling launch, predicted / measured |
|---|---|---|
| one stage, falling output | 2.115 / 2.256 ps | 2.115 / 2.317 ps |
| one stage, rising output (LVF 0.342 ps) | 0.754 / 0.876 ps | 0.754 / 0.884 ps |
| neighbour correlation (interior mean) | 0.431 / 0.356 | 0.482 / 0.426 |
| Var(chain) / sum Var(stage) | 1.490 / 1.533 | 1.515 / 1.474 |

The rising-output stages' spread (0.88 ps against the LVF's 0.34 ps) is
their input slew's: the preceding falling stage's slew sigma times the
rising delay's slope in it. The model's neighbour correlation alternates
(0.89 after a falling stage, 0.02 after a rising one); its mean is within
0.08 of the measured mean.

**The request's comparison (request, Acceptance: sigma from item 7 agrees
with item 6 within the interval the chain count sets), seed 1** (16 x 20, the gate's run; its LVF holds
the driver and the inverter only, `mc --cells clkinvkapwr_1,clkbufkapwr_2`):
in-context driver + chain **9.602 ps** (rising) inside the fit's interval
[9.045, 18.952] ps, **8.978 ps** (falling) inside [7.244, 15.178] ps:
`agrees` true (the independent-stage prediction, 6.876 ps, was outside
both). With the flop's LVF (`out/mc9`, `reports/flop_tt.md`: the 8 cells
and dfxtp_1, 100 samples, setup sigma from 50): driver + chain + setup
**10.316 ps** (rising; setup 3.436 ps) and **11.265 ps** (falling; setup
6.437 ps), both inside. The per-flop offsets read from the same runs
scatter by 2.4-4.3 ps (rising data) and 4.0-6.2 ps (falling) over the ten
seeds below: the setup sigma the flop's LVF predicts.

**Ten seeds** (`aproscal threshold --chains 16 --stages 20 --seeds 1-10
--lvf out/mc9/aproscal__tt_025C_1v80_lvf.lib --json
out/threshold_seeds.json`, 22 min on 6 cores): **9 of 10 agree** (both
edges inside); at 95 % per edge about 9 should. The one that does not,
seed 5, has a falling-launch fit of 7.006 ps (its chains' own sigma 5.90
ps) with the interval [5.176, 10.844] ps below the prediction 11.265 ps.

| seed | rising: fit / CI | falling: fit / CI | agrees |
|---|---|---|---|
| 1 | 12.245 [9.045, 18.952] | 9.785 [7.228, 15.143] | yes |
| 2 | 8.872 [6.554, 13.731] | 11.836 [8.744, 18.319] | yes |
| 3 | 9.047 [6.683, 14.003] | 10.852 [8.016, 16.795] | yes |
| 4 | 8.310 [6.139, 12.862] | 8.417 [6.217, 13.027] | yes |
| 5 | 7.759 [5.732, 12.009] | 7.006 [5.176, 10.844] | no |
| 6 | 9.441 [6.974, 14.612] | 11.229 [8.295, 17.378] | yes |
| 7 | 11.379 [8.406, 17.611] | 13.843 [10.226, 21.425] | yes |
| 8 | 10.322 [7.625, 15.975] | 9.126 [6.742, 14.125] | yes |
| 9 | 9.453 [6.983, 14.630] | 8.305 [6.135, 12.853] | yes |
| 10 | 10.935 [8.077, 16.923] | 9.027 [6.669, 13.972] | yes |

(ps; prediction 10.316 ps rising, 11.265 ps falling for every seed: one
library.)

**Resume** (`--resume`; `NgspiceRunner::setResume`): every deck that
ngspice finished leaves a `<deck>.done` marker beside its log; a rerun of
the same command in the same `--work` reads back each finished deck whose
text is the same and runs the rest (a killed deck has no marker). Checked:
`threshold --chains 16 --stages 20 --work out/thr_res --resume` killed in
pass 3 (two of its four decks finished), run again: 26.7 s instead of
82.6 s, and its JSON identical to an uninterrupted run's in another work
directory, figure for figure (ctest `SpiceRun.ResumeReadsBackOnly...` holds
the runner's rule).

**Not done: the 64 x 200 paper-size run.** Its estimate stands (below: 16
four-chain decks x ~60 launches x ~100 s = ~27 CPU-hours, ~3.4 h on 8
cores with 13 GB of decks in memory); with `--resume` it can now be run in
parts. A sweep with fewer launches was not built.

The sections below are the analysis that led here (the independent-stage
prediction against the same runs).

«Research on a Measurement Circuit for UDSM CMOS Process Parameter
Variation» (Yang, Gao and Yu), section 3, Fig. 3 and 4 (the
threshold-counting circuit): M chains launched together, a flop at each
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
- Sweep: pass 1 uses 10 periods evenly over [0.95, 1.30] x a prior from the
  LVF library's nominal tables (the launch path's delay; the flop's setup
  adds to it: the thresholds sat at +6 % and +14 % of it). Once a pass
  brackets an edge, the next pass is placed from each chain's own
  driver-plus-chain delay, measured in the decks' first launch: the
  thresholds are taken as those delays plus one offset (the flop's setup)
  that explains every catch so far, and the periods sit at the quantiles of
  that prediction (`sweepFromPaths`); without a bracket the sweep goes on
  outward. The placement reads the chains' delays; the fit reads the counts
  alone. The sweep stops when 8 or more periods lie strictly inside. At
  16 x 20 this takes 2 passes where the earlier placement (pass 1
  geometric over [0.5, 2], later passes evenly inside the bracket) took 3:
  227 s against 298 s on 2 cores alone, both agreeing. Each pass is split over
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
average 7–10), before the sweep was placed from the
chains' delays: 2 min 45 s and 3 min 15 s. Each run was 3 passes, 60
launches and 6 decks (now 2 passes, 42 launches, 4 decks, 227 s with the
machine otherwise idle; 178 s once the first pass settles for 1.5 x the
estimate instead of 2 x and the next launch follows the re-clock pulse
instead of a second read delay: same counts but one, same verdict). Bound: 5 min. An earlier setting with 12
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

   Values are sigma in ps. dfxtp_1 is not in the request's cell set, so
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
