* aproscal: independent Monte Carlo of one arc at one (slew, load) point:
* the playback of an LVF table. `setseed` once, then a `reset` (a fresh
* mismatch draw) at the top of each sample. Inputs, waveforms and measures
* as in mc_cell.sp.
*
* Named measures per sample (the @point marker is the sample):
*   d1, s1, d2, s2, v1, v2   as in mc_cell.sp

.param seed={{seed}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
V0 p0 0 PWL({{pwl0}})
V1 p1 0 PWL({{pwl1}})
XDUT {{ports}} {{cell}}
CLOAD out 0 {{load}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; `reset` clears it, so it is set after each
* reset): a point that reaches it fails.
.control
setseed {{seed}}
*@for s in samples
reset
stop after {{step_cap}}
tran {{tstep}} {{tstop}}
echo "@point {{s.k}}"
meas tran d1 trig v({{in}}) val={{in_th1}} td={{t1}} {{in_edge1}}=1 targ v(out) val={{out_th1}} td={{t1}} {{out1}}=1
meas tran s1 trig v(out) val={{s1_from}} td={{t1}} {{out1}}=1 targ v(out) val={{s1_to}} td={{t1}} {{out1}}=1
meas tran d2 trig v({{in}}) val={{in_th2}} td={{t4}} {{in_edge2}}=1 targ v(out) val={{out_th2}} td={{t4}} {{out2}}=1
meas tran s2 trig v(out) val={{s2_from}} td={{t4}} {{out2}}=1 targ v(out) val={{s2_to}} td={{t4}} {{out2}}=1
meas tran v1 find v(out) at={{t3}}
meas tran v2 find v(out) at={{t5}}
destroy all
*@end
.endc
.end
