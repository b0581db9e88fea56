# Liberty entry types against independent simulations, tt_025C_1v80

Each check runs its own deck template (`decks/indep_*.sp`), its own stimulus
(a steady-state toggle of the pin before the measured edge) and its own
`.measure`s, on the kit's schematic subcircuits, and compares with the
written libraries kept in `tests/cases` (`aproscal__tt_025C_1v80_lvf.lib`:
the eight lpflow cells; `aproscal__tt_025C_1v80_dfxtp_1.lib`: the flop). It
shares no deck and no measuring code with the characterization. ctest label
`spice`; ngspice CPU measured on this machine, 2 processes.

| entry type | test | independent method | points | worst error | tolerance | planted faults caught |
|---|---|---|---|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | `IndependentDelay` (`decks/indep_delay.sp`) | one transient per arc, a cell copy per grid point loaded by the grid's capacitor, linear ramps at the grid slew (full swing = slew x derate / the slew-threshold span), the measured edge after a settled toggle; latch and flop edges after a preparing open/close; delays between the library's thresholds, transitions between its slew thresholds over `slew_derate_from_library` | 13 arcs x 2 grid points ((1,1), (5,4)) x 4 tables = 104 values, 12.6 s CPU | 0.95 % (0.48 ps, isobufsrc_4 SLEEP->X cell_rise at (1,1)); largest absolute 1.89 ps (0.45 %, the latch's SLEEP_B->Q cell_fall at (5,4)) | 0.5 % + 0.5 ps | x2 on 104 of 104; rise and fall swapped on 102 of the 102 values where they differ by more than the tolerance (clkinvkapwr_1's transitions at (1,1), 13.21 against 13.46 ps, do not) |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | `IndependentPinCap` (`decks/indep_pin_cap.sp`) | an ideal ramp at the arc's middle slew into the pin, the output loaded as the library's point, the side inputs in the state the library used; the source's charge over a 3.2 ns window (settled: the last 0.5 ns carries under 0.1 % of it) over the pin's supply; Gear integration (the trapezoidal rule rang by 1.9 uA after the edge) | 14 input pins of the nine cells, 7.8 s CPU | 1.30 % (inputiso0p_1 A rise), 0.90 % (inputisolatch_1 D rise); 0.15 % with the at-rest effect below taken out, 0.1 % elsewhere | 0.25 %, plus the at-rest effect measured per pin on rise (1.15 % and 0.93 % on those two, 0.02 % or less elsewhere) | x2 on 42 of 42 values; swap on the 2 pins whose rise and fall differ by more than the tolerance (1.37 %, 1.03 %); on the other 12 they are 0.00-0.09 % apart, as physics has them after a toggle (0.03 %) |
| `leakage_power` per `when`, `cell_leakage_power` | `IndependentLeakage` (`decks/indep_leakage.sp`) | a DC operating point per state, every pg_pin at its `voltage_map` value, each rail's power its source current times its voltage, summed as the library sums them (no `related_pg_pin`); the latch's and the flop's stored state set by `.nodeset` on their loop nodes and read back (each within 5 % of its rail, else an error) | 34 states of the nine cells, 11.5 s CPU | 5.2e-5 relative per state (inputisolatch_1 `!D&!SLEEP_B&!Q`); 9.3e-6 on `cell_leakage_power` (the mean over the states) | 1e-3 | x2 on every state and every cell; the smallest state written as `cell_leakage_power` on all 9 cells (2.1 % off on the latch, up to 56 % on clkinvkapwr_1) |

Limits (`max_transition`, `max_capacitance`) are the kit's design rules, held
equal to the kit's on every pin of every written library
(`SpecificationGate`, README "The specification's values").

## What the checks found

- **Leakage is mostly ngspice's gmin.** Both the characterization and this
  check run at ngspice's default `gmin` (1e-12 S across every junction);
  the check's second operating point at `gmin` 1e-15 gives the cells' own
  leakage: clkinvkapwr_1 `!A` 3.31 pW written, 0.076 pW at 1e-15 (the kit:
  0.24 pW), `A` 11.8 against 5.3 (kit 2.9); isobufsrc_4 `A&SLEEP` 38.4
  against 3.4; dfxtp_1 54-65 against 10-21 (kit 8.0-9.2). 98 % of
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
- **Delays at the 0.3-1 % level carry the stimulus history.** Internal
  floating nodes relax for tens of ns after an edge; moving the check's
  settle time from 1 to 60 ns moves values by up to 1.4 %. All transitions
  agree within 0.2 %.

## Not checked independently yet

Input-pin and output-arc `internal_power`, `setup_*`/`hold_*`/
`min_pulse_width`, `ocv_sigma_*`, `output_current_*`,
`receiver_capacitance*`, `normalized_driver_waveform`, and the planted x2,
swap and min-for-max faults per entry type in `aproscal faults` with their
bounds: rows of `UNMET.md`.
