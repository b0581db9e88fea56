# aproscal

Set up, then characterize the eight `sky130_fd_sc_hd__lpflow_*` cells at tt:

    scripts/setup && build/aproscal characterize --corner tt_025C_1v80 --out out/tt

Run the tests (what CI runs, `.ci/run`):

    scripts/test

aproscal is a C++17 study tool for library and timing engineers. It
characterizes sky130 lpflow cells with ngspice 45, compares the on-chip
delay-extraction methods that test chips use against direct per-arc SPICE,
and writes the results as Liberty that OpenSTA and Yosys read. The request
is `../shared/MISSION.md`; the two papers it rests on are in
`../shared/seeds/`.

## What is on the machine, what setup installs

`scripts/setup` installs with `apt-get` (after `apt-get update`) whatever of
`cmake g++ libeigen3-dev libgtest-dev googletest python3-matplotlib` is
missing, builds `build/aproscal`, and writes `build/models/`: one include
file per section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
(the section's `.param` and `.include` lines with absolute paths; ~0.2 s to
load instead of ~3.5 s for `.lib ... tt`) and the ngspice start-up file
(`decks/spiceinit`: the kit's `ngbehavior=hsa`, `ng_nomodcheck`, and
`num_threads=1`, because this ngspice runs two OpenMP threads per process and
a pool of processes otherwise runs ~5x slower). ngspice 45, OpenSTA (`sta`),
Yosys and Magic must be on PATH; the kit is read where it lies under
`$PDK_ROOT` (default `/opt/pdk`), nothing of it is copied into the
repository. All packages named in the request are served by Debian 13.

Plots: `scripts/plot.py` needs matplotlib, which Debian installs for
`/usr/bin/python3`; a `python3` from pyenv earlier on PATH may lack it, so the
script names `/usr/bin/python3`.

## Commands

| command | does |
|---|---|
| `aproscal characterize [--corner C] [--out DIR] [--netlist F] [--no-checks]` | every arc, pin, state and latch check of the 8 cells by ngspice; writes `DIR/aproscal__C.lib` and `DIR/characterize.json` |
| `aproscal compare --lib OURS --reference KIT [--json F] [--md F]` | relative error per table point, median and worst per table and overall |

## Characterization, as measured

- **Arcs** come from the function strings by Boolean evaluation
  (`src/char/Arcs.cc`): for each input of each output, the side states that
  sensitize it, the unateness, `when` only where several states do; for the
  latch (`latch` group: `data_in`, `enable`) D->Q combinational with the
  enable on, SLEEP_B->Q `rising_edge` (`non_unate`), `setup_falling` and
  `hold_falling` of D against SLEEP_B, `min_pulse_width` on SLEEP_B. The list
  is compared with the kit's arc list before anything runs; any difference
  stops the run. The 8 cells have 12 delay arcs (3 inverters, 1 buffer, 2 on
  each of the 3 isolation cells, 2 on the latch) and 5 timing checks.
- **Stimulus**: linear ramps whose full swing is `slew * slew_derate /
  (upper - lower threshold)` from the kit header (20/80 %, derate 1: a ramp
  of slew/0.6); delays from the input to the output 50 % points, transitions
  20->80 % divided by the derate; the kit's 7x7 grid of each arc.
- **One deck per arc and group of slew rows**: models loaded once, every
  point of the group run in `.control` (`alter`, `tran`, `meas`, `destroy
  all`), each point's waveform written out in the deck by the code
  (`decks/comb_arc.sp`, `decks/latch_enable_arc.sp`).
- **Accuracy**: `.option chgtol=1e-16 reltol=1e-5 trtol=1` and a 100 ps
  largest step. The ctest `SpiceRun.TighterAccuracy...` reruns clkinvkapwr_1
  at `reltol=1e-6 chgtol=1e-17` with a 1 ps step: no delay or transition moves
  by more than 0.2 % (measured: 0.17 %, at a near-zero cell_fall).
- **Pin capacitance**: the charge into the pin over its input ramp divided by
  the supply, at the grid's middle point of the pin's first combinational arc
  (output switching, Miller charge included); for a pin with none (the latch
  enable), with the output quiet.
- **Internal power**: per power pg_pin (`related_pg_pin`: KAPWR, VPWR), the
  energy drawn from the rail over each output edge's window, plus its bias
  pin's (VPB for VPWR); the load's C*V^2/2 is taken off both edges on the
  output's related power pin, the kit's split (its fall_power reads
  -C*V^2/2 at large loads). Input-pin internal power: the same with the pin
  toggling in a state where no output moves (`when`).
- **Leakage**: every input state (for the latch also Q; states the function
  forbids are left out), the sum of V*I over all pg pins, averaged over the
  last quarter of a 1 ms run: a floating stack node pumped below ground by
  the input edge takes hundreds of microseconds to leak back and biases a
  junction forward until then (it made the latch's opaque states read 2 nW
  in a 10 ns run). The run checks that the last two windows agree.
- **Latch checks** by a bracketing search (7 candidates a round, to 1 ps):
  setup passes when Q reaches the new value with a data-to-Q delay at most
  10 % (the kit's `violation_delay_degrade_pct`) above the wide-open value;
  hold when Q moves less than 10 % of the supply towards the new data;
  minimum pulse width when the pulse passes new data to Q.
- **Failures are errors**: a failed `.measure`, a simulator error, an output
  that did not settle within 1 % of its rail or a quiet output that moved
  stops the run with the deck, the cell, the arc and the point; no Liberty
  is written.
