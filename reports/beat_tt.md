# Phase accumulation (request, Priority 1, item 5), tt_025C_1v80

**Since the in-context timing models** (`reports/ccs_tt.md`) the gate's beat reads the CCS library and its reference
is the CCS receiver model: worst **3.75 %** over the 8 DUTs (swapped
clkinvkapwr_4 -3.75 %, _8 -2.24 %; the rest within 2.50 %), and over ring
lengths 11 to 99 and the ss/ff corners in `reports/ccs_tt.md` and
`reports/corners.md`. The load-matched design (`--load-matched`) is there
too. The analysis below is the NLDM library's, which named the cause.

«In-Circuit High-Precision Measurements of Timing Parameters of Standard
Library Cells» (Matkarimov, Paltashev and Churaev), section 2, phase
accumulation between two rings: two ring oscillators that differ in one DUT
cell. One deck per DUT (`decks/beat_two_rings.sp`) holds both rings in one
transient (one ngspice process, models loaded once, a shared enable):
ring A is the ring of the ring method, 11 x `lpflow_clkinvkapwr_1` closed by
`lpflow_inputiso0p_1` (SLEEP = 0 oscillates); ring B is the same ring with
the DUT after inverter 6. Accuracy as in the ring issue (`ringAccuracy`:
reltol 1e-4, 100 ps step).

- Inserted, side input held at its passing level: `clkbufkapwr_2`,
  `inputiso0p_1` (SLEEP = 0), `inputiso1n_1` (SLEEP_B = 1), `isobufsrc_4`
  (SLEEP = 0), `inputisolatch_1` (SLEEP_B = 1, transparent, D -> Q). Non-
  inverting, so the ring still has an odd number of inversions.
- Swapped: `clkinvkapwr_4` and `_8` replace inverter 6. The measured
  quantity is then mean(DUT) - mean(clkinvkapwr_1), each at its own
  in-ring point, and the neighbours' changes.
- `clkinvkapwr_1` would only swap with itself (no beat), so a pair of it is
  inserted (two inverters keep the polarity): t_dut = dT / 4.

**Why dT / 2.** The ring carries one edge at a time. In each period every
cell's output rises once and falls once, so an inserted DUT adds its rise
delay and its fall delay to the period once each: dT = t_rise + t_fall +
(the change of its neighbours' delays), and the mean of rise and fall is
dT / 2. The neighbour terms (the DUT's input load on its driver, its output
slew into the next stage) are in dT; the reference holds them too.

**The beat.** Each ring's phase is its rising-edge index at node 0,
linear between edges. d(t) = phi_A - phi_B is sampled at B's edges; its
whole-turn crossings are T_beat apart and dT = T_A T_B / T_beat (sign from
the direction of d). The phase d(t) is also fitted by least squares
(Eigen). The fit over the whole record and the fit on less than half a turn
(0.27 to 0.48 turn, 1.0 to 6.1 ns of record) agree with the beat within
0.01 ps, and the rms residual of the fit is at most 5e-5 turn. The record
starts after 2 periods of start-up and is sized to 3 turns of the beat
that STA predicts. Because the swapped `_4`'s true dT is 14 % below the
prediction, it gets 2.59 turns and 2 crossings, which is enough.

**Reference.** OpenSTA reads our Liberty (`out/tt/aproscal__tt_025C_1v80.lib`)
on each ring broken at its enable gate (`tcl/beat_dcalc.tcl`). The slew
into the gate is iterated until it equals the last cell's output slew.
t_dut_ref = (T_B,sta - T_A,sta) / (2 copies), where T_sta is the sum of
rise + fall over every cell. **Load:** the Liberty pin capacitances. They
are now the full charge per transition, and the charge measured in the
rings agrees with them: 2.452 / 2.452 fF for a clkinvkapwr_1 input. For the
DUT inputs the measured charge is 0 to 1.3 % below the pin capacitance for
clkbufkapwr_2, `_4`, `_8`, isobufsrc_4 and inputiso0p_1, 1.9 % below for
inputiso1n_1 and 3.7 % below for the latch (1.234 against 1.281 fF). The 0 V probe
sources in front of the inputs integrate the charge over a quarter period
on each side of each edge.

## Results (`build/aproscal beat --json out/beat.json`, APROSCAL_JOBS=3)

| DUT | placement | T_A ps | T_B ps | T_beat ns | crossings | t_dut beat ps | t_dut fit ps | t_dut ref ps | rel_err |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| clkinvkapwr_1 | pair inserted | 813.43 | 930.27 | 6.477 | 3 | 29.21 | 29.21 | 28.51 | +2.45 % |
| clkinvkapwr_4 | swapped | 813.45 | 868.82 | 12.764 | 2 | 27.69 | 27.69 | 32.02 | **-13.53 %** |
| clkinvkapwr_8 | swapped | 813.44 | 963.11 | 5.234 | 2 | 74.84 | 74.84 | 82.45 | **-9.24 %** |
| clkbufkapwr_2 | inserted | 813.44 | 931.17 | 6.434 | 3 | 58.87 | 58.87 | 57.88 | +1.70 % |
| inputiso0p_1 | inserted | 813.44 | 984.57 | 4.680 | 3 | 85.57 | 85.57 | 86.83 | -1.45 % |
| inputiso1n_1 | inserted | 813.44 | 1032.93 | 3.828 | 3 | 109.74 | 109.74 | 110.99 | -1.12 % |
| isobufsrc_4 | inserted | 813.44 | 1001.72 | 4.328 | 3 | 94.14 | 94.14 | 91.98 | +2.35 % |
| inputisolatch_1 | inserted | 813.45 | 1164.94 | 2.696 | 3 | 175.75 | 175.75 | 179.62 | -2.16 % |

- **worst_rel_err 13.53 %: the 5 % bound fails, on the two swapped
  inverters only.** The six inserted DUTs and the clkinvkapwr_1 pair are
  within 2.45 %. Five of them meet the 2 % aim; the clkinvkapwr_1 pair
  (2.45 %) and isobufsrc_4 (2.35 %) miss it. The clkinvkapwr_1 figure is the
  in-ring per-stage offset the ring method also found: 29.20 ps in the ring
  against 28.51 ps from the Liberty.
- Cost: 8 decks, 186.7 ns simulated in total (14 to 41.5 ns per deck).
  137 to 178 s CPU of child processes (ngspice + sta) and 50 to 72 s wall
  on 3 workers, over three runs on the shared machine.
- Simulator accuracy: rerunning the decks at 1 ps step and reltol 1e-6
  changes t_dut by +0.005 % (clkbufkapwr_2) and +0.025 % (clkinvkapwr_4).
  The rings' own period errors (0.01 %) cancel in the difference.

## Why the swapped inverters fail: the reference, not the beat

The error sits in the DUT's driver (the clkinvkapwr_1 before it). The
ngspice probes and STA split the local part of t_dut as follows. For `_4`,
the driver's share is 28.32 ps in ngspice against 32.06 ps in STA, and the
whole local part is 27.42 ps against 32.03 ps. For `_8`, the driver's share
is 67.23 ps against 75.04 ps. The driver's delays in ring B (rise / fall):

| swapped DUT | STA | ngspice in ring | load check: lumped pin cap | load check: DUT as load |
|---|---|---|---|---|
| clkinvkapwr_4 | 56.48 / 64.67 | 60.13 / 54.92 | 56.50 / 64.69 | 56.28 / **51.43** |
| clkinvkapwr_8 | 95.90 / 111.20 | 103.63 / 89.24 | 95.89 / 111.26 | 99.77 / **85.91** |

The load check (`decks/beat_load_check.sp`, run by `beat` for each swapped
DUT) drives the driver with ramps at its in-ring slews. It runs once into a
lumped capacitor equal to the DUT's Liberty pin capacitance and once into
the DUT itself, with the same full charge. Into the capacitor it reproduces
STA within 0.1 %, so the Liberty tables and the lookup are right. Into the
real clkinvkapwr_4 / _8 input, the falling edge is **20 % / 23 % faster**.

The probes show why. Until the input crosses 50 % on a falling edge, a
large inverter's input draws only 6.45 fF of its 8.99 fF (`_4`) and
12.93 fF of 17.81 fF (`_8`). On a rising edge it draws nearly all of it
(8.93 fF, 18.56 fF). A lumped capacitor draws half its charge by 50 %, so
one pin capacitance cannot give both the charge (power) and the 50 % delay
of a large gate load. In a swap, this driver term is the largest part of
t_dut, which is itself a difference (27.7 ps). In absolute terms the error
is -4.3 ps (`_4`) and -7.6 ps (`_8`), 0.5 % and 0.8 % of T_B.

A second reference is written beside the first (`t_dut_ref_mid_swing_load_s`,
not the acceptance). It loads every net with the charge drawn up to the
50 % crossing (mean of both edges) instead of the full charge. That load
fixes `_8` (-0.03 %) but not `_4` (-7.0 %), and it breaks the clkinvkapwr_1
pair (+16 %). No single pin capacitance serves all the rows, so the reference
was not changed. Per-edge receiver capacitances, such as CCS
`receiver_capacitance1/2_rise/fall` in the Liberty, are what the swapped
rows would need. That is a characterizer change, outside this issue.

## Run

```
build/aproscal beat --json out/beat.json [--md out/beat.md] [--duts clkbufkapwr_2,...]
    [--stages 11] [--turns 3] [--skip 2] [--partial-turns 0.5] [--lib ...] [--work out/beat]
```

The command exits 1 while the worst error exceeds 5 %. `out/beat.json` also
records, per row, T_A, T_B, T_beat, the crossings, dT from the beat, from
the fit and direct, the fit on less than one turn, the DUT's own STA and
ngspice delays, the local and driver parts, the load check and every
probe's full and mid-swing charge.
