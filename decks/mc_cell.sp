* aproscal: one Monte Carlo sample of one cell: every delay arc and grid
* point of the reference characterization under one mismatch realization.
*
* The models are the kit's mismatch section (tt_mm: MC_MM_SWITCH=1, every
* transistor instance draws its own AGAUSS). `setseed` then one `reset`
* draw the realization; every point of every arc of the cell then runs
* under it. No `.option seed`: the seed is the control section's.
*
* The cell's inputs sit on p0 and p1, each driven by its own PWL source; per
* point the code writes both waveforms (the switching pin's ramps, the side
* pin's constant level, or a latch's or flop's data and enable/clock
* sequence).
*
* Named measures per point (edge 1 = the first measured output edge; each
* measure starts at its measured input edge, t1 or t4, so a flop's
* preparing clock edge is not counted):
*   d1, d2   related pin to output 50 %   (cell_rise / cell_fall)
*   s1, s2   output slew thresholds       (transitions)
*   v1, v2   output at t3 and t5          (settling check)

.param seed={{seed}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
V0 p0 0 PWL(0 0 1n 0)
V1 p1 0 PWL(0 0 1n 0)
XDUT {{ports}} {{cell}}
CLOAD out 0 1f

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; `reset` clears it, so it is set after each
* reset): a point that reaches it fails.
.control
setseed {{seed}}
reset
stop after {{step_cap}}
*@for p in points
alter @v0[pwl] = [ {{p.pwl0}} ]
alter @v1[pwl] = [ {{p.pwl1}} ]
alter cload = {{p.load}}
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
meas tran d1 trig v({{p.in}}) val={{p.in_th1}} td={{p.t1}} {{p.in_edge1}}=1 targ v(out) val={{p.out_th1}} td={{p.t1}} {{p.out1}}=1
meas tran s1 trig v(out) val={{p.s1_from}} td={{p.t1}} {{p.out1}}=1 targ v(out) val={{p.s1_to}} td={{p.t1}} {{p.out1}}=1
meas tran d2 trig v({{p.in}}) val={{p.in_th2}} td={{p.t4}} {{p.in_edge2}}=1 targ v(out) val={{p.out_th2}} td={{p.t4}} {{p.out2}}=1
meas tran s2 trig v(out) val={{p.s2_from}} td={{p.t4}} {{p.out2}}=1 targ v(out) val={{p.s2_to}} td={{p.t4}} {{p.out2}}=1
meas tran v1 find v(out) at={{p.t3}}
meas tran v2 find v(out) at={{p.t5}}
destroy all
*@end
.endc
.end
