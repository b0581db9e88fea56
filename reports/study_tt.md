# The study, tt_025C_1v80 (mission item 8)

Written by `aproscal study --json out/study.json` (`src/methods/study/`): it runs each method in order as `aproscal <method>`, or reuses its JSON when fresh (at least as new as the reference Liberty `out/tt/aproscal__tt_025C_1v80.lib`, the aproscal binary and the JSONs the method reads), then the Rosc/Inv array below. `--rerun` runs everything; `--reuse-stale` renders from whatever JSON is present.

Every verdict reads the method's own JSON (its report is under `reports/`); nothing is re-measured. Errors are against the reference (mission item 1: our ngspice-characterized Liberty, read through OpenSTA at each method's own operating point).

## Verdicts

Each verdict is `figure op bound`: the figure is the top-level key that the id names (`<JSON stem>.<key>`) in that method's JSON, and pass is computed from figure, op and bound alone. The last column is the method's worst relative error against its reference, shown beside the verdict, not checked by it.

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| ring 2a (paper's formula) | `ring.worst_formula_prediction_diff` | 0.02335 | <= 0.02 | **FAIL** | 10.95 % |
| ring 2b (gate-corrected) | `ring.worst_err_gate_corrected_heldout` | 0.02374 | <= 0.05 | pass | 2.37 % |
| ring 2c (fit) | `ring.worst_err_fit_heldout` | 0.02426 | <= 0.05 | pass | 2.43 % |
| chain leakage per stage | `chain.leak_lib_rel_err` | 0.0002425 | \|x\| <= 0.05 | pass | 0.02 % |
| chain P_dyn | `chain.pdyn_lib_rel_err` | 0.003771 | \|x\| <= 0.05 | pass | 0.38 % |
| chain P_dyn (OpenSTA) | `chain.pdyn_sta_rel_err` | 0.00377 | \|x\| <= 0.05 | pass | 0.38 % |
| sampling (error law) | `sampling.worst_rms_ratio` | 0.7921 | in [0.333, 3] | pass | 2.89 % |
| sampling (exceed 3x) | `sampling.exceed_3x_p_value` | 0.03258 | >= 0.01 | pass | 2.89 % |
| sampling (slope) | `sampling.slope` | -0.5062 | in [-0.55, -0.45] | pass | 2.89 % |
| sampling (vs reference) | `sampling.err_vs_reference` | 0.02886 | \|x\| <= 0.05 | pass | 2.89 % |
| beat (phase accumulation) | `beat.worst_rel_err` | 0.1353 | <= 0.05 | **FAIL** | 13.53 % |
| mc playback (LVF sigma) | `mc.playback_within_ci` | true | == true | pass | 8.24 % |
| threshold sigma | `threshold.agrees` | false | == true | **FAIL** | 78.08 % |
| rosc array 2b under mismatch | `rosc_array.worst_err_2b_vs_meas` | 0.009945 | <= 0.05 | pass | 0.99 % |

| step | JSON | status | exit | seconds |
|---|---|---|---|---|
| ring | `out/ring.json` | reused | 0 | 0 |
| chain | `out/chain.json` | reused | 0 | 0 |
| sampling | `out/sampling.json` | reused | 0 | 0 |
| beat | `out/beat.json` | reused | 0 | 0 |
| mc | `out/mc.json` | reused | 0 | 0 |
| threshold | `out/threshold.json` | reused | 0 | 0 |
| array | `out/study/rosc_array.json` | reused | 0 | 0 |

## Ring oscillator, 2a / 2b / 2c (reports/ring_tt.md)

`out/ring.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| ring 2a (paper's formula) | `ring.worst_formula_prediction_diff` | 0.02335 | <= 0.02 | **FAIL** | 10.95 % |
| ring 2b (gate-corrected) | `ring.worst_err_gate_corrected_heldout` | 0.02374 | <= 0.05 | pass | 2.37 % |
| ring 2c (fit) | `ring.worst_err_fit_heldout` | 0.02426 | <= 0.05 | pass | 2.43 % |

- `ring.worst_formula_prediction_diff`: |measured - predicted| 2a error, worst over n (issue 4: formula_prediction_tolerance). Reference error: t_inv against the reference Liberty at the in-ring point, every n. The formula's own bias is the gate's share, (t_gate - 2 t_inv)/((n + 2) t_inv); it carries no error bound of its own.
- `ring.worst_err_gate_corrected_heldout`: worst held-out |error| (mission: 5 %). Reference error: t_inv against the reference Liberty at the in-ring point, held-out n.
- `ring.worst_err_fit_heldout`: worst held-out |error| (the 2b bound, for comparison; the mission bounds 2b). Reference error: t_inv against the reference Liberty at the in-ring point, held-out n.

| n | set | 2a err | 2b err | 2c err |
|---|---|---|---|---|
| 11 | cal | +10.95 % | +2.03 % | +2.43 % |
| 15 | held-out | +8.90 % | +2.14 % | +2.43 % |
| 21 | held-out | +7.18 % | +2.22 % | +2.43 % |
| 27 | cal | +6.18 % | +2.27 % | +2.43 % |
| 35 | held-out | +5.36 % | +2.31 % | +2.43 % |
| 45 | held-out | +4.73 % | +2.33 % | +2.43 % |
| 55 | cal | +4.33 % | +2.35 % | +2.43 % |
| 67 | held-out | +3.99 % | +2.36 % | +2.43 % |
| 81 | held-out | +3.73 % | +2.37 % | +2.43 % |
| 99 | cal | +3.49 % | +2.38 % | +2.43 % |

## Chain mode: leakage and P_dyn (reports/ring_tt.md)

`out/chain.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| chain leakage per stage | `chain.leak_lib_rel_err` | 0.0002425 | \|x\| <= 0.05 | pass | 0.02 % |
| chain P_dyn | `chain.pdyn_lib_rel_err` | 0.003771 | \|x\| <= 0.05 | pass | 0.38 % |
| chain P_dyn (OpenSTA) | `chain.pdyn_sta_rel_err` | 0.00377 | \|x\| <= 0.05 | pass | 0.38 % |

- `chain.leak_lib_rel_err`: signed error; |error| <= 5 % (the mission's bound against transistor-level runs). Reference error: reference Liberty's leakage_power in the chain's states against ngspice.
- `chain.pdyn_lib_rel_err`: signed error; |error| <= 5 % (the mission's bound against transistor-level runs). Reference error: reference Liberty's internal power + C V^2 against ngspice's P_tot - P_leak.
- `chain.pdyn_sta_rel_err`: signed error; |error| <= 5 % (issue 4: OpenSTA's report_power). Reference error: OpenSTA's report_power on the reference Liberty against ngspice's P_tot - P_leak.

| quantity | ngspice | reference Liberty | err |
|---|---|---|---|
| leakage per stage, W | 7.477e-12 | 7.479e-12 | +0.02 % |
| P_dyn of the inverters, W | 0.0001884 | 0.0001891 | +0.38 % |
| P_dyn, OpenSTA report_power, W | 0.0001884 | 0.0001891 | +0.38 % |

## Random sampling (reports/sampling_tt.md)

`out/sampling.json`: reused (stale; --reuse-stale).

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

`out/beat.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| beat (phase accumulation) | `beat.worst_rel_err` | 0.1353 | <= 0.05 | **FAIL** | 13.53 % |

- `beat.worst_rel_err`: worst |error| over every DUT (mission: 5 %). Reference error: DUT delay (mean of rise and fall) against OpenSTA on the two rings. Beyond 5 %: sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -13.53 %, sky130_fd_sc_hd__lpflow_clkinvkapwr_8 -9.24 %.

| DUT | placement | t_dut beat ps | t_dut ref ps | err |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | inserted pair | 29.21 | 28.51 | +2.45 % |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | swapped | 27.69 | 32.02 | -13.53 % |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | swapped | 74.84 | 82.45 | -9.24 % |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | inserted | 58.87 | 57.88 | +1.70 % |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | inserted | 85.57 | 86.83 | -1.45 % |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | inserted | 109.74 | 110.99 | -1.12 % |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | inserted | 94.14 | 91.98 | +2.35 % |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | inserted | 175.75 | 179.62 | -2.16 % |

## Monte Carlo and LVF playback (reports/mc_tt.md)

`out/mc.json`: reused (stale; --reuse-stale).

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

`out/threshold.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| threshold sigma | `threshold.agrees` | false | == true | **FAIL** | 78.08 % |

- `threshold.agrees`: the Monte Carlo sigma lies inside the interval the chain count sets on the fitted sigma (mission item 7). Reference error: sigma fitted from the count against the Monte Carlo (LVF) prediction. Sigma fit 1.225e-11 s, interval [9.045e-12, 1.895e-11] s, Monte Carlo 6.876e-12 s, true 8.659e-12 s (16 chains x 20 stages).

| chains x stages | sigma fit ps | sigma MC ps | interval ps | agrees | sigma true ps | resolution |
|---|---|---|---|---|---|---|
| 16 x 20 | 12.245 | 6.876 | [9.045, 18.952] | **no** | 8.659 | 5.00 % |

## Rosc/Inv array under mismatch: the paper's statistics

`out/study/rosc_array.json`: reused (stale; --reuse-stale).

| check | id | figure | want | verdict | worst rel. error vs reference (not the checked figure) |
|---|---|---|---|---|---|
| rosc array 2b under mismatch | `rosc_array.worst_err_2b_vs_meas` | 0.009945 | <= 0.05 | pass | 0.99 % |

- `rosc_array.worst_err_2b_vs_meas`: worst |error| over the structures (the 2b bound). Reference error: 2b with the Liberty's nominal gate delay against each structure's measured mean stage delay. 2a: worst 4.89 % (the formula's gate-share bias).

The array of seed paper 000, Fig. 2, as 100 structures of 25 `sky130_fd_sc_hd__lpflow_clkinvkapwr_1` stages closed by `sky130_fd_sc_hd__lpflow_inputiso0p_1` (the ring method's structure; odd n because the enable gate does not invert, so the formula's n + 2 counts the gate as two inverters). Models: section `tt_mm`; structure k draws its own mismatch with `setseed 1 + k` and `reset` (`decks/study_rosc.sp`, 5 structures per deck). Each is measured in chain mode (the enable off: the static operating point's rail currents, the DC state a long settling run converges to; the chain is never switched before it, so no pumped stack node needs LeakageChar's 1 ms) and oscillating (one whole period between the first two data-driven edges of the gate output, rail power over it, the gate's own in-ring delay). P_dyn = P_tot - P_leak (the paper's eq. 1).

- Delay: 2a = t_c/(2(n+2)); 2b = (t_c/2 - t_gate)/n with the reference Liberty's gate delay at the nominal ring's in-ring point (90.24 ps); measured = (t_c/2 - t_gate,measured)/n, each structure's exact mean stage delay. Nominal ring (no mismatch): t_c 1631.24 ps, reference t_inv 28.37 ps; array mean measured t_inv 29.06 ps.
- 2a and 2b against each structure's measured t_inv: worst 4.89 % (2a: the gate's share, a bias) and 0.99 % (2b: the gate's own mismatch).
- **The paper's statistics, measured: delay spread 6.20 % (2a; 2b 7.01 %, measured 6.25 %), dynamic power spread 6.66 %, leakage max/min 1.039x** against the paper's 78.6 %, 94.0 % and 19.5x.
- Why so much smaller: the mismatch models vary each transistor independently, and a structure's t_inv, P_dyn and P_leak are sums over its stages, so their relative sigma falls as 1/sqrt(n). For normal values the expected (max - min)/min of 100 draws is about 5.015 relative sigmas (the expected range of 100 standard normals): measured t_inv sigma 1.02 % gives 5.13 % expected against the 6.25 % measured. The paper's figures come from 36 chips of a 90 nm process at 1.0 V: they hold die-to-die process variation (and the spread of 36 x 63 structures), which `tt_mm` leaves out by design. The kit's `mc` section (`--section mc`, MC_PR_SWITCH) does not supply it in ngspice either: its AGAUSS parameters are drawn per device instance too, so a `--section mc` array's per-rail leakage sigmas also fall as 1/sqrt(instances) (compare the single gate's rails with the inverters' in its JSON). A die-to-die spread would need one shared offset per structure, e.g. the process corners.
- Cost: 292 s of ngspice CPU for the array, 145 s wall (APROSCAL_JOBS workers).


| quantity | mean | min | max | sigma | (max-min)/min | max/min | paper (500 stages, 90 nm) |
|---|---|---|---|---|---|---|---|
| t_inv 2a, ps | 30.26 | 29.2 | 31.01 | 0.293 ps (0.97 %) | 6.20 % | 1.062 | 25.1 [18.2, 32.5]: 78.6 % |
| t_inv 2b, ps | 29.07 | 27.92 | 29.88 | 0.316 ps (1.09 %) | 7.01 % | 1.070 |  |
| t_inv measured, ps | 29.06 | 28.2 | 29.96 | 0.297 ps (1.02 %) | 6.25 % | 1.062 |  |
| t_gate measured, ps | 90.51 | 83.31 | 97.57 | 2.23 ps (2.46 %) | 17.12 % | 1.171 |  |
| P_dyn structure, uW | 189.3 | 184.4 | 196.7 | 1.93 uW (1.02 %) | 6.66 % | 1.067 | 94.2 [68.4, 132.7]: 94.0 % |
| P_dyn inverters, uW | 176.3 | 171.8 | 183.1 | 1.78 uW (1.01 %) | 6.61 % | 1.066 |  |
| P_leak structure, pW | 203.1 | 201.3 | 209 | 1.3 pW (0.64 %) | 3.86 % | 1.039 | 24.5 [10.8, 210.4] uW: 19.5x |
| P_leak inverters, pW | 186.4 | 184.7 | 192.4 | 1.2 pW (0.64 %) | 4.17 % | 1.042 |  |
| P_leak rail g_vpb, pW | 13.26 | 13.26 | 13.26 | 1.3e-14 pW (0.00 %) | 0.00 % | 1.000 |  |
| P_leak rail g_vpwr, pW | 3.467 | 3.269 | 6.21 | 0.425 pW (12.25 %) | 89.93 % | 1.899 |  |
| P_leak rail i_kapwr, pW | 44.83 | 43.2 | 50.9 | 1.2 pW (2.67 %) | 17.82 % | 1.178 |  |
| P_leak rail i_vpb, pW | 141.5 | 141.5 | 141.5 | 8.24e-05 pW (0.00 %) | 0.00 % | 1.000 |  |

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
