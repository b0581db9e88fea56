# Liberty entry types against independent simulations, tt_025C_1v80

Each check runs its own deck template (`decks/indep_*.sp`), its own stimulus
(a steady-state toggle of the pin before the measured edge) and its own
`.measure`s, on the kit's schematic subcircuits, and compares with the
written libraries kept in `tests/cases` (`aproscal__tt_025C_1v80_lvf.lib`:
the eight lpflow cells and the Monte Carlo's sigmas of two of them;
`aproscal__tt_025C_1v80_dfxtp_1.lib`: the flop;
`aproscal__tt_025C_1v80_edfxtp_1.lib`: the enable flop, next_state
"(D&DE) | (IQ&!DE)";
`aproscal__tt_025C_1v80_ccs_small.lib`: inputiso0p_1 in CCS). It
shares no deck and no measuring code with the characterization. The checks
are library code (`src/validate/indep/`): the ctests (label `spice`) and
`aproscal faults` run the same engines. ngspice CPU measured on this
machine, 2 processes.

| entry type | tests | independent method | points | worst error | tolerance | planted faults caught |
|---|---|---|---|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | `IndependentDelay.CellRiseAndCellFall...`, `.RiseAndFallTransition...` (`decks/indep_delay.sp`) | one transient per arc, a cell copy per grid point loaded by the grid's capacitor, linear ramps at the grid slew (full swing = slew x derate / the slew-threshold span), the measured edge after a settled toggle; latch and flop edges after a preparing open/close; delays between the library's thresholds, transitions between its slew thresholds over `slew_derate_from_library` | 14 arcs x 2 grid points ((1,1), (5,4)) x 4 tables = 112 values, 10.4 s CPU (edfxtp_1's CLK->Q, DE held at its capturing level, the one side state in which next_state follows D whatever the flop stores: 8 values, 2.5 s) | 0.95 % (0.48 ps, isobufsrc_4 SLEEP->X cell_rise at (1,1)); largest absolute 1.89 ps (0.45 %, the latch's SLEEP_B->Q cell_fall at (5,4)); edfxtp_1 0.13 of the tolerance at most (cell_fall at (1,1), -0.09 %, 0.21 ps) | 0.5 % + 0.5 ps | x2 on 112 of 112; rise and fall swapped on 110 of the 110 values where they differ by more than the tolerance (clkinvkapwr_1's transitions at (1,1), 13.21 against 13.46 ps, do not) |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | `IndependentPinCap.Capacitance...`, `.RiseAndFallCapacitance...` (`decks/indep_pin_cap.sp`) | an ideal ramp at the arc's middle slew into the pin, the output loaded as the library's point, the side inputs in the state the library used; the source's charge over a 3.2 ns window (settled: the last 0.5 ns carries under 0.1 % of it) over the pin's supply; Gear integration (the trapezoidal rule rang by 1.9 uA after the edge) | 17 input pins of the ten cells, 7.0 s CPU (edfxtp_1's CLK, D and DE: 2.1 s; a flop's clock toggles in the one state of the others in which next_state is low whatever the flop stores, D low and DE capturing; D with DE capturing, DE with D low, each after a capture with the pin high) | 1.30 % (inputiso0p_1 A rise), 0.90 % (inputisolatch_1 D rise); 0.15 % with the at-rest effect below taken out, 0.1 % elsewhere; edfxtp_1 D rise_capacitance 0.40 % low (1.58 of the tolerance), a library miss (below; the test keeps it failing), its other values within 0.71 of the tolerance (D's capacitance -0.18 %) | 0.25 %, plus the at-rest effect measured per pin on rise (1.15 % and 0.93 % on those two, 0.25 % on edfxtp_1 DE, 0.02 % or less elsewhere) | x2 on 51 of 51 values; swap on the 4 pins whose rise and fall differ by more than the tolerance (1.37 %, 1.03 %, edfxtp_1 DE 0.34 %, edfxtp_1 D 0.40 % through its miss alone); on the other 13 they are 0.00-0.09 % apart, as physics has them after a toggle (0.03 %) |
| `internal_power` of output arcs and input pins (`rise_power`, `fall_power`, per `related_pg_pin`) | `IndependentPower.OutputArcInternalPower...`, `.InputPinInternalPower...` (`decks/indep_power.sp`) | a cell copy per point with its own supply sources, linear ramps, the measured edge after a settled toggle; each rail's energy (its `related_bias_pin`'s added) is its voltage times the charge its source delivered over a window from 50 ps before the edge to 50 ps before the next, read from a meter the simulator integrates (a source current into 1 fF); half of C V^2 taken off both output edges on the output's related power pin, as the library splits it | output arcs at (1,1), (5,4): 14 arcs, 18 groups, 72 values; input pins at slews 1 and 5: 13 groups, 52 values; 30 s CPU (edfxtp_1: 12.6 s, its CLK->Q with DE capturing; its DE, whose low level keeps the stored value, high from time 0, as its capture has it: started low, the operating point settled between the stored values, 18 uA, which the charge meters' leak carried into the windows) | 2.1e-16 J (-4.9 %, isobufsrc_4 SLEEP->X fall_power (1,1)); largest relative -11.2 % on 1.3e-16 J (inputiso1n_1 SLEEP_B rise_power); edfxtp_1 CLK->Q fall_power -3.8 % and +4.7 % at (1,1) and (5,4) (2.3 and 2.6 of the tolerance), library misses (below; the test keeps them failing), its other 14 values within 0.39 of the tolerance (DE rise_power +3.5 % on 1.1e-15 J) | 1 % + 2.5e-17 J + the window's unsettled energy (the last 300 ps's current x the window x ln 10) | x2 on 122 of 122; swap on 122 of 122 (no group's rise and fall lie within the tolerance of each other) |
| `setup_*`, `hold_*`, `min_pulse_width` | `IndependentCheck.SetupTables...`, `.HoldTables...`, `.MinPulseWidthTables...` (`decks/indep_check.sp`) | its own preparing edges (Q checked at a known level), its own reference delay (data to Q with the enable wide open; clock to Q with data settled or moving long after), the tested data and clock edges at the table's slews, and its own implementation of the criteria (10 % push-out, 10 % glitch, a pulse stores both a 1 and a 0); a candidate kMargin above the table value must pass and one below must fail | 21 tables of the latch, the flop and the enable flop, 2 grid points each (42); the enable flop's DE by criteria read from next_state: at the edge DE at its new level (setup) or its old one (hold), the edge must store D over a stored complement (the push-out criterion against a capture with all settled) or keep the stored value (the glitch criterion), each candidate tried with D high and D low; with the planted candidates 122 decks, 193 s CPU (edfxtp_1: 72 decks, 157 s) | this deck's boundary lies 3 ps below to 2 ps above the library's values (the cells' memory of earlier edges: 1 ns more settling moves it 1 ps); on edfxtp_1 within 3 ps either side (swept in 2 ps steps), but for two holds at (0,0) the library writes 12 to 16 ps pessimistic, library misses (below; the test keeps them failing) | kMargin 5 ps each side (the search resolution 1 ps) | x2 on 39 of 40 (the latch's hold at (0,0), 4.5 ps, is too small for doubling to cross; the 2 misses not counted); a value over one data value (a pulse width, DE's tables over one D level) on 17 of 17; the enable flop's rise and fall tables swapped on 18 of 18; it caught the kept library's latch pulse widths still written over one data value before it was regenerated |
| `ocv_sigma_cell_rise/fall`, `ocv_sigma_rise/fall_transition` | `IndependentSigma.EarlySigmas...`, `.LateSigmas...` (`decks/indep_sigma.sp`) | its own Monte Carlo under the kit's `tt_mm` section: 20 copies of the cell per deck, each copy's devices drawing their own mismatch at netlist expansion (`.option seed` fixes them), one input driving all, the measured edges after a settled toggle; the sample sigma against the table's inside an interval combining its own chi-square interval (N = 240) and the table's own 100-sample spread, 99 % family confidence, Sidak over the 8 checks | the middle grid point (3,3) of clkinvkapwr_1 A->Y and clkbufkapwr_2 A->X, 8 tables; 42-47 s CPU | every table sigma inside its interval and inside the narrower one N alone sets; means within 0.45 % of the nominal tables | the interval (e.g. clkinvkapwr_1 cell_fall: 7.50 ps in [4.99, 11.15]) | x2 on 8 of 8; rise and fall swapped on 8 of 8 |
| `leakage_power` per `when`, `cell_leakage_power` | `IndependentLeakage.EveryWhenState...`, `.CellLeakageIsTheMean...` (`decks/indep_leakage.sp`) | a DC operating point per state, every pg_pin at its `voltage_map` value, each rail's power its source current times its voltage, summed as the library sums them (no `related_pg_pin`); the latch's and the flop's stored state set by `.nodeset` on their loop nodes and read back (each within 5 % of its rail, else an error) | 50 states of the ten cells, 10.6 s CPU (edfxtp_1's 16, its master and slave loops set by `.nodeset` and read back: 3.7 s) | 7.2e-5 relative per state (edfxtp_1 `!CLK&D&!DE&!Q`); 1.5e-5 on `cell_leakage_power` (the mean over the states, edfxtp_1) | 1e-3 | x2 on every state and every cell; the smallest state written as `cell_leakage_power` on all 10 cells (2.1 % off on the latch, 13.7 % on edfxtp_1, up to 56 % on clkinvkapwr_1) |
| `output_current_rise/fall` | `IndependentCcs.OutputCurrent...` (`decks/indep_ccs_current.sp`) | its own transient driven by the library's `normalized_driver_waveform` at the index slew into the index load, a full toggle before the measured edges; each vector's charge (its trapezoid area) against the load's C times the swing, its peak current, and its peak's time from the input's delay-threshold crossing against the load capacitor's current | (1,1) and (5,4) of every combinational arc; the fixture's 2 arcs, 4 decks, 5.7 s CPU (all 11 arcs of the 8 cells: 65 s) | charge 0.64 %, peak 0.76 %, peak time 0.44 of its tolerance (clkinvkapwr_1 rise (1,1): 3.9 ps off on a 6.2 ps plateau) | 2 % (charge, peak); peak time 2 % + 2 ps + the span at 99 % of the peak or more | x2 on every charge and peak; swap wherever the two edges differ by more than the tolerance |
| `receiver_capacitance1/2_rise/fall` | `IndependentCcs.ReceiverCapacitance...` (`decks/indep_ccs_receiver.sp`) | its own transient: the input pin's charge from the lower slew threshold to the delay threshold (C1) and from there to the upper slew threshold (C2), over the voltage each spans | the same points, rise and fall; 4 decks, 2.6 s CPU (all cells: 28 s) | C1 8.2 % (0.89 of its tolerance), C2 3.65 % (0.79) | 1 % plus the measured gap of the library's window (C1 from the edge's start: `todo.receiver_c1_window`) and, on rises, of a rise from rest | x2 on every value; swap where rise and fall differ by more than the tolerance (five C1 values do not) |
| `normalized_driver_waveform` | `IndependentCcs.DriverWaveform...` | each row's time between the library's slew thresholds over `slew_derate_from_library`, against the index slew it serves | every row of both waveforms | 6e-10 relative | 1e-6 | a time axis x2 on every row; rise and fall are the same waveform by construction (5.7e-10 apart): no swap to see |
| `max_transition`, `max_capacitance` | `IndependentLimit.MaxTransition...`, `.MaxCapacitance...` | the kit's limit of the same pin (the written libraries copy the kit's design rules, not their own grid's ends: clkinvkapwr_1/Y 1.49 ns against a 1.5 ns slew end) | 23 and 9 pins of the nine cells | equal | 1e-6 relative | x2 on one pin among all |

Limits are also held equal to the kit's on every pin of every library the
gate writes (`SpecificationGate`, README "The specification's values").

## Planted faults in `aproscal faults`

Each entry type's faults are planted in a copy of the gate's refined
library (the CCS and LVF ones in the gate's CCS and Monte Carlo libraries),
written by the writer, read back and checked by that type's engine; the
clean copy must pass, the faulted one fail on a value. Rows `fault.*` of
`scripts/bounds.txt`. Figures on the gate's refined library at tt (the
check's worst residual over its tolerance, 1 the bound; for the timing
checks the count of candidate pairs that no longer bracket the boundary,
0 the bound; the CCS rows give the figure as a share of the measured value, against its tolerance):

| entry type | x2 | rise and fall swapped | minimum for maximum |
|---|---|---|---|
| delay, transition | `cell_rise_x2`: 54.3 (clean 0.014) | `transitions_swapped` (isobufsrc_4 SLEEP->X): 37.0 (clean 0.58) | none applies: every arc of the eight cells has one sensitizing side state |
| pin capacitance | `capacitance_x2`: 398 (clean 0.08) | `pin_capacitance_rise_and_fall_swapped` (inputiso0p_1 A): 5.1 (clean 0.93); visible only where the characterization's rise from rest sets them apart (`todo.rise_capacitance_at_rest`) | - |
| internal power | `rise_power_x2`: 45.5; `input_pin_power_x2`: 26.3 | `power_rise_and_fall_swapped` (inputiso0p_1 SLEEP->X): 416 | - |
| leakage | `leakage_state_x2`: 1000 | `leakage_states_swapped` (two states of inputiso1n_1): 413 | `cell_leakage_as_the_smallest_state`: 562 |
| setup, hold, pulse width | `setup_x2`, `pulse_width_x2`: 2 pairs | `hold_rise_and_fall_swapped`: 4 pairs | `pulse_width_over_one_data_value`: 2 pairs |
| limits | `max_capacitance_x2`, `max_transition_x2`: 1 pin each | - | - |
| LVF sigma | `sigma_x2`: 1.30 (clean 0.72) | `sigma_rise_and_fall_swapped`: 4.39; early and late are one table here (the samples' one-sided sigmas differ by 0.32 of the interval at most): no swap to see | - |
| CCS (the gate's CCS library) | `output_current_x2` (inputiso0p_1 A->X charge): 1.005 against 0.02 (clean 0.0027); `receiver_capacitance_x2`: 0.93 against 0.044 (clean 0.037); `driver_waveform_slew_x2`: 1.0 against 1e-6 | `receiver_capacitance_rise_and_fall_swapped` (inputiso0p_1 SLEEP->X C2): 0.19 against 0.01 | - |

## What the checks found

- **Leakage is mostly ngspice's gmin.** Both the characterization and this
  check run at ngspice's default `gmin` (1e-12 S across every junction);
  the check's second operating point at `gmin` 1e-15 gives the cells' own
  leakage: clkinvkapwr_1 `!A` 3.31 pW written, 0.076 pW at 1e-15 (the kit:
  0.24 pW), `A` 11.8 against 5.3 (kit 2.9); isobufsrc_4 `A&SLEEP` 38.4
  against 3.4; dfxtp_1 54-65 against 10-21 (kit 8.0-9.2); edfxtp_1 58-77
  against 11-24. 98 % of
  clkinvkapwr_1's `!A` value is the 1.8 pA gmin current through the off
  NMOS drain junction. This is the cause of the leakage's 2-15x distance
  from the kit (`reports/families_tt.md`); the fix belongs to the
  characterization's leakage decks and is not made here.
- **Two rise capacitances describe a pin at rest.** The characterization's
  rising input edge starts from the DC operating point, its falling one
  from a switched state; on inputiso0p_1 A and inputisolatch_1 D a slow
  internal node sits elsewhere at rest, and a rise from rest draws 1.15 % /
  0.93 % more charge: the whole of their written rise-fall asymmetry. After
  a toggle rise and fall agree within 0.03 %.
- **isobufsrc_4's energies never settle.** When SLEEP rises, the node
  between its series p-devices is left near the p-device threshold and
  leaks a VPB current falling as 1/t: the energy grows with the log of the
  window. The characterization's window ends about 0.8 ns after the edge at
  small loads, so SLEEP->X fall_power (1,1) reads -4.9 % against a 3.5 ns
  window and -7.9 % against an 11 ns one.
- **The kapwr cells' VPWR groups are noise.** VPWR reaches no device there,
  so their groups hold only the n-well's energy (about 7.4e-17 J); the
  tables scatter by up to 40 % around it, likely the `meas integ` of the
  source current in the characterization's decks (an integrating meter
  shows none).
- **The data pins' input power states no stored value.** inputisolatch_1 D
  (`!SLEEP_B`) and dfxtp_1 D (`CLK`) are written for Q high; with Q low
  they differ by up to 1.8 % and 6.5 % (of very small values).
- **Delays at the 0.3-1 % level carry the stimulus history.** Internal
  floating nodes relax for tens of ns after an edge; moving the check's
  settle time from 1 to 60 ns moves values by up to 1.4 %. All transitions
  agree within 0.2 %.
- **The enable flop's library misses, all the characterization's.** The
  checks find four kinds of value off in the kept edfxtp_1 library, each
  reproduced in the characterization's own deck; the tests list them
  (`kLibraryMisses`) and keep them failing until the characterization is
  fixed and the library regenerated. D's rise_capacitance is 0.40 % low:
  the quiet-input deck's 0.1 ns steps and `meas integ` give 1.3258 fF at
  the middle slew, 1.3309-1.3312 fF at the slews beside it, and the same
  deck at 1 ps steps 1.3312 fF (this check: 1.3311). CLK->Q fall_power is
  3.8 % / 4.7 % high at (1,1) / (5,4): the clock-arc deck moves D 0.32 ns
  before the measured edge, while D still settles through the enable mux
  (D's falling setup at (0,0) is 0.17 ns); moving it 0.3 ns earlier in that
  deck takes 7.4e-16 J (3.6 %) off. D's rising hold and DE's falling hold
  at (0,0) are 12 to 16 ps pessimistic (-38.85 ps written against this
  check's -55 to -53 ps; -85.27 against -100 to -97 ps): the hold bench
  settles the data 0.27-0.31 ns before the edge; with the old data 1 ns
  longer in place its own deck passes down to -52.5 ps.
- **CCS vectors that start at an early crossing.** Three fall vectors at
  (1,1) (inputiso0p_1 SLEEP->X, inputiso1n_1 SLEEP_B->X, isobufsrc_4 A->X)
  hold 35-48 % more charge than the load takes: the output first dips
  1.7 % (the input's edge coupling in), overshoots and then falls, and the
  vector starts at that first 99 % crossing, 72 ps before the edge
  (`todo.ccs_vector_first_crossing`).
- **receiver_capacitance1's window.** The characterization integrates C1
  from the input edge's start, not from the lower slew threshold; over the
  latter it reads up to 8.2 % less (`todo.receiver_c1_window`).
