* aproscal: one timed path of a placed-and-routed design replayed at
* transistor level (src/validate/PathSpice.hh): every stage's cell as the
* kit's subcircuit, every net of the path as its SPEF RC network (coupling
* capacitors grounded), the nets' other receiving pins as loads (the
* receiving cells' subcircuits with their other inputs tied, or the pins'
* capacitances), every side input tied to the rail its sensitizing value
* names. A launching flop's clock pin gets a preparing edge that stores the
* opposite state, its data inputs then switch, and the launching edge at
* {{t_launch}} s starts the path; a path from an input port starts at the
* port's edge.
*
* Named measures (crossing times are absolute; the caller subtracts t_start):
*   t_start        the launching clock pin's (or the port's) threshold crossing
*   ti_<k>, to_<k> stage k's input and output pins' threshold crossings
*   v0_<k>, v1_<k> stage k's output at the launch and at the end (settling checks)
*   t_end          the capture pin's threshold crossing
*   vend           the capture pin at the end of the run

.include "{{models}}"
*@for f in cells
.include "{{f.path}}"
*@end
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
*@for s in sources
V{{s.name}} {{s.node}} 0 PWL({{s.pwl}})
*@end
*@for x in instances
* {{x.note}}
X{{x.name}} {{x.ports}} {{x.cell}}
*@end
*@for c in caps
C{{c.name}} {{c.node}} 0 {{c.value}}
*@end
*@for r in resistors
R{{r.name}} {{r.a}} {{r.b}} {{r.value}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}}
echo "@point 0"
meas tran t_start when v({{start}})={{start_th}} {{start_edge}}=1 td={{t_launch}}
*@for s in stages
meas tran ti_{{s.k}} when v({{s.in}})={{s.in_th}} {{s.in_edge}}=1 td={{t_launch}}
meas tran to_{{s.k}} when v({{s.out}})={{s.out_th}} {{s.out_edge}}=1 td={{t_launch}}
meas tran v0_{{s.k}} find v({{s.out}}) at={{t_launch}}
meas tran v1_{{s.k}} find v({{s.out}}) at={{tend}}
*@end
meas tran t_end when v({{end}})={{end_th}} {{end_edge}}=1 td={{t_launch}}
meas tran vend find v({{end}}) at={{tend}}
.endc
.end
