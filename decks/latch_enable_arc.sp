* aproscal: a latch's enable-to-output arc (rising_edge or falling_edge)
* over a list of (enable slew, output load) points.
*
* Per point (times computed by the caller into the PWLs):
*   the latch opens with data low, closes, data rises, the enable opens at
*   t1 (measured edge: Q rises), closes at t3, data falls, the enable opens
*   again at t4 (measured edge: Q falls) and the run ends at t5.
* Named measures per point:
*   d1, s1   enable 50 % to Q rise 50 %, Q rise transition  (cell_rise)
*   d2, s2   enable 50 % to Q fall 50 %, Q fall transition  (cell_fall)
*   v1, v2   Q at t3 and t5 (settling check)
*   q_<rail>_1, q_<rail>_2   charge from each supply per measured window

.param vin={{vin}} vout={{vout}}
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
CLOAD out 0 1f

.control
*@for p in points
alter @vd[pwl] = [ {{p.pwl_d}} ]
alter @ven[pwl] = [ {{p.pwl_en}} ]
alter cload = {{p.load}}
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
meas tran d1 trig v(en) val={{en_th}} {{en_edge}}=1 targ v(out) val={{q_th_rise}} rise=1
meas tran s1 trig v(out) val={{rise_from}} rise=1 targ v(out) val={{rise_to}} rise=1
meas tran d2 trig v(en) val={{en_th}} {{en_edge}}=2 targ v(out) val={{q_th_fall}} fall=1
meas tran s2 trig v(out) val={{fall_from}} fall=1 targ v(out) val={{fall_to}} fall=1
meas tran v1 find v(out) at={{p.t3}}
meas tran v2 find v(out) at={{p.t5}}
*@for r in rails
meas tran q_{{r.name}}_1 integ i(v{{r.name}}) from={{p.t1}} to={{p.t3}}
meas tran q_{{r.name}}_2 integ i(v{{r.name}}) from={{p.t4}} to={{p.t5}}
*@end
destroy all
*@end
.endc
.end
