* aproscal independent check: the charge one input pin of one cell draws
* over the two parts of its transition (Liberty receiver_capacitance1 and
* receiver_capacitance2, rise and fall), read by
* src/validate/indep/CcsCheck.cc. It shares nothing with the
* characterization's decks but the models and the kit's cell netlist: its
* own stimulus, windows and measures.
*
* An ideal source drives the pin with the input edge the library states
* (its normalized_driver_waveform at one slew, or a linear ramp): one whole
* toggle first, so that the measured edges start from a state the cell
* reached by switching; then the measured rise and the measured fall, each
* followed by a window in which the output settles. The other inputs are
* held by their own sources at the state that passes the pin to the
* output, and the output is loaded by an ideal capacitor.
*
* Named measures (edge 0: the toggle's rise, out of the operating point;
* edge 1: the measured rise; edge 2: the measured fall):
*   ta<e>, tm<e>, tb<e>   the pin crossing the slew threshold it meets
*                         first, the delay threshold, and the slew
*                         threshold it meets last
*   q1<e>          charge the source delivers from ta to tm (ngspice counts
*                  a source's current from + through it, so a charge into
*                  the pin is negative)
*   q2<e>          the same from tm to tb
*   q0<e>          the same from the edge's start to tm
*   v0<e>, v1<e>   the output at the window's start and at its end

.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option reltol={{reltol}} chgtol={{chgtol}}
* Gear integration: the trapezoidal rule leaves a pin's current ringing
* from step to step, which an integral picks up at its ends.
.option method=gear
.temp {{temp}}

* Supplies, one source per pg_pin.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* The other inputs.
*@for s in sides
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
VDRIVE pin 0 PWL({{pwl}})
XDUT {{ports}} {{cell}}
CLOAD out 0 {{load}}

* The transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; this deck's budget is in CcsCheck.cc): a run
* that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
echo "@point 0"
*@for e in edges
meas tran ta{{e.n}} when v(pin)={{e.v_a}} td={{e.from}} {{e.dir}}=1
meas tran tm{{e.n}} when v(pin)={{e.v_m}} td={{e.from}} {{e.dir}}=1
meas tran tb{{e.n}} when v(pin)={{e.v_b}} td={{e.from}} {{e.dir}}=1
meas tran q1{{e.n}} integ i(vdrive) from=$&ta{{e.n}} to=$&tm{{e.n}}
meas tran q2{{e.n}} integ i(vdrive) from=$&tm{{e.n}} to=$&tb{{e.n}}
meas tran q0{{e.n}} integ i(vdrive) from={{e.from}} to=$&tm{{e.n}}
meas tran v0{{e.n}} find v(out) at={{e.from}}
meas tran v1{{e.n}} find v(out) at={{e.to}}
*@end
.endc
.end
