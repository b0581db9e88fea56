* aproscal independent check: the charge one input pin of one cell draws
* over a rising and a falling ramp, read as its pin capacitance (rise,
* fall). It shares nothing with the characterization's decks: its own
* stimulus, windows and measures (src/validate/indep/PinCapCheck.cc).
*
* An ideal source drives the pin with linear ramps: one whole toggle first
* (up at t_prep, down a window later), so that the measured edges start
* from a state the cell reached by switching, not from the operating point;
* then the measured rise at t1 and the measured fall at t3, each followed
* by a window in which the pin and the output settle; the run ends at t5.
* The other inputs are held by their own sources at the state the
* library's value was taken in; a flop's clock, while its data pin is the
* one driven, by a PWL that captures the pin's high level first, then holds.
*
* Named measures (window r = [t1, t3], window f = [t3, t5]):
*   q_r, q_f            charge the source delivers over each window (ngspice
*                       counts a source's current from + through it, so a
*                       charge into the pin is negative)
*   q_r_tail, q_f_tail  the same over the last {{tail}} s of each window (the
*                       pin has settled when this is a small share)
*   q_rest, q_r_early   the charge over the first {{early}} s of the prep rise
*                       (the pin at rest since the operating point) and of
*                       the measured rise (the pin toggled before): how much
*                       a rise out of rest differs from a switched one
*   v_t1, v_t3, v_t5    output at the start and at the end of each window

.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option reltol={{reltol}} chgtol={{chgtol}}
* Gear integration: the trapezoidal rule leaves a pin's current ringing
* from step to step once the edge is over (measured: +-1.9 uA on
* clkinvkapwr_4's A), which a window's integral picks up at its ends.
.option method=gear
.temp {{temp}}

* Supplies, one source per pg_pin.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* The other inputs.
*@for s in sides
V{{s.name}} {{s.node}} 0 {{s.spec}}
*@end
VDRIVE pin 0 PWL({{pwl}})
XDUT {{ports}} {{cell}}
CLOAD out 0 {{load}}

* The transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a run that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
echo "@point 0"
meas tran q_r integ i(vdrive) from={{t1}} to={{t3}}
meas tran q_f integ i(vdrive) from={{t3}} to={{t5}}
meas tran q_r_tail integ i(vdrive) from={{t3_tail}} to={{t3}}
meas tran q_f_tail integ i(vdrive) from={{t5_tail}} to={{t5}}
meas tran q_rest integ i(vdrive) from={{t_prep}} to={{t_prep_early}}
meas tran q_r_early integ i(vdrive) from={{t1}} to={{t1_early}}
meas tran v_t1 find v(out) at={{t1}}
meas tran v_t3 find v(out) at={{t3}}
meas tran v_t5 find v(out) at={{t5}}
.endc
.end
