# Dies: process and mismatch variation at tt_025C_1v80 (request, Priority 2, item 8)

The chip experiment of «Research on a Measurement Circuit for UDSM CMOS
Process Parameter Variation» (Yang, Gao and Yu), section 4, in simulation,
the documented run:

    build/aproscal study --dies 36 --structures 63 --json out/dies36.json --md out/dies36.md --work out/study/dies36

36 dies x 63 Rosc/Inv structures (as the paper's 36 chips x 63
structures), each structure 25 stages of lpflow_clkinvkapwr_1 closed by
lpflow_inputiso0p_1 (the project's ring; the paper's 500 stages would cost
about 400x more per structure, README). Wall time 19 min 38 s on 6 cores
(`APROSCAL_JOBS=6`), 110 CPU-minutes of ngspice, with the ring decks at
trtol 1 (they now run at trtol 3: t_c moves by 0.02 % of itself, README).
CI runs 10 x 16 (its figures are in `out/dies.json`; the gate holds 2b per
die and per structure to 5 %: 1.15 % and 1.58 % on the last fresh-clone
run).

## What it says

- **Ranking as in the paper, sizes not.** Delay spread 21.5 %, P_dyn spread
  24.0 %, leakage max/min 1.30x, against the paper's 78.6 %, 94.0 % and
  19.5x. Delay and dynamic power move together (one draw of L, W, Vth and
  tox moves both); leakage does not rank above them here, because the
  structure's leakage is mostly the wells' junction current (VPB: 141.5 of
  ~200 pW), which the process statistics barely move (1.11x); the channel
  leakage alone (KAPWR) spreads 2.15x, the enable gate's VPWR 4.5x.
- **Die-to-die dominates.** 3.15 % die-to-die sigma of t_inv against
  0.95 % within a die (92 % of the variance between dies); leakage 2.26 %
  against 1.21 %. A shuttle team's readings from one die show about a
  quarter of the spread its dies will show.
- **The corners bound the dies, by far.** Every die lies inside [ff, ss] by
  t_c and by leakage; tt sits at the 22nd percentile of t_c. ss and ff are
  at +23 % and -18 % of the dies' mean t_c, about 7 and 6 die-to-die
  sigmas: the kit's ss/ff sections are much wider than its own process
  statistics.
- **The methods do not change across dies.** 2a reads +3.4 to +4.4 % over
  the die's own direct per-arc reference on every die (the gate's share,
  as at tt), 2b within -1.42 to +1.00 % with the tt library's gate delay:
  a die moves the gate's ~90 ps by a few ps, shared over 25 stages.
- **What the kit's ngspice models do not give.** The `mc` section is not
  a die draw in ngspice (README: its random parameters are drawn at every
  use); this run draws the kit's stated statistics per die itself.

## The draw

Each die draws every parameter of the kit's process statistics (the commented `statistics { process { vary ... } } ` block of models_global.spice) that the ngspice model files define, once, and sets it for all its devices (the die section tt_die, scripts/models); every structure redraws only the kit's mismatch (`setseed`, `reset`). Each structure's deck reads the values back: one draw per die, a new one per die (checked on every structure).

| parameter | distribution | std | nominal |
|---|---|---|---|
| sw_tox_lv_mc | gauss | 3.75e-11 | 0 |
| sw_tox_hv_mc | gauss | 1.25e-10 | 0 |
| sw_polycd | gauss | 1.5e-09 | 0 |
| sw_activecd | gauss | 5e-09 | 0 |
| sw_fox_cap | gauss | 0.0475 | 1 |
| sw_li_cap | lnorm | 0.1 | 1 |
| sw_fox_poly_cap | gauss | 0.0475 | 1 |
| sw_nw_rs_mult | lnorm | 0.12 | 1 |
| sw_pw_rs_mc | gauss | 6.6 % | 1 |
| sw_nldd | gauss | 2.5 % | 1 |
| sw_nsd_pw_cj | gauss | 2.5 % | 0.00135 |
| sw_psd_nw_cj | gauss | 2.5 % | 0.0007408 |
| sw_nw_pw_cj | gauss | 2.5 % | 9e-05 |
| sw_pw_dnw_cj | gauss | 2.5 % | 0.0003824 |
| sw_dnw_sub_cj | gauss | 2.5 % | 7.743e-05 |
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | gauss | 0.006 | 0 |
| sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc | gauss | 0.006 | 0 |
| sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc | gauss | 0.01 | 0 |
| sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc | gauss | 0.006 | 0 |
| sw_vth0_sky130_fd_pr__nfet_g5v0d16v0_mc | gauss | 0.035 | 0 |
| sw_vth0_sky130_fd_pr__nfet_01v8_zvt | gauss | 0.007 | 0 |
| sw_vth0_sky130_fd_pr__pfet_01v8_mc | gauss | 0.009 | 0 |
| sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc | gauss | 0.023 | 0 |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | gauss | 0.009 | 0 |
| sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc | gauss | 0.02 | 0 |
| sw_vth0_sky130_fd_pr__pfet_g5v0d16v0_mc | gauss | 0.03 | 0 |
| sw_cap_mim_ca | gauss | 2.7 % | 2e-15 |
| sw_cap_mim_dw | gauss | 2.4e-08 | 1.5e-07 |
| sw_sky130_fd_pr__res_generic_m1_rs | gauss | 5 % | 0.124 |
| sw_sky130_fd_pr__res_generic_m2_rs | gauss | 5 % | 0.124 |
| sw_sky130_fd_pr__res_generic_m3_rs | gauss | 5 % | 0.046 |
| sw_sky130_fd_pr__res_generic_m4_rs | gauss | 5 % | 0.046 |
| sw_m3_dw | gauss | 1.6e-08 | 0 |
| sw_m4_dw | gauss | 1.6e-08 | 0 |
| sw_rcvia | lnorm | 0.26 | 4.5 |
| sw_rcvia2 | lnorm | 0.21 | 3.41 |
| sw_rcvia3 | lnorm | 0.21 | 3.41 |
| sw_rcvia4 | lnorm | 0.21 | 3.41 |
| sw_rcl1 | lnorm | 0.39 | 9.3 |
| sw_rl1 | gauss | 5 % | 12.3 |
| sw_rnw | gauss | 3.75 % | 1700 |
| sw_rp1 | gauss | 2.5 % | 48.2 |
| sw_rcn | lnorm | 0.9 | 182 |
| sw_rcp1 | lnorm | 0.86 | 145 |
| sw_rdp | gauss | 3.75 % | 197 |
| sw_rdn | gauss | 2.5 % | 120 |
| sw_poly_head_res | gauss | 2.5 % | 1 |
| sw_sky130_fd_pr__res_high_po_rs | gauss | 3.5 % | 325 |
| sw_sky130_fd_pr__res_xhigh_po_rs | gauss | 4 % | 2000 |

Not defined by the ngspice models (not drawn): none.

## The paper's statistics (section 4)

| statistic | ours (D x S structures) | paper (36 chips x 63, 1.0 V) |
|---|---|---|
| delay spread (max - min) / min, t_inv by 2a | 21.49 % | 78.60 % |
| delay spread, measured t_inv | 21.99 % | - |
| P_dyn spread (max - min) / min | 24.01 % | 94.00 % |
| leakage max / min (structure, every rail) | 1.30x | 19.5x |
| leakage max / min (inverters' rails) | 1.30x | - |
| leakage max / min, rail g_vpb (mean 13.3 pW) | 1.15x | - |
| leakage max / min, rail g_vpwr (mean 3.5 pW) | 4.53x | - |
| leakage max / min, rail i_kapwr (mean 45.5 pW) | 2.15x | - |
| leakage max / min, rail i_vpb (mean 141.5 pW) | 1.11x | - |

The numbers are not expected to match (the paper's test chip at 1.0 V against sky130 at 1.8 V, and the kit's statistics, not a fab's); the ranking is the comparison.

## Die-to-die and within-die parts

One-way analysis of variance over the dies (src/mc/ProcessDraw.hh): within-die from the structures of each die, die-to-die from the die means less the within-die part.

| quantity | die-to-die sigma / mean [95 %] | within-die sigma / mean [95 %] | die share of variance |
|---|---|---|---|
| delay_2a | 3.15 % [2.55 %, 4.11 %] | 0.95 % [0.92 %, 0.98 %] | 91.68 % |
| pdyn | 3.66 % [2.97 %, 4.78 %] | 0.99 % [0.96 %, 1.02 %] | 93.20 % |
| leakage | 2.26 % [1.83 %, 2.95 %] | 1.21 % [1.18 %, 1.25 %] | 77.73 % |

## Corners against dies

Our own corner libraries at the dies' temperature and voltage (the kit ships no ss or ff Liberty at 25 C, 1.80 V; these are characterized here from the kit's ss and ff model sections), read by OpenSTA at their pin loads (t_c) and their leakage_power (per stage of the chain), placed among the dies' means.

| corner | Liberty | t_c ps | t_inv (2a) ps | leakage / stage pW | dies below (t_c) | dies below (leakage) |
|---|---|---|---|---|---|---|
| ss_025C_1v80 | out/study/dies36/corners/ss_025C_1v80/aproscal__ss_025C_1v80.lib | 2007.44 | 37.17 | 7.010 | 100.00 % | 0.00 % |
| tt_025C_1v80 | out/tt/aproscal__tt_025C_1v80.lib | 1599.20 | 29.61 | 7.393 | 22.22 % | 30.56 % |
| ff_025C_1v80 | out/study/dies36/corners/ff_025C_1v80/aproscal__ff_025C_1v80.lib | 1340.20 | 24.82 | 8.648 | 0.00 % | 100.00 % |

Dies inside [ff, ss]: 100.00 % by t_c, 100.00 % by leakage.

## The methods under process variation

Each die's mean reading over its structures against its own direct per-arc reference (decks/die_arc.sp: the inverter in the ring's context at the die's draw, mismatch off, the mean of its rise and fall). 2b takes t_gate from the tt Liberty, as a shuttle team would.

| die | reference t_inv ps | 2a ps | 2b ps | 2a err | 2b err | t_c ps | leakage / stage pW |
|---|---|---|---|---|---|---|---|
| 0 | 29.135 | 30.299 | 29.113 | +4.00 % | -0.07 % | 1636.14 | 7.349 |
| 1 | 27.941 | 28.898 | 27.600 | +3.42 % | -1.22 % | 1560.47 | 7.534 |
| 2 | 30.096 | 31.310 | 30.205 | +4.03 % | +0.36 % | 1690.76 | 7.364 |
| 3 | 30.982 | 32.256 | 31.227 | +4.11 % | +0.79 % | 1741.82 | 7.422 |
| 4 | 28.065 | 29.167 | 27.891 | +3.93 % | -0.62 % | 1575.02 | 7.493 |
| 5 | 28.208 | 29.314 | 28.049 | +3.92 % | -0.56 % | 1582.96 | 7.474 |
| 6 | 28.816 | 29.919 | 28.703 | +3.83 % | -0.39 % | 1615.61 | 7.737 |
| 7 | 28.210 | 29.337 | 28.074 | +4.00 % | -0.48 % | 1584.21 | 7.722 |
| 8 | 29.397 | 30.607 | 29.446 | +4.11 % | +0.16 % | 1652.76 | 7.515 |
| 9 | 29.075 | 30.210 | 29.017 | +3.90 % | -0.20 % | 1631.32 | 7.287 |
| 10 | 29.412 | 30.436 | 29.261 | +3.48 % | -0.51 % | 1643.52 | 7.343 |
| 11 | 29.651 | 30.728 | 29.576 | +3.63 % | -0.25 % | 1659.30 | 7.527 |
| 12 | 27.509 | 28.453 | 27.120 | +3.43 % | -1.42 % | 1536.47 | 7.828 |
| 13 | 29.050 | 30.142 | 28.944 | +3.76 % | -0.37 % | 1627.66 | 7.404 |
| 14 | 29.421 | 30.577 | 29.413 | +3.93 % | -0.03 % | 1651.15 | 7.348 |
| 15 | 28.974 | 30.004 | 28.794 | +3.55 % | -0.62 % | 1620.20 | 7.642 |
| 16 | 29.971 | 31.162 | 30.045 | +3.97 % | +0.25 % | 1682.75 | 7.234 |
| 17 | 29.589 | 30.849 | 29.707 | +4.26 % | +0.40 % | 1665.85 | 7.762 |
| 18 | 28.701 | 29.809 | 28.584 | +3.86 % | -0.41 % | 1609.71 | 7.712 |
| 19 | 29.173 | 30.470 | 29.298 | +4.44 % | +0.43 % | 1645.36 | 7.490 |
| 20 | 28.397 | 29.379 | 28.120 | +3.46 % | -0.98 % | 1586.46 | 7.506 |
| 21 | 28.602 | 29.673 | 28.437 | +3.74 % | -0.58 % | 1602.35 | 7.317 |
| 22 | 29.395 | 30.624 | 29.464 | +4.18 % | +0.24 % | 1653.70 | 7.462 |
| 23 | 29.099 | 30.247 | 29.057 | +3.95 % | -0.14 % | 1633.32 | 7.428 |
| 24 | 28.890 | 29.881 | 28.662 | +3.43 % | -0.79 % | 1613.58 | 7.157 |
| 25 | 29.263 | 30.405 | 29.228 | +3.90 % | -0.12 % | 1641.88 | 7.533 |
| 26 | 30.180 | 31.415 | 30.319 | +4.09 % | +0.46 % | 1696.42 | 7.153 |
| 27 | 29.256 | 30.316 | 29.132 | +3.62 % | -0.43 % | 1637.06 | 7.454 |
| 28 | 26.924 | 28.010 | 26.641 | +4.03 % | -1.05 % | 1512.53 | 7.696 |
| 29 | 28.667 | 29.746 | 28.516 | +3.76 % | -0.53 % | 1606.28 | 7.419 |
| 30 | 29.841 | 31.042 | 29.915 | +4.02 % | +0.25 % | 1676.25 | 7.316 |
| 31 | 31.342 | 32.654 | 31.657 | +4.19 % | +1.00 % | 1763.31 | 7.273 |
| 32 | 28.012 | 28.957 | 27.664 | +3.37 % | -1.24 % | 1563.69 | 7.656 |
| 33 | 28.858 | 30.029 | 28.822 | +4.06 % | -0.13 % | 1621.56 | 7.577 |
| 34 | 29.704 | 30.825 | 29.682 | +3.77 % | -0.08 % | 1664.56 | 7.538 |
| 35 | 29.349 | 30.550 | 29.384 | +4.09 % | +0.12 % | 1649.69 | 7.526 |

Worst over dies: 2a 4.44 %, 2b 1.42 %. Worst 2b against a structure's own measured stage delay: 2.01 %.
