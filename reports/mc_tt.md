# Monte Carlo (mismatch, tt_025C_1v80)

Run: `build/aproscal mc --samples 100 --check-samples 20 --json out/mc.json
--md out/mc/mc.md` on the kit-grid library `out/tt/aproscal__tt_025C_1v80.lib`;
it writes `out/mc/aproscal__tt_025C_1v80_lvf.lib` (the nominal tables plus
`ocv_sigma_cell_rise/fall`, `ocv_sigma_rise/fall_transition` for every delay
arc and `ocv_sigma_rise/fall_constraint` for the latch's checks, each
referencing its `lu_table_template`). CPU: ~24 s per sample for the delay
arcs (the latch's enable arc 10 s of it), ~25 s per sample for the timing
checks (a root search per grid point and sample, 5 to 12 rounds), which is why
the checks take 20 samples by default in CI (`--check-samples`, 100 offline).
OpenSTA reads the LVF library with no warning.

100 samples, seeds 1..100, section `tt_mm` (MC_MM_SWITCH=1): per sample and cell one deck holds every delay arc and grid point of the cell under one mismatch draw (`setseed`, one `reset`); each cell takes its own stretch of seeds.

## sigma / mean over the grid, per arc

| cell | arc | table | sigma type | median % | min % | max % | mean shift % |
|---|---|---|---|---:|---:|---:|---:|
| lpflow_clkbufkapwr_2 | A->X | cell_rise | early_and_late | 6.48 | 1.69 | 55.80 | -0.28 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | early_and_late | 1.65 | 1.12 | 3.66 | 0.20 |
| lpflow_clkbufkapwr_2 | A->X | cell_fall | early_and_late | 3.08 | 1.84 | 5.83 | -0.05 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | early_and_late | 3.99 | 0.58 | 5.39 | -0.07 |
| lpflow_clkinvkapwr_1 | A->Y | cell_rise | early_and_late | 1.56 | 1.08 | 16.52 | -0.25 |
| lpflow_clkinvkapwr_1 | A->Y | rise_transition | early_and_late | 1.56 | 0.23 | 4.21 | -0.17 |
| lpflow_clkinvkapwr_1 | A->Y | cell_fall | early_and_late | 7.62 | 6.69 | 208.93 | 1.32 |
| lpflow_clkinvkapwr_1 | A->Y | fall_transition | early_and_late | 5.53 | 0.92 | 7.69 | 1.21 |
| lpflow_clkinvkapwr_4 | A->Y | cell_rise | early_and_late | 0.92 | 0.65 | 10.10 | -0.02 |
| lpflow_clkinvkapwr_4 | A->Y | rise_transition | early_and_late | 0.92 | 0.15 | 2.08 | -0.02 |
| lpflow_clkinvkapwr_4 | A->Y | cell_fall | early_and_late | 3.85 | 3.22 | 960.36 | 0.20 |
| lpflow_clkinvkapwr_4 | A->Y | fall_transition | early_and_late | 1.95 | 0.42 | 3.86 | 0.48 |
| lpflow_clkinvkapwr_8 | A->Y | cell_rise | early_and_late | 0.72 | 0.48 | 7.62 | 0.00 |
| lpflow_clkinvkapwr_8 | A->Y | rise_transition | early_and_late | 0.70 | 0.11 | 1.50 | 0.01 |
| lpflow_clkinvkapwr_8 | A->Y | cell_fall | early_and_late | 2.86 | 2.29 | 145.14 | 0.45 |
| lpflow_clkinvkapwr_8 | A->Y | fall_transition | early_and_late | 1.26 | 0.31 | 2.79 | 0.66 |
| lpflow_inputiso0p_1 | A->X | cell_rise | early_and_late | 4.00 | 1.85 | 45.83 | 0.77 |
| lpflow_inputiso0p_1 | A->X | rise_transition | early_and_late | 1.83 | 0.89 | 2.12 | 0.27 |
| lpflow_inputiso0p_1 | A->X | cell_fall | early_and_late | 3.17 | 2.38 | 5.02 | 0.02 |
| lpflow_inputiso0p_1 | A->X | fall_transition | early_and_late | 3.07 | 1.15 | 4.13 | 0.40 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_rise | early_and_late | 2.46 | 1.66 | 7.04 | 0.23 |
| lpflow_inputiso0p_1 | SLEEP->X | rise_transition | early_and_late | 1.83 | 1.44 | 1.89 | 0.28 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_fall | early_and_late | 4.19 | 2.76 | 68.90 | 0.51 |
| lpflow_inputiso0p_1 | SLEEP->X | fall_transition | early_and_late | 3.16 | 1.73 | 4.13 | 0.46 |
| lpflow_inputiso1n_1 | A->X | cell_rise | early_and_late | 4.86 | 2.22 | 61.42 | -0.14 |
| lpflow_inputiso1n_1 | A->X | rise_transition | early_and_late | 2.24 | 0.72 | 2.29 | -0.02 |
| lpflow_inputiso1n_1 | A->X | cell_fall | early_and_late | 2.64 | 2.29 | 4.83 | 0.49 |
| lpflow_inputiso1n_1 | A->X | fall_transition | early_and_late | 2.27 | 0.79 | 3.68 | 0.52 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_rise | early_and_late | 2.68 | 1.93 | 6.83 | -0.05 |
| lpflow_inputiso1n_1 | SLEEP_B->X | rise_transition | early_and_late | 2.24 | 1.22 | 2.29 | -0.03 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_fall | early_and_late | 3.08 | 2.35 | 45.40 | 0.29 |
| lpflow_inputiso1n_1 | SLEEP_B->X | fall_transition | early_and_late | 2.27 | 1.79 | 3.68 | 0.54 |
| lpflow_inputisolatch_1 | D->Q | cell_rise | early_and_late | 3.70 | 1.79 | 29.31 | 0.47 |
| lpflow_inputisolatch_1 | D->Q | rise_transition | early_and_late | 1.86 | 0.98 | 2.09 | 0.21 |
| lpflow_inputisolatch_1 | D->Q | cell_fall | early_and_late | 2.99 | 2.37 | 3.90 | 0.32 |
| lpflow_inputisolatch_1 | D->Q | fall_transition | early_and_late | 3.04 | 1.56 | 4.18 | 0.38 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_rise | early_and_late | 2.50 | 1.53 | 31.70 | 0.36 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | rise_transition | early_and_late | 1.87 | 1.62 | 2.07 | 0.24 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_fall | early_and_late | 3.87 | 2.90 | 22.97 | 0.62 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | fall_transition | early_and_late | 3.13 | 1.72 | 4.18 | 0.39 |
| lpflow_isobufsrc_4 | A->X | cell_rise | early_and_late | 2.56 | 0.93 | 17.74 | 0.31 |
| lpflow_isobufsrc_4 | A->X | rise_transition | early_and_late | 0.74 | 0.37 | 0.96 | -0.01 |
| lpflow_isobufsrc_4 | A->X | cell_fall | early_and_late | 1.85 | 1.40 | 3.02 | -0.10 |
| lpflow_isobufsrc_4 | A->X | fall_transition | early_and_late | 1.47 | 0.41 | 2.06 | 0.19 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_rise | early_and_late | 0.86 | 0.67 | 3.19 | -0.04 |
| lpflow_isobufsrc_4 | SLEEP->X | rise_transition | early_and_late | 0.71 | 0.11 | 1.67 | -0.02 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_fall | early_and_late | 2.85 | 1.92 | 284.26 | -0.91 |
| lpflow_isobufsrc_4 | SLEEP->X | fall_transition | early_and_late | 0.75 | 0.23 | 2.67 | 0.07 |

## Playback: independent Monte Carlo, 400 samples, other seeds

Each table sigma's chi-square interval (99 degrees of freedom) at 99.15 % per check, 95 % for the family of checks together (Sidak).

| cell | arc | table | slew ns | load pF | table sigma ps | interval ps | playback sigma ps | inside |
|---|---|---|---:|---:|---:|---|---:|---|
| lpflow_clkinvkapwr_1 | A->Y | cell_rise | 0.1225 | 0.009781 | 1.165 | 0.980 .. 1.428 | 1.261 | yes |
| lpflow_clkinvkapwr_1 | A->Y | cell_fall | 0.1225 | 0.009781 | 7.496 | 6.305 .. 9.187 | 7.887 | yes |
| lpflow_isobufsrc_4 | SLEEP->X | cell_rise | 0.1225 | 0.01128 | 0.940 | 0.791 .. 1.153 | 0.843 | yes |
| lpflow_isobufsrc_4 | SLEEP->X | cell_fall | 0.1225 | 0.01128 | 1.896 | 1.595 .. 2.324 | 1.947 | yes |
| lpflow_inputisolatch_1 | D->Q | cell_rise | 0.1225 | 0.009002 | 8.163 | 6.865 .. 10.004 | 8.164 | yes |
| lpflow_inputisolatch_1 | D->Q | cell_fall | 0.1225 | 0.009002 | 9.428 | 7.929 .. 11.554 | 9.279 | yes |

All inside: yes.

Planted fault: ocv_sigma_cell_rise of lpflow_clkinvkapwr_1 A->Y scaled by 1000: playback sigma 1.261 ps against an interval 980.1 .. 1428 ps: caught by value.

## Timing checks of the latch (sigma per grid point, 20 samples)

| check | table | sigma type | median ps | min ps | max ps |
|---|---|---|---:|---:|---:|
| D setup_falling | rise_constraint | early_and_late | 31.206 | 2.981 | 87.872 |
| D setup_falling | fall_constraint | early_and_late | 21.021 | 7.521 | 37.029 |
| D hold_falling | rise_constraint | early_and_late | 31.676 | 2.409 | 89.093 |
| D hold_falling | fall_constraint | early_and_late | 23.525 | 5.331 | 29.298 |
| SLEEP_B min_pulse_width | rise_constraint | early_and_late | 41.068 | 2.645 | 112.875 |

OpenSTA (POCV mode) reads the LVF library silently and times the chain_all path in -> u8/D with a sigma of 8.289 ps (input rising) and 5.495 ps (falling): arrival at quantile 1 less arrival at quantile 0.
