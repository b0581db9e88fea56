# A routed design timed with our library: ORFS's gcd, tt_025C_1v80

ORFS's `designs/sky130hd/gcd` routed with the kit's tt Liberty
(`scripts/orfs_design gcd`: 3 min 05 s wall, 3 OpenROAD threads; the routed
netlist, SPEF and SDC are kept in `tests/fixtures/gcd`, with the flow's own
figures in its README: 471 cell instances of 67 types, 5,211 um^2, clock
1.1 ns). Timed by OpenSTA 3.1 with each library alone (`aproscal design`;
every instance bound to a cell of that library, read silently): ours, the
kept library of gcd's 66 timed cell types characterized by this project
from the kit's schematic netlists (`scripts/gcd_library`, 606 s wall on 8
cores, 4,574 CPU-s of ngspice, 2,794 of them the flops' timing checks), and
the kit's. Our 20 worst setup and 20 worst hold paths, timed again with the
kit's library through the same pins and edges, replayed in ngspice
(`src/validate/PathSpice.cc`, `decks/path_replay.sp`): the kit's
subcircuits of every stage, every path net's SPEF RC network, every other
receiving pin as its cell's subcircuit with its other inputs tied, each
stage's side inputs in the state OpenSTA times it by (of our conditional
arcs, the slowest for a setup path and the fastest for a hold path), the
capture flop with its clock low for a setup and high for a hold, the
launching flop prepared by an earlier clock edge and driven by a ramp of
OpenSTA's slew at its clock pin; delays from the launching clock pin's 50 %
to the capture pin's 50 %.

The 40-path run, 68 s wall on 8 cores (467 CPU-s, 456 MB):

    build/aproscal design --netlist tests/fixtures/gcd/gcd.v --spef tests/fixtures/gcd/gcd.spef \
      --sdc tests/fixtures/gcd/gcd.sdc --top gcd --lib out/gcd_ours/aproscal__tt_025C_1v80_gcd.lib \
      --reference $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
      --spice-paths 20 --json out/gcd40.json --md out/gcd40.md

The gate runs the same with `--spice-paths 2` (2 setup and 2 hold paths) on
the kept library, and holds `ours_path_worst_rel_err` to 5 %.

## The design with each library

| | setup WNS | setup TNS | worst hold slack | internal | switching | leakage | total power |
|---|---|---|---|---|---|---|---|
| ours | -1.085 ns | -43.72 ns | 414.8 ps | 3.37 mW | 2.99 mW | 12.3 nW | 6.36 mW |
| kit | -1.670 ns | -75.18 ns | 582.1 ps | 5.75 mW | 3.38 mW | 2.3 nW | 9.12 mW |

Power at OpenSTA's default activity (the SDC sets none). Our leakage is the
gmin artefact of `todo.leakage_gmin`; our internal power is the schematic
cells' (`reports/families_tt.md`); the switching power differs by our
input pin capacitances, 20-26 % below the kit's on the flops.

## Endpoint slack, ours less the kit's (85 endpoints)

| check | median | median of magnitudes | 95th percentile | worst |
|---|---|---|---|---|
| setup | +534 ps | 534 ps | 618 ps | +656 ps (dpath.a_reg.out[0] D) |
| hold | -270 ps | 270 ps | 360 ps | -402 ps (resp_msg[6]) |

## Paths against ngspice

| paths | ours: median, worst | kit: median, worst |
|---|---|---|
| 20 setup (1.59-2.00 ns) | -0.84 %, +1.50 % | +27.8 %, +31.5 % |
| 20 hold (0.40-0.50 ns) | -3.97 %, -7.27 % | +40.4 %, +55.8 % |
| 295 stages (cell delays) | median of magnitudes 3.07 % | 22.1 % |

Every path row (SPICE, ours, kit, both errors) and every stage is in
`out/gcd40.json`; the gate's four are in `out/gcd.json`. The worst hold
path, dpath.a_reg.out[14] CLK -> dpath.b_reg.out[14] D: ngspice 401.4 ps,
ours 372.2 ps (-7.27 %), kit 550.6 ps. It misses the 5 % bound
(`UNMET.md`, `design.ours_path_worst_rel_err`).

## The stages furthest from ngspice, and why

| stage | arc | ngspice | ours | kit |
|---|---|---|---|---|
| output41..45 (buf_2 into an output port, 1.65 fF) | A rise -> X rise | 70.0-85.1 ps | +18.8 to +22.7 % | +57 to +66 % |
| _119_/_222_ (a221oi_2) | A1 rise -> Y fall | 81.3 ps | +11.7 % | +24.4 % |
| _186_ (mux2_4, into the capture flop's D, 3.43 fF) | A0 rise -> X rise | 152.7 ps | -10.7 % | +5.1 % |
| place208 (buf_4) | A rise -> X rise | 111.3 ps | -9.6 % | +10.1 % |

The stage errors are NLDM's, not the tables': a stage's delay depends on
the shape of its input waveform, and a table holds the delay for a ramp of
the same slew. Measured on the same subcircuit, at OpenSTA's slew and
lumped load: buf_2 with a linear ramp of 126 ps (20-80 %) into 1.65 fF
gives 96.3 ps, our table 95.9 ps, in the path 78.9 ps; mux2_4 A0->X (A1
high, S low) with a ramp of 113.6 ps into 3.43 fF gives 136.8 ps, our table
136.4 ps, in the path (driven by edfxtp_1's Q through its SPEF net) 152.7
ps. Along a setup path the signs mix and the errors cancel (worst path
1.5 %); a hold path of two or three stages carries one stage's error at
full weight.

## Which netlist each library describes

Ours describes the kit's schematic netlists, which the replay simulates:
setup paths agree within 1.5 %. The kit's tables are 20-56 % slower than
the same schematic cells on every path and 22 % per stage, the direction
and size the project measured on single cells (`reports/families_tt.md`:
the schematic cells run faster than the kit's tables; extracted cells
close most of the gap, `reports/reference_tt_extracted.md`): by that
evidence the kit's tables describe laid-out cells. A sign-off library is
the extracted one (the next item of work); this one is right for the
netlists it names.
