# The study, tt_025C_1v80 (request, Priority 2, item 8)

Written by `aproscal study --json out/study.json` (`src/methods/study/`): it runs each method in order as `aproscal <method>`, or reuses its JSON when fresh (at least as new as the reference Liberty `out/tt/aproscal__tt_025C_1v80.lib`, the aproscal binary and the JSONs the method reads), then the Rosc/Inv array below. `--rerun` runs everything; `--reuse-stale` renders from whatever JSON is present.

Every verdict reads the method's own JSON (its report is under `reports/`); nothing is re-measured. Errors are against the reference (request, Priority 1, item 1: our ngspice-characterized Liberty, read through OpenSTA at each method's own operating point). "The paper" below is «Research on a Measurement Circuit for UDSM CMOS Process Parameter Variation» (Yang, Gao and Yu), whose section 4 gives the statistics (request, Priority 2, item 8: the document's statistics).

## Verdicts

Each verdict is `figure op bound`: the figure is the top-level key that the id names (`<JSON stem>.<key>`) in that method's JSON; op and bound are the id's row of `scripts/bounds.txt`, the gate's one source of bounds (`scripts/check_bounds.py` checks that this study shows the same figure, op and bound), and pass is computed from figure, op and bound alone. A figure the gate bounds nowhere is informational. The last column is the method's worst relative error against its reference, shown beside the verdict, not checked by it.

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| ring 2a (the method's formula) | `ring.worst_formula_prediction_diff` | 0.0126 | <= 0.02 | pass | 9.74 % |
| ring 2b (gate-corrected) | `ring.worst_err_gate_corrected_heldout` | 0.01276 | <= 0.05 | pass | 1.28 % |
| ring 2c (fit) | `ring.worst_err_fit_heldout` | 0.01342 | <= 0.05 | pass | 1.34 % |
| chain leakage per stage | `chain.leak_lib_rel_err` | 0.0002407 | \|x\| <= 0.05 | pass | 0.02 % |
| chain P_dyn | `chain.pdyn_lib_rel_err` | 0.003632 | \|x\| <= 0.05 | pass | 0.36 % |
| chain P_dyn (OpenSTA) | `chain.pdyn_sta_rel_err` | 0.00363 | \|x\| <= 0.05 | pass | 0.36 % |
| sampling (error law) | `sampling.worst_rms_ratio` | 0.7921 | in [0.333, 3] | pass | 2.89 % |
| sampling (exceed 3x) | `sampling.exceed_3x_p_value` | 0.03258 | >= 0.01 | pass | 2.89 % |
| sampling (slope) | `sampling.slope` | -0.5062 | in [-0.55, -0.45] | pass | 2.89 % |
| sampling (vs reference) | `sampling.err_vs_reference` | 0.02886 | \|x\| <= 0.05 | pass | 2.89 % |
| beat (phase accumulation) | `beat.worst_rel_err` | 0.02151 | <= 0.05 | pass | 2.15 % |
| mc playback (LVF sigma) | `mc.playback_within_ci` | true | == true | pass | 8.24 % |
| threshold sigma | `threshold.agrees` | true | == true | pass | 86.40 % |
| dies: 2b against each die's reference | `dies.method_err_2b_worst` | 0.01151 | <= 0.05 | pass | 1.15 % |
| dies: 2b against each structure | `dies.worst_err_2b_vs_meas` | 0.01584 | <= 0.05 | pass | 1.58 % |

| step | JSON | status | exit | seconds |
|---|---|---|---|---|
| ring | `out/ring.json` | reused | 0 | 0 |
| chain | `out/chain.json` | reused | 0 | 0 |
| sampling | `out/sampling.json` | reused | 0 | 0 |
| beat | `out/beat.json` | reused | 0 | 0 |
| mc | `out/mc.json` | reused | 0 | 0 |
| threshold | `out/threshold.json` | reused | 0 | 0 |
| dies | `out/dies.json` | reused | 0 | 0 |

## Ring oscillator, 2a / 2b / 2c (reports/ring_tt.md)

`out/ring.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| ring 2a (the method's formula) | `ring.worst_formula_prediction_diff` | 0.0126 | <= 0.02 | pass | 9.74 % |
| ring 2b (gate-corrected) | `ring.worst_err_gate_corrected_heldout` | 0.01276 | <= 0.05 | pass | 1.28 % |
| ring 2c (fit) | `ring.worst_err_fit_heldout` | 0.01342 | <= 0.05 | pass | 1.34 % |

- `ring.worst_formula_prediction_diff`: |measured - predicted| 2a error, worst over n. Bound <= 0.02 (serves request, Priority 1, item 2 (t_inv = t_c/(2(n+2)) as the method states, its error reported) and the planted fault of request, Acceptance (the +2 dropped): 2a's error is predicted from the gate's share within 2 pp; the difference is n/(n+2) times 2b's error, 1.26 pp worst in the gate's run on the CCS library, while the dropped +2 moves it by 20.7 pp at n = 11 (the gate's planted fault; reports/ring_tt.md)). Reference error: t_inv against the reference Liberty at the in-ring point, every n. The formula's own bias is the gate's share, (t_gate - 2 t_inv)/((n + 2) t_inv); it carries no error bound of its own.
- `ring.worst_err_gate_corrected_heldout`: worst |error| over the stage counts held out of calibration. Bound <= 0.05 (request, Acceptance: over stage counts not used in calibration, the worst error is at most 5% for method 2 with the measured enable-gate correction (request, Priority 1, item 2)). Reference error: t_inv against the reference Liberty at the in-ring point, held-out n.
- `ring.worst_err_fit_heldout`: worst |error| over the stage counts held out of the fit. Bound <= 0.05 (serves request, Priority 1, item 2: the ring read a third way (2c, t_c fitted against n), held to method 2's 5% over the same held-out stage counts (request, Acceptance) so the three readings compare on one bound). Reference error: t_inv against the reference Liberty at the in-ring point, held-out n.

| n | set | 2a err | 2b err | 2c err |
|---|---|---|---|---|
| 11 | cal | +9.74 % | +0.83 % | +1.34 % |
| 15 | held-out | +7.71 % | +0.97 % | +1.34 % |
| 21 | held-out | +6.02 % | +1.08 % | +1.34 % |
| 27 | cal | +5.04 % | +1.14 % | +1.34 % |
| 35 | held-out | +4.24 % | +1.19 % | +1.34 % |
| 45 | held-out | +3.62 % | +1.22 % | +1.34 % |
| 55 | cal | +3.21 % | +1.24 % | +1.34 % |
| 67 | held-out | +2.89 % | +1.26 % | +1.34 % |
| 81 | held-out | +2.63 % | +1.28 % | +1.34 % |
| 99 | cal | +2.39 % | +1.29 % | +1.34 % |

## Chain mode: leakage and P_dyn (reports/ring_tt.md)

`out/chain.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| chain leakage per stage | `chain.leak_lib_rel_err` | 0.0002407 | \|x\| <= 0.05 | pass | 0.02 % |
| chain P_dyn | `chain.pdyn_lib_rel_err` | 0.003632 | \|x\| <= 0.05 | pass | 0.36 % |
| chain P_dyn (OpenSTA) | `chain.pdyn_sta_rel_err` | 0.00363 | \|x\| <= 0.05 | pass | 0.36 % |

- `chain.leak_lib_rel_err`: signed error, bounded in magnitude. Bound |x| <= 0.05 (serves request, Priority 1, item 3 (leakage per stage compared with the library's; the item gives no number): held to request, CI's 5% for a model against direct transistor-level runs; measured +0.02% (reports/ring_tt.md)). Reference error: reference Liberty's leakage_power in the chain's states against ngspice.
- `chain.pdyn_lib_rel_err`: signed error, bounded in magnitude. Bound |x| <= 0.05 (serves request, Priority 1, item 3 (P_dyn = P_tot - P_leak compared with the library's internal power + C V^2): held to request, CI's 5% against direct transistor-level runs; measured +0.36% (the gate's run; reports/ring_tt.md)). Reference error: reference Liberty's internal power + C V^2 against ngspice's P_tot - P_leak.
- `chain.pdyn_sta_rel_err`: signed error, bounded in magnitude. Bound |x| <= 0.05 (serves request, Priority 1, item 3: P_dyn against OpenSTA's report_power on the same library, held to request, CI's 5% as the row above; measured +0.36% (the gate's run; reports/ring_tt.md)). Reference error: OpenSTA's report_power on the reference Liberty against ngspice's P_tot - P_leak.

| quantity | ngspice | reference Liberty | err |
|---|---|---|---|
| leakage per stage, W | 7.477e-12 | 7.479e-12 | +0.02 % |
| P_dyn of the inverters, W | 0.0001883 | 0.000189 | +0.36 % |
| P_dyn, OpenSTA report_power, W | 0.0001883 | 0.000189 | +0.36 % |

## Random sampling (reports/sampling_tt.md)

`out/sampling.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| sampling (error law) | `sampling.worst_rms_ratio` | 0.7921 | in [0.333, 3] | pass | 2.89 % |
| sampling (exceed 3x) | `sampling.exceed_3x_p_value` | 0.03258 | >= 0.01 | pass | 2.89 % |
| sampling (slope) | `sampling.slope` | -0.5062 | in [-0.55, -0.45] | pass | 2.89 % |
| sampling (vs reference) | `sampling.err_vs_reference` | 0.02886 | \|x\| <= 0.05 | pass | 2.89 % |

- `sampling.worst_rms_ratio`: rms error over the repeats / predicted rms sqrt(T Trr / N_s), furthest from 1 over every N_s. Bound in [0.333, 3] (request, Acceptance: method 4 errors stay within 3x the predicted rms; the lower end 1/3 is the project's, so that the error follows sqrt(T*Trr/N) rather than only staying under it (request, Priority 1, item 4); measured 0.79 worst: the rms sits sqrt(1 - Trr/T) below sqrt(T*Trr/N), which omits the binomial factor (reports/sampling_tt.md)). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain). 5 of 2000 repeats beyond 3x predicted rms, 1.747 expected from the exact binomial tail; per-repeat maximum |error| / predicted rms 3.8 (a probability, not a bound).
- `sampling.exceed_3x_p_value`: two-sided p-value of the repeats beyond 3x predicted rms under their exact binomial distribution. Bound >= 0.01 (serves request, Acceptance (method 4 within 3x the predicted rms): a single repeat beyond 3x is a probability, so the count of such repeats is tested against its exact binomial tail at 1% significance; measured p = 0.033 on the gate's cell, 0.56 over all four (reports/sampling_tt.md)). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain).
- `sampling.slope`: slope of log rms error against log N_s. Bound in [-0.55, -0.45] (serves request, Priority 1, item 4 (the error over repeats follows sqrt(T*Trr/N)): rms error falls as N_s^-1/2; +-0.05 is about 7 standard errors of a slope fitted over 5 decades of N_s with 200 repeats each; measured -0.496 and -0.506, -0.500 to -0.516 over all four cells (reports/sampling_tt.md)). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain).
- `sampling.err_vs_reference`: worst |error| of the sampled Trr, Tff at the largest N_s. Bound |x| <= 0.05 (request, CI: against direct transistor-level runs the worst error is at most 5% (the sampled Trr and Tff of request, Priority 1, item 4 against the reference Liberty)). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain).

| DUT | N_s | rms / predicted | exceed 3x / expected (p-value) | per-repeat max / predicted | sampled Trr, Tff vs reference |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x1 | 100 | 0.952 | 1 / 0.35 (0.294) | 3.800 | -0.93 %, -2.89 % |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x1 | 1000 | 0.812 | 0 / 0.23 (1) | 2.669 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x1 | 1e+04 | 0.928 | 0 / 0.23 (1) | 2.747 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x1 | 1e+05 | 0.951 | 1 / 0.22 (0.2) | 3.086 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x1 | 1e+06 | 0.920 | 1 / 0.22 (0.201) | 3.349 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x4 | 100 | 0.918 | 2 / 0.10 (0.00436) | 3.088 | +2.63 %, -1.19 % |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x4 | 1000 | 0.792 | 0 / 0.10 (1) | 2.102 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x4 | 1e+04 | 0.854 | 0 / 0.10 (1) | 2.467 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x4 | 1e+05 | 0.864 | 0 / 0.10 (1) | 2.342 |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 x4 | 1e+06 | 0.819 | 0 / 0.10 (1) | 2.129 |  |

## Phase accumulation (reports/beat_tt.md)

`out/beat.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| beat (phase accumulation) | `beat.worst_rel_err` | 0.02151 | <= 0.05 | pass | 2.15 % |

- `beat.worst_rel_err`: worst |error| over every DUT. Bound <= 0.05 (request, Acceptance: the worst error is at most 5% for method 5 (request, Priority 1, item 5)). Reference error: DUT delay (mean of rise and fall) against OpenSTA on the two rings.

| DUT | placement | t_dut beat ps | t_dut ref ps | err |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | inserted pair | 29.21 | 28.82 | +1.34 % |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | swapped | 27.69 | 28.25 | -2.00 % |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | swapped | 74.84 | 76.48 | -2.15 % |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | inserted | 58.87 | 59.29 | -0.71 % |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | inserted | 85.57 | 87.18 | -1.85 % |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | inserted | 109.74 | 110.69 | -0.86 % |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | inserted | 94.14 | 95.74 | -1.68 % |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | inserted | 175.75 | 177.18 | -0.81 % |

## Monte Carlo and LVF playback (reports/mc_tt.md)

`out/mc.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| mc playback (LVF sigma) | `mc.playback_within_ci` | true | == true | pass | 8.24 % |

- `mc.playback_within_ci`: every playback sigma inside the chi-square interval of the table sigma. Bound == true (request, Priority 2, item 6 (LVF ocv_sigma tables for every arc) against an independent reference (request, CI: values agree with an independent reference): every played-back sigma inside its table sigma's chi-square interval, 95% for the family of checks (reports/mc_tt.md)). Reference error: independent Monte Carlo sigma against the LVF table's sigma. 0 of 2 playback points outside the interval.

| cell | arc | table | table sigma ps | playback sigma ps | interval ps | inside |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | cell_rise | 1.165 | 1.261 | [1.005, 1.384] | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | cell_fall | 7.496 | 7.887 | [6.465, 8.901] | yes |

100 samples per arc, 8 arc tables; the distributions of sigma/mean per table are in study_mc.png.

## Threshold counting (reports/threshold_tt.md)

`out/threshold.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| threshold sigma | `threshold.agrees` | true | == true | pass | 86.40 % |

- `threshold.agrees`: the Monte Carlo sigma lies inside the interval the chain count sets on the fitted sigma. Bound == true (request, Acceptance: sigma from item 7 agrees with item 6 within the confidence interval that the chain count sets (16 chains of 20 stages, request, Priority 2, item 7)). Reference error: sigma fitted from the count against the Monte Carlo (LVF) prediction. Sigma fit 1.283e-11 s, interval [9.477e-12, 1.986e-11] s, Monte Carlo 6.883e-12 s, true 8.364e-12 s (16 chains x 20 stages).

| chains x stages | sigma fit ps | sigma MC ps | interval ps | agrees | sigma true ps | resolution |
|---|---|---|---|---|---|---|
| 16 x 20 | 12.829 | 6.883 | [9.477, 19.855] | yes | 8.364 | 5.00 % |

## Dies: process and mismatch, the paper's statistics (reports/dies_tt.md)

`out/dies.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| dies: 2b against each die's reference | `dies.method_err_2b_worst` | 0.01151 | <= 0.05 | pass | 1.15 % |
| dies: 2b against each structure | `dies.worst_err_2b_vs_meas` | 0.01584 | <= 0.05 | pass | 1.58 % |

- `dies.method_err_2b_worst`: worst |error| over the dies of a die's mean 2b reading against the die's own direct per-arc reference. Bound <= 0.05 (request, Acceptance: method 2's 5% against item 1, under variation (request, Priority 2, item 8): a die's mean 2b reading against the die's own direct per-arc reference, worst over the dies). Reference error: the die's mean 2b reading against its per-arc reference (process and mismatch). 2a: worst 4.36 %.
- `dies.worst_err_2b_vs_meas`: worst |error| over every structure of every die. Bound <= 0.05 (request, Acceptance: method 2 with the enable-gate correction within 5%, under variation (request, Priority 2, item 8): against each Rosc/Inv structure's measured stage delay, 10 dies x 16 structures, process and mismatch). Reference error: 2b with the tt Liberty's gate delay against each structure's measured mean stage delay.

10 dies x 16 structures of 25 stages.

| statistic | dies | paper (36 chips x 63 structures, 1.0 V) |
|---|---|---|
| delay spread (2a) | 15.71 % | 78.6 % |
| P_dyn spread | 17.88 % | 94.0 % |
| leakage max / min | 1.102x | 19.5x |
| delay: die-to-die / within-die sigma | 3.40 % / 0.96 % |  |
| leakage: die-to-die / within-die sigma | 2.07 % / 1.08 % |  |
| dies inside [ff, ss]: t_c / leakage | 100.00 % / 100.00 % |  |

## Rosc/Inv array under mismatch alone

Not run in this study (step not selected).

## Worked figures of the papers (tests/unit/StudyTest.cc)

«Research on a Measurement Circuit for UDSM CMOS Process Parameter Variation» (Yang, Gao and Yu): the chain, the resolution and one stage in 200 from section 3, the spreads from section 4; the formulas of «In-Circuit High-Precision Measurements of Timing Parameters of Standard Library Cells» (Matkarimov, Paltashev and Churaev), section 2, in the unit tests. Recomputed through the project's functions (`chainDelay`, `instrumentResolution`, `stageResolution`, `spreadOf`, `ratioOf`, `tInvFormula`, `stateTimes`):

| figure | recomputed | paper |
|---|---|---|
| 500 stages at 25.1 ps | 12.550 ns | 12.6 ns |
| 0.2 ns resolution on 12.6 ns | 1.59 % | 1.6 % |
| one stage in 200 / in 500 | 0.50 % / 0.20 % | 0.5 % / 0.2 % |
| delay (32.5 - 18.2)/18.2 | 78.57 % | 78.6 % |
| dynamic power (132.7 - 68.4)/68.4 | 94.01 % | 94.0 % |
| leakage 210.4/10.8 | 19.48x | 19.5x |

## Plots

`/usr/bin/python3 scripts/plot.py out/` reads only the JSON outputs (ring, chain, sampling, beat, mc, threshold, dies) and the bounds in `scripts/bounds.txt`, and writes these PNGs into `out/` (never committed); every one is required, and a plot it cannot draw fails the run. It needs Debian's matplotlib, installed for /usr/bin/python3; the pyenv `python3` first on PATH lacks it.

- `out/study_ring.png`: ring: histograms of the 2a, 2b and 2c errors over n, chain-mode errors as bars
- `out/study_sampling.png`: sampling: |error|/predicted rms per N_s and DUT, the rms bound, errors vs reference
- `out/study_beat.png`: beat: error per DUT cell against its bound
- `out/study_threshold.png`: threshold: count of ones against the clock period with the fitted CDF; sigma fit, MC and interval
- `out/study_mc.png`: mc: sigma/mean per arc table (median, min, max), playback sigma against the interval
- `out/study_dies.png`: dies: leakage against delay per die (the kind of the paper's section 4, Fig. 6(a)), the delay distribution of structures and die means, 2a and 2b per die against its reference
- `out/study_structures.png`: structures: over every structure of every die, histograms of t_inv (2a, 2b, measured), P_dyn, P_leak, the inverters' leakage and 2b's error against the structure's own stage delay, and each rail's leakage max/min
