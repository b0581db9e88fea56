* aproscal: static supply currents of one cell in one input state
* (leakage_power with `when`).
*
* The inputs start from a preparation state (for a latch: open, with data
* at the stored value), move to the state's values in the caller's order,
* and the currents are averaged over the last part of a long run: floating
* stack nodes that the input edges pumped beyond the rails take hundreds of
* microseconds to leak back, and until then they bias junctions forward.
* Named measures:
*   i_<rail>   mean current of each supply from t_from to t_to
*   j_<rail>   the same over the window before (settling check)
*   vout       the output at t_to (state check)

.param t_prev={{t_prev}} t_from={{t_from}} t_to={{t_to}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}} abstol={{abstol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
*@for x in inputs
V{{x.name}} {{x.node}} 0 PWL({{x.pwl}})
*@end
XDUT {{ports}} {{cell}}
CLOAD out 0 {{load}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
echo "@point 0"
*@for r in rails
meas tran i_{{r.name}} avg i(v{{r.name}}) from={{t_from}} to={{t_to}}
meas tran j_{{r.name}} avg i(v{{r.name}}) from={{t_prev}} to={{t_from}}
*@end
meas tran vout find v(out) at={{t_to}}
.endc
.end
