# aproscal

Set up, then characterize the eight `sky130_fd_sc_hd__lpflow_*` cells at tt:

    scripts/setup && build/aproscal characterize --corner tt_025C_1v80 --out out/tt

Run the tests (what CI runs, `.ci/run`; it calls `scripts/setup` first, so
CI builds exactly as the command above does, and the gate's first step is
the characterization above as written):

    scripts/test

Figures the project does not meet yet, and everything the specification
asks for that is not built yet, are listed in one place, `UNMET.md`;
`scripts/test` ends by printing both its tables with this run's figures
(how to read it: "The one list", below).

aproscal is a C++17 study tool for library and timing engineers. It
characterizes sky130 lpflow cells with ngspice 45, compares the on-chip
delay-extraction methods that test chips use (ring oscillator, inverter-chain
power, random sampling, phase accumulation, threshold counting under
mismatch) against direct per-arc SPICE, and writes the results as Liberty
that OpenSTA and Yosys read. It answers the silicon platform group's request
(cited below as "the request", by its sections: Priority 1 items 1-5,
Priority 2 items 6-8, Next release, Acceptance, CI) and rests on two papers,
cited by title and section:

- Yang, Gao and Yu, «Research on a Measurement Circuit for UDSM CMOS Process
  Parameter Variation» (section 3: the Rosc/Inv circuit, eq. (1)-(3), the
  63-structure array and the threshold-counting circuit; section 4: the
  test chip's figures);
- Matkarimov, Paltashev and Churaev, «In-Circuit High-Precision Measurements
  of Timing Parameters of Standard Library Cells» (section 1: random
  sampling and its rms error; section 2: the counters, Trr and phase
  accumulation; section 4: Table 1).

The request and the papers lie beside the project in the shared folder,
with a one-page index of the papers.

Every number comes from this project's own ngspice runs. The kit's shipped
Liberty is read as the reference to compare against and for its header
conventions (thresholds, units, grids, function strings, pg_pins); nothing
of it is copied into an output.

## Set-up

What comes with the machine and must be on PATH (`scripts/deps` checks each
and stops, naming it, when one is missing): **ngspice 45** (Debian 13 serves
ngspice 44 only), **OpenSTA** (`sta`, 3.1), **Yosys**, **Magic** (Debian
serves none) and the **sky130A** kit under `$PDK_ROOT` (default `/opt/pdk`),
read where it lies.

What `scripts/deps` installs with `apt-get` (after `apt-get update`) when
missing: `cmake g++ libeigen3-dev libgtest-dev googletest python3
python3-matplotlib`. Debian 13 serves every package the request names for
the build (Eigen, GoogleTest, matplotlib).

`scripts/setup` runs `scripts/deps`, builds `build/aproscal` and the tests
file by file (no unity build: each `.cc` compiles on its own, which the
include check relies on), and writes `build/models/` (`scripts/models`): one
include file per section of
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (the section's
`.param` and `.include` lines with absolute paths: ~0.2 s to load instead of
~3.5 s for `.lib ... tt`).

- **Every file compiles on its own.** `scripts/check_includes` (run by
  `scripts/test`) fails on a unity build folder, on a `.cc` that does not
  include its own header first (the file-by-file build then compiles every
  header alone at the top of its `.cc`), and compiles alone each header that
  no `.cc` includes first. Its ctest (`gate.check_includes`) plants a header
  that uses `std::string` without `<string>` and sees it fail. Measured on 8
  cores, CPU seconds: the file-by-file build 493, a unity build 274; every
  header compiled alone with `-fsyntax-only` 64, every `.cc` 134 more. The
  file-by-file build is the README's build anyway, so the check costs the
  header test's ~2 s on top of it, where a unity build plus every file
  compiled alone would cost about as much as the file-by-file build.
- **One name per type.** `scripts/check_types` (run by `scripts/test`)
  fails when a class, struct or enum is defined twice at namespace scope
  (outside an anonymous namespace) anywhere in `src/`, `app/` or
  `tests/unit/`: two such definitions link silently and share one
  template's code between two layouts (a timing path's stage and a
  statistical path's stage, both `PathStage`, made `threshold` die of a
  `bad_alloc`). Its ctest (`gate.check_types`) plants the duplicate.
- **An empty `HOME` is enough**: OpenSTA runs with `-no_init` (no
  `~/.sta`), Magic with the kit's rc file (`-rcfile`), and `scripts/plot.py`
  with `MPLCONFIGDIR` under `out/`.
- `decks/spiceinit` is copied beside the decks and into each worker's
  folder as `.spiceinit`: the kit's `ngbehavior=hsa` and `ng_nomodcheck`,
  and `num_threads=1` (this ngspice
  runs two OpenMP threads per process; a pool of processes otherwise runs
  ~5x slower).
- Decks are run by a pool of `ngspice -b` processes, one per core
  (`APROSCAL_JOBS` overrides), with progress on stderr.
- `scripts/plot.py` needs matplotlib, which Debian installs for
  `/usr/bin/python3`; a `python3` from pyenv earlier on PATH may lack it, so
  the script names `/usr/bin/python3`.

## Commands

| command | does | report |
|---|---|---|
| `characterize [--corner C\|all] [--out DIR] [--netlist F] [--refine K] [--no-checks] [--ccs] [--driver-cell CELL\|ramp] [--work W] [--resume]` | every arc, pin, state and latch check of the 8 cells by ngspice; writes `DIR/aproscal__C.lib` and `DIR/characterize.json` (on the kit's grid also `DIR/compare.json` against the kit); `--resume` reads back every deck of the work folder `W` (default `DIR/work`) that a run finished with the same text: a killed run, or the refined library sharing the kit-grid run's timing-check decks; `--ccs` adds CCS output currents and receiver capacitances and drives the inputs with a measured driver waveform | `reports/reference_tt.md`, `reports/ccs_tt.md` |
| `compare --lib OURS --reference KIT [--json F] [--md F]` | relative error per table point, median and worst per table and overall | |
| `validate --lib L [--netlist F] [--delay-calc NAME] [--json F] [--md F]` | OpenSTA reads Liberty, SPEF and SDF silently; Yosys maps a parity design and a latch with L alone (SAT-proved equal); off-grid playback, timed paths with lumped wires and with met1/met2 RC wires (every delay calculator; R and C from the kit's technology LEF paired with `--corner`: tt `__nom`, ss `__max`, ff `__min`) against ngspice, inputs driven as L was characterized | `reports/validation_tt.md`, `reports/ccs_tt.md` |
| `faults [--lib L] [--extracted F] [--ring J] [--mc J] [--ccs L] [--only ID,...] [--json F]` | plants faults on copies, each must be caught by a value (on every Liberty entry type a factor of 2, rise and fall swapped and a minimum for a maximum, each caught by its independent check) | `reports/validation_tt.md` |
| `ring`, `chain` | ring oscillator (2a, 2b, 2c) and inverter-chain leakage and power | `reports/ring_tt.md` |
| `sampling` | random sampling of a periodic DUT waveform | `reports/sampling_tt.md` |
| `beat [--stages 11,21,51,99] [--turns T] [--load-matched]` | phase accumulation of two rings that differ in one DUT; under 2 turns the phase fit is the reading; `--load-matched` the test-chip design with the DUT's driver equally loaded in both rings | `reports/beat_tt.md` |
| `mc [--samples 100] [--check-samples N]` | Monte Carlo with the kit's mismatch models; LVF sigma tables | `reports/mc_tt.md` |
| `threshold [--chains 16 --stages 20] [--seeds 1-10] [--delays-only] [--resume]` | threshold counting under mismatch; the in-context path sigma (`src/mc/PathSigma.hh`) as item 6's prediction; `--seeds` one run per seed and `agree_count`; `--resume` reads back the decks a killed run finished | `reports/threshold_tt.md` |
| `study` | the papers' statistics, every method's error, plots | `reports/study_tt.md` |
| `study --dies D --structures S` | dies under process and mismatch: the paper's statistics, die-to-die and within-die parts, corners against dies, 2a/2b per die | `reports/dies_tt.md` |
| `extract` (with `scripts/extract`) | Magic-extracted netlists checked against the schematic | `reports/reference_tt_extracted.md` |
| `design --netlist V --spef S --sdc C --top M --lib OURS --reference KIT [--spice-paths N] [--json F]` | a routed design (ORFS's gcd in `tests/fixtures/gcd`, remade by `scripts/orfs_design gcd`) timed by OpenSTA with our library alone and with the kit's: setup and hold WNS/TNS, every endpoint's slack difference, `report_power`; our N worst setup and hold paths timed again with the kit's through the same pins and replayed in ngspice (the kit's subcircuits, every net's SPEF RC, the other fanout as loads, each stage in the state OpenSTA times it by), path by path and stage by stage | `reports/gcd_tt.md` |
| `coverage --reference KIT.lib [--written a.lib,b.lib] [--json F]` | every cell of a reference library planned as `characterize` plans it (arcs from the functional description checked against the reference's list, every deck written in memory; no ngspice run): cells supported, timing types supported, formats written, and the reasons cells are refused with their counts; `--written` names the libraries a run wrote (their cells count as characterized, and each format a command claims must be in them) | `UNMET.md` |
| `corners` | the ss/ff corners and the level shifter; `corners methods --dir D` runs ring and beat on each corner's CCS library | `reports/corners.md` |

## Reference characterization, as measured

- **Arcs** come from the function strings by Boolean evaluation
  (`src/char/Arcs.cc`): for each input of each output, the side states that
  sensitize it, grouped by the sense each gives (a non-unate input such as
  xor's is two arcs, positive and negative, as the kit writes it); for the
  latch (`latch` group: `data_in`, `enable`) D->Q combinational with the
  enable on, SLEEP_B->Q `rising_edge` (`non_unate`), `setup_falling` and
  `hold_falling` of D against SLEEP_B, `min_pulse_width` on SLEEP_B. The list
  is compared with the kit's arc list before anything runs; any difference
  stops the run. The 8 cells have 12 delay arcs (3 inverters, 1 buffer, 2 on
  each of the 3 isolation cells, 2 on the latch) and 5
  timing checks.
- **Several sensitizing states** (a21oi_1's B1->Y: A1A2 = 00, 01, 10):
  every state is characterized and written as a conditional arc (`when`),
  and the unconditional **default arc is the worst state** (the one with
  the largest mean delay over the grid, its tables copied;
  `characterize.json` `default_arcs` gives the state and the spread of the
  states' delays at the grid's middle point). The kit lists one form or the
  other; the check accepts conditional arcs and defaults it lacks, and
  still stops on an unconditional arc it lacks or an arc of its not derived.
  `reports/families_tt.md`: 36 cells of seven families.
- **Stimulus**: linear ramps whose full swing is `slew * slew_derate /
  (upper - lower threshold)` from the kit header (20/80 %, derate 1: a ramp
  of slew/0.6); delays between the 50 % points, transitions 20->80 % divided
  by the derate; the kit's 7x7 grid of each arc.
- **One deck per arc and group of slew rows**: models loaded once, every
  point of the group run in `.control` (`alter`, `tran`, `meas`, `destroy
  all`), each point's waveform written out in the deck by the code
  (`decks/comb_arc.sp`, `decks/latch_enable_arc.sp`).
- **Accuracy**: `.option chgtol=1e-16 reltol=1e-5 trtol=1`, a 100 ps largest
  step. The ctest `SpiceRun.TighterAccuracy...` reruns clkinvkapwr_1 at
  `reltol=1e-6 chgtol=1e-17` with a 1 ps step: no delay or transition moves
  by more than 0.2 % (measured: 0.17 %, at a near-zero cell_fall). A second
  ctest checks cell_fall against an independent single-point deck (PULSE
  source, netlist `.measure`) within 0.5 %. trtol 2 or 3 would save about
  20 % of the CPU but moves the same table by 0.31 % and 0.34 % (measured):
  the characterization keeps trtol 1. The ring decks (ring, chain, dies;
  reltol 1e-4) take trtol 3: t_c moves from +0.016 % to +0.034 % of a 1 ps
  reference (bound 0.1 %) for 28 % less CPU; the beat keeps trtol 1 (it
  reads a period difference of a few percent).
- **Storage cells** (ff and latch groups): Q's arcs and checks; a second
  output Q_N (`IQ_N`) gets its delay arcs, its benches driving the inverted
  data (Q_N rises first, as Q does), the checks staying on Q; a latch open
  low writes its one pulse-width table as `fall_constraint`.
- **Pin capacitance**: the charge a pin draws over a whole transition
  (Miller charge included) divided by the supply, at the grid's middle point
  of the pin's first combinational arc (output switching); for a pin with
  none (the latch enable), with the output quiet. rise equals fall: over a
  full transition the charge in equals the charge out. The ring method
  measured the charge a stage draws in a ring (2.452 fF for clkinvkapwr_1):
  the same number. (Integrating over the input ramp only, an earlier choice,
  gave 2.200 fF and made OpenSTA 10 % fast in the ring.)
- **Internal power**: per power pg_pin (`related_pg_pin`: KAPWR, VPWR), the
  energy drawn from the rail over each output edge's window, plus its bias
  pin's (VPB for VPWR); the load's C*V^2/2 is taken off both edges on the
  output's related power pin, the kit's split (its fall_power reads
  -C*V^2/2 at large loads). Input-pin internal power: the same with the pin
  toggling in a state where no output moves (`when`).
- **Leakage**: every input state (for the latch also Q; states the function
  forbids are left out), the sum of V*I over all pg pins, averaged over the
  last quarter of a 1 ms run: a floating stack node pumped below ground by an
  input edge takes hundreds of microseconds to leak back and biases a
  junction forward until then (it made the latch's opaque states read 2 nW
  in a 10 ns run). The run checks that the last two windows agree. Each
  state's output is checked against the function string: the transistor
  netlist and the function agree. The absolute current tolerance is
  1e-15 A: at 1e-16 A a rail whose current sits at that floor (a well tie,
  ~4e-16 A) made ngspice step ~1 ns at a time through the run (nand2_4,
  and4_1: ~9 minutes a deck); at 1e-15 A every rail above it reads the same
  to 6 digits, 40x faster (`reports/families_tt.md`).
- **Latch checks** by a bracketing search (7 candidates a round, to 1 ps):
  setup passes when Q reaches the new value with a data-to-Q delay at most
  10 % (the kit's `violation_delay_degrade_pct`) above the wide-open value;
  hold when Q moves less than 10 % of the supply towards the new data;
  minimum pulse width when the pulse passes new data to Q, searched for new
  data 1 and new data 0 and written as the larger (a pulse width must work
  for either value; the pulse that stores a 1 alone was 3 to 8 times
  optimistic on inputisolatch_1: 56.5 ps against 167.0 ps at 0.01 ns);
  `characterize.json` lists both at every point (`pulse_widths`) and which
  one the table holds.
- **Flops** (`ff` group; so far `clocked_on` and `next_state` of one pin
  each, no clear or preset: `sky130_fd_sc_hd__dfxtp_1`, `characterize
  --cells sky130_fd_sc_hd__dfxtp_1`). Arcs from the `ff` group: CLK->Q
  `rising_edge` (`non_unate`), `setup_rising`/`hold_rising` of D,
  `min_pulse_width` on CLK at both levels; checked against the kit's list.
  The operating point of a closed flop is bistable, so every flop bench
  first captures a known value with a preparing clock edge (given a
  measured window's time to settle at the point's load) and every measure
  starts at its measured edge (`td`), not at an edge count. Checks, by the
  same search as the latch's, against the push-out criterion: setup passes
  when Q takes the new data with a clock-to-Q delay at most 10 % above the
  delay with data long before the edge; hold (Q holding the other value,
  the edge capturing old data, data moving to new after it) when Q takes
  the old data with the clock-to-Q at most 10 % above the delay with data
  moving long after; minimum pulse width when a high (a low) clock pulse of
  that width stores new data, the larger over new data 1 and 0, as the
  latch's. Leakage over all 8 CLK/D/Q states; CLK input
  power with D low and Q low, D input power with the clock held high after
  a capture. `reports/flop_tt.md`.
- **Enable flops** (`edfxtp_1`, `edfxbp_1`: `next_state` "(D&DE) |
  (IQ&!DE)", read as "D when DE is high, else the stored state"). The same
  arcs as `dfxtp_1` with DE held high, and DE's own `setup_rising` and
  `hold_rising`: DE rising must capture D (the push-out criterion) and DE
  falling must keep Q (the glitch criterion), each searched with D = 1 over
  a stored 0 and D = 0 over a stored 1 and written as the larger
  (`characterize.json` `enable_checks` holds both). No `when` on the checks,
  as the kit writes them; leakage over the 16 states.
- **Cells without timing** (`conb_1`, the decaps, `lpflow_bleeder_1`,
  `macro_sparecell`): their pins with direction and function as the kit
  writes them, input pin capacitance at the first slew of the kit's grid,
  leakage per state and `cell_leakage_power`; `diode_2` is refused (its
  netlist gives the diode an area without a unit).
- **Failures are errors**: a failed `.measure`, a simulator error, an
  analysis that reached its step cap, an output that did not settle within
  1 % of its rail or a quiet output that moved stops the run naming the
  deck, the cell, the arc and the point; no Liberty is written.
- **Limits are counts, never seconds.** No run is killed on a clock.
  Newton's iteration limits stay at ngspice's defaults (`decks/spiceinit`),
  and every deck caps the accepted time points of each analysis with `stop
  after N` in its `.control` (`src/spice/StepCap.hh`): N is a margin of 10
  times the largest count of points per quiet step (tstop over the largest
  time step) measured for that deck kind over the gate's runs and the
  larger documented ones (ring n = 99, threshold 64 x 200, dies 36 x 2,
  windows stretched x8, ss at -40 C), times the deck's quiet steps (and its
  chains for the threshold bench). A crawling deck stops at the cap: the
  nand2_4 leakage deck at the old abstol of 1e-16 A stops after 9710 points
  (19.6 CPU-s) where it ran ~9 minutes. A message printed during an
  analysis belongs to the point whose `@point` marker follows it (ngspice
  runs with `-o LOG`, so stdout and stderr keep their order).
- **One folder per worker.** Each pool worker runs ngspice in its own
  folder, `<work>/w<k>/`, with its own `.spiceinit`; decks, logs and the
  `.done` markers of resume stay in `<work>/`, read back by job name.

### Benchmark (`scripts/bench_characterize`, not a test)

`scripts/bench_characterize [--build DIR] [--out DIR]` stops, naming the
deck, on any ngspice failure (a parse-only copy ends with `quit 0`, since
ngspice -b without an analysis exits 1) and runs its parallel per-point
decks one folder per worker. Measured on this 8-core machine, nothing else
running:

- the full tt run, 8 cells (58 delay/power/leakage decks and 186 decks of
  the latch's bracketing searches), 8 workers: **28.2 s wall, 188 s CPU**
  of ngspice (target: under 60 s wall);
- of that CPU, model and netlist parsing (the same decks with their points
  removed) is 49.5 s, transient analysis and measures 138.6 s: models load
  once per deck from `build/models/tt.inc` (~0.2 s), not per point;
- one arc (clkinvkapwr_1 A->Y, 49 points): our decks take **0.90 s CPU**;
  one ngspice process per point loading `.lib sky130.lib.spice tt` (the way
  per-point characterizers run) takes 256.4 s CPU: **285x** (target: 20x).
  With 3 workers on a loaded host (other runs beside it): 127 s wall, 366 s
  CPU, one arc 2.3 s against 384 s, 169x (the same host gave the code
  before the step cap and worker folders 132 s and 229x; re-timing the one
  arc alone moves it between 1.5 and 2.2 s, so the ratio's gap is noise).

## CCS, receiver capacitance and the driver waveform

`characterize --ccs` writes, from the same decks as the NLDM tables (one
deck per arc and group of slew rows, models loaded once), on every delay
arc:

- **Driver waveform.** The input edges are not linear ramps but the edge
  of a real driver: `decks/driver_waveform.sp` runs a chain of the driver
  cell (default `lpflow_clkinvkapwr_1`, the cell that drives every stage of
  the rings; `--driver-cell`), whose output drives a receiver of the same
  cell plus a swept capacitor (0, then 0.1 fF to 1 pF), and records when the
  edge crosses 17 fractions of its swing (the last crossing: the driver's
  own input edge first pushes the node about 1 % the wrong way). Each grid
  slew takes the shape of the two sweep points whose slews bracket it,
  scaled so the slew thresholds lie exactly slew x derate apart; slews
  below the unloaded driver's (about 21 ps at tt) take the unloaded shape
  scaled. The library carries it as `normalized_driver_waveform` groups
  (`<driver>_rise`, `<driver>_fall`), named by every input pin's
  `driver_waveform_rise/fall`. Delay arcs, input-pin power and pin
  capacitance use it; the latch's setup, hold and pulse-width searches keep
  linear ramps (their edges are not a driver's). `validate` and `faults`
  play a library back with the edges it names (`edgeShapeOf`). The kit's
  header says `driver_model : ramp`, so the library compared with the kit's
  tables is the ramp one.
- **CCS output current** (`output_current_rise/fall`, template
  `ccs_template`: `input_net_transition`, `total_output_net_capacitance`,
  `time`): per grid point the current into the load (a 0 V source in series
  with it) at the instants the output crosses 25 fractions of its swing,
  plus a point of zero current before the first and after the last, placed
  so that those end segments carry the charge outside the measured
  fractions; `reference_time` is the input's delay-threshold crossing.
  Integrated, a vector reproduces its crossing fractions within 0.9 % of
  the swing.
- **Receiver capacitance** (`receiver_capacitance1/2_rise/fall`, on the
  delay template, indexed by the arc's input slew and output load): the
  charge into the related pin from its edge's start to its delay threshold
  over the voltage moved (1), and from there to its far slew threshold
  (80 % rising, 20 % falling) (2). An edge-triggered arc (the latch enable)
  has its clock edge's direction only, the mean of its two windows.
- `voltage_map ("VDD", <supply>)` is added: OpenSTA's `ccs_ceff` and `prima`
  take the swing from an entry of that name and stop without it.

**What OpenSTA 3.1 does with them** (read in its source and checked on
probes): it reads all of it silently, but no delay calculator uses the
receiver capacitances (changing them changes no delay under
`dmp_ceff_elmore`, `ccs_ceff`, `prima` or `arnoldi`), `ccs_ceff` and `prima`
fall back to NLDM on a net without parasitics, and `report_dcalc` under
`ccs_ceff` crashes on some netlists (validate reads the timing graph's
arc delays instead). So where a net has no wire, the in-context timing the
rings need comes from the project's own evaluation of the CCS receiver
model (`src/sta/InContext.hh`, pure, unit-tested): each net is loaded by its
receivers' `receiver_capacitance1` up to the driver's delay threshold and
`receiver_capacitance2` after; delay = `cell_rise/fall(slew, C1)`;
transition = r(C1) T(C1) + (1 - r(C2)) T(C2), with T the NLDM transition
and r the share of the transition before the delay threshold read from the
CCS vectors; slews and loads are iterated around the loop to a fixed point.
With C1 = C2 it is the NLDM lookup. The ring and beat commands use it as
their reference when the library has receiver tables and report OpenSTA's
NLDM reference at the pin capacitances beside it.

## Validation and the CI gate

`scripts/test` (what `.ci/run` calls) runs `scripts/setup` (so CI installs
and builds exactly as the README's set-up command does), the include check
(`scripts/check_includes`), ctest beside `scripts/gate`, then the ctest that
reads the gate's outputs (label `outputs`: the beat's JSON and every
library, validation and threshold report for the specification's values,
pointed at `out/` by `APROSCAL_GATE_OUT`; alone the beat's reads a kept run
in `tests/cases` and the others ask for the gate's folder),
then **one checker**. Every other ctest runs on its own: the sampling and
threshold benches read the gate's LVF library as kept in `tests/cases`
(`tests/cases/README.md` says how each kept file was written). ctest runs
without the CTest module and its tests are listed from the sources
(`gtest_add_tests`), so no test carries a limit in seconds.

**Every bound goes through one checker.** `scripts/bounds.txt` lists each
bound the project holds itself to (the request's Acceptance and CI
figures, every planted fault, OpenSTA's silent reads, and the project's
tolerances that serve a request item, each with its measured reason), one
line each: an id, the JSON file and key the figure is read from, the bound,
the request's section it comes from. It is the one source of bounds: the
study reads its ops and bounds from it by id (`APROSCAL_BOUNDS` names
another file), and the checker fails when the study's op, bound or figure
differs from it. `scripts/check_bounds.py check`
prints, per id, `ok`, `UNMET (listed)` or `FAIL`. A figure that misses its
bound passes only when its id is a row of **`UNMET.md`**, the one list of
figures not yet met, with what was measured and why it misses; a listed id
whose figure now holds fails CI ("holds now: remove its row from
UNMET.md"), so the list never goes stale; a figure that was not written
fails whatever the list says. The study's verdict table (`aproscal study`)
uses the same ids and shows the same figures; the checker compares them.
The checker's own test (ctest label `gate`) runs it on crafted JSON, and
`tests/bounds_bite_test.py` generates, for every row of `bounds.txt`,
figures just past its limit (1e-3 relative beyond, the next integer for a
count, the other value for a flag, a fault not caught or caught by an
error, a missing, null or NaN figure) and just inside: each just-past case
fails and each just-inside case passes (the test prints how many), and the
checker with any one of its comparisons removed is caught. A row added to
`bounds.txt` brings its cases without a new test. The gate's other
verdicts, a command's exit code (0 and 3 pass, anything else stops the
gate) and OpenSTA's read of a Liberty (one planted warning counted and
failing), live in `scripts/gate_verdicts.sh` with their own test.

**The one list.** `UNMET.md` has two tables. The first, "Unmet figures",
holds each bound of `scripts/bounds.txt` that this run's figure misses,
with the figure, why it misses and the request's section. The second, "Not
built yet", holds each thing the specification asks for that the engine
does not build: cell kinds (one row per reason the code refuses a cell,
`todo.cells.<reason>`), timing types (`todo.timing.<type>`), Liberty
formats (`todo.format.<id>`), the cells the engine takes that CI does not
characterize and compare, Liberty entry types without an independent
simulation, planted faults not planted yet, runs not made (64 x 200
threshold counting, a routed design), and the beat at each corner of the
sweep that misses, each with its measured figure. The list is empty only
when everything is built and met; `scripts/release` refuses while either
table holds a row. `aproscal coverage` decides the `todo.cells.`,
`todo.timing.` and `todo.format.` rows and `todo.uncompared_cells`: the
gate runs it on the kit's hd tt Liberty beside the libraries it wrote
(`out/coverage.json`), and the checker fails when coverage finds something
missing that has no row, or finds a listed row built now ("built now:
remove its row"). Each reason comes from the code path that refuses the
cell (`Unsupported` in `src/util/Error.hh`, thrown in `src/char/Arcs.cc`
and `planCellDecks`), not from a list. Measured on this machine:
360 of the kit's 428 hd cells supported (24 with clear or preset, 24 scan,
13 tri-state, 6 clock gates and `diode_2` refused), 8 of its 18 timing
types, in 10 s. The other rows stay until the
change that builds them removes them.

**No swallowed failures.** Every command that produces a figure must
succeed: the commands exit 0 when their figures are written and within
their own bounds, 3 when they are written and one misses (the checker then
judges it against `UNMET.md`), 1 on an error and 2 on a usage error; the
gate takes 0 and 3 and stops on anything else. There is no `|| true` in
`scripts/gate` or `scripts/test`.

**Releases**: `scripts/release VERSION` tags `vVERSION` only when `UNMET.md`
has no row (and the tree is clean); otherwise it refuses and prints the
list.

**One build.** Every method is built (the study reads every method, the
planted faults use the ring and the Monte Carlo); there is no per-method
build option. Each method folder lists its own files in `sources.cmake`.

The gate (`scripts/gate`) runs in two lanes side by side, each command with
a pool of `nproc` ngspice processes (the second lane fills the cores the
first leaves idle in single-deck, OpenSTA, Yosys and Magic steps), and
prints a table of its steps' wall and CPU times at the end; `scripts/test`
prints the set-up, gate and total times. Both are benchmark figures, never
bounds (the request asks CI to end within 60 minutes; the time is reported,
not asserted). Measured on 2 cores (`taskset -c 0,1`, fresh clone, empty
`HOME`): **2659 s** in all: set-up and the file-by-file build 213 s, the
gate 2446 s with ctest beside it. The same steps took 1.3-2x fewer CPU
seconds on the host of the earlier measurement (1576-1712 s in all, with a
unity build of 86-108 s); on today's host the code before this change runs
as fast as after it (the same characterization, new against old, paired
runs: CPU ratio 1.03 at the median, 0.88-1.27 over five pairs). New in the
gate: the README's kit-grid run as a step of its own (~300 CPU-s; the
refined run then reads its timing checks back).

- lane a: **the README's main command as written**, `build/aproscal
  characterize --corner tt_025C_1v80 --out out/tt` (the kit's grid; OpenSTA
  reads it silently; median error against the kit's tt tables <= 25 %, from
  its own `compare.json`); then the **refined grid** (`--refine 2`: the
  kit's points plus the geometric midpoint between each pair, 13x13), its
  timing-check decks read back from the first run (`--work out/tt/work
  --resume`: the checks sit on the kit's templates in both, so their decks
  are the same text, run once); its kit-grid subset (`--kit-grid`) is
  byte-identical to the first run's library (measured); then the **CCS
  library on the kit's grid**
  (`--ccs --no-checks`, `out/tt_ccs`; the refined CCS library with the latch
  checks costs another ~500 s on 2 cores, so its validation is a documented
  run, `reports/ccs_tt.md`); the ring, its reference the CCS receiver model
  (2b held-out worst <= 5 %, request, Acceptance; measured 1.28 %), and
  the chain;
  the Monte Carlo on a fixed sample of two cells, the threshold bench's
  stage and driver (`--cells clkinvkapwr_1,clkbufkapwr_2 --samples 100`:
  the full 8-cell run costs ~50 CPU-minutes per 100 samples), its LVF
  library read by OpenSTA in POCV mode silently and the playback inside its
  confidence intervals; the threshold bench (16 x 20; its prediction the
  in-context path sigma of driver and chain: the gate's LVF holds no flop,
  so no setup term, which the documented run with the flop's LVF adds,
  `reports/threshold_tt.md`); the 64 chains' own delays (64 x 20, delays
  only: the in-context chain sigma inside their interval, both edges); the
  dies (10 x 16 structures, process and mismatch: 2b against each die's
  reference and each structure's own stage delay, <= 5 %);
- lane b: the level shifter at split supplies (`corners lsbuf --no-floor`:
  OpenSTA silent, off-grid worst <= 5 %; the lowest-working-supply sweep,
  which no bound reads, is left to the documented run); the extracted
  netlists (Magic), characterized the same way without the latch's timing
  checks (no bound reads the extracted constraint tables; the median
  against the kit is over delay tables) and compared with the kit (median
  <= 10 %), validated off-grid; the refined library validated: OpenSTA reads
  Liberty, SPEF and SDF silently, Yosys maps the 8-bit parity
  (`tests/cases/parity8.v`) with the library alone and SAT proves the
  mapped netlist equal to the RTL, `dfflibmap` maps a latch to
  inputisolatch_1, the off-grid worst error <= 5 %, the timed-path worst
  error <= 10 % and the RC-wire paths' <= 5 %; the kit-grid library
  validated (timed paths <= 10 %; its off-grid error misses 5 % and is
  listed in `UNMET.md`, see below); the flop `dfxtp_1` characterized
  without its timing checks (their searches cost ~5 minutes on 2 cores;
  `reports/flop_tt.md` has them), read by OpenSTA silently, median against
  the kit <= 25 %; random sampling; the 8 cells' CCS libraries at the
  sign-off corners ss_100C_1v60 and ff_n40C_1v95, read by OpenSTA silently
  and their RC-wire paths validated under `ccs_ceff` with the technology LEF
  paired with each corner (<= 5 %; measured 0.69 % and 1.05 %), their
  lumped paths (<= 5 %; 5.17 % at ss, listed in `UNMET.md`, 3.13 % at ff)
  and 2 random off-grid points per arc (<= 5 %; the kit grid gives 11.4 %
  and 25.3 %, listed, as at tt); the beat
  method on the CCS library (worst <= 5 %); the planted faults, each caught
  by a value, once lane a's ring and Monte Carlo are written;
- then the coverage of the kit's hd library (`aproscal coverage`), the
  study (reusing every JSON) and `scripts/plot.py`.

**Liberty entry types against independent simulations.** Cell delay and
transition (both edges, two grid points of every delay arc), pin
capacitance (rise, fall and the mean, every input pin), internal power
(output arcs and input pins, per rail), leakage (every `when` state and
`cell_leakage_power`), setup, hold and minimum pulse width (a candidate
5 ps either side of two grid points of every table) of the eight lpflow
cells and dfxtp_1, and the LVF sigmas (an own Monte Carlo at one point of
each Monte Carlo arc) are compared, in ctest (label `spice`), with decks of their own
(`decks/indep_*.sp`: their own stimulus, a settled toggle before the
measured edge, their own measures) that share nothing with the
characterization; each tolerance is stated with its measured residual and
each test shows a value scaled by 2, and rise and fall swapped where they
differ, failing it (and the smallest leakage state written as the default,
and a pulse width over one data value).
`reports/entry_types_tt.md` has the methods, points, worst errors and
tolerances, and what they found (the leakage is mostly ngspice's `gmin`;
two rise capacitances describe a pin at rest; isobufsrc_4's energies never
settle). The CCS entry types are rows of `UNMET.md`.

**The specification's values.** Before any table, each library the gate
writes is held to the kit's Liberty of its corner (`SpecificationGate`,
label `outputs`, over every `characterize.json` under `out/`): units,
every header attribute (thresholds, `slew_derate_from_library`, `nom_*`,
every `default_*`, `min_pulse_width_mode`, ...) but the wire-load ones
(no wire-load models are written: `todo.format.wire_load`), the
operating conditions, the `voltage_map` (a run's stated `--supply` and a
CCS library's `VDD` the only differences), no `k_*` derate the kit lacks,
and every pin's `max_capacitance` and `max_transition` equal to the kit's:
limits are the kit's design rules, not the grid's ends (at ss_100C_1v60 the
kit's grid runs to 5 ns and 0.349 pF on clkinvkapwr_1, its limits are
1.5 ns and 0.103 pF). A corner the kit lacks takes the nearest file's
header at its own temperature and voltage. No Tcl script applies
`set_timing_derate`. The RC paths read the technology LEF paired with the
corner's process, as LibreLane, the kit's flow, signs off: tt with
`__nom`, ss with `__max` (setup at max_ss), ff with `__min` (hold at
min_ff); the three differ in the metals' resistance (met1 0.125, 0.145,
0.105 ohm per square), and each validation's wire R and C are compared
with its LEF read on its own. The SDC of every timed path and of the
threshold bench's POCV run (input transition, load, in the units its
`set_cmd_units` sets) and the threshold bench's capture periods (from its
decks' launch and clock sources) are compared with what their reports
state. `SpecificationTest` and `ThresholdSdcTest` plant one mismatch of
each kind (a threshold, a `default_*` attribute, a derate, a supply, a pin
limit, the nominal wires at ss, an input transition, a load, a period) and
see it fail.

The corner sweep (`characterize --corner all`, 20 corners, ~70 CPU-minutes;
with `--ccs` and `corners methods`, the ring and the beat at every corner,
~55 minutes on 8 cores) is not in the gate: CI runs tt only, the ring and the
beat at ss_125C_1v40 and ff_n40C_1v95 would add ~10 minutes on 2 cores;
the gate runs the beat at ss_n40C_1v28 only, on the DUT where the sweep
misses most; `reports/corners.md` records the sweep.

**Why a refined grid for the off-grid bound.** OpenSTA interpolates
bilinearly. On the kit's 7x7 grid (slews 2.3x apart, loads 2.7-3.7x) the
interpolation error between grid points reaches 8-17 % on the inverters'
cell_fall at large slews (30.8 % at a 5 ps delay), although every grid
point is exact. With the midpoints added the same check's worst error falls
by about 4x, as bilinear interpolation error should, and meets 5 %. Both
libraries are written and read; the kit-grid one is the one compared with
the kit, the refined one holds the off-grid bound.

**Near-zero values.** A delay that is a small fraction of its input ramp is
the difference of two nearly equal crossing times; its relative error is
ill-conditioned (a 0.5 ps error on a 2 ps delay is 25 %). The playback
error is therefore `(sta - spice) / max(|spice|, 2 % of the input
transition)`; the report lists how many values sit below that floor and the
worst plain relative error too.

**Timed paths**: the Yosys-mapped parity netlist and `tests/cases/chain_all.v`
(every cell kind on one path, the latch transparent) with 1 fF + 1 fF per
sink of wire on every net, written as SPEF, timed by OpenSTA with the side
inputs held by `set_case_analysis`, against the same netlist built from the
kit's subcircuits with the same capacitors in ngspice. The SPEF ties every
sink to the driver's node by 1 ohm: a lumped `*CAP` with no `*RES` leaves the
sinks unconnected and OpenSTA then drops their pin capacitance (measured:
STA 8-15 % fast; 0.1-2.2 % with the ties).

**Planted faults** (`aproscal faults`), each on a temporary copy, each must
fail a check by a value outside its tolerance on the named arc (the table
also gives the same check on the clean library): rise and fall swapped on
the isobufsrc_4 arc with the largest rise/fall asymmetry and on
clkinvkapwr_1; `time_unit` and `capacitive_load_unit` off by 1000; a wrong
`timing_sense` (caught on a timed path: OpenSTA's output edge differs from
ngspice's); the NMOS length of clkinvkapwr_1 doubled (characterized and
compared with the kit on cell_fall, on the extracted netlist where the bound
is 10 %: on the schematic netlist, which runs 10-16 % faster than the kit,
the +29 % the fault adds lands as far on the other side and the 25 % bound
cannot see it); the ring formula without its +2; a sigma table scaled by
1000. On every Liberty entry type the independent checks
(`src/validate/indep/`, one engine each, shared with the `spice` ctests)
catch a factor of 2, rise and fall swapped where the two differ by more than
the check's tolerance, and a minimum written for a maximum where a value is
a maximum (the leakage default as the smallest state, a pulse width over
one data value): each fault written into a copy of the clean library, read
back and checked like the clean copy, which must pass
(`reports/entry_types_tt.md`). The off-grid playback runs the same
independent delay deck (`decks/indep_delay.sp`), never the
characterization's.

## Monte Carlo and LVF

`aproscal mc` runs the kit's mismatch section (`tt_mm`, MC_MM_SWITCH=1; each
transistor instance draws its own AGAUSS). A sample is `setseed N` and one
`reset` in `.control` (no `.option seed`), then every delay arc and grid
point of a cell; the same seed gives bit-identical results (ctest
`McSpice.SameSeed...`).

- **One deck per sample and cell**, not one per sample for the whole set: a
  circuit that holds every cell's bench at once takes the union of all the
  benches' time steps for all of their devices, measured at 75 s of CPU per
  sample against ~24 s for the eight per-cell decks. Each cell instance draws
  its own mismatch either way; within a cell every arc and point share one
  draw.
- **Each cell its own stretch of seeds**: the same seed draws the same
  normal numbers in the same order, so cells sharing seeds shared their
  transistors' draws (measured: all six playback sigmas fell 6-21 % below
  their tables, together).
- **LVF**: `ocv_sigma_cell_rise/fall`, `ocv_sigma_rise/fall_transition` and,
  for the latch, `ocv_sigma_rise/fall_constraint`, each on its arc's
  `lu_table_template`; `sigma_type` `early_and_late`, or `early` and `late`
  apart where more than half of a table's points are skewed beyond twice the
  skewness's standard error. OpenSTA 3.1 looks for the constraint sigma under
  a misspelled name (`ocv_sigma_rise_constraiint`); we write the correct
  Liberty name, so OpenSTA does not use our constraint sigmas. OpenSTA reads
  the LVF library silently; with `sta::set_pocv_mode normal` set before the
  first report, a path's arrival at quantile 1 less quantile 0 gives its
  sigma (`tcl/mc_pocv.tcl`).
- **Playback**: an independent Monte Carlo (other seeds, 400 samples) of
  three arcs at one point; its sigma must lie inside the chi-square interval
  of the table's sigma (99 degrees of freedom; 95 % for the six checks
  together, Sidak).
- **Timing checks under mismatch** are root searches per grid point and
  sample (~25 s of CPU a sample): CI runs 20 samples of them
  (`--check-samples 20`), the delay arcs 100.

## Dies: process and mismatch

`aproscal study --dies D --structures S` is the test-chip experiment of
«Research on a Measurement Circuit for UDSM CMOS Process Parameter
Variation» (sections 3 and 4) in simulation: D dies, each one draw of the kit's process
statistics shared by its S Rosc/Inv structures (25 stages of
clkinvkapwr_1, enable inputiso0p_1; one deck per die), each structure its
own mismatch draw. Per structure t_inv by 2a and 2b, chain-mode leakage and
P_dyn in oscillation; per die a direct per-arc reference of the inverter in
the ring's context at the die's draw with mismatch off
(`decks/die_arc.sp`); over all, the paper's statistics, their split into
die-to-die and within-die variance (one-way analysis of variance, 95 %
intervals), and our ss, tt and ff libraries (the two cells at 25 C, 1.80
V, characterized in the run) placed among the dies. The same seed gives
the same JSON bytes (ctest `StudySpice.DiesShareOneDrawAndReproduce`).

- **Why not the kit's `mc` section.** In ngspice a `.param` that holds a
  random function is substituted into every place it is used, so each use
  draws anew: measured, two sources set to the same `lvn_threshold` read
  -0.070 and -0.052, and two identical inverters differ with
  MC_MM_SWITCH=0. The section's "global" draws are per device, and a later
  `.param` of the same name is ignored. Its ngspice translation also keeps
  only poly and active CD as random terms: the threshold-voltage and oxide
  process terms of the kit's statistics (`sw_vth0_*_mc`, `sw_tox_lv_mc`)
  are fixed at 0.
- **The die sections.** `scripts/models` writes `<process>_die.inc`: the
  mismatch section with each parameter file that holds a process random
  term replaced by a copy under `build/models/die/` without it, so every
  process parameter is a plain number. A die draws every parameter of the
  kit's `statistics { process { vary ... } }` block (models_global.spice;
  gauss, percent and lnorm as the block states) once from a seeded
  generator and sets them by `.param` lines (`decks/die_process.sp`); every
  structure's deck reads them back (a source per parameter) and the run
  stops unless all structures of a die read the die's values and dies
  differ. With no draw and mismatch off the die section equals `tt` to the
  printed digit.

The documented run is 36 dies x 63 structures, as the paper (`reports/dies_tt.md`
has its figures and time); CI runs 10 x 16.

## Layout of the code

```
CMakeLists.txt   explicit source lists; libaproscal apart from the CLI; each
                 folder below src/methods, src/mc, src/corners lists its own
                 files in sources.cmake (all are built)
src/liberty/     Liberty parser and model, writer, Units (the one place of unit
                 conversion), Boolean functions
src/spice/       DeckTemplate, NgspiceRunner (one folder per worker),
                 MeasureParser, StepCap (every deck kind's cap on accepted
                 time points)
src/char/        the reference characterization (combinational cells with
                 conditional and default arcs, latches and flops through one
                 Storage view)
src/sta/         OpenSTA runs (added: several parts run sta); runDcalc, the one
                 delay-calculation read-out (a warning from sta is an error);
                 InContext: the CCS receiver model on loops of cells (the
                 rings' reference where OpenSTA uses no receiver model)
src/util/        errors, files, JSON; Format: the one number formatter and
                 Markdown table writer
src/validate/    validation and planted faults (added)
src/mc/          Monte Carlo and LVF (added); PathSigma: first-order path
                 sigma with slew variance carried stage to stage (pure)
src/methods/     ring, chain, sampling, beat, threshold, study (GateBounds:
                 scripts/bounds.txt read by id), extract
src/corners/     corners and the level shifter (added)
src/fit/         distributions (chi-square, normal) and fits
src/report/      comparison and statistics
app/             the CLI: one file per command group, no logic
decks/ tcl/      SPICE deck templates, Tcl (and Yosys) scripts
tests/unit/      GoogleTest (label `spice` for runs of ngspice or sta,
                 `outputs` for reads of the gate's outputs)
tests/check_bounds_test.sh   the checker on crafted JSON (label `gate`)
tests/check_includes_test.sh the include check on planted trees (`gate`)
tests/check_types_test.sh    the type-name check on planted trees (`gate`)
tests/coverage_unmet_test.sh UNMET.md's "Not built yet" against a real
                 coverage run, and its two failures (`gate`)
tests/bounds_bite_test.py    every bound just past and just inside its
                 limit, and the checker without each comparison (`gate`)
tests/gate_verdicts_test.sh  the gate's exit-code verdict and OpenSTA's
                 read check, one planted warning (`gate`)
scripts/         setup, deps, test, gate (gate_verdicts.sh), extract, models, plot.py,
                 check_bounds.py with bounds.txt (every bound, the one
                 source), check_includes, check_types, release,
                 orfs_design (ORFS's gcd routed into build/orfs),
                 gcd_library (the kept library of gcd's cells)
UNMET.md         the one list: figures not yet met, and what is not built yet
tests/cases/     test inputs the project writes
reports/         short committed reports
```
