# Corners and the level shifter (request, Next release)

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

## Methods across corners, on each corner's CCS library (`reports/ccs_tt.md`)

Commands: `aproscal characterize --corner all --ccs --no-checks --out
out/corners_ccs` (20 CCS libraries on the kit's grid, the driver waveform
of each corner's own clkinvkapwr_1; 6 min 40 s wall on 8 workers), then
`aproscal corners methods --dir out/corners_ccs --md
out/corners_ccs/methods.md` (the ring, 10 stage counts, and the beat, 8
DUTs at n = 11, 3 turns, each at the corner's models, temperature and
supply; 110-236 s a corner on 8 workers, ~55 min in all). References: the
CCS receiver model on each corner's library (`src/sta/InContext.hh`), no
free parameter; nothing is tuned per corner. The CCS libraries' medians
against the kit's tables are 9.0-22.9 % (ff 9.0-12.4 %, tt 13.2-13.4 %, ss
18.5-22.9 %), 0.2-2.8 pp below the ramp libraries' at the same corner
(more at ss than at ff): a measured driver waveform instead of a linear
ramp moves every table towards the kit's.

| corner | ring 2b held-out worst | ring 2c held-out worst | 2a measured - predicted | beat worst | beat per DUT (rel. err, worst first) |
|---|---|---|---|---|---|
| ff_100C_1v65 | 1.25 % | 1.29 % | 1.24 % | 1.59 % | clkinvkapwr_4 -1.59 %, clkinvkapwr_1 +1.31 %, inputiso0p_1 -1.10 %, clkinvkapwr_8 -0.91 %, isobufsrc_4 -0.85 %, clkbufkapwr_2 -0.62 %, inputisolatch_1 -0.50 %, inputiso1n_1 -0.14 % |
| ff_100C_1v95 | 1.55 % | 1.57 % | 1.52 % | 4.31 % | clkinvkapwr_4 -4.31 %, clkinvkapwr_1 +1.59 %, clkinvkapwr_8 -1.29 %, inputiso0p_1 -0.85 %, isobufsrc_4 -0.78 %, clkbufkapwr_2 -0.70 %, inputisolatch_1 -0.15 %, inputiso1n_1 +0.05 % |
| ff_n40C_1v56 | 0.51 % | 0.57 % | 0.51 % | 1.75 % | isobufsrc_4 -1.75 %, inputiso0p_1 -1.62 %, clkinvkapwr_8 +1.33 %, clkbufkapwr_2 -1.29 %, clkinvkapwr_4 +0.96 %, inputiso1n_1 -0.92 %, inputisolatch_1 -0.73 %, clkinvkapwr_1 +0.57 % |
| ff_n40C_1v65 | 0.95 % | 1.02 % | 0.95 % | 1.72 % | isobufsrc_4 -1.72 %, inputiso0p_1 -1.61 %, clkbufkapwr_2 -1.03 %, clkinvkapwr_1 +1.02 %, inputiso1n_1 -0.94 %, clkinvkapwr_8 +0.71 %, inputisolatch_1 -0.59 %, clkinvkapwr_4 +0.51 % |
| ff_n40C_1v76 | 1.37 % | 1.43 % | 1.36 % | 1.57 % | inputiso0p_1 -1.57 %, clkinvkapwr_1 +1.46 %, isobufsrc_4 -1.36 %, clkbufkapwr_2 -0.93 %, inputiso1n_1 -0.88 %, clkinvkapwr_8 -0.54 %, clkinvkapwr_4 -0.49 %, inputisolatch_1 -0.42 % |
| ff_n40C_1v95 | 1.87 % | 1.90 % | 1.84 % | 2.02 % | clkinvkapwr_4 -2.02 %, clkinvkapwr_1 +1.91 %, inputiso0p_1 -1.09 %, isobufsrc_4 -1.02 %, clkbufkapwr_2 -1.01 %, inputiso1n_1 -0.52 %, clkinvkapwr_8 -0.50 %, inputisolatch_1 -0.12 % |
| ss_100C_1v40 | 0.78 % | 0.86 % | 0.78 % | 2.10 % | clkinvkapwr_4 -2.10 %, inputiso0p_1 -2.08 %, clkbufkapwr_2 -2.04 %, clkinvkapwr_8 -1.94 %, inputisolatch_1 -1.91 %, isobufsrc_4 -1.84 %, inputiso1n_1 -1.28 %, clkinvkapwr_1 +0.88 % |
| ss_100C_1v60 | 1.10 % | 1.16 % | 1.08 % | 3.74 % | clkinvkapwr_8 -3.74 %, clkinvkapwr_4 -3.37 %, isobufsrc_4 -1.89 %, inputiso0p_1 -1.80 %, clkbufkapwr_2 -1.58 %, inputisolatch_1 -1.30 %, clkinvkapwr_1 +1.18 %, inputiso1n_1 -0.76 % |
| ss_n40C_1v28 | 1.69 % | 1.75 % | 1.66 % | 10.53 % | clkinvkapwr_4 +10.53 %, clkinvkapwr_8 +4.74 %, isobufsrc_4 -2.90 %, inputisolatch_1 -2.87 %, inputiso1n_1 -2.00 %, clkinvkapwr_1 +1.76 %, inputiso0p_1 -1.43 %, clkbufkapwr_2 -1.14 % |
| ss_n40C_1v35 | 1.36 % | 1.44 % | 1.35 % | 8.71 % | clkinvkapwr_4 +8.71 %, clkinvkapwr_8 +6.16 %, inputisolatch_1 -2.61 %, inputiso1n_1 -2.59 %, isobufsrc_4 -2.51 %, inputiso0p_1 -1.94 %, clkinvkapwr_1 +1.47 %, clkbufkapwr_2 -0.74 % |
| ss_n40C_1v40 | 1.74 % | 1.35 % | 1.59 % | 10.44 % | clkinvkapwr_4 +10.43 %, clkinvkapwr_8 +5.31 %, isobufsrc_4 -2.49 %, inputisolatch_1 -2.08 %, inputiso1n_1 -1.84 %, inputiso0p_1 -1.71 %, clkinvkapwr_1 -1.34 %, clkbufkapwr_2 -1.34 % |
| ss_n40C_1v44 | 1.26 % | 0.87 % | 1.19 % | 7.74 % | clkinvkapwr_4 +7.74 %, clkinvkapwr_8 +5.33 %, isobufsrc_4 -2.32 %, inputiso0p_1 -1.77 %, inputisolatch_1 -1.75 %, clkbufkapwr_2 -1.55 %, inputiso1n_1 -1.48 %, clkinvkapwr_1 -0.86 % |
| ss_n40C_1v60 | 1.13 % | 0.69 % | 1.09 % | 2.91 % | isobufsrc_4 -2.91 %, clkinvkapwr_4 +2.64 %, inputiso0p_1 -2.03 %, clkbufkapwr_2 -2.01 %, inputisolatch_1 -1.47 %, inputiso1n_1 -1.19 %, clkinvkapwr_8 +1.18 %, clkinvkapwr_1 -0.69 % |
| ss_n40C_1v76 | 0.30 % | 0.14 % | 0.39 % | 2.39 % | isobufsrc_4 -2.39 %, inputiso0p_1 -2.14 %, clkbufkapwr_2 -1.67 %, inputiso1n_1 -1.31 %, inputisolatch_1 -1.27 %, clkinvkapwr_8 -0.43 %, clkinvkapwr_4 -0.39 %, clkinvkapwr_1 +0.15 % |
| tt_025C_1v80 | 1.25 % | 1.32 % | 1.24 % | 2.15 % | clkinvkapwr_8 -2.15 %, clkinvkapwr_4 -2.00 %, inputiso0p_1 -1.85 %, isobufsrc_4 -1.68 %, clkinvkapwr_1 +1.34 %, inputiso1n_1 -0.86 %, inputisolatch_1 -0.81 %, clkbufkapwr_2 -0.71 % |
| tt_100C_1v80 | 1.11 % | 1.17 % | 1.10 % | 3.07 % | clkinvkapwr_4 -3.07 %, clkinvkapwr_8 -1.63 %, inputiso0p_1 -1.49 %, clkinvkapwr_1 +1.18 %, isobufsrc_4 -1.13 %, inputisolatch_1 -0.67 %, clkbufkapwr_2 -0.66 %, inputiso1n_1 -0.25 % |
| ss_125C_1v40 | 1.07 % | 1.15 % | 1.06 % | 3.33 % | clkinvkapwr_4 -3.33 %, clkinvkapwr_8 -2.96 %, inputiso0p_1 -2.02 %, clkbufkapwr_2 -1.91 %, inputisolatch_1 -1.83 %, isobufsrc_4 -1.78 %, clkinvkapwr_1 +1.17 %, inputiso1n_1 -0.97 % |
| ss_125C_1v60 | 1.19 % | 1.26 % | 1.18 % | 4.15 % | clkinvkapwr_4 -4.15 %, clkinvkapwr_8 -3.49 %, inputiso0p_1 -1.83 %, isobufsrc_4 -1.82 %, clkbufkapwr_2 -1.77 %, clkinvkapwr_1 +1.30 %, inputisolatch_1 -1.13 %, inputiso1n_1 -0.65 % |
| ff_125C_1v65 | 1.09 % | 1.12 % | 1.07 % | 2.26 % | clkinvkapwr_4 -2.26 %, clkinvkapwr_1 +1.14 %, inputiso0p_1 -0.95 %, isobufsrc_4 -0.81 %, clkinvkapwr_8 -0.76 %, clkbufkapwr_2 -0.75 %, inputisolatch_1 -0.43 %, inputiso1n_1 +0.02 % |
| ff_125C_1v95 | 1.48 % | 1.50 % | 1.45 % | 4.15 % | clkinvkapwr_4 -4.15 %, clkinvkapwr_1 +1.52 %, clkinvkapwr_8 -1.16 %, inputiso0p_1 -0.79 %, isobufsrc_4 -0.77 %, clkbufkapwr_2 -0.64 %, inputisolatch_1 -0.14 %, inputiso1n_1 +0.10 % |

Worst over the corners run: ring 2b held-out 1.87 %, beat 10.53 %.

- **Ring 2b** (the enable gate's measured delay in place of two
  inverters): held-out worst **1.87 %** over all 20 corners (bound 5 %;
  tt 1.25 %, within the 2 % the issue asks there). The NLDM library's
  5.88 % at ss_125C_1v40 is 1.07 % on the CCS library.
- **Beat**: worst 2.15 % at tt, **3.33 %** at ss_125C_1v40 and **2.02 %**
  at ff_n40C_1v95 (the acceptance's corners; bound 5 %), at most 4.31 %
  at every corner above 1.44 V or above -40 C. It misses 5 % at the four
  cold, low-voltage ss corners (ss_n40C_1v28 10.53 %, ss_n40C_1v35 8.71 %,
  ss_n40C_1v40 10.44 %, ss_n40C_1v44 7.74 %), always on the two swapped
  inverters (clkinvkapwr_4 +7.7 to +10.5 %, _8 +4.7 to +6.2 %), while the
  six inserted DUTs stay within 2.9 % there. At these corners the beat
  reads the large inverters *slower* than the reference; at every other
  corner it reads them faster (-0.4 to -4.3 %). Measured at ss_n40C_1v28: (1) on the refined
  grid (`--refine 2`, the four cells the two DUTs' rings use) clkinvkapwr_4
  reads +8.01 % instead of +10.53 % and _8 +4.62 % instead of +4.74 %: the
  kit grid's interpolation is 2.5 pp of the first; (2) the DUT's driver
  (clkinvkapwr_1 into the DUT's 7.3 fF) is modelled within 0.1 ps (218.9
  against 218.9 ps), but the DUT's own delay is not: 166.9 ps from the
  model against 177.6 ps in the ring (rise 157.0 against 173.0 ps, -9.3 %).
  The DUT is driven by clkinvkapwr_1 through its own Miller-loaded input: a
  slow edge whose shape the library's driver waveform (clkinvkapwr_1 into a
  receiver of its own kind plus a capacitor) does not have, the 3-4 % the
  large inverters keep at tt (`reports/ccs_tt.md`), grown at 1.28 V and
  -40 C. The load-matched design at this corner puts the inserted DUTs
  within 2.64 % and misses the swapped pair's difference by +20 % / +27 %
  (at tt +8.6 % / +16.3 %). The refined CCS run of all eight cells at this
  corner stops, as it must: isobufsrc_4 A->X at 10 ps into 0.78 fF has a
  load current against the output edge at 99 % of the swing (a coupling
  bump in the tail), which the CCS vector builder rejects rather than write
  a vector that is not monotonic. Not tuned.
- CI runs tt only (the gate's CCS library, ring and beat); the two
  acceptance corners would add ~10 minutes on 2 cores to a run that takes
  most of its 30. The sweep above is the documented run.

The earlier NLDM table (ring 2b at ss_125C_1v40 5.88 %, beat up to
14.9 %) was on the ramp libraries with lumped pin capacitance; the causes
(a single pin capacitance for a Miller-timed input charge, ramp-driven
tables) are what the CCS library removes (`reports/ccs_tt.md`).
