# The first flop: sky130_fd_sc_hd__dfxtp_1 (beyond the request's cell set), tt_025C_1v80

`build/aproscal characterize --cells sky130_fd_sc_hd__dfxtp_1 --out out/dff`
(schematic netlist, the kit's 7x7 delay grid and 3x3 check grids): 12 decks
of delay, power and leakage (34 s of ngspice CPU) and 1484 candidate runs of
the setup, hold and pulse-width searches; 111 s wall on 8 workers (the
machine shared with a corner sweep). OpenSTA reads the Liberty with no
message. `characterize` prints the comparison with the kit on the kit's grid
(`out/dff/compare.md`).

## What the engine does for a flop

The arcs come from the kit's `ff ("IQ", "IQ_N") { clocked_on : "CLK";
next_state : "D"; }` group (`src/char/Arcs.cc`, `storageOf`, `flopArcs`):
CLK->Q `rising_edge` (`non_unate`), `setup_rising` and `hold_rising` of D
against CLK, `min_pulse_width` on CLK at both levels (rise_constraint: a
high pulse, fall_constraint: a low pulse), checked against the kit's list
before anything runs. The latch and the flop share one view (`Storage`:
data pin, clock or enable pin, active level or edge, Q) that the delay,
leakage, input-power, timing-check and Monte Carlo benches read; a flop
with clear, preset or a data expression of more than one pin stops with an
error naming what to extend (the library's other sequential cells).

- **The operating point of a closed flop is bistable.** Under one Monte
  Carlo sample the solver started Q high at a 162 fF load, and the first
  measured clock edge found Q still falling from the preparing edge (a
  failed `s1` measure named the deck, the cell, the arc and the point).
  Every flop bench therefore captures a known value first with a preparing
  clock edge, given a measured window's time to settle at the point's load,
  and every measure starts at its measured edge (`td`), not at an edge
  count.
- **Checks**, bracketing search to 1 ps (as the latch's), criterion the
  kit's `violation_delay_degrade_pct` (10 %) as a push-out: setup passes
  when Q takes the new data with a clock-to-Q delay at most 10 % above the
  delay with data long before the edge; hold (Q holding the other value,
  the edge capturing old data, data moving to new after it) when Q takes
  the old data with a clock-to-Q at most 10 % above the delay with data
  moving long after; minimum pulse width when a high (a low) clock pulse of
  that width, 50 % to 50 %, stores new data, searched for new data 1 and
  0 and written as the larger (`characterize.json`, `pulse_widths`: the
  high pulse needs more to store a 1, 91.8 against 49.4 ps at 0.01 ns; the
  low pulse more to store a 0 at 0.01 ns, 117.6 against 89.3 ps, and a 1
  at 0.5 and 1.5 ns, 347.7 and 657.0 against 342.4 and 647.5 ps).
- **Power**: CLK input power with D and Q low (Q does not move), D input
  power with the clock held high after a capture; leakage over all 8
  CLK/D/Q states.

## Against the kit (schematic netlist)

| table | median % | worst % |
|---|---:|---:|
| CLK->Q cell_rise | 28.4 | 45.2 |
| CLK->Q rise_transition | 13.6 | 37.5 |
| CLK->Q cell_fall | 37.9 | 49.5 |
| CLK->Q fall_transition | 15.3 | 36.9 |
| setup_rising rise_constraint (of the table's largest value) | 18.4 | 39.9 |
| setup_rising fall_constraint | 5.2 | 16.5 |
| hold_rising rise_constraint | 23.7 | 54.3 |
| hold_rising fall_constraint | 7.2 | 20.6 |
| min_pulse_width rise_constraint | 27.1 | 94.7 |
| min_pulse_width fall_constraint | 19.4 | 73.7 |

Median over the four delay tables **24.8 %** (request, Acceptance: at most
25 % for schematic netlists). Pin capacitance CLK 1.33 fF (kit 1.79, -26 %),
D 1.09 fF (kit 1.68, -35 %).

**Why the flop is further from the kit than the lpflow cells (14 %): its
parasitics.** The same cell extracted with Magic (`tcl/extract_cell.tcl`,
lumped C, the style the project uses for the lpflow cells) and
characterized the same way: CLK->Q median **5.0 %** over the four tables
(cell_rise 3.0 %, cell_fall 3.8 %, rise_transition 14.6 %,
fall_transition 4.2 %); pin capacitance CLK +13.6 %, D +9.0 %; internal
power within 2-12 % median of each table's largest value. The schematic
netlist has no wiring and no junction capacitance on the flop's internal
nodes, and a flop's clock-to-Q runs through four of them; a
clock-to-Q 37 % fast on the schematic is what that gives.

The check tables agree at fast clock edges and part at slow ones: at a
1.5 ns clock slew the kit's setup (rise) falls to -45 ps while ours stays at
+43 ps; at 0.5 and 1.5 ns the kit's pulse widths are exactly the clock's
full ramp (slew / 0.6: 0.833 and 2.5 ns), a floor the kit imposes; ours are
the measured minimum (a triangle pulse that still stores either value: 157
and 132 ps high, 348 and 657 ps low). Why the setup trends differ at slow clock
slews was not measured (an extracted run with the checks would tell).

Leakage: 54-65 pW per state against the kit's 8.0-9.2 pW; 44-78 % of ours
flows from VPB (the n-well's junction current), as on the lpflow cells
(`reports/reference_tt.md`).

## LVF of the flop (Monte Carlo, `tt_mm`)

`build/aproscal mc --lib out/tt9/aproscal__tt_025C_1v80.lib --cells
clkinvkapwr_1,clkbufkapwr_2,sky130_fd_sc_hd__dfxtp_1 --samples 100
--checks setup --check-samples 50 --out out/mc9` (the 8 lpflow cells and the
flop characterized together into `out/tt9`; 1047 s wall, 101 CPU-minutes,
on 8 workers shared with other runs). OpenSTA reads the LVF library in POCV
mode with no message; the playback (400 independent samples) lies inside
every table sigma's interval.

- CLK->Q: `ocv_sigma_cell_rise/fall` 3.0 / 3.7 % of the delay (median over
  the grid; 1.9 to 28 %, the largest at the largest clock slew and the
  smallest load), transitions 2.1 / 3.9 %; rise_transition is skewed enough
  to be written as `early` and `late` tables.
- Setup: `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` (Liberty's
  names; OpenSTA 3.1 reads constraint sigma only under a misspelled name,
  so it ignores these) from 50 samples: at the sharpest edges (10 ps clock,
  10 ps data) 2.9 ps (rising data) and 6.0 ps (falling), growing with the
  ramps to 26-93 ps at 0.5-1.5 ns slews (a threshold's mismatch times a
  2.5 ns ramp). The search per sample and point: the same root finder as
  the latch's (false position on the push-out margin), to 1 ps.
- Cost: the flop's checks are ~90 CPU-s a sample for the 18 setup points
  (the latch's 12 points cost ~25 s), so `--checks setup` and 50 samples
  here (the sigma's 95 % interval at 50 samples is 0.84 to 1.25 times the estimate); hold and
  pulse-width sigma are the same command without `--checks`.

The threshold bench uses the setup sigma at its clock and data slews
(`reports/threshold_tt.md`).
