# Cells beyond the lpflow set: seven families (a first step beyond the request's cell set), tt_025C_1v80

`build/aproscal characterize --cells inv_1,buf_1,nand2_1,nor2_1,nand3_1,nor3_1,nand4_1,and2_1,or2_1,and3_1,a21oi_1,a21o_1,o21ai_0,o21a_1,a22oi_1,a22o_1,a211oi_1,o211ai_1,a31oi_1,o31ai_1,a32o_1,a2bb2o_1,o2bb2a_1,mux2_1,mux2i_1,mux4_1,xor2_1,xnor2_1,xor3_1,maj3_1,fa_1,ha_1,clkinv_1,dlygate4sd1_1,conb_1,dlxtp_1 --out out/families`
(schematic netlists, the kit's grids): 36 cells, 1026 decks, 53 minutes of
ngspice CPU, 901 s wall on 4 workers shared with other runs. OpenSTA reads
the Liberty with no message. Every number is from our runs; the kit's
Liberty gave the function strings, grids and conventions and is the
reference below.

## What made these cells characterizable

Before this change a21oi_1, mux2_1, xor2_1 and every and-or cell stopped at
the arc check. Two changes to the derivation (`src/char/Arcs.cc`, README
"Several sensitizing states"):

- **Sense split**: an input that is positive in some side states and
  negative in others (xor, xnor, mux's select, the adders) is two arcs, one
  per sense, as the kit writes them; before it was one `non_unate` arc per
  state.
- **Conditional arcs and the default**: where several side states give the
  same sense (a21oi_1's B1->Y: A1A2 = 00, 01, 10), every state is
  characterized as a conditional arc with its `when`, and the unconditional
  default arc is the worst state (largest mean delay over the grid, its
  tables copied). The kit writes one form or the other per cell; the check
  accepts the conditional arcs and defaults it lacks.

Comparison with the kit now matches arcs by sense and by `when` as a
Boolean function (it matched by pins and type only, and by the count of
`when` variables; the lpflow set's median is unchanged, 14.11 %).

## Against the kit, by family

| family | cells | delay tables | median vs kit | default arcs | state spread, median / worst | leakage, ours / kit |
|---|---|---:|---:|---:|---|---|
| inv/buf | inv_1, buf_1, clkinv_1, dlygate4sd1_1, conb_1 | 16 | 13.1 % | 0 | - | 0.9-7.8x (conb_1: 0) |
| nand/nor | nand2_1, nor2_1, nand3_1, nor3_1, nand4_1 | 56 | 10.0 % | 0 | - | 3.2-15.4x |
| and/or | and2_1, or2_1, and3_1 | 28 | 14.5 % | 0 | - | 2.5-6.2x |
| and-or/or-and | a21oi_1, a21o_1, o21ai_0, o21a_1, a22oi_1, a22o_1, a211oi_1, o211ai_1, a31oi_1, o31ai_1, a32o_1, a2bb2o_1, o2bb2a_1 | 196 | 11.1 % | 31 | 24.3 / 54.6 % | 2.0-11.8x |
| mux/xor/maj | mux2_1, mux2i_1, mux4_1, xor2_1, xnor2_1, xor3_1, maj3_1 | 132 | 17.1 % | 21 | 5.4 / 22.1 % | 2.7-10.9x |
| adders | fa_1, ha_1 | 60 | 18.8 % | 9 | 11.9 / 50.7 % | 3.6-5.1x |
| latch | dlxtp_1 | 8 | 16.9 % | 0 | - | 4.6x |

Overall median **14.0 %** over 496 delay tables (bound 25 % for schematic
netlists). The conditional arcs the kit does not list are compared only
through their default. dlxtp_1's checks: setup and hold fall_constraint
within 2.4 % of the table's largest value, rise_constraint and the pulse
width 25-28 %.

- **State spread** ((max - min) / min of the states' delays at the grid's
  middle point): median 11.9 % over the 61 default arcs, worst 54.6 %
  (a31oi_1 B1->Y cell_rise over 7 states: the rising output's pull-up path
  depends on how many of A1..A3 are low). A default arc at the worst state
  is pessimistic by up to that much for the other states; the conditional
  arcs are there for a timer that uses `when`.
- **Schematic against the kit**: the same direction as the lpflow cells
  (faster; the kit's tables carry layout parasitics) and the same size,
  10-19 % by family; the adders and the mux/xor family, whose internal
  nodes are longest, furthest.
- **Leakage** is 2-15x the kit's on every family, the same convention gap as
  on the lpflow cells (the VPB junction current, `reports/reference_tt.md`).
  conb_1 reads exactly 0 W: its schematic ties HI and LO to the rails
  through resistors only, with no transistor and no DC path; the kit gives
  3.2 pW.

## A second batch: 21 more cells

`build/aproscal characterize --cells o22ai_1,a41oi_1,xnor3_1,nor4_1,or4_1,a221oi_1,o221ai_1,a311oi_1,a2111oi_0,o2111ai_1,nand2b_1,nor2b_1,and2b_1,or2b_1,a21boi_0,o21bai_1,a21bo_1,o21ba_1,clkbuf_1,buf_2,inv_2 --out out/families2`
(440 s wall on 8 workers, 43 minutes of ngspice CPU, 690 decks; OpenSTA
silent): median **12.2 %** over 284 delay tables. By cell: 7.1 % (nand2b_1,
o22ai_1) to 17.3 % (and2b_1, or4_1), and xnor3_1 **25.7 %** (the bound
of 25 % is on a library's median; a three-input xor has the longest
internal paths, and xor3_1 in the first batch reads 28.7 %). 33 default arcs; state spread median 22.5 %,
worst 71.6 % (a41oi_1 B1->Y, 15 states). Leakage 2.2-20x the kit's.

Three cells of the batch as first planned were left out, each on a
measured fault of ours (all three since fixed: the third and fourth
batches below):
- and4_1: two leakage states (A&B&!C&D, A&!B&C&D) advance the 1 ms
  settling run by 30 ns to 0.4 us a step; one reached 8 % of its run in
  13 minutes, so the deck's 1800 s limit would have stopped the run;
- o311ai_0: the leakage settling check failed on a VPB current at the
  floor of the simulator's accuracy (8.8e-17 A, then -1.8e-17 A against a
  1e-16 A floor); the check was not widened;
- dlxtn_1 (a latch open low): the kit's `min_pulse_width` on GATE_N has
  only a `fall_constraint` (the low pulse) and the constraint code took
  `rise_constraint` as the pulse-width grid (fixed: the third batch).

## A third batch: complementary outputs and a latch open low

`build/aproscal characterize --cells dfxbp_1,dlxbp_1,dlxbn_1,dlxtn_1 --out out/qn`
(with the timing checks; 216 s wall on 8 workers, 25 minutes of CPU;
OpenSTA silent): median **19.1 %** over 48 delay tables.

- **Q_N** (`IQ_N`): the storage's second output gets its own delay arcs
  (the flop's CLK->Q_N `rising_edge`, the latch's GATE->Q_N edge arc and
  D->Q_N `negative_unate`); the checks stay on Q (`related_output_pin` Q),
  as the kit lists them. Q_N's benches drive the inverted data, so that
  Q_N rises on the first measured edge as Q does (`latchTimeline`'s
  `invert_data`); the other output is left open in every bench.
- **A latch open low** (dlxtn_1, dlxbn_1: enable `!GATE_N`): the one
  pulse-width table is the low pulse, written as `fall_constraint`, the
  kit's form.

| cell | arc | cell_rise / cell_fall median vs kit |
|---|---|---|
| dfxbp_1 | CLK->Q, CLK->Q_N | 28.8 / 36.9 %, 30.7 / 31.7 % |
| dlxbp_1 | GATE->Q, GATE->Q_N; D->Q, D->Q_N | 25.4 / 33.9 %, 28.4 / 28.2 %; 23.3 / 19.2 %, 15.5 / 25.6 % |
| dlxbn_1 | GATE_N->Q, GATE_N->Q_N; D->Q, D->Q_N | 22.7 / 20.7 %, 17.2 / 25.7 %; 23.4 / 19.1 %, 15.4 / 25.5 % |
| dlxtn_1 | GATE_N->Q; D->Q | 22.7 / 20.7 %; 23.4 / 19.2 % |

Checks: setup and hold 2-28 % (the fall_constraint tables within 10 %),
the pulse widths 20-27 %, in line with dfxtp_1 and dlxtp_1. Q_N's arcs sit
as far from the kit as Q's: the storage cells' schematic netlists run
faster than the kit's tables, as the flop's do (`reports/flop_tt.md`).

## A fourth batch: drive strengths, delay cells, and the leakage bench's floor

`build/aproscal characterize --cells inv_4,inv_6,inv_8,inv_12,inv_16,buf_4,buf_6,buf_8,buf_12,buf_16,clkinv_2,clkinv_4,clkinv_8,clkinv_16,clkbuf_2,clkbuf_4,clkbuf_8,clkbuf_16,nand2_2,nand2_4,nand2_8,nor2_2,nor2_4,nor2_8,and2_2,and2_4,or2_2,or2_4,xor2_2,xor2_4,mux2_2,mux2_4,dlygate4sd2_1,dlygate4sd3_1,clkdlybuf4s15_1,clkdlybuf4s18_1,clkdlybuf4s25_1,clkdlybuf4s50_1,dlymetal6s2s_1,dfxtp_2,dfxtp_4,dfxbp_2,dlxtn_2,dlxtn_4,dlxbn_2,and4_1,o311ai_0 --out out/families4`
(with the timing checks; 499 s wall on 8 workers, 55 CPU-minutes, 449
decks; OpenSTA silent): 47 cells, median **15.9 %** over 328 delay tables.

| family | cells | delay tables | median vs kit | cells' medians |
|---|---:|---:|---:|---|
| inv/buf, sizes 4-16 | 10 | 40 | 13.7 % | 7.8 % (inv_4) to 32.7 % (buf_16) |
| clock inv/buf, sizes 2-16 | 8 | 32 | 17.3 % | 7.5 % (clkinv_2) to 30.5 % (clkinv_16) |
| nand/nor/and/or, sizes 2-8, and4_1, o311ai_0 | 12 | 116 | 13.3 % | 7.0 % (nand2_2) to 23.7 % (nor2_8) |
| xor/mux, sizes 2-4 | 4 | 64 | 16.1 % | 12.3 % (mux2_4) to 26.4 % (xor2_4) |
| delay cells (dlygate, clkdlybuf4s, dlymetal) | 7 | 28 | 16.4 % | 14.7 % to 21.4 % |
| flops and latches, sizes 2-4 | 6 | 48 | 18.1 % | 16.4 % (dlxtn_2) to 24.2 % (dfxtp_4) |

The largest drives sit furthest from the kit (buf_16, clkinv_16: 30-33 %):
the widest devices carry the most layout parasitics, which the schematic
netlists lack. Measured on buf_16 and inv_4, extracted by Magic with
`tcl/extract_cell.tcl` (as `scripts/extract` does for the lpflow cells) and
characterized from the extracted netlists:

| cell | schematic | lumped C (style c) | R and C (style rc) |
|---|---:|---:|---:|
| buf_16 | 32.7 % | 22.2 % | 12.0 % (cell_fall 4.1 %) |
| inv_4 | 7.8 % | 2.3 % | - |

For a wide device the fingers' resistance matters as much as their
capacitance: the whole library's extracted netlists (a later step) want the
rc style at least for the large drives; the gate's lpflow extraction
uses lumped C (`reports/reference_tt_extracted.md`).

**The leakage bench's floor.** A first run of this batch stalled on
nand2_4 and nand2_8 in the state A=0, B=1, as and4_1 had: with inputs
static from t = 0, ngspice took ~1 ns steps through the 1 ms run (11 s per
20 us of it, ~9 minutes a deck). The cause is the absolute current
tolerance, 1e-16 A, on a rail whose current sits at that floor (the well
tie VPB, ~4e-16 A). At abstol 1e-15 A the same deck runs 40x faster and
every rail above 1e-15 A reads the same to 6 digits (VGND 4.524252e-13,
VNB 7.240326e-12, VPWR -7.69278e-12 against -7.69276e-12 A); and4_1 and
o311ai_0 (whose settling check failed on a 1e-16 A VPB current) now
characterize. The leakage written is the sum of the rails' powers, so the
floor moves it by less than 1e-15 A x 1.8 V per state.

## Cells that still stop (probed, `characterize --cells X`)

| cell | where it stops | what it needs |
|---|---|---|
| einvp_1, ebufn_1 | arc check: `three_state` enable/disable arcs are not derived | tri-state arcs and the resistive-load measurement |
| dfrtp_1 | `storageOf`: a flop with clear or preset | the clear/preset arcs, recovery/removal |
| dlclkp_1 | GCLK has no function (a `clock_gating_integrated_cell`) | the clock-gate's statetable and its checks |

| dlrtp_1, dfrbp_1 | arc check (the reset's arcs) | clear/preset |
| edfxtp_1, sdfxtp_1 | `next_state` of several pins (enable, scan) | data expressions in the benches |
| sdlclkp_1 | a clock gate | as dlclkp_1 |

With the four batches, the flop dfxtp_1 (`reports/flop_tt.md`), the 8
lpflow cells and the level shifter, the engine has characterized 118 of
the kit's 428 cells, and 8 of its 18 timing types (combinational,
rising_edge, falling_edge, setup_rising/falling, hold_rising/falling,
min_pulse_width).
