# Unmet figures

| id | bound | what was measured and why it misses | specification |
|---|---|---|---|
| validate_kit.offgrid_worst_rel_err | <= 0.05 | 0.1366 (isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF): OpenSTA's bilinear interpolation between the kit's 7x7 points (slews 2.3x, loads 2.7-3.7x apart); every grid point is exact, and the refined library (validate_r2, 13x13) meets 5 % (reports/validation_tt.md) | request, CI: worst error over points the fit never saw, at most 5% |
| validate_ccs.offgrid_worst_rel_err | <= 0.05 | 0.1078 (the same point, isobufsrc_4 SLEEP->X cell_fall at 0.988 ns, 0.84 fF, the geometric midpoint of the kit's 0.651 and 1.5 ns slews): the kit-grid CCS library's bilinear interpolation, as in the row above; the refined CCS library (13x13, reports/ccs_tt.md) has 3.67 % under ccs_ceff | request, CI: worst error over points the fit never saw, at most 5% |
| beat_ss_n40C_1v28.worst_rel_err | <= 0.05 | 0.1053 (the swapped clkinvkapwr_4 at ss, -40 C, 1.28 V; the beat misses 5 % at the four ss corners at -40 C and 1.28-1.44 V, 7.7-10.5 %, on the swapped clkinvkapwr_4 and _8 only, and holds at the other 16): the DUT's driver is modelled within 0.1 ps, the DUT's own rise is 9.3 % fast in the CCS receiver model (its input edge, clkinvkapwr_1 into its Miller-loaded 7.3 fF, has a shape the library's driver waveform lacks); the kit grid's interpolation is 2.5 pp of it (+8.01 % on the refined grid) (reports/corners.md) | request, Acceptance: the worst error is at most 5% for method 5 (at the Next release's ss and ff corners) |
| validate_ss.offgrid_worst_rel_err | <= 0.05 | 0.1139 (isobufsrc_4 SLEEP->X cell_fall at 2.979 ns, 0.894 fF): the kit-grid CCS library at ss_100C_1v60, whose slews run to 5 ns (2.8x apart), read by OpenSTA's bilinear interpolation between grid points, as the tt kit-grid row above; a refined library at this corner has not been run | request, CI: worst error over points the fit never saw, at most 5% |
| validate_ff.offgrid_worst_rel_err | <= 0.05 | 0.2531 (clkinvkapwr_4 A->Y cell_fall at 0.988 ns, 12.07 fF, between the kit's 0.651 and 1.5 ns slews): the kit-grid CCS library at ff_n40C_1v95, interpolated between grid points as the tt kit-grid row above; the ff cell_fall bends more between those slews; a refined library at this corner has not been run | request, CI: worst error over points the fit never saw, at most 5% |
| validate_ss.path_worst_rel_err | <= 0.05 | 0.0517 (chain_all in rise -> u8 D->Q -> out fall: OpenSTA 1.570 ns max against 1.493 ns in ngspice): the same path is the worst at tt (3.66 %); at ss_100C_1v60 the kit-grid library's slews run to 5 ns; not yet split into stages by measurement; within the request's 10 % for whole paths | request, CI: 10% over whole timed paths; held to the tt CCS library's 5% |
| design.ours_path_worst_rel_err | abs <= 0.05 | -0.0727 (gcd's worst hold path, dpath.a_reg.out[14] CLK -> dpath.b_reg.out[14] D: OpenSTA 372.2 ps with our library, ngspice 401.4 ps; the setup paths are within 1.5 %, 40 paths in reports/gcd_tt.md): a stage's delay depends on the shape of its input waveform, which NLDM reduces to a ramp of the same 20-80 % slew. Measured on the stage furthest off, mux2_4 A0->X into 3.43 fF: a ramp of OpenSTA's 113.6 ps slew gives 136.8 ps (our table: 136.4), the waveform the edfxtp_1 Q drives through its SPEF net gives 152.7 ps; buf_2 into an output port: ramp 96.3 ps (table 95.9), in situ 78.9 ps. Short hold paths (400 ps, 2-3 stages) carry it at full weight | request, CI: against direct transistor-level runs, at most 10% over whole timed paths (held to 5 %) |

## Not built yet

Everything the specification asks for that the engine does not build yet. Rows whose id starts with `todo.cells.`, `todo.timing.`, `todo.format.` or is `todo.uncompared_cells` are decided by `aproscal coverage` on the kit's `sky130_fd_sc_hd` tt Liberty (the gate writes `out/coverage.json`; list the cells of a reason with `build/aproscal coverage --reference <kit tt Liberty> --json F`, `reasons[].cells`): a missing one without a row fails CI, and a row it no longer finds fails with "built now". The other rows stay until the change that builds them removes them.

| id | what is not built | measured | specification |
|---|---|---|---|
| todo.cells.clear_preset | flops and latches with an asynchronous clear or preset (`dfrtp`, `dfrbp`, `dfstp`, `dfsbp`, `dfbbp`, `dfbbn`, `dlrtp`, `dlrbp`, `dlrbn`, `dlrtn`): no benches drive a third pin | 24 cells refused | request, Conventions: read function strings (the kit's `ff`/`latch` groups with `clear`/`preset`) |
| todo.cells.test_cell | scan flops (`sdfxtp`, `sdfxbp`, `sedfxtp`, `sedfxbp`, `sdfrtp`, `sdfstp`, `sdfbbp`, ...): `test_cell` groups, scan arcs and checks | 24 cells refused | request, Conventions: read function strings |
| todo.cells.three_state | tri-state drivers (`ebufn`, `einvn`, `einvp`): `three_state` outputs | 13 cells refused | request, Conventions: read function strings |
| todo.cells.clock_gating_integrated_cell | integrated clock gates (`dlclkp`, `sdlclkp`): `statetable` state, gating checks | 6 cells refused | request, Conventions: read function strings |
| todo.cells.no_delay_arc | cells without a delay arc that the engine still refuses: `diode_2`, whose kit netlist gives its diode `perim=2.64e+06 area=4.347e+11` without the unit suffixes (`u`, `p`) that make them 2.64 um and 0.4347 um^2: read at the decks' `.option scale=1e-6` the area is 0.43 m^2 and DIODE would read 427 uF, so planning refuses a bare device area larger than its cell (`planUntimedCell`); with the suffixes restored (`--netlist`) DIODE reads 0.522 fF (the kit: 0.878 fF) and both states 0 W (its reverse current flows from DIODE into VNB at 0 V; the kit: 9.4 and 3.3 pW) | 1 cell refused | request, Conventions: read pg_pins; CI: write the models afresh |
| todo.uncompared_cells | cells the engine takes that CI does not characterize and compare with the kit's tables (CI runs the eight lpflow cells and `dfxtp_1`, and compares the kept library of gcd's 66 cell types; `reports/families_tt.md` compares more families outside CI, at tt only) | 285 of 360 (this run's figure) | request, Acceptance: median error at most 25 % against the shipped tt tables |
| todo.timing.clear | timing type `clear` (RESET_B->Q) | 38 arcs in the kit | request, item 1: every arc with related_pin, timing_sense and when |
| todo.timing.preset | timing type `preset` (SET_B->Q) | 30 arcs in the kit | request, item 1: every arc |
| todo.timing.recovery_rising | timing type `recovery_rising` | 29 arcs in the kit | request, item 1: every arc |
| todo.timing.recovery_falling | timing type `recovery_falling` | 15 arcs in the kit | request, item 1: every arc |
| todo.timing.removal_rising | timing type `removal_rising` | 29 arcs in the kit | request, item 1: every arc |
| todo.timing.removal_falling | timing type `removal_falling` | 15 arcs in the kit | request, item 1: every arc |
| todo.timing.three_state_enable | timing type `three_state_enable` | 13 arcs in the kit | request, item 1: every arc |
| todo.timing.three_state_disable | timing type `three_state_disable` | 13 arcs in the kit | request, item 1: every arc |
| todo.timing.non_seq_setup_rising | timing type `non_seq_setup_rising` (SET_B against RESET_B) | 12 arcs in the kit | request, item 1: every arc |
| todo.timing.non_seq_hold_rising | timing type `non_seq_hold_rising` | 12 arcs in the kit | request, item 1: every arc |
| todo.format.ccs_noise | CCS noise (`ccsn_first_stage`, `ccsn_last_stage`, ...): written by no command; the kit ships it at ff_n40C_1v95 and ss_n40C_1v60 | not written | request, CI: write the models afresh (the kit's formats) |
| todo.format.ccs_power | CCS power (`dynamic_current`, `leakage_current`, `intrinsic_parasitic`) | not written | request, item 3: compare with the library's leakage and internal power |
| todo.format.lvf_moments | LVF moments (`ocv_std_dev_*`, `ocv_skewness_*`, `ocv_mean_shift_*`): the Monte Carlo writes `ocv_sigma_*` only | not written | request, item 6: LVF tables for every arc |
| todo.format.wire_load | wire-load models (`wire_load` groups, `default_wire_load`): the kit holds four (Small to Huge); no command writes them | not written | request, Conventions: match the kit's header |
| todo.leakage_gmin | leakage without ngspice's default gmin (1e-12 S across every junction) in the leakage decks | clkinvkapwr_1 `!A` 3.31 pW written, 0.076 pW at gmin 1e-15 (the kit: 0.24); dfxtp_1 54-65 pW against 10-21 (the kit: 8.0-9.2) (reports/entry_types_tt.md) | request, item 3: compare leakage with the library's |
| todo.rise_capacitance_at_rest | rise_capacitance measured after a toggle, not from the DC operating point | inputiso0p_1 A +1.15 %, inputisolatch_1 D +0.93 % against a switching pin (the independent check allows exactly that measured difference) | request, CI: values agree with an independent reference |
| todo.power_window_settles | internal power over windows that settle: isobufsrc_4's stranded node leaks as 1/t | SLEEP->X fall_power (1,1) -4.9 % against a 3.5 ns window, -7.9 % against 11 ns (the independent check allows the window's measured unsettled energy) | request, item 3: compare with the library's internal power |
| todo.power_vpwr_noise | the kapwr cells' VPWR internal-power groups measured without scatter | up to 40 % scatter around 7.4e-17 J across neighbouring points (likely `meas integ` of the source current) | request, item 3 |
| todo.input_power_state | the data pins' input internal power written per stored value (`when` naming Q) | inputisolatch_1 D and dfxtp_1 D written for Q high; with Q low 1.8 % and 6.5 % apart | request, item 1: every arc with related_pin, timing_sense and when |
| todo.enable_flop_d_rise_capacitance | edfxtp_1 D `rise_capacitance` measured at a step fine enough for its `meas integ` | 1.3258 fF written (0.1 ns steps), 1.3311 fF by the independent check and by the same deck at 1 ps steps: 0.40 %, 1.58 times the check's tolerance (`IndependentPinCap`, listed there as a library miss) | request, CI: independent reference |
| todo.enable_flop_clock_power_settle | edfxtp_1 CLK->Q `fall_power` with D settled through the enable mux before the measured clock edge | -3.8 % at (1,1) and +4.7 % at (5,4) against the independent deck (2.3 and 2.6 times its tolerance): the clock-arc deck moves D 0.32 ns before the edge; 0.3 ns earlier takes 7.4e-16 J (3.6 %) off (`IndependentPower`, a library miss there) | request, CI: independent reference |
| todo.enable_flop_hold_settle | edfxtp_1 holds with the old data settled before the clock edge | D hold_rising (0,0) -38.85 ps written against -55 to -53 ps, DE hold_falling (0,0) -85.27 against -100 to -97 ps (12-16 ps pessimistic): the hold bench settles the data 0.27-0.31 ns before the edge; 1 ns longer and its own deck passes down to -52.5 ps (`IndependentCheck`, library misses there) | request, CI: independent reference |
| todo.ccs_vector_first_crossing | every CCS output-current vector starting at the output's edge: a vector whose output first dips through its 99 % level (the input's edge coupling in, then an overshoot) starts at that early crossing | three fall vectors at (1,1) hold 35-48 % more charge than the load takes (inputiso0p_1 SLEEP->X, inputiso1n_1 SLEEP_B->X, isobufsrc_4 A->X; the vector starts 72 ps before the edge), found by the independent CCS check | request, CI: independent reference |
| todo.receiver_c1_window | `receiver_capacitance1` over the window the Liberty reference defines, cited by its section | written from the input edge's start to the delay threshold; over the lower slew threshold to the delay threshold it reads up to 8.2 % less (inputiso0p_1; the independent check admits the measured gap and says so) | request, CI: write the models afresh (the kit's formats) |
| todo.threshold_64x200 | the threshold-counting run at 64 chains of 200 stages | not run (CI runs 16 x 20 and 64 x 20) | request, item 7: 64 chains of 200 stages is an option |
| todo.beat.ss_n40C_1v35 | the beat at ss_n40C_1v35 within 5 % (outside CI; `reports/corners.md`) | 8.71 % (clkinvkapwr_4, swapped) | request, Acceptance: method 5 at most 5 % (Next release's ss corners) |
| todo.beat.ss_n40C_1v40 | the beat at ss_n40C_1v40 within 5 % (outside CI) | 10.44 % (clkinvkapwr_4, swapped) | request, Acceptance: method 5 at most 5 % |
| todo.beat.ss_n40C_1v44 | the beat at ss_n40C_1v44 within 5 % (outside CI) | 7.74 % (clkinvkapwr_4, swapped) | request, Acceptance: method 5 at most 5 % |
| todo.ccs_refined_ss_n40C_1v28 | the refined (13 x 13) CCS library of the eight cells at ss_n40C_1v28 | stops: isobufsrc_4 A->X at 10 ps into 0.78 fF has a load current against the output edge at 99 % of the swing (a coupling bump in the tail), which the CCS vector builder rejects rather than write a vector that is not monotonic | request, Next release: ss and ff corners |
| todo.executor_slurm | the ngspice pool handing its decks to Slurm (`--executor slurm`), for the whole library at every corner | not started | request, Next release: ss and ff corners from -40 to 125 C (hundreds of CPU-hours) |
