* aproscal: one combinational timing arc of one cell over a list of
* (input slew, output load) points.
*
* Per point the input under test ramps up at t1, holds until the output has
* settled (t3), ramps down and holds again until t5. The ramp's full-swing
* time comes from the library's slew thresholds and derate (computed by the
* caller into the PWL). Side inputs sit at the state that sensitizes the arc.
*
* Named measures per point (edge 1 = input rising, edge 2 = input falling):
*   d1, d2      input 50 % to output 50 %            (cell_rise / cell_fall)
*   s1, s2      output lower to upper slew threshold (rise/fall_transition)
*   v1, v2      output voltage at the end of each window (settling check)
*   qin1, qin2  charge into the input pin over each window (pin
*               capacitance: charge / supply, Miller charge included)
*   q_<rail>_1, q_<rail>_2   charge from each supply per edge (internal power)
* With CCS (the lists ccs and levels are empty without it):
*   ti1, ti2    the input crossing its delay threshold (reference time)
*   qr1a, qr1b  charge into the input from the edge's start to its delay
*               threshold, and from there to its far slew threshold
*               (receiver capacitance 1 and 2); qr2a, qr2b on edge 2
*   ct<e>_<j>   the output crossing fraction j of its swing after edge e
*   ci<e>_<j>   the current into the load at that instant (CCS vector)

.param vin={{vin}} vout={{vout}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

* Supplies, one source per pg_pin so each rail's current is its own.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* Side inputs.
*@for s in sides
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
VIN in 0 PWL(0 0 1n 0)
XDUT {{ports}} {{cell}}
* The load: with CCS through a 0 V source that measures its current.
*@for c in plain_load
CLOAD out 0 1f
*@end
*@for c in ccs
VLOAD out out_c 0
CLOAD out_c 0 1f
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
*@for p in points
alter @vin[pwl] = [ {{p.pwl}} ]
alter cload = {{p.load}}
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
meas tran d1 trig v(in) val={{vin_th1}} rise=1 targ v(out) val={{vout_th1}} {{out1}}=1
meas tran s1 trig v(out) val={{s1_from}} {{out1}}=1 targ v(out) val={{s1_to}} {{out1}}=1
meas tran d2 trig v(in) val={{vin_th2}} fall=1 targ v(out) val={{vout_th2}} {{out2}}=1
meas tran s2 trig v(out) val={{s2_from}} {{out2}}=1 targ v(out) val={{s2_to}} {{out2}}=1
meas tran v1 find v(out) at={{p.t3}}
meas tran v2 find v(out) at={{p.t5}}
meas tran qin1 integ i(vin) from={{p.t1}} to={{p.t3}}
meas tran qin2 integ i(vin) from={{p.t3}} to={{p.t5}}
*@for r in rails
meas tran q_{{r.name}}_1 integ i(v{{r.name}}) from={{p.t1}} to={{p.t3}}
meas tran q_{{r.name}}_2 integ i(v{{r.name}}) from={{p.t3}} to={{p.t5}}
*@end
*@for c in ccs
meas tran ti1 when v(in)={{vin_th1}} rise=1
meas tran te1 when v(in)={{c.in_end1}} rise=1
meas tran qr1a integ i(vin) from={{p.t1}} to=$&ti1
meas tran qr1b integ i(vin) from=$&ti1 to=$&te1
meas tran ti2 when v(in)={{vin_th2}} fall=1
meas tran te2 when v(in)={{c.in_end2}} fall=1
meas tran qr2a integ i(vin) from={{p.t3}} to=$&ti2
meas tran qr2b integ i(vin) from=$&ti2 to=$&te2
*@end
*@for l in levels
meas tran ct1_{{l.j}} when v(out)={{l.v1}} {{out1}}=1 td={{p.t1}}
meas tran ci1_{{l.j}} find i(vload) at=$&ct1_{{l.j}}
meas tran ct2_{{l.j}} when v(out)={{l.v2}} {{out2}}=1 td={{p.t3}}
meas tran ci2_{{l.j}} find i(vload) at=$&ct2_{{l.j}}
*@end
destroy all
*@end
.endc
.end
