* aproscal independent check: the current one output of one cell drives
* into its load (Liberty output_current_rise and output_current_fall), read
* by src/validate/indep/CcsCheck.cc. It shares nothing with the
* characterization's decks but the models and the kit's cell netlist: its
* own stimulus, windows and measures.
*
* An ideal source drives the related pin with the input edge the library
* states (its normalized_driver_waveform at one slew, or a linear ramp):
* one whole toggle first, so that the measured edges start from a state the
* cell reached by switching, not from the operating point; then the
* measured rise and the measured fall, each followed by a window in which
* the output settles. The other inputs are held by their own sources at the
* state that passes the pin to the output. The output drives an ideal
* capacitor through a 0 V source, VLOAD, whose current is the load's.
*
* Named measures (edge 1: the input's measured rise, edge 2: its fall):
*   tm<e>          the input crossing its delay threshold (the reference)
*   ipk<e>         the largest load current over the edge's window, in the
*                  direction of the output's edge (print of a vector)
*   tpk<e>         the time of that sample (the time step is at most tmax)
*   tlo<e>, thi<e> the first and the last sample of the window at which the
*                  current is at least {{peak_share}} of that peak: how sharply
*                  the peak's time is defined
*   v0<e>, v1<e>   the output at the window's start and at its end

.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option reltol={{reltol}} chgtol={{chgtol}}
* Gear integration: the trapezoidal rule leaves a current ringing from step
* to step once an edge is over.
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
VLOAD out out_c 0
CLOAD out_c 0 {{load}}

* The transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; this deck's budget is in CcsCheck.cc): a run
* that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
echo "@point 0"
let iload = i(vload)
*@for e in edges
meas tran tm{{e.n}} when v(pin)={{e.v_m}} td={{e.from}} {{e.dir}}=1
meas tran v0{{e.n}} find v(out) at={{e.from}}
meas tran v1{{e.n}} find v(out) at={{e.to}}
let sel{{e.n}} = (time ge {{e.from}}) * (time le {{e.to}})
let ir{{e.n}} = {{e.sign}} * iload * sel{{e.n}}
let ipk{{e.n}} = vecmax(ir{{e.n}})
let tpk{{e.n}} = vecmax((ir{{e.n}} eq ipk{{e.n}}) * time)
let top{{e.n}} = ir{{e.n}} ge ({{peak_share}} * ipk{{e.n}})
let tlo{{e.n}} = vecmin(time + (1 - top{{e.n}}) * {{tstop}})
let thi{{e.n}} = vecmax(top{{e.n}} * time)
print ipk{{e.n}} tpk{{e.n}} tlo{{e.n}} thi{{e.n}}
*@end
.endc
.end
