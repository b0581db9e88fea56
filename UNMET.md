# Unmet figures

| id | bound | what was measured and why it misses | specification |
|---|---|---|---|
| validate_kit.offgrid_worst_rel_err | <= 0.05 | 0.1363 (isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF): OpenSTA's bilinear interpolation between the kit's 7x7 points (slews 2.3x, loads 2.7-3.7x apart); every grid point is exact, and the refined library (validate_r2, 13x13) meets 5 % (reports/validation_tt.md) | request, CI: worst error over points the fit never saw, at most 5% |
| validate_ccs.offgrid_worst_rel_err | <= 0.05 | 0.1078 (the same point, isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF, the geometric midpoint of the kit's 0.651 and 1.5 ns slews): the kit-grid CCS library's bilinear interpolation, as in the row above; the refined CCS library (13x13, reports/ccs_tt.md) has 3.67 % under ccs_ceff | request, CI: worst error over points the fit never saw, at most 5% |
| beat_ss_n40C_1v28.worst_rel_err | <= 0.05 | 0.1053 (the swapped clkinvkapwr_4 at ss, -40 C, 1.28 V; the beat misses 5 % at the four ss corners at -40 C and 1.28-1.44 V, 7.7-10.5 %, on the swapped clkinvkapwr_4 and _8 only, and holds at the other 16): the DUT's driver is modelled within 0.1 ps, the DUT's own rise is 9.3 % fast in the CCS receiver model (its input edge, clkinvkapwr_1 into its Miller-loaded 7.3 fF, has a shape the library's driver waveform lacks); the kit grid's interpolation is 2.5 pp of it (+8.01 % on the refined grid) (reports/corners.md) | request, Acceptance: the worst error is at most 5% for method 5 (at the Next release's ss and ff corners) |
