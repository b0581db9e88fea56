# Unmet figures

| id | bound | what was measured and why it misses | issue |
|---|---|---|---|
| threshold.agrees | == true | false: sigma_fit 12.2 ps against the item-6 prediction 6.88 ps (CI [9.05, 18.95]); the flop has no LVF and the prediction treats stages as independent at ideal ramps (reports/threshold_tt.md) | #16 |
| validate_kit.offgrid_worst_rel_err | <= 0.05 | 0.1363 (isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF): OpenSTA's bilinear interpolation between the kit's 7x7 points (slews 2.3x, loads 2.7-3.7x apart); every grid point is exact, and the refined library (validate_r2, 13x13) meets 5 % (reports/validation_tt.md) | #3 |
