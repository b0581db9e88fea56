# The study, tt_025C_1v80 (mission item 8)

Written by `aproscal study --json out/study.json` (`src/methods/study/`): it runs each method in order as `aproscal <method>`, or reuses its JSON when fresh (at least as new as the reference Liberty `out/tt/aproscal__tt_025C_1v80.lib`, the aproscal binary and the JSONs the method reads), then the Rosc/Inv array below. `--rerun` runs everything; `--reuse-stale` renders from whatever JSON is present.

Every verdict reads the method's own JSON (its report is under `reports/`); nothing is re-measured. Errors are against the reference (mission item 1: our ngspice-characterized Liberty, read through OpenSTA at each method's own operating point).

## Verdicts

Each verdict is `figure op bound`: the figure is the top-level key that the id names (`<JSON stem>.<key>`) in that method's JSON, and pass is computed from figure, op and bound alone. The last column is the method's worst relative error against its reference, shown beside the verdict, not checked by it.

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| ring 2a (paper's formula) | `ring.worst_formula_prediction_diff` | 0.0126 | <= 0.02 | pass | 9.74 % |
| ring 2b (gate-corrected) | `ring.worst_err_gate_corrected_heldout` | 0.01276 | <= 0.05 | pass | 1.28 % |
| ring 2c (fit) | `ring.worst_err_fit_heldout` | 0.01342 | <= 0.05 | pass | 1.34 % |
| chain leakage per stage | `chain.leak_lib_rel_err` | 0.0002425 | \|x\| <= 0.05 | pass | 0.02 % |
| chain P_dyn | `chain.pdyn_lib_rel_err` | 0.003632 | \|x\| <= 0.05 | pass | 0.36 % |
| chain P_dyn (OpenSTA) | `chain.pdyn_sta_rel_err` | 0.00363 | \|x\| <= 0.05 | pass | 0.36 % |
| sampling (error law) | `sampling.worst_rms_ratio` | 0.7921 | in [0.333, 3] | pass | 2.89 % |
| sampling (exceed 3x) | `sampling.exceed_3x_p_value` | 0.03258 | >= 0.01 | pass | 2.89 % |
| sampling (slope) | `sampling.slope` | -0.5062 | in [-0.55, -0.45] | pass | 2.89 % |
| sampling (vs reference) | `sampling.err_vs_reference` | 0.02886 | \|x\| <= 0.05 | pass | 2.89 % |
| beat (phase accumulation) | `beat.worst_rel_err` | 0.02151 | <= 0.05 | pass | 2.15 % |
| mc playback (LVF sigma) | `mc.playback_within_ci` | true | == true | pass | 8.24 % |
| threshold sigma | `threshold.agrees` | true | == true | pass | 86.81 % |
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

`out/ring.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| ring 2a (paper's formula) | `ring.worst_formula_prediction_diff` | 0.0126 | <= 0.02 | pass | 9.74 % |
| ring 2b (gate-corrected) | `ring.worst_err_gate_corrected_heldout` | 0.01276 | <= 0.05 | pass | 1.28 % |
| ring 2c (fit) | `ring.worst_err_fit_heldout` | 0.01342 | <= 0.05 | pass | 1.34 % |

- `ring.worst_formula_prediction_diff`: |measured - predicted| 2a error, worst over n (issue 4: formula_prediction_tolerance). Reference error: t_inv against the reference Liberty at the in-ring point, every n. The formula's own bias is the gate's share, (t_gate - 2 t_inv)/((n + 2) t_inv); it carries no error bound of its own.
- `ring.worst_err_gate_corrected_heldout`: worst held-out |error| (mission: 5 %). Reference error: t_inv against the reference Liberty at the in-ring point, held-out n.
- `ring.worst_err_fit_heldout`: worst held-out |error| (the 2b bound, for comparison; the mission bounds 2b). Reference error: t_inv against the reference Liberty at the in-ring point, held-out n.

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

`out/chain.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| chain leakage per stage | `chain.leak_lib_rel_err` | 0.0002425 | \|x\| <= 0.05 | pass | 0.02 % |
| chain P_dyn | `chain.pdyn_lib_rel_err` | 0.003632 | \|x\| <= 0.05 | pass | 0.36 % |
| chain P_dyn (OpenSTA) | `chain.pdyn_sta_rel_err` | 0.00363 | \|x\| <= 0.05 | pass | 0.36 % |

- `chain.leak_lib_rel_err`: signed error; |error| <= 5 % (the mission's bound against transistor-level runs). Reference error: reference Liberty's leakage_power in the chain's states against ngspice.
- `chain.pdyn_lib_rel_err`: signed error; |error| <= 5 % (the mission's bound against transistor-level runs). Reference error: reference Liberty's internal power + C V^2 against ngspice's P_tot - P_leak.
- `chain.pdyn_sta_rel_err`: signed error; |error| <= 5 % (issue 4: OpenSTA's report_power). Reference error: OpenSTA's report_power on the reference Liberty against ngspice's P_tot - P_leak.

| quantity | ngspice | reference Liberty | err |
|---|---|---|---|
| leakage per stage, W | 7.477e-12 | 7.479e-12 | +0.02 % |
| P_dyn of the inverters, W | 0.0001883 | 0.000189 | +0.36 % |
| P_dyn, OpenSTA report_power, W | 0.0001883 | 0.000189 | +0.36 % |

## Random sampling (reports/sampling_tt.md)

`out/sampling.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| sampling (error law) | `sampling.worst_rms_ratio` | 0.7921 | in [0.333, 3] | pass | 2.89 % |
| sampling (exceed 3x) | `sampling.exceed_3x_p_value` | 0.03258 | >= 0.01 | pass | 2.89 % |
| sampling (slope) | `sampling.slope` | -0.5062 | in [-0.55, -0.45] | pass | 2.89 % |
| sampling (vs reference) | `sampling.err_vs_reference` | 0.02886 | \|x\| <= 0.05 | pass | 2.89 % |

- `sampling.worst_rms_ratio`: rms error over the repeats / predicted rms sqrt(T Trr / N_s), furthest from 1 over every N_s (mission: within 3x). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain). 5 of 2000 repeats beyond 3x predicted rms, 1.747 expected from the exact binomial tail; per-repeat maximum |error| / predicted rms 3.8 (a probability, not a bound).
- `sampling.exceed_3x_p_value`: two-sided p-value of the repeats beyond 3x predicted rms under their exact binomial distribution. Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain).
- `sampling.slope`: slope of log rms error against log N_s (issue 5: -0.5 +- 0.05). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain).
- `sampling.err_vs_reference`: worst |error| of the sampled Trr, Tff at the largest N_s (issue 5). Reference error: sampled Trr/Tff per element against the reference Liberty (OpenSTA on the chain).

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

`out/beat.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| beat (phase accumulation) | `beat.worst_rel_err` | 0.02151 | <= 0.05 | pass | 2.15 % |

- `beat.worst_rel_err`: worst |error| over every DUT (mission: 5 %). Reference error: DUT delay (mean of rise and fall) against OpenSTA on the two rings.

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

`out/mc.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| mc playback (LVF sigma) | `mc.playback_within_ci` | true | == true | pass | 8.24 % |

- `mc.playback_within_ci`: every playback sigma inside the chi-square interval of the table sigma (issue 7). Reference error: independent Monte Carlo sigma against the LVF table's sigma. 0 of 2 playback points outside the interval.

| cell | arc | table | table sigma ps | playback sigma ps | interval ps | inside |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | cell_rise | 1.165 | 1.261 | [1.005, 1.384] | yes |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | A->Y | cell_fall | 7.496 | 7.887 | [6.465, 8.901] | yes |

100 samples per arc, 8 arc tables; the distributions of sigma/mean per table are in study_mc.png.

## Threshold counting (reports/threshold_tt.md)

`out/threshold.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| threshold sigma | `threshold.agrees` | true | == true | pass | 86.81 % |

- `threshold.agrees`: the Monte Carlo sigma lies inside the interval the chain count sets on the fitted sigma (mission item 7). Reference error: sigma fitted from the count against the Monte Carlo (LVF) prediction. Sigma fit 1.286e-11 s, interval [9.498e-12, 1.99e-11] s, Monte Carlo 6.883e-12 s, true 8.364e-12 s (16 chains x 20 stages).

| chains x stages | sigma fit ps | sigma MC ps | interval ps | agrees | sigma true ps | resolution |
|---|---|---|---|---|---|---|
| 16 x 20 | 12.857 | 6.883 | [9.498, 19.899] | yes | 8.364 | 5.00 % |

## Dies: process and mismatch, the paper's statistics (reports/dies_tt.md)

`out/dies.json`: reused (fresh).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| dies: 2b against each die's reference | `dies.method_err_2b_worst` | 0.01151 | <= 0.05 | pass | 1.15 % |
| dies: 2b against each structure | `dies.worst_err_2b_vs_meas` | 0.01584 | <= 0.05 | pass | 1.58 % |

- `dies.method_err_2b_worst`: worst |error| over the dies of a die's mean 2b reading against the die's own direct per-arc reference (issue 21). Reference error: the die's mean 2b reading against its per-arc reference (process and mismatch). 2a: worst 4.36 %.
- `dies.worst_err_2b_vs_meas`: worst |error| over every structure of every die (the 2b bound). Reference error: 2b with the tt Liberty's gate delay against each structure's measured mean stage delay.

10 dies x 16 structures of 25 stages.

| statistic | dies | paper (36 x 63, 90 nm, 1.0 V) |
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

Recomputed through the project's functions (`chainDelay`, `instrumentResolution`, `stageResolution`, `spreadOf`, `ratioOf`, `tInvFormula`, `stateTimes`):

| figure | recomputed | paper |
|---|---|---|
| 500 stages at 25.1 ps | 12.550 ns | 12.6 ns |
| 0.2 ns resolution on 12.6 ns | 1.59 % | 1.6 % |
| one stage in 200 / in 500 | 0.50 % / 0.20 % | 0.5 % / 0.2 % |
| delay (32.5 - 18.2)/18.2 | 78.57 % | 78.6 % |
| dynamic power (132.7 - 68.4)/68.4 | 94.01 % | 94.0 % |
| leakage 210.4/10.8 | 19.48x | 19.5x |

## Plots

`/usr/bin/python3 scripts/plot.py out/` reads only the JSON outputs (ring, chain, sampling, beat, mc, threshold, study) and writes one PNG per method into `out/` (never committed). It needs Debian's matplotlib, installed for /usr/bin/python3; the pyenv `python3` first on PATH lacks it.

- `out/study_ring.png`: ring: histograms of the 2a, 2b and 2c errors over n, chain-mode errors as bars
- `out/study_sampling.png`: sampling: |error|/predicted rms per N_s and DUT, the 3x bound, errors vs reference
- `out/study_beat.png`: beat: error per DUT cell against the 5 % bound
- `out/study_threshold.png`: threshold: count of ones against the clock period with the fitted CDF; sigma fit, MC and interval
- `out/study_mc.png`: mc: sigma/mean per arc table (median, min, max), playback sigma against the interval
- `out/study_rosc_array.png`: rosc array: histograms of t_inv (2a, 2b, measured), P_dyn, P_leak and of the 2a/2b errors over the structures
- `out/study_dies.png`: dies: leakage against delay per die (the paper's Fig. 6 kind), the delay distribution of structures and die means, 2a and 2b per die against its reference
