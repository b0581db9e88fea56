# Validation at tt_025C_1v80 (request, CI)

Made by `scripts/test` (`scripts/gate`) on a fresh clone on 2 cores
(`taskset -c 0,1`). The figures are unchanged since the first 1902 s run;
the work on the CI's time brought the whole of `scripts/test` to **1402 s**
(set-up and build 100 s, gate 1291 s) with every check still run. The
figures below are from that run's `out/`.

### Where the time went

Measured on 2 cores, before and after that work (set-up and build; ctest;
gate):

| run | build s | ctest s | gate s | all s |
|---|---:|---:|---:|---:|
| before: one lane, 8 ngspice workers on 2 cores (the pool read the machine's 8 cores, not the 2 it may use) | ~190 | 58 | 2077 | 2334 |
| after: unity build; ctest beside the gate; two lanes; one characterization per netlist; the pool sized by nproc | 100 | (in the gate's time) | 1291 | 1402 |

The cuts, none of which drops a check: the pool counts the cores it may
run on (`sched_getaffinity`, as `nproc` does), so a 2-core run no longer
runs 8 ngspice processes and the threshold bench no longer splits each
pass into 8 decks; a unity build (the code now compiles as one
translation unit per target: no two files define one file-local name)
halves the compiler's time (each `<regex>` user instantiated it anew); the
kit-grid library is every second point of the refined one (byte-identical
to a kit-grid run, measured), so each netlist is characterized once, and
the timing checks of the extracted library are run once; two lanes fill
the cores one lane leaves idle in single-deck, OpenSTA, Yosys and Magic
steps; ctest runs beside the gate.

| lane | gate step | s |
|---|---|---:|
| a | characterize, refined grid and kit grid | 213 |
| a | ring oscillator and inverter chain | 187 |
| a | Monte Carlo on clkinvkapwr_1 and clkbufkapwr_2 (100 samples) | 272 |
| a | threshold counting, 16 x 20 | 361 |
| a | the study's Rosc/Inv array under mismatch | 228 |
| b | level shifter at split supplies | 213 |
| b | Magic extraction, extracted characterization and validation | 520 |
| b | validate the refined library | 190 |
| b | validate the kit-grid library | 67 |
| b | random sampling | 56 |
| b | phase accumulation (beat) | 186 |
| b | planted faults | 56 |
| c | study (reusing every JSON) and plots | 3 |
| | all (lanes a and b side by side) | 1291 |

A lane's step times are wall times while the other lane shares the two
cores. `scripts/check_bounds.py` held 44 bounds: 41 ok, 3 unmet and listed
in `UNMET.md` (beat, threshold, the ring's 2a prediction).

## Tool reads

OpenSTA 3.1 read every Liberty the project wrote (kit grid, refined grid,
extracted, LVF in POCV mode, level shifter at split supplies) and the
SPEF and SDF of the timed paths with no warning and no error
(`sta_warnings`: 0 refined, 0 kit grid, 0 extracted).

### Yosys (refined library)

Parity (8-bit XOR) mapped with this library alone: lpflow_inputiso0p_1 x9, lpflow_inputiso1n_1 x12, proved equal to the RTL by SAT: yes. Latch: lpflow_inputisolatch_1 x1 


## Off-grid playback, refined library (`--refine 2`, 13x13): the library that holds the bound

Worst |OpenSTA - ngspice| / max(|ngspice|, 2 % of the input transition) over 7296 values: 4.63 % (sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A->Y rise_transition at slew 0.0284 ns, load 0.0006965 pF); 22 values are near zero; the worst plain relative error is 23.10 %.

| cell | arc | table | worst % | worst raw % | near-zero values |
|---|---|---|---:|---:|---:|
| lpflow_clkbufkapwr_2 | A->X | cell_rise | 1.12 | 1.12 | 0 |
| lpflow_clkbufkapwr_2 | A->X | rise_transition | 1.05 | 1.05 | 0 |
| lpflow_clkbufkapwr_2 | A->X | cell_fall | 0.61 | 0.61 | 0 |
| lpflow_clkbufkapwr_2 | A->X | fall_transition | 1.41 | 1.41 | 0 |
| lpflow_clkinvkapwr_1 | A->Y | cell_rise | 1.30 | 1.30 | 0 |
| lpflow_clkinvkapwr_1 | A->Y | rise_transition | 2.09 | 2.09 | 0 |
| lpflow_clkinvkapwr_1 | A->Y | cell_fall | 2.33 | 2.33 | 0 |
| lpflow_clkinvkapwr_1 | A->Y | fall_transition | 2.03 | 2.03 | 0 |
| lpflow_clkinvkapwr_4 | A->Y | cell_rise | 1.63 | 1.63 | 0 |
| lpflow_clkinvkapwr_4 | A->Y | rise_transition | 3.23 | 3.23 | 0 |
| lpflow_clkinvkapwr_4 | A->Y | cell_fall | 3.76 | 23.10 | 4 |
| lpflow_clkinvkapwr_4 | A->Y | fall_transition | 1.98 | 1.98 | 0 |
| lpflow_clkinvkapwr_8 | A->Y | cell_rise | 1.82 | 1.82 | 0 |
| lpflow_clkinvkapwr_8 | A->Y | rise_transition | 4.63 | 4.63 | 0 |
| lpflow_clkinvkapwr_8 | A->Y | cell_fall | 4.19 | 22.89 | 6 |
| lpflow_clkinvkapwr_8 | A->Y | fall_transition | 3.12 | 3.12 | 0 |
| lpflow_inputiso0p_1 | A->X | cell_rise | 1.19 | 1.19 | 0 |
| lpflow_inputiso0p_1 | A->X | rise_transition | 0.65 | 0.65 | 0 |
| lpflow_inputiso0p_1 | A->X | cell_fall | 0.58 | 0.58 | 0 |
| lpflow_inputiso0p_1 | A->X | fall_transition | 0.92 | 0.92 | 0 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_rise | 0.39 | 0.39 | 0 |
| lpflow_inputiso0p_1 | SLEEP->X | rise_transition | 0.11 | 0.11 | 2 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_fall | 0.93 | 0.93 | 0 |
| lpflow_inputiso0p_1 | SLEEP->X | fall_transition | 0.29 | 0.29 | 4 |
| lpflow_inputiso1n_1 | A->X | cell_rise | 1.34 | 1.34 | 0 |
| lpflow_inputiso1n_1 | A->X | rise_transition | 0.62 | 0.62 | 0 |
| lpflow_inputiso1n_1 | A->X | cell_fall | 0.45 | 0.45 | 0 |
| lpflow_inputiso1n_1 | A->X | fall_transition | 1.29 | 1.29 | 0 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_rise | 0.42 | 0.42 | 0 |
| lpflow_inputiso1n_1 | SLEEP_B->X | rise_transition | 0.13 | 0.13 | 2 |
| lpflow_inputiso1n_1 | SLEEP_B->X | cell_fall | 0.65 | 0.65 | 0 |
| lpflow_inputiso1n_1 | SLEEP_B->X | fall_transition | 0.33 | 0.33 | 0 |
| lpflow_inputisolatch_1 | D->Q | cell_rise | 0.91 | 0.91 | 0 |
| lpflow_inputisolatch_1 | D->Q | rise_transition | 0.63 | 0.63 | 0 |
| lpflow_inputisolatch_1 | D->Q | cell_fall | 0.45 | 0.45 | 0 |
| lpflow_inputisolatch_1 | D->Q | fall_transition | 1.02 | 1.02 | 0 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_rise | 0.68 | 0.68 | 0 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | rise_transition | 0.21 | 0.21 | 1 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | cell_fall | 0.56 | 0.56 | 0 |
| lpflow_inputisolatch_1 | SLEEP_B->Q rising_edge | fall_transition | 0.65 | 0.65 | 0 |
| lpflow_isobufsrc_4 | A->X | cell_rise | 0.96 | 0.96 | 0 |
| lpflow_isobufsrc_4 | A->X | rise_transition | 0.51 | 0.51 | 0 |
| lpflow_isobufsrc_4 | A->X | cell_fall | 0.62 | 0.62 | 0 |
| lpflow_isobufsrc_4 | A->X | fall_transition | 1.69 | 1.69 | 0 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_rise | 0.91 | 0.91 | 0 |
| lpflow_isobufsrc_4 | SLEEP->X | rise_transition | 1.14 | 1.14 | 0 |
| lpflow_isobufsrc_4 | SLEEP->X | cell_fall | 4.34 | 8.35 | 3 |
| lpflow_isobufsrc_4 | SLEEP->X | fall_transition | 1.33 | 1.33 | 0 |

Near-zero values: the error is taken against max(|ngspice|, 2 % of the
input transition); a delay that is a small fraction of its input ramp is the
difference of two nearly equal crossing times (cell_fall of the large
inverters at small loads and large slews), and its plain relative error is
ill-conditioned. The plain worst is listed beside it.

## Off-grid playback, kit-grid library (reported)

Worst |OpenSTA - ngspice| / max(|ngspice|, 2 % of the input transition) over 2112 values: 13.63 % (sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP->X cell_fall at slew 0.988 ns, load 0.0008405 pF); 4 values are near zero; the worst plain relative error is 30.84 %.

Every grid point is exact (the same decks made it); between the kit's grid
points (slews 2.3x apart, loads 2.7-3.7x) OpenSTA's bilinear interpolation
of a curved delay surface errs by this much. Adding the geometric midpoints
(the refined library) cuts it about 4x, to 4.63 %.

## Off-grid playback, extracted netlists (Magic, refined)

Worst |OpenSTA - ngspice| / max(|ngspice|, 2 % of the input transition) over 7296 values: 2.97 % (sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A->Y rise_transition at slew 0.01871 ns, load 0.0006965 pF); 0 values are near zero; the worst plain relative error is 2.97 %.

## Timed paths (refined library) (SPEF wire caps, OpenSTA vs ngspice)

| design | path | out | STA max ns | STA min ns | ngspice ns | error % |
|---|---|---|---:|---:|---:|---:|
| parity8 | d[0] rise -> p | rise | 0.8634 | 0.8630 | 0.8635 | 0.06 |
| parity8 | d[0] fall -> p | fall | 0.8621 | 0.8618 | 0.8631 | 0.15 |
| parity8 | d[3] rise -> p | fall | 0.9178 | 0.9178 | 0.9170 | 0.09 |
| parity8 | d[3] fall -> p | rise | 0.9636 | 0.9636 | 0.9612 | 0.26 |
| parity8 | d[7] rise -> p | fall | 0.8332 | 0.8321 | 0.8354 | 0.39 |
| parity8 | d[7] fall -> p | rise | 0.6536 | 0.6531 | 0.6574 | 0.66 |
| chain_all | in rise -> u8 D->Q -> out | fall | 0.9253 | 0.9250 | 0.9224 | 0.32 |
| chain_all | in fall -> u8 D->Q -> out | rise | 0.6409 | 0.6408 | 0.6506 | 1.50 |

Worst 1.50 % (bound 10 %); OpenSTA's output edge agrees with
ngspice's on every path. Kit-grid library: 1.86 %.

## Planted faults (`aproscal faults`), each on a copy

| fault | arc | figure | tolerance | clean figure | caught | by |
|---|---|---:|---:|---:|---|---|
| rise and fall swapped | sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP->X | 10.35 | 0.05 | 0.04341 | yes | value |
| rise and fall swapped | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | 3.624 | 0.05 | 0.02326 | yes | value |
| time_unit off by 1000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | 13.61 | 0.05 | 0.02326 | yes | value |
| capacitive_load_unit off by 1000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y | 193.7 | 0.05 | 0.02326 | yes | value |
| timing_sense negative_unate -> positive_unate | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y on the chain_all path (OpenSTA's output edge differs from ngspice's on 2 of 2 paths) | 0.4222 | 0.1 | 0.01502 | yes | value |
| NMOS length doubled in the netlist | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y cell_fall (median vs the kit, extracted netlist) | 0.1359 | 0.1 | 0.09743 | yes | value |
| ring formula without +2 | ring n=11 2a prediction | 0.2189 | 0.02 | 0 | yes | value |
| sigma table scaled by 1000 | sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y ocv_sigma_cell_rise:early_and_late | 0.001082 | 0.8624 | 1.082 | yes | value |

The NMOS-length fault is judged on the extracted netlist (bound 10 %): the
schematic netlist runs 10-16 % faster than the kit, so the +29 % the fault
adds lands about as far on the other side and the 25 % bound cannot see it
(schematic figure 0.1164 against 0.25). The margin on the extracted
netlist is thin: 0.1359 against a 0.10 bound, the clean run 0.0974.
