# Test inputs the project writes itself

Each file is read by the tests named beside it; none is taken from
elsewhere (such files would go in `tests/fixtures/`). Outputs of the tool are
kept as the command wrote them, so that a test runs on its own without the
end-to-end gate.

| file | what it is | read by |
|---|---|---|
| `aproscal__tt_025C_1v80_lvf.lib` | the Monte Carlo LVF library as the gate writes it: `aproscal characterize --corner tt_025C_1v80 --out out/tt`, then `aproscal mc --lib out/tt/aproscal__tt_025C_1v80.lib --cells clkinvkapwr_1,clkbufkapwr_2 --samples 100`; the 8 cells' nominal tables unchanged (`compare` against the tt library: worst point 5e-15) and `ocv_sigma_*` tables on the two Monte Carlo cells | `ThresholdSpice` (the bench's LVF), `SamplingSpice` (the reference tables), `Coverage` (a written library: the formats it holds), the independent checks (`Independent*Test`: the values each compares) |
| `aproscal__tt_025C_1v80_dfxtp_1.lib` | `aproscal characterize --cells sky130_fd_sc_hd__dfxtp_1 --out out/dffc` (with its timing checks; the pulse widths the larger over both data values) | the independent checks (`Independent*Test`) |
| `aproscal__tt_025C_1v80_edfxtp_1.lib` | `aproscal characterize --cells sky130_fd_sc_hd__edfxtp_1 --out /tmp/edff_fix` (with its timing checks: D's with DE high, DE's own searched for both D levels and written as the larger, as are the pulse widths; about 20 kB; the run's `characterize.json`, not kept, lists both values of each, `enable_checks` and `pulse_widths`, whose smaller ones `IndependentCheckTest` plants as `kOneValue`) | the independent checks (`IndependentDelayTest`, `IndependentPinCapTest`, `IndependentPowerTest`, `IndependentLeakageTest`, `IndependentCheckTest`: the values each compares, and the values they find off, each traced to the characterization, in their `kLibraryMisses`) |
| `aproscal__tt_025C_1v80_ccs_small.lib` | `aproscal characterize --corner tt_025C_1v80 --ccs --no-checks --cells lpflow_inputiso0p_1` (one cell: a CCS arc is about 108 kB; two arcs of both senses with a side input, both driver waveforms) | `IndependentCcsTest` |
| `design_timing_gcd_kit.txt` | OpenSTA's output of `tcl/design_timing.tcl` on `tests/fixtures/gcd` with the kit's tt library, 3 worst paths | `DesignTimingTest` |
| `aproscal__tt_025C_1v80_gcd.lib.xz` | `scripts/gcd_library`: every cell type of ORFS's routed gcd (`tests/fixtures/gcd/cells.txt`, 66) characterized at tt on the kit's grid with their timing checks, xz-compressed (3 MB of Liberty, 420 kB) | the gate's `design` step (gcd timed with our library alone) and `coverage` |
| `beat_tt.json` | `aproscal beat --lib out/tt_ccs/aproscal__tt_025C_1v80_ccs.lib --json out/beat.json` as the gate runs it (every DUT of the set) | `BeatGate` when `APROSCAL_GATE_OUT` is not set |
| `small.lib`, `ccs_small.lib`, `malformed_*.lib` | hand-written Liberty for the reader's tests | `LibertyTest`, `WireRcTest` |
| `coverage_kinds.lib` | hand-written Liberty: one cell of each kind the engine takes or refuses (an inverter and constant outputs, taken; a buffer whose sense disagrees with its function; an input pin of a cell without timing that has no input-power table to give its slew; a tri-state, a clock gate, a scan flop, a flop and a latch with clear, an enable flop), the kit's cell and pin names with made-up tables | `CoverageTest` |
| `measure_*.out` | ngspice output texts for the measure parser | `SpiceTest` |
| `single_point_fall.sp`, `resume_divider.sp`, `step_cap_rc.sp` | small decks run by the ngspice tests | `SpiceRunTest`, `SpiceTest` |
| `process_statistics.spice` | the form of the kit's process statistics block | `ProcessDrawTest` |
| `parity8.v`, `latch1.v`, `chain_all.v`, `rc_chain.v` | designs that Yosys maps and OpenSTA times | `validate` (paths, RC paths, Yosys), `faults`, the Monte Carlo POCV check |
| `gate/` | crafted bounds, figures, coverage JSON (`gate/coverage/`) and UNMET lists with both tables | `tests/check_bounds_test.sh` |
| `gate/sta_clean.lib`, `gate/sta_one_warning.lib` | a hand-written inverter OpenSTA reads without a warning, and the same with its fall_transition left out (one warning) | `tests/gate_verdicts_test.sh` |
| `path_spice_small.spef` | hand-written SPEF: a name map with hierarchical and escaped names, femtofarad and kilo-ohm units, a coupling capacitor, a net without resistors | `PathSpiceTest` (the SPEF reader) |
| `path_spice_hier.v` | hand-written Verilog that keeps a module (a bus port bound by a concatenation, an escaped port, a constant, an assign), as OpenROAD writes gcd | `PathSpiceTest` (the hierarchical reader) |
