# Reference characterization on Magic-extracted netlists (tt_025C_1v80)

Request, Next release (Magic-extracted netlists) and Acceptance (at most
10 % once the netlists are extracted). All numbers from our own Magic 8.3.629 and ngspice runs; the kit's
Liberty is only the reference. Reproduce with
`APROSCAL_JOBS=3 scripts/extract --all out/extract build/aproscal` (about 4 min
on 3 jobs: Magic 6 s, kit-grid characterization 70 s, `--refine 2` 111 s,
validation 50 s).

## Extraction

`scripts/extract` copies each cell's `.mag` from
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/` into `out/extract/work/` and
runs `tcl/extract_cell.tcl` in
`magic -dnull -noconsole -rcfile .../sky130A.magicrc`:

- style c (used): `extract all; ext2spice lvs; ext2spice cthresh 0` →
  `out/extract/lpflow_extracted.spice`;
- style rc: `extract do resistance; extract all; ext2sim labels on; ext2sim;
  extresist tolerance 10; extresist; ext2spice lvs; ext2spice cthresh 0;
  ext2spice extresist on` → `out/extract/lpflow_extracted_rc.spice`.

Units: ext2spice writes `w=0.84 l=0.15` (µm, no suffix), `ad/as` in µm²,
`pd/ps` in µm, capacitors with `f`. The kit's `w=840000u` is the same number
(0.84), so the decks' existing `.option scale=1e-6` is right for both; no deck
change. Checked in ngspice (`show m`): w = 8.4e-07, ad = 1.134e-13 m²,
pd = 1.11e-06 m on the extracted inverter. The schematic netlist gives no
ad/as/pd/ps (all 0): the extracted one adds the drain/source junction
capacitance as well as the wiring capacitance.

`aproscal extract` (out/extract/extract.md) checks both styles against
`sky130_fd_sc_hd.spice`: for all 8 cells the ports have the same names **and
the same order**, and the devices match one to one by (model, W, L, gate,
source/drain pair, body) (3, 10, 20, 6, 8, 8, 18, 16 devices). Order would not
matter anyway: `instancePorts` (src/char/CellNetlist.cc) writes the instance
nodes in the subckt line's order, looking each port up by name.

## Resistance style: coupling counted twice (measured)

Per net, total capacitance = every capacitor touching the net (extresist
subnodes `Y.t0`, `Y.n1` merged into `Y`), split into capacitance to the
substrate net VNB and coupling to other nets. Over all 65 nets of the 8 cells:
coupling 42.81 fF; to substrate 17.85 fF in style c and 50.76 fF in style rc;
total 60.66 fF (c) against 93.56 fF (rc).

On each of the 48 port (labelled) nets, which extresist processes, the rc
style's substrate capacitance equals the c style's *total* (substrate +
coupling): (rc substrate − c substrate) / coupling = 1.001 overall (every net
between 1.000 and 1.012), while the coupling capacitors are written again
unchanged. On the 17 internal nets it does not process the ratio is 0.001.
Example, clkinvkapwr_1 Y: c style 0.066 fF to substrate + 0.443 fF coupling =
0.509 fF; rc style 0.509 fF to substrate (0.275 on Y, 0.234 on its five
subnodes) + the same 0.443 fF coupling = 0.952 fF. So the rc style
double-counts every port net's coupling capacitance (input pins would gain
0.21–2.06 fF, e.g. clkinvkapwr_8 A 2.88 → 4.94 fF). We use style c, the
faithful one. The rc style's resistors (sum of all segments per net
250–5800 Ω; extract.md lists them) are thus left out; their own delay effect
was not measured. An attempt to characterize the rc style stopped on its own: the leakage
check found the KAPWR current of clkinvkapwr_1 still moving
(7.77e-15 A then 7.49e-15 A), so no rc-style Liberty was made.

## Against the kit, and the change from the schematic run

`out/tt_ext/compare.json`: **median_rel_err 0.0600** over 48 delay tables
(bound 0.10 holds; aim 0.05 not met), against 0.1411 for the schematic run
(`out/tt/`). 40 of 48 tables improve. Extracted against schematic (`compare
--lib ext --reference schematic`): median change 15.8 %. OpenSTA reads the
extracted Liberty with no warning.

| cell | arc | table | ext vs kit median % | sch vs kit median % | change (pts) | ext vs sch median % |
|---|---|---|---:|---:|---:|---:|
| lpflow_clkbufkapwr_2 | A->X | cell_rise | 3.2 | 18.6 | -15.4 | 20.3 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | 0.6 | 7.7 | -7.1 | 8.0 |
| lpflow_clkbufkapwr_2 | A->X | cell_fall | 4.7 | 7.9 | -3.1 | 14.7 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | 4.4 | 13.4 | -9.0 | 12.4 |
| lpflow_clkinvkapwr_1 | A->Y | cell_rise | 13.1 | 10.7 | +2.4 | 4.0 |
| lpflow_clkinvkapwr_1 | A->Y | rise_transition | 11.2 | 10.5 | +0.7 | 5.5 |
| lpflow_clkinvkapwr_1 | A->Y | cell_fall | 9.7 | 15.9 | -6.1 | 5.8 |
| lpflow_clkinvkapwr_1 | A->Y | fall_transition | 7.3 | 12.3 | -5.0 | 5.8 |
| lpflow_clkinvkapwr_4 | A->Y | cell_rise | 3.1 | 8.2 | -5.1 | 5.6 |
| lpflow_clkinvkapwr_4 | A->Y | rise_transition | 3.5 | 9.4 | -5.9 | 5.4 |
| lpflow_clkinvkapwr_4 | A->Y | cell_fall | 5.6 | 12.5 | -6.9 | 8.7 |
| lpflow_clkinvkapwr_4 | A->Y | fall_transition | 4.4 | 11.3 | -6.9 | 5.0 |
| lpflow_clkinvkapwr_8 | A->Y | cell_rise | 6.3 | 14.1 | -7.8 | 7.1 |
| lpflow_clkinvkapwr_8 | A->Y | rise_transition | 6.1 | 14.8 | -8.7 | 6.2 |
| lpflow_clkinvkapwr_8 | A->Y | cell_fall | 9.3 | 18.0 | -8.6 | 11.9 |
| lpflow_clkinvkapwr_8 | A->Y | fall_transition | 9.8 | 18.0 | -8.3 | 6.8 |
| lpflow_inputiso0p_1 | A->X | cell_rise | 6.7 | 16.3 | -9.6 | 20.8 |
| lpflow_inputiso0p_1 | A->X | rise_transition | 18.9 | 17.7 | +1.2 | 9.2 |
| lpflow_inputiso0p_1 | A->X | cell_fall | 1.2 | 13.5 | -12.3 | 16.5 |
| lpflow_inputiso0p_1 | A->X | fall_transition | 3.3 | 16.9 | -13.6 | 18.9 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_rise | 12.4 | 15.2 | -2.8 | 30.7 |
| lpflow_inputiso0p_1 | SLEEP->X | rise_transition | 19.2 | 17.9 | +1.3 | 9.3 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_fall | 3.2 | 31.8 | -28.6 | 42.1 |
| lpflow_inputiso0p_1 | SLEEP->X | fall_transition | 2.7 | 18.1 | -15.4 | 18.7 |
| lpflow_inputiso1n_1 | A->X | cell_rise | 8.9 | 14.4 | -5.5 | 16.5 |
| lpflow_inputiso1n_1 | A->X | rise_transition | 19.5 | 16.2 | +3.3 | 8.5 |
| lpflow_inputiso1n_1 | A->X | cell_fall | 6.0 | 11.5 | -5.5 | 19.8 |
| lpflow_inputiso1n_1 | A->X | fall_transition | 5.2 | 13.5 | -8.3 | 21.7 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_rise | 18.1 | 9.6 | +8.5 | 24.0 |
| lpflow_inputiso1n_1 | SLEEP_B->X | rise_transition | 20.0 | 16.2 | +3.7 | 8.6 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_fall | 7.6 | 17.7 | -10.1 | 35.9 |
| lpflow_inputiso1n_1 | SLEEP_B->X | fall_transition | 5.3 | 14.0 | -8.7 | 22.3 |
| lpflow_inputisolatch_1 | D->Q | cell_rise | 3.2 | 15.6 | -12.4 | 18.6 |
| lpflow_inputisolatch_1 | D->Q | rise_transition | 10.5 | 13.9 | -3.5 | 11.9 |
| lpflow_inputisolatch_1 | D->Q | cell_fall | 5.6 | 12.2 | -6.6 | 19.0 |
| lpflow_inputisolatch_1 | D->Q | fall_transition | 4.9 | 17.7 | -12.8 | 26.1 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_rise | 4.6 | 29.7 | -25.1 | 46.8 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | rise_transition | 10.4 | 13.9 | -3.5 | 11.9 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_fall | 2.3 | 20.7 | -18.4 | 29.6 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | fall_transition | 5.5 | 18.6 | -13.2 | 29.6 |
| lpflow_isobufsrc_4 | A->X | cell_rise | 7.0 | 19.5 | -12.5 | 16.7 |
| lpflow_isobufsrc_4 | A->X | rise_transition | 6.3 | 18.4 | -12.1 | 15.7 |
| lpflow_isobufsrc_4 | A->X | cell_fall | 15.8 | 2.3 | +13.5 | 12.0 |
| lpflow_isobufsrc_4 | A->X | fall_transition | 7.8 | 10.4 | -2.6 | 17.2 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_rise | 8.2 | 16.3 | -8.2 | 12.1 |
| lpflow_isobufsrc_4 | SLEEP->X | rise_transition | 5.2 | 11.1 | -5.9 | 8.5 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_fall | 4.1 | 11.2 | -7.2 | 11.7 |
| lpflow_isobufsrc_4 | SLEEP->X | fall_transition | 6.3 | 12.3 | -6.0 | 8.7 |

Timing checks of the latch (median error relative to the table's largest
value, extracted / schematic): setup rise 15.5 / 4.7 %, setup fall 17.5 /
21.5 %, hold rise 22.2 / 6.1 %, hold fall 8.3 / 11.0 %, min_pulse_width
25.9 / 29.6 %.

### What remains, and why (measured)

Extraction moves the delay at the largest load of every table by only
0.3–1.9 % (transitions) and up to 13 % (cell_fall of the isolation cells and
the latch, which have an internal stage): ext/schematic at the largest load
is 1.003–1.129. But ext/kit at the largest load, where the output stage's drive
into the load dominates and the cell's own parasitics do not matter, is
0.83–1.20: 1.13–1.20 on the rise of clkinvkapwr_1, inputiso0p_1,
inputiso1n_1 and the latch (our pull-up slower than the kit's), and
0.83–0.95 on clkinvkapwr_8 and isobufsrc_4 (ours faster). The remaining error
therefore comes from the devices' drive in our model run against the kit's
characterization, not from parasitics, and more extraction cannot remove it.
(The worst single point, isobufsrc_4 SLEEP->X cell_fall 182 %, is a near-zero
delay at the slowest input slew: 0.025 ns against 0.009 ns.)

## Pin capacitance

Schematic run 12–43 % below the kit; extracted run −8.6 % to +10.9 %
(the `capacitance` values: −6.0 to +7.6 %). Extraction explains the gap: the
increase from schematic to extracted is about the input net's extracted
capacitance (c style), e.g. clkinvkapwr_1 A +0.635 fF for a 0.591 fF net,
clkinvkapwr_8 A +3.636 fF for 2.879 fF, isobufsrc_4 SLEEP +1.090 fF for
0.950 fF; the rest is the Miller share of the larger output-node charge.

| cell | pin capacitance | kit fF | schematic fF (err %) | extracted fF (err %) |
|---|---|---:|---:|---:|
| lpflow_clkbufkapwr_2 | A capacitance | 2.170 | 1.619 (-25.4) | 2.151 (-0.9) |
| lpflow_clkinvkapwr_1 | A capacitance | 3.017 | 2.200 (-27.1) | 2.835 (-6.0) |
| lpflow_clkinvkapwr_4 | A capacitance | 10.249 | 8.372 (-18.3) | 10.145 (-1.0) |
| lpflow_clkinvkapwr_8 | A capacitance | 20.339 | 17.327 (-14.8) | 20.963 (+3.1) |
| lpflow_inputiso0p_1 | A capacitance | 1.641 | 1.001 (-39.0) | 1.703 (+3.8) |
| lpflow_inputiso0p_1 | SLEEP capacitance | 1.558 | 1.053 (-32.4) | 1.676 (+7.6) |
| lpflow_inputiso1n_1 | A capacitance | 1.730 | 1.008 (-41.7) | 1.794 (+3.7) |
| lpflow_inputiso1n_1 | SLEEP_B capacitance | 1.418 | 1.050 (-26.0) | 1.454 (+2.5) |
| lpflow_inputisolatch_1 | D capacitance | 1.620 | 1.201 (-25.9) | 1.604 (-1.0) |
| lpflow_inputisolatch_1 | SLEEP_B capacitance | 1.652 | 1.170 (-29.1) | 1.737 (+5.2) |
| lpflow_isobufsrc_4 | A capacitance | 2.375 | 1.904 (-19.8) | 2.282 (-3.9) |
| lpflow_isobufsrc_4 | SLEEP capacitance | 8.681 | 7.647 (-11.9) | 8.737 (+0.6) |

## Off-grid playback on the extracted netlist

`aproscal validate --netlist out/extract/lpflow_extracted.spice`, direct runs
on the extracted cells:

- kit-grid library (`out/tt_ext`): off-grid worst 8.34 % (clkinvkapwr_8
  A->Y cell_fall at slew 0.988 ns, load 0.0518 pF): interpolation between the
  kit's coarse points, as on the schematic run; fails 5 %.
- `--refine 2` library (`out/tt_ext_r2`, median against the kit 0.0605):
  **off-grid worst 2.97 %** over 7296 values (clkinvkapwr_8 A->Y
  rise_transition, slew 0.0187 ns, load 0.70 fF), timed paths worst 2.31 %,
  OpenSTA warnings 0, Yosys parity proved, latch mapped: passes.
