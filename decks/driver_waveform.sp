* aproscal: the driver waveform of the library's input edges (Liberty
* normalized_driver_waveform), measured in a chain of the driver cell
* {{cell}}.
*
* A fast ramp drives a shaping stage XA, which drives the driver XB. XB's
* output x carries a receiver XC of the same cell (itself loaded by XD)
* and an extra capacitor CX: the waveform at x is what a cell input sees
* when driven by {{cell}} through a net of load CX. Per point CX takes
* one value of a sweep and two transients run: the input rises at t1 (x
* rises), then, starting high, it falls at t1 (x falls).
*
* The marker follows each of the two transients of a point, so a
* simulator message of either lands on that point.
*
* Named measures per point:
*   tr_<j>, tf_<j>   x crossing fraction j of its swing on its rising and
*                    falling edge (the fractions and levels are in the
*                    level list; a falling edge's fraction counts from
*                    the top). The last crossing counts: the feed-through
*                    of the driver's own input edge first moves x by about
*                    1 % before its edge starts.

.param vdd={{vdd}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
VIN in 0 PWL(0 0 1n 0)
XA {{ports_a}} {{cell}}
XB {{ports_b}} {{cell}}
CX x 0 1f
XC {{ports_c}} {{cell}}
XD {{ports_d}} {{cell}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
*@for p in points
alter cx = {{p.cx}}
alter @vin[pwl] = [ {{p.pwl_rise}} ]
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
*@for l in levels
meas tran tr_{{l.j}} when v(x)={{l.v_rise}} rise=LAST
*@end
destroy all
alter @vin[pwl] = [ {{p.pwl_fall}} ]
tran {{tstep}} {{p.tstop}}
echo "@point {{p.k}}"
*@for l in levels
meas tran tf_{{l.j}} when v(x)={{l.v_fall}} fall=LAST
*@end
destroy all
*@end
.endc
.end
