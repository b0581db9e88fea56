# Corners and the level shifter (issue 11)

`aproscal characterize --corner all --out out/` characterizes the 8 lpflow
cells at 20 corners in one ngspice pool: the 16 sky130_fd_sc_hd corners the
kit ships a Liberty for (process section, `nom_temperature`, `nom_voltage`
and `voltage_map` read from each file's header) plus ss and ff at 125 C
(voltages of the nearest shipped 100 C file; the kit ships -40 C files for
ss and ff already). Models: the combined library's `ss`/`ff`/`tt` sections
through `build/models/<section>.inc`; `.temp` from the corner.
Run: 13 min 36 s wall on 6 workers, 71 CPU-minutes, every Liberty read by
OpenSTA with no message, `out/<corner>/compare.json` for each of the 16
corners with a kit file, every median <= 25 % (largest: ss_n40C_1v28, 24.36 %).

Off-grid playback against direct ngspice runs at the corner's models,
temperature and supplies: on the refined grid (`--refine 2`, kit points
plus midpoints) 9 of the 20 corners exceeded 5 % (worst 7.74 %,
ff_n40C_1v95 clkinvkapwr_4 cell_fall at a 1.2 ns slew: bilinear
interpolation of the large inverters' delay surface, as at tt on the kit
grid). Those 9 were characterized again with `--refine 3` (thirds, 19x19)
and all meet 5 %; the table gives each corner's last validated refinement.
Columns: ngspice CPU of the kit-grid run (this corner's decks), the wall of
its latch checks and assembly, ngspice CPU of the refined run, validation
wall.

| corner | median vs kit | off-grid worst vs SPICE | refine | pass | latch checks | ngspice CPU s (kit grid) | checks+assembly wall s | ngspice CPU s (refined) | validate wall s |
|---|---:|---:|---:|---|---|---:|---:|---:|---:|
| ff_100C_1v65 | 10.85 % | 4.09 % | 2 | yes | yes | 44 | 24 | 198 | 18 |
| ff_100C_1v95 | 12.68 % | 4.63 % | 3 | yes | yes | 47 | 26 | 322 | 35 |
| ff_n40C_1v56 | 10.04 % | 4.26 % | 2 | yes | yes | 50 | 23 | 193 | 24 |
| ff_n40C_1v65 | 10.46 % | 3.23 % | 3 | yes | yes | 47 | 26 | 345 | 35 |
| ff_n40C_1v76 | 11.11 % | 4.16 % | 3 | yes | yes | 46 | 29 | 389 | 34 |
| ff_n40C_1v95 | 11.90 % | 4.06 % | 3 | yes | yes | 51 | 23 | 343 | 41 |
| ss_100C_1v40 | 22.65 % | 3.87 % | 2 | yes | yes | 109 | 40 | 384 | 54 |
| ss_100C_1v60 | 23.02 % | 2.88 % | 3 | yes | yes | 75 | 32 | 534 | 58 |
| ss_n40C_1v28 | 24.36 % | 2.87 % | 3 | yes | yes | 75 | 30 | 478 | 67 |
| ss_n40C_1v35 | 22.12 % | 2.91 % | 3 | yes | yes | 108 | 42 | 666 | 86 |
| ss_n40C_1v40 | 20.70 % | 2.88 % | 3 | yes | yes | 105 | 41 | 654 | 82 |
| ss_n40C_1v44 | 21.66 % | 4.33 % | 2 | yes | yes | 70 | 29 | 230 | 27 |
| ss_n40C_1v60 | 20.36 % | 3.92 % | 2 | yes | yes | 54 | 30 | 148 | 19 |
| ss_n40C_1v76 | 22.00 % | 2.44 % | 2 | yes | yes | 56 | 22 | 165 | 19 |
| tt_025C_1v80 | 14.11 % | 4.63 % | 2 | yes | yes | 52 | 20 | 162 | 18 |
| tt_100C_1v80 | 14.52 % | 4.07 % | 2 | yes | yes | 53 | 21 | 153 | 16 |
| ss_125C_1v40 | no kit file | 3.80 % | 2 | yes | yes | 107 | 37 | 418 | 35 |
| ss_125C_1v60 | no kit file | 4.16 % | 2 | yes | yes | 61 | 29 | 214 | 23 |
| ff_125C_1v65 | no kit file | 4.43 % | 2 | yes | yes | 48 | 22 | 183 | 17 |
| ff_125C_1v95 | no kit file | 4.88 % | 3 | yes | yes | 47 | 24 | 295 | 33 |

Corners without a kit file (direct SPICE is their only reference):

- ss_125C_1v40: no kit file; conventions, cells and grids from sky130_fd_sc_hd__ss_100C_1v40.lib with nom_temperature 125 C and nom_voltage 1.4 V (was 100 C, 1.4 V)
- ss_125C_1v60: no kit file; conventions, cells and grids from sky130_fd_sc_hd__ss_100C_1v60.lib with nom_temperature 125 C and nom_voltage 1.6 V (was 100 C, 1.6 V)
- ff_125C_1v65: no kit file; conventions, cells and grids from sky130_fd_sc_hd__ff_100C_1v65.lib with nom_temperature 125 C and nom_voltage 1.65 V (was 100 C, 1.65 V)
- ff_125C_1v95: no kit file; conventions, cells and grids from sky130_fd_sc_hd__ff_100C_1v95.lib with nom_temperature 125 C and nom_voltage 1.95 V (was 100 C, 1.95 V)

## The ss/tt median

The schematic netlist is faster than the kit's tables at every corner (the
extracted cells run ~14 % slower at tt, `reports/reference_tt_extracted.md`).
At ss the gap is 20-24 %, at ff 10-13 %; why it grows at ss was not
measured here (an extracted run per corner would tell). Not tuned.

## Fixes this sweep forced (in the reference engine, so tt ran again)

- Quiet-input check (input-pin internal power): the check now asks whether
  the output *settles back* to its level, not whether it moves at all. At
  ss 1.40 V a 10 ps edge on isobufsrc_4's SLEEP couples a 0.14 V glitch
  (10.1 % of the supply) onto X, which returns; a wrong state leaves the
  output elsewhere, and is still an error.
- The latch closed with no defined state: at ss -40 C 1.44 V the operating
  point left Q at 0.634 V of 1.44 V (the metastable point), resolving during
  the run. The enable now starts open and closes before the data pin moves
  (Q = 1), as the leakage bench already did.
- Minimum pulse width at four ff corners: the latch is written by a pulse
  of zero width at 50 % (a triangle peaking at half the supply) at one grid
  point; the search now starts at 0 and records 0 there.
- tt after these fixes: every delay, transition and check table
  unchanged except min_pulse_width (by < 1 ps, the search tolerance);
  the latch D pin's input internal power moved by up to 0.7 % (Q now held
  at 1 where the solver had chosen it before); median 14.11 %.

## Level shifter lpflow_lsbuf_lh_isowell_4 (`aproscal corners lsbuf`)

Extracted with Magic from the kit's layout (`corners lsbuf` does this
unless given `--netlist`), characterized with LOWLVPWR and VPWR as separate
sources:

- equal supplies (1.8 V / 1.8 V) against the kit's tt table: median
  4.55 % (worst point 27.7 %);
- split supplies, LOWLVPWR 1.2 V, VPWR 1.8 V, refined grid: Liberty with
  `voltage_map` for both, `pg_pin`s, per-pin `related_power_pin`,
  `input_signal_level`, `input_voltage ("in_LOWLVPWR")` /
  `output_voltage ("out_VPWR")` groups, `input/output_voltage_range`,
  `power_down_function`; OpenSTA reads it with 0 warnings; off-grid worst
  against direct runs **0.30 %** (A->X fall_transition, slew 0.348 ns,
  load 12.4 fF);
- floor: input ramps 0 -> LOWLVPWR -> 0 over 100 ns each; the cell still
  shifts at LOWLVPWR = 0.89 V (tt, VPWR 1.8 V), not below.

## Methods across corners (item 4), against each corner's own Liberty

| corner | ring 2b held-out worst | ring 2c held-out worst | beat worst | beat per DUT (rel. err) |
|---|---:|---:|---:|---|
| tt_025C_1v80 | 2.37 % | 2.43 % | 13.53 % | clkinvkapwr_4 -13.5 %, _8 -9.2 %, others <= 2.45 % |
| ss_125C_1v40 | **5.88 %** | 5.88 % | 14.89 % | clkinvkapwr_1 +5.9 %, _4 -14.9 %, _8 -11.7 %, clkbufkapwr_2 +3.1 %, iso0p -0.1 %, iso1n -0.2 %, isobufsrc_4 +4.1 %, latch -1.5 % |
| ff_n40C_1v95 | 0.50 % | 0.56 % | 7.38 % | clkinvkapwr_1 +0.6 %, _4 -7.4 %, _8 -3.8 %, clkbufkapwr_2 +0.8 %, iso0p -1.4 %, iso1n -1.0 %, isobufsrc_4 +1.4 %, latch -1.7 % |

The ring's 2b stays inside 5 % at ff -40 C and misses it at ss 125 C
(5.88 %): the per-stage error of the NLDM model (a single pin capacitance
for a stage whose input charge is Miller-timed) grows where slews are
slow. The beat method's large inverters miss 5 % at every corner for the
same reason (see `reports/beat_tt.md`).
