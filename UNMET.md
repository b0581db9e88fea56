# Unmet figures

| id | bound | what was measured and why it misses | issue |
|---|---|---|---|
| validate_kit.offgrid_worst_rel_err | <= 0.05 | 0.1363 (isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF): OpenSTA's bilinear interpolation between the kit's 7x7 points (slews 2.3x, loads 2.7-3.7x apart); every grid point is exact, and the refined library (validate_r2, 13x13) meets 5 % (reports/validation_tt.md) | #3 |
| validate_ccs.offgrid_worst_rel_err | <= 0.05 | 0.1078 (the same point, isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF, the geometric midpoint of the kit's 0.651 and 1.5 ns slews): the kit-grid CCS library's bilinear interpolation, as in the row above; the refined CCS library (13x13, reports/ccs_tt.md) has 3.67 % under ccs_ceff | #15 |
