* aproscal: candidate points of a latch or flop timing check (setup, hold, minimum
* pulse width): data and enable waveforms per point come from the caller's
* search; the caller judges pass or fail from the measures. An enable flop's
* enable pin (the list enables, else empty) has a waveform of its own: held
* at its capturing level, or moving as the constrained pin.
*
* Named measures per point:
*   qend        Q at the end of the run
*   qmax, qmin  Q's extremes after the closing edge (hold glitch check)
*   dq          data 50 % to Q 50 % (the data-to-output delay under test); for
*               a flop the capture edge's 50 % to Q 50 % (clock to output)

.param cload={{load}}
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
*@for e in enables
V{{e.name}} {{e.node}} 0 PWL(0 0 1n 0)
*@end
XDUT {{ports}} {{cell}}
CLOAD out 0 {cload}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
*@for p in points
alter @vd[pwl] = [ {{p.pwl_d}} ]
alter @ven[pwl] = [ {{p.pwl_en}} ]
*@for e in enables
alter @v{{e.name}}[pwl] = [ {{p.pwl_e}} ]
*@end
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
