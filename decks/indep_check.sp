* aproscal: an independent check of a latch's or flop's timing checks
* (setup, hold, minimum pulse width) at a few grid points, filled and read
* by src/validate/indep/ConstraintCheck.cc. It shares nothing with the
* characterization decks but the models and the kit's cell netlist.
*
* Every candidate (a constraint value tried on one side of the table's) is
* a copy of the cell of its own, all in one transient: its own data, clock
* (or enable) and output nodes (suffix _<k>), its output loaded by an ideal
* capacitor. Data and clock are piecewise-linear sources the test writes:
* a preparing sequence that leaves Q at a known value (and in setup and a
* flop's hold, a reference edge of the same kind as the tested one), then
* the tested data and clock edges, then the output's window, then for
* setup and a flop's hold an edge that forces Q to the value the criterion
* waits for: Q's crossing always exists, and a candidate that fails has a
* long delay, never a failed measure.
*
* Named measures per candidate:
*   q0          Q just before the tested edges (the preparing sequence's
*               result)
*   qend        Q at the end of the output's window
*   qmax, qmin  Q's extremes from the tested edges to the window's end
*   ref, dq     (setup, a flop's hold) the reference edge's delay to Q and
*               the tested one's: data (latch) or clock (flop) crossing its
*               input threshold to Q crossing its output threshold

.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
* reltol 1e-4 and ngspice's default trtol: at reltol 1e-5 and trtol 1 (the
* characterization's) no verdict of the test changes and a delay to Q moves
* by 0.5 ps at most (next to a boundary, where it is steep), for 2.7 times
* the simulation time.
.option chgtol=1e-16 reltol=1e-4 trtol=7
.temp {{temp}}

* Supplies, one per pg_pin.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* Data and clock of every copy: PWL(time value ...).
*@for s in sources
V{{s.name}} {{s.node}} 0 PWL({{s.pwl}})
*@end
*@for d in duts
X{{d.k}} {{d.ports}} {{cell}}
C{{d.k}} {{d.out}} 0 {{load}}
*@end

* The transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh, this deck's budget in src/spice/StepCap.cc): a
* run it stops is an error naming the deck, never a verdict.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
*@for p in points
echo "@point {{p.k}}"
meas tran q0 find v({{p.out}}) at={{p.t0}}
meas tran qend find v({{p.out}}) at={{p.tend}}
meas tran qmax max v({{p.out}}) from={{p.t0}} to={{p.tend}}
meas tran qmin min v({{p.out}}) from={{p.t0}} to={{p.tend}}
*@end
*@for m in delays
echo "@point {{m.k}}"
meas tran {{m.name}} trig v({{m.in}}) val={{m.in_th}} td={{m.td}} {{m.in_edge}}=1 targ v({{m.out}}) val={{m.out_th}} td={{m.td}} {{m.out_edge}}=1
*@end
.endc
.end
