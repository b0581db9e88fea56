* aproscal: a latch's enable-to-output arc or a flop's clock-to-output arc
* (rising_edge or falling_edge) over a list of (enable/clock slew, output
* load) points.
*
* Per point (times computed by the caller into the PWLs):
*   the latch opens with data low, closes, data rises, the enable opens at
*   t1 (measured edge: Q rises), closes at t3, data falls, the enable opens
*   again at t4 (measured edge: Q falls) and the run ends at t5. A flop's
*   clock first captures the low data (its "en" starts inactive), then the
*   same sequence; every measure starts at t1 or t4 (td). Side inputs (an
*   enable flop's enable) sit at the level that captures data.
* Named measures per point:
*   d1, s1   enable 50 % to Q rise 50 %, Q rise transition  (cell_rise)
*   d2, s2   enable 50 % to Q fall 50 %, Q fall transition  (cell_fall)
*   v1, v2   Q at t3 and t5 (settling check)
*   q_<rail>_1, q_<rail>_2   charge from each supply per measured window
* With CCS (the lists ccs and levels are empty without it):
*   ti1, ti2    the enable crossing its delay threshold on each opening edge
*   qr1a, qr1b  charge into the enable from the edge's start to its delay
*               threshold, and from there to its far slew threshold
*               (receiver capacitance 1 and 2); qr2a, qr2b on edge 2
*   ct<e>_<j>   Q crossing fraction j of its swing after opening edge e
*   ci<e>_<j>   the current into the load at that instant (CCS vector)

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
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
VD d 0 PWL(0 0 1n 0)
VEN en 0 PWL(0 0 1n 0)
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
alter @vd[pwl] = [ {{p.pwl_d}} ]
alter @ven[pwl] = [ {{p.pwl_en}} ]
alter cload = {{p.load}}
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
meas tran d1 trig v(en) val={{en_th}} td={{p.t1}} {{en_edge}}=1 targ v(out) val={{q_th_rise}} td={{p.t1}} rise=1
meas tran s1 trig v(out) val={{rise_from}} td={{p.t1}} rise=1 targ v(out) val={{rise_to}} td={{p.t1}} rise=1
meas tran d2 trig v(en) val={{en_th}} td={{p.t4}} {{en_edge}}=1 targ v(out) val={{q_th_fall}} td={{p.t4}} fall=1
meas tran s2 trig v(out) val={{fall_from}} td={{p.t4}} fall=1 targ v(out) val={{fall_to}} td={{p.t4}} fall=1
meas tran v1 find v(out) at={{p.t3}}
meas tran v2 find v(out) at={{p.t5}}
*@for r in rails
meas tran q_{{r.name}}_1 integ i(v{{r.name}}) from={{p.t1}} to={{p.t3}}
meas tran q_{{r.name}}_2 integ i(v{{r.name}}) from={{p.t4}} to={{p.t5}}
*@end
*@for c in ccs
meas tran ti1 when v(en)={{en_th}} {{en_edge}}=1 td={{p.t1}}
meas tran te1 when v(en)={{c.in_end1}} {{en_edge}}=1 td={{p.t1}}
meas tran qr1a integ i(ven) from={{p.t1}} to=$&ti1
meas tran qr1b integ i(ven) from=$&ti1 to=$&te1
meas tran ti2 when v(en)={{en_th}} {{en_edge}}=1 td={{p.t4}}
meas tran te2 when v(en)={{c.in_end2}} {{en_edge}}=1 td={{p.t4}}
meas tran qr2a integ i(ven) from={{p.t4}} to=$&ti2
meas tran qr2b integ i(ven) from=$&ti2 to=$&te2
*@end
*@for l in levels
meas tran ct1_{{l.j}} when v(out)={{l.v1}} rise=1 td={{p.t1}}
meas tran ci1_{{l.j}} find i(vload) at=$&ct1_{{l.j}}
meas tran ct2_{{l.j}} when v(out)={{l.v2}} fall=1 td={{p.t4}}
meas tran ci2_{{l.j}} find i(vload) at=$&ct2_{{l.j}}
*@end
destroy all
*@end
.endc
.end
