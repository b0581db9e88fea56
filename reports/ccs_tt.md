# In-context timing models: CCS, receiver capacitance, driver waveform, tt_025C_1v80

Run: `build/aproscal characterize --corner tt_025C_1v80 --ccs --refine 2
--out out/tt_ccs --name aproscal__tt_025C_1v80_ccs` (8 cells, 13x13 grid,
82 decks): 101 s wall on 8 workers, 430 s of ngspice CPU against 250 s for
the same grid with ramps and no CCS measures. Of one deck's 4.50 s, 0.82 s
are the CCS measures (25 levels x 2 edges x time and current per point)
and 0.56 s the longer windows the driver waveform's tails need (the ramp
deck takes 3.12 s). OpenSTA 3.1 reads the library (4.2 MB) and its kit-grid
subset with no message.

## Formats and how each is measured

How they are measured is in the README (section "CCS, receiver capacitance
and the driver waveform"); the figures:

- **Driver waveform** of `lpflow_clkinvkapwr_1` (`lpflow_clkinvkapwr_1_rise`
  and `_fall`, 13 slews x 19 fractions). The unloaded driver (driving only a
  receiver of its own kind) makes a 21 ps edge; the two grid slews below it
  are its shape scaled; the 1.5 ns row needs 238 fF on the driver's net.
  Its shape is not a ramp: at 10 ps the 0 -> 20 % part takes 3.6 ps and the
  80 -> 100 % part 27 ps (rising) and 38 ps (falling); a ramp spends 3.3 ps
  on each.
- **CCS vectors**: 27 points per vector (25 crossing fractions plus the
  zero-current ends). Integrated by the trapezoid rule over the load, a
  vector reaches each measured fraction within 0.89 % of the swing (worst
  over clkinvkapwr_1's 98 vectors).
- **Receiver capacitance** against the Liberty pin capacitance (the full
  charge of a transition), at 35 ps input slew and 2.4 fF load, fF:

| cell | arc | pin cap | C1 / C2 rise | C1 / C2 fall |
|---|---|---:|---:|---:|
| clkbufkapwr_2 | A->X | 1.709 | 1.604 / 1.575 | 1.277 / 1.594 |
| clkinvkapwr_1 | A->Y | 2.452 | 2.396 / 2.287 | 1.734 / 2.391 |
| clkinvkapwr_4 | A->Y | 8.987 | 8.519 / 9.346 | 6.377 / 9.212 |
| clkinvkapwr_8 | A->Y | 17.981 | 16.963 / 19.555 | 12.728 / 18.948 |
| inputiso0p_1 | A->X | 1.059 | 0.900 / 1.186 | 0.896 / 0.945 |
| inputiso0p_1 | SLEEP->X | 1.090 | 0.894 / 1.196 | 0.891 / 0.962 |
| inputiso1n_1 | A->X | 1.077 | 0.914 / 1.038 | 0.891 / 0.951 |
| inputiso1n_1 | SLEEP_B->X | 1.090 | 0.894 / 1.192 | 0.891 / 0.964 |
| inputisolatch_1 | D->Q | 1.282 | 1.165 / 1.386 | 1.038 / 1.222 |
| inputisolatch_1 | SLEEP_B->Q rising_edge | 1.236 | 1.065 / 1.229 | (rising only) |
| isobufsrc_4 | A->X | 2.057 | 1.869 / 1.815 | 1.616 / 1.852 |
| isobufsrc_4 | SLEEP->X | 8.104 | 7.251 / 8.169 | 6.379 / 7.404 |

  The large inverters' falling-input C1 is what the beat report found in
  the rings (6.45 of 8.99 fF for `_4`, 12.93 of 17.81 fF for `_8`, drawn
  before the 50 % point). For clkinvkapwr_1 a hand-built chain measured
  1.72 fF (falling) and 2.30 fF (rising) before 50 %, and
  2.35 / 2.36 fF from 50 % to 80 %.

## Why both ingredients: one stage of the ring, measured

clkinvkapwr_1 driven by clkinvkapwr_1 and driving clkinvkapwr_1 (a chain
in ngspice, 20.8-21.3 ps input slews): fall / rise delay 28.54 / 29.75 ps.
The same stage:

| input | load | fall / rise ps |
|---|---|---:|
| linear ramp, same 20-80 % slew | lumped 2.452 fF (full charge) | 30.18 / 27.35 |
| linear ramp | the real next stage | 25.97 / 26.55 |
| the real waveform (PWL copy) | lumped 2.452 fF | 32.92 / 30.47 |
| the real waveform (PWL copy) | lumped C1 (1.72 / 2.30 fF) | **28.55 / 29.71** |
| a lumped-load driver's shape at the same slew | lumped C1 | 28.62 / 28.65 |

The ramp makes the stage 9-10 % fast, the lumped full charge 5-14 % slow;
in the NLDM library they cancel to the 2.4 % the ring method saw. A
waveform shape and the charge drawn before the 50 % point give the stage
within 0.2 %. The shape must be a driver loaded by a gate (its Miller
kick), not by a capacitor (last row: -3.7 % on the rise), which is why the
sweep's driver carries a receiver of its own kind.

How much each ingredient removes, per arc, in the rings (the beat command's
probes: each DUT's own delay in ring B, driven by clkinvkapwr_1 and driving
clkinvkapwr_1; reference against ngspice, mean of rise and fall):

| arc | ngspice ps | NLDM ramp, pin cap (OpenSTA) | CCS receiver, ramp tables | CCS receiver, driver waveform |
|---|---:|---:|---:|---:|
| clkinvkapwr_1 A->Y | 29.20 | -2.4 % | -13.4 % | **-0.6 %** |
| clkinvkapwr_4 A->Y | 31.06 | -3.3 % | -7.3 % | -3.9 % |
| clkinvkapwr_8 A->Y | 36.90 | -4.0 % | -4.1 % | -3.1 % |
| clkbufkapwr_2 A->X | 64.15 | -2.9 % | -6.4 % | +0.6 % |
| inputiso0p_1 A->X | 90.15 | +0.1 % | -2.5 % | +0.9 % |
| inputiso1n_1 A->X | 111.95 | +0.2 % | -2.8 % | +0.1 % |
| isobufsrc_4 A->X | 93.29 | -2.8 % | -4.7 % | +0.8 % |
| inputisolatch_1 D->Q | 172.47 | +1.1 % | -1.4 % | +0.1 % |
| clkinvkapwr_1 driving clkinvkapwr_4 | 57.53 | +5.3 % | -7.8 % | +1.4 % |
| clkinvkapwr_1 driving clkinvkapwr_8 | 96.43 | +7.4 % | -4.9 % | +0.9 % |

The receiver model with ramp-driven tables is worse than plain NLDM on
every arc: the driver waveform is the larger term. The large inverters'
own delays keep 3-4 %: their input waveform (clkinvkapwr_1 into a 6-13 fF
Miller-loaded gate) differs in shape from the library's, which was
measured with clkinvkapwr_1 driving clkinvkapwr_1 plus a capacitor.

## Validation with real wires

`build/aproscal validate --lib out/tt_ccs/aproscal__tt_025C_1v80_ccs.lib
--delay-calc ccs_ceff` (83 s, 4 workers): OpenSTA reads Liberty, SPEF and
SDF with no warning; inputs are driven by the library's own driver waveform
in ngspice.

- Off-grid worst **3.67 %** (isobufsrc_4 SLEEP->X cell_fall at 1.217 ns,
  1.09 fF; on a lumped load `ccs_ceff` is OpenSTA's NLDM calculation).
- Timed paths, worst **4.32 %** (chain_all, lumped wires).
- RC paths (`tests/cases/rc_chain.v`, all 8 cells on one path; wires on
  met1/met2 at the kit tech LEF's 0.893 ohm/um and 0.085 / 0.078 fF/um,
  one pi section per 100 um, the same R and C in the SPEF and the deck;
  lengths 50 to 2000 um, net n3 branching to 3 sinks over 1327, 75 and
  171 um), worst over 6 paths per delay calculator:

| library | dmp_ceff_elmore | dmp_ceff_two_pole | ccs_ceff | prima | arnoldi |
|---|---:|---:|---:|---:|---:|
| NLDM, ramps (`out/tt_r2`) | 3.63 % | 7.19 % | 3.63 % | 3.63 % | 5.56 % |
| CCS, driver waveform (`out/tt_ccs`) | 2.03 % | 1.03 % | **1.25 %** | 14.96 % | 11.37 % |

The acceptance's own command characterizes on the kit's grid (no
`--refine`). That library (`out/tt_ccs_kit`, the same points) under
`ccs_ceff`: paths 3.66 %, RC paths 0.65 %, but off-grid **10.75 %**
(isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF): the bilinear
interpolation between the kit's 7x7 points that keeps the ramp kit-grid
library at 13.6 % (`UNMET.md`, request, CI: points the fit never saw). The
refined grid is what meets 5 %.

On the NLDM library `ccs_ceff` and `prima` have no CCS data and give the
`dmp_ceff_elmore` numbers. On the CCS library `prima` and `arnoldi` are 11-15
% slow on the RC paths; why was not measured (both stamp the Liberty pin
capacitance and simulate the driver from the CCS vectors; `ccs_ceff` meets
the bound and is the calculator the gate holds).

## The methods on the CCS library

References: the CCS receiver model (`src/sta/InContext.hh`) on each ring;
OpenSTA's NLDM on the same library at its pin capacitances beside it (on a
driver-waveform library that is the wrong pairing, shown for the size of
the load term).

- **Ring** (`out/ring.json`): 2b held-out worst **0.52 %** (was 2.38 % on
  the NLDM library), 2c 0.61 %, 2a measured minus predicted 0.52 % (pass;
  was 2.34 %). The middle stage: 29.03 ps from the model, 29.20 ps in the
  ring. The same library at its pin capacitances through OpenSTA: 2b 11.4 %.
- **Beat** (n = 11, 3 turns; `out/beat.json`): worst **3.75 %** (was
  13.53 %):

| DUT | placement | t_dut beat ps | ref ps | err | NLDM ramp library (before) |
|---|---|---:|---:|---:|---:|
| clkinvkapwr_1 | pair inserted | 29.21 | 29.03 | +0.63 % | +2.45 % |
| clkinvkapwr_4 | swapped | 27.69 | 28.77 | -3.75 % | -13.53 % |
| clkinvkapwr_8 | swapped | 74.84 | 76.55 | -2.24 % | -9.24 % |
| clkbufkapwr_2 | inserted | 58.87 | 60.15 | -2.14 % | +1.70 % |
| inputiso0p_1 | inserted | 85.57 | 87.76 | -2.50 % | -1.45 % |
| inputiso1n_1 | inserted | 109.74 | 111.12 | -1.24 % | -1.12 % |
| isobufsrc_4 | inserted | 94.14 | 96.15 | -2.09 % | +2.35 % |
| inputisolatch_1 | inserted | 175.75 | 178.32 | -1.44 % | -2.16 % |

  The 2 % aim is missed on five DUTs; every inserted DUT's reference is
  1.2-2.5 % above the beat, although the DUT's own delay agrees within
  0.9 % and its driver within 1.6 %: the rest sits in the cells after it.
  Not tuned.
- **On the kit's grid** (the gate's CCS library, `--ccs --no-checks`, the
  same points every second one): ring 2b held-out worst 1.25 %, 2c 1.32 %,
  2a prediction 1.24 %; beat worst 2.15 % (clkinvkapwr_8 -2.15 %, _4
  -2.00 %, clkinvkapwr_1 pair +1.34 %, the rest within 1.85 %). The refined
  library's tables are the more accurate ones (its off-grid playback is
  the one that meets 5 %); the kit grid's bilinear interpolation moves the
  ring's middle stage by -0.7 % (28.82 against 29.03 ps) and the beat rows
  by up to 1.75 pp, seven of eight towards the simulation: the better
  beat worst on the coarse grid is interpolation, not a better model.
- **Load-matched design** (`beat --load-matched`: the DUT's driver carries
  the DUT and the ring inverter in both rings, one a dummy with its output
  open): the inserted DUTs fall to within 1.74 % (clkbufkapwr_2 +1.74 %,
  the isolation cells and the latch within 0.81 %), the pair +0.63 %. The
  swapped inverters' quantity becomes the difference DUT minus inverter
  at the same slow input (-23.7 ps for `_4`, -39.5 ps for `_8`): the
  reference is 1.9 / 5.5 ps off, +8.6 % / +16.3 % of that difference; the
  error sits in ring A's inverter behind the dummy-loaded node, whose slow
  input edge has a shape the library's waveform does not have.

## Beat over ring lengths (tt, refined CCS library)

`build/aproscal beat --lib out/tt_ccs/aproscal__tt_025C_1v80_ccs.lib
--stages 11,21,51,99 --turns 0.1` (no length is tuned on; the reference
has no free parameter). A ring's beat period grows as n^2 and a deck's cost
per simulated ns as n, so 3 turns at n = 99 would cost ~600 ns of two
100-stage rings per DUT; under 2 turns the phase fit over the record is the
reading (it agrees with the whole-turn crossings within 0.01 ps where both
exist, `reports/beat_tt.md`), over at least 10 periods:

| DUT | n = 11 | n = 21 | n = 51 | n = 99 |
|---|---:|---:|---:|---:|
| clkinvkapwr_1 | +0.63 % | +0.63 % | +0.64 % | +0.64 % |
| clkinvkapwr_4 | -3.76 % | -3.77 % | -3.76 % | -3.74 % |
| clkinvkapwr_8 | -2.24 % | -2.21 % | -2.22 % | -2.22 % |
| clkbufkapwr_2 | -2.13 % | -2.15 % | -2.16 % | -2.15 % |
| inputiso0p_1 | -2.50 % | -2.45 % | -2.40 % | -2.34 % |
| inputiso1n_1 | -1.24 % | -1.16 % | -1.03 % | -0.95 % |
| isobufsrc_4 | -2.09 % | -2.10 % | -2.10 % | -2.12 % |
| inputisolatch_1 | -1.44 % | -1.31 % | -1.19 % | -1.09 % |
| worst | 3.76 % | 3.77 % | 3.76 % | 3.74 % |
| wall s (4 workers) | 108 | 184 | 767 | 2496 |

Each DUT's error is the same at every length within 0.4 pp: the DUT's
neighbourhood is the same; only the count of ring inverters changes.
Worst over all lengths and DUTs **3.77 %** (bound 5 %; the 2 % aim missed
by the swapped clkinvkapwr_4 and the inserted clkbufkapwr_2, inputiso0p_1
and isobufsrc_4).

## Corners (item 6)

Every corner of `characterize --corner all` has a CCS library of its own
(`--ccs --no-checks`, the kit's grid, the driver waveform measured at the
corner) and the ring and the beat ran on each (`aproscal corners methods`;
table and commands in `reports/corners.md`):

- ring 2b held-out worst over the 20 corners **1.87 %** (ff_n40C_1v95;
  tt 1.25 %), 2c within 1.90 %;
- beat worst 2.15 % at tt, 3.33 % at ss_125C_1v40, 2.02 % at
  ff_n40C_1v95, at most 4.31 % at 16 of the 20 corners; 7.7-10.5 % at the
  four ss corners at -40 C and 1.28-1.44 V, on the swapped clkinvkapwr_4
  and _8 only (the inserted DUTs within 2.9 % there).

CI runs tt (the gate's kit-grid CCS library); the corners are the
documented run above.

## The level shifter (the ninth cell)

`build/aproscal corners lsbuf --ccs --out out/lsbuf_ccs` (105 s wall on 4
workers): lpflow_lsbuf_lh_isowell_4 extracted with Magic, characterized at
split supplies (LOWLVPWR 1.2 V, VPWR 1.8 V) on the refined grid with
`output_current_rise/fall` and `receiver_capacitance1/2` on its A->X arc
and the driver waveform of the kit's schematic clkinvkapwr_1
(`--driver-netlist`: the extracted netlist holds the level shifter alone),
scaled to the 1.2 V input swing. OpenSTA reads it with no message; the
off-grid playback, its inputs driven by the same waveform, is within
**0.30 %** of direct runs (A->X fall_transition at 0.80 ns, 12.4 fF), as
the ramp library. The waveform's shape is that of a 1.8 V driver; a driver
in the input's own 1.2 V domain was not measured.
