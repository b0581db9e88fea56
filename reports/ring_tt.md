# Ring oscillator and inverter chain (request, Priority 1, items 2 and 3), tt_025C_1v80

**Since the in-context timing models** (`reports/ccs_tt.md`) the gate's
ring reads the CCS library (`out/tt_ccs`, driver waveform and receiver
capacitances) and its reference is the CCS receiver model: on the refined
CCS library 2b held-out worst **0.52 %**, 2c 0.61 %, 2a measured minus
predicted 0.52 % (pass); the middle stage 29.03 ps against 29.20 ps in the
ring. On the kit-grid CCS library the gate characterizes, 2b 1.28 %, 2c
1.34 %, 2a measured minus predicted 1.26 pp (the gate's run), against the
request's 5 % (request, Acceptance: method 2 with the measured enable-gate
correction, over stage counts not used in calibration). The tables below are the NLDM library's (linear
ramps, pin capacitances), kept for what they show.

Structure of «Research on a Measurement Circuit for UDSM CMOS Process
Parameter Variation» (Yang, Gao and Yu), section 3, Fig. 1 (the Rosc/Inv
circuit, t_inv = t_c/(2(n+2)) by its eq. (2) and (3)): n stages of `lpflow_clkinvkapwr_1`
closed by `lpflow_inputiso0p_1` as the enable gate (X = A & !SLEEP, so
SLEEP = 0 oscillates; the enable pin, its active level and the chain's
static levels are read from the Liberty function string). One deck per n
(`decks/ring_osc.sp`, kit schematic netlists, models loaded once): the
operating point with the enable off is chain mode; the enable then switches
on, one period is skipped as start-up and t_c is measured over the next
whole period (`.measure` on x0 rising). Every pg_pin of the inverters and of
the gate has its own source (KAPWR, VPWR, VPB, ... separate). Accuracy
`reltol 1e-4`, 100 ps step: t_c at n = 11 is 813.476 ps against 813.355 ps
with a 1 ps step and reltol 1e-6 (+0.015 %, `RingSpice` test, bound 0.1 %).

Run (APROSCAL_JOBS=3): `build/aproscal ring --json out/ring.json` (10 rings,
38 s wall, 103 s CPU) and `build/aproscal chain --json out/chain.json`
(n = 51, 9 s). `--inverter clkinvkapwr_4|_8`, `--enable inputiso1n_1|
isobufsrc_4`, `--lib`, `--corner`, `--work`, `--stages`, `--calibration`.

## Reference: the Liberty at the in-ring point

OpenSTA reads our reference Liberty (`out/tt/aproscal__tt_025C_1v80.lib`) on
the ring broken at the gate's data input (`tcl/ring_dcalc.tcl`); the slew
into the gate is iterated until it equals the last stage's output slew.
Over a whole period every stage switches once each way, so
t_c/2 = n t_inv + t_gate holds exactly with t_inv the mean over the stages
of mean(cell_rise, cell_fall) and t_gate = mean(gate rise, fall); a single
half period does not (it holds (n+1)/2 edges of one direction). 2a and 2b
are scored against that stage mean; 2c's slope is what one more stage
adds, so it is scored against the middle stage.

The load each stage sees is measured in the ring: 0 V sources in front of a
middle stage's input and of the gate's data input integrate the charge per
edge over a half period. It is 2.452 fF per edge, 11.5 % above the
Liberty's pin capacitance (2.200 fF), which counts the charge only over the
input ramp of a single characterization point; the window in the ring also
holds the charge drawn while the loaded stage's own output switches
(Miller). The reference uses the measured
load on every net (`set_load -subtract_pin_load`); the figures at the
Liberty's pin capacitances are kept beside them (`pin_cap_reference`).

## Ring (clkinvkapwr_1, inputiso0p_1; calibration n = 11, 27, 55, 99)

| n | set | t_c ps | t_inv ref ps | t_gate ps | 2a err | 2a predicted | 2b err | 2c err | 2b err, pin-cap ref |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 11 | cal | 813.48 | 28.19 | 90.23 | +10.98 % | +9.24 % | +2.07 % | +2.43 % | +10.08 % |
| 15 | held-out | 1047.15 | 28.28 | 90.24 | +8.91 % | +7.01 % | +2.16 % | +2.43 % | +10.10 % |
| 21 | held-out | 1397.61 | 28.34 | 90.24 | +7.19 % | +5.15 % | +2.24 % | +2.43 % | +10.11 % |
| 27 | cal | 1748.06 | 28.38 | 90.24 | +6.19 % | +4.07 % | +2.28 % | +2.43 % | +10.12 % |
| 35 | held-out | 2215.32 | 28.41 | 90.24 | +5.37 % | +3.18 % | +2.31 % | +2.43 % | +10.13 % |
| 45 | held-out | 2799.37 | 28.43 | 90.24 | +4.74 % | +2.50 % | +2.34 % | +2.43 % | +10.13 % |
| 55 | cal | 3383.41 | 28.45 | 90.25 | +4.33 % | +2.06 % | +2.35 % | +2.43 % | +10.13 % |
| 67 | held-out | 4084.27 | 28.46 | 90.25 | +4.00 % | +1.70 % | +2.37 % | +2.43 % | +10.13 % |
| 81 | held-out | 4901.92 | 28.47 | 90.25 | +3.73 % | +1.41 % | +2.38 % | +2.43 % | +10.13 % |
| 99 | cal | 5953.18 | 28.48 | 90.25 | +3.50 % | +1.16 % | +2.38 % | +2.43 % | +10.13 % |

- Held-out worst |error|: **2b 2.38 %** (bound 5 %, request, Acceptance),
  2c 2.43 %. Against the pin-capacitance reference: 2b 10.13 %,
  2c 10.14 % (would fail the 5 % bound).
- Fit (2c): t_inv = 29.20 ps, t_0 = 85.54 ps, rms residual 0.02 ps. The
  middle stage's delay measured directly in the ring is 29.20 ps (rise
  29.84, fall 28.57); the Liberty gives 28.51 ps (rise 27.35, fall 29.67) at
  the same input slew and load. That 2.4 % is the whole residual of 2b and
  2c: the tables were measured with a linear ramp into a fixed capacitor,
  while in the ring a stage is driven by its neighbour's waveform and its
  load is a gate whose charge depends on when the next output switches
  (the rise is 9 % slower than the table, the fall 4 % faster).
- 2a prediction, (t_gate - 2 t_inv)/((n+2) t_inv): measured minus predicted
  is exactly n/(n+2) times the 2b error, 1.75 pp at n = 11 rising to 2.34 pp
  at n = 99. Within 2 pp for n = 11 and 15 only; fails for n >= 21 by at
  most 0.34 pp, for the same 2.4 % per-stage reason. (The same error from
  the paper's eq. (2) and (3) written as (t_gate - 2 t_inv)/(2 (n+2) t_inv)
  is the same number when t_gate is the gate's whole rise + fall
  contribution to t_c.)
- Planted fault `ringFormulaWithoutPlusTwoFault` (src/methods/ring/
  RingMath.hh): t_c/(2n) in the 2a check; at n = 11 the measured error is
  31.2 % against a predicted 9.2 %: |diff| 21.9 % > 2 % tolerance, caught
  by value.

## Chain (n = 51, enable off; then oscillating at t_c = 3149.8 ps)

| quantity | ngspice | our Liberty | err | kit Liberty | err |
|---|---:|---:|---:|---:|---:|
| leakage per stage, W | 7.477e-12 | 7.479e-12 | +0.02 % | 1.541e-12 | -79.4 % |
| energy per stage per cycle, J (in-ring load) | 1.163e-14 | 1.168e-14 | +0.38 % | 1.438e-14 | +23.6 % |
| P_dyn of the inverters, W (in-ring load) | 1.884e-4 | 1.891e-4 | +0.38 % | 2.329e-4 | +23.6 % |
| P_dyn, OpenSTA report_power, W (in-ring load) | 1.884e-4 | 1.891e-4 | +0.38 % | | |
| energy per stage per cycle, J (pin capacitance) | 1.163e-14 | 1.086e-14 | -6.61 % | 1.641e-14 | +41.1 % |
| P_dyn, OpenSTA report_power, W (pin capacitance) | 1.884e-4 | 1.804e-4 | -4.21 % | | |

Leakage per stage is the inverter rails' static power over n (KAPWR
1.70 pW, VPB 5.78 pW; the inverters do not use VPWR), against the
Liberty's `when` states weighted by the chain's levels (26 stages at A = 0,
25 at A = 1; the plain state average is 7.56 pW). P_dyn = P_tot - P_leak of
the inverter rails, averaged over one whole period; the gate's own P_dyn
(VPWR) is 6.68 uW. The Liberty energy is internal rise + fall (both
related_pg_pins) at each stage's in-ring slew and load plus C V^2;
`report_power` (`tcl/ring_power.tcl`: a clock of period t_c, every ring net
toggling twice per period) gives the same number. The kit's Liberty is read
only as a comparison: its leakage is 5x lower and its internal power higher.
