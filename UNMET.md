# Unmet figures

| id | bound | what was measured and why it misses | issue |
|---|---|---|---|
| beat.worst_rel_err | <= 0.05 | 13.53 % (clkinvkapwr_4 swapped; _8 -9.2 %): one NLDM pin capacitance for a Miller-timed input and ramp-driven tables, while in the ring each stage is driven by its neighbour (reports/beat_tt.md) | #15 |
| threshold.agrees | == true | false: sigma_fit 12.2 ps against the item-6 prediction 6.88 ps (CI [9.05, 18.95]); the flop has no LVF and the prediction treats stages as independent at ideal ramps (reports/threshold_tt.md) | #16 |
| ring.worst_formula_prediction_diff | <= 0.02 | 0.0234 at n = 99: measured minus predicted 2a error is n/(n+2) times the 2b error, the 2.4 % by which a stage in the ring (driven by its neighbour's waveform) is slower than its ramp-driven table (reports/ring_tt.md) | #15 |
| validate_kit.offgrid_worst_rel_err | <= 0.05 | 0.1363 (isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF): OpenSTA's bilinear interpolation between the kit's 7x7 points (slews 2.3x, loads 2.7-3.7x apart); every grid point is exact, and the refined library (validate_r2, 13x13) meets 5 % (reports/validation_tt.md) | #3 |
