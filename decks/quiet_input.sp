* aproscal: one input pin toggling while the other inputs hold a state in
* which no output changes (input-pin internal power), over a list of input
* slews at a fixed output load.
*
* Per point the pin ramps up at t1, holds to t3, ramps down, holds to t5.
* A latch's enable, when it is a side input, starts open and closes before
* the data pin first falls, so Q holds a defined value (the data pin's high).
* Named measures per point (edge 1 = pin rising, edge 2 = pin falling):
*   v0, v1, v2           output before the first edge and at the end of each
*                        window (it must come back to v0)
*   vmin, vmax           its extremes (a coupling glitch may show here)
*   qin1, qin2           charge into the pin over each window
*   q_<rail>_1, q_<rail>_2   charge from each supply per edge

.param vin={{vin}} vout={{vout}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
*@for s in sides
V{{s.name}} {{s.node}} 0 {{s.spec}}
*@end
VIN in 0 PWL(0 0 1n 0)
XDUT {{ports}} {{cell}}
CLOAD out 0 {{load}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
*@for p in points
alter @vin[pwl] = [ {{p.pwl}} ]
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
meas tran v0 find v(out) at={{p.t1}}
meas tran v1 find v(out) at={{p.t3}}
meas tran v2 find v(out) at={{p.t5}}
meas tran vmin min v(out) from={{p.t1}} to={{p.t5}}
meas tran vmax max v(out) from={{p.t1}} to={{p.t5}}
meas tran qin1 integ i(vin) from={{p.t1}} to={{p.t3}}
meas tran qin2 integ i(vin) from={{p.t3}} to={{p.t5}}
*@for r in rails
meas tran q_{{r.name}}_1 integ i(v{{r.name}}) from={{p.t1}} to={{p.t3}}
meas tran q_{{r.name}}_2 integ i(v{{r.name}}) from={{p.t3}} to={{p.t5}}
*@end
destroy all
*@end
.endc
.end
