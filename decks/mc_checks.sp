* aproscal: candidate points of a latch's timing checks (setup, hold,
* minimum pulse width) under one Monte Carlo sample: `setseed` and one
* `reset` draw the realization (the same seed redraws the same one in a
* later round of the search), then every candidate runs under it. Waveforms
* per candidate come from the caller's search, which judges pass or fail.
*
* Named measures per candidate:
*   qend        Q at the end of the run
*   qmax, qmin  Q's extremes after the closing edge (hold glitch check)
*   dq          data 50 % to Q 50 % (setup's delay degradation); for a flop
*               the capture edge's 50 % to Q 50 %

.param seed={{seed}} cload={{load}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
VD d 0 PWL(0 0 1n 0)
VEN en 0 PWL(0 0 1n 0)
XDUT {{ports}} {{cell}}
CLOAD out 0 {cload}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; `reset` clears it, so it is set after each
* reset): a point that reaches it fails.
.control
setseed {{seed}}
reset
stop after {{step_cap}}
*@for p in points
alter @vd[pwl] = [ {{p.pwl_d}} ]
alter @ven[pwl] = [ {{p.pwl_en}} ]
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
meas tran qend find v(out) at={{p.tend}}
meas tran qmax max v(out) from={{p.tclose}} to={{p.tend}}
meas tran qmin min v(out) from={{p.tclose}} to={{p.tend}}
meas tran dq trig v({{p.trig_node}}) val={{p.trig_mid}} td={{p.trig_td}} {{p.trig_edge}}=1 targ v(out) val={{p.vout_mid}} td={{p.targ_td}} {{p.q_edge}}=1
destroy all
*@end
.endc
.end
