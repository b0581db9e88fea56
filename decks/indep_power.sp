* aproscal: an independent check of one cell's internal energies (the
* rise_power and fall_power of its output arcs and input pins) at a few
* points, read by src/validate/indep/PowerCheck.cc. It shares nothing with
* the characterization decks but the models and the kit's cell netlist.
*
* Every point is a copy of the cell of its own, all in one transient. A
* copy has its own supplies (one source per pg_pin, node <pg>_<k>), so a
* source's charge is that copy's alone; its own input nodes; its output
* loaded by an ideal capacitor. Inputs that move are PWL sources of linear
* ramps, each starting at a phase boundary of its copy (each copy's phases
* shifted a little from the others', so no two breakpoints meet); inputs
* that hold are DC sources. Every measured edge follows a toggle of the
* same pin, so it starts from a state the cell reached by switching:
*   an output arc: the related pin rises, falls (window), rises (window);
*   a clock or enable arc: the clock opens on the low data, closes, the
*   data rises, the clock opens (window: Q rises), closes, the data falls,
*   the clock opens (window: Q falls);
*   an input pin: the pin rises (a storage cell's other pin then captures
*   or closes), falls, rises (window), falls (window).
* A window starts a little before its edge and ends a little before the
* copy's next edge; the windows of a copy do not overlap.
*
* Named measures (one transient, point 0), of the meter of supply source s
* (its voltage times {{meter_c}} F is the charge the source has taken in,
* ngspice counting a source's current from + through it: a charge the
* supply delivers is negative):
*   a<w>_<s>   at the start of window w
*   t<w>_<s>   {{tail}} s before its end (how far the window is from settled)
*   b<w>_<s>   at its end
* and of the copy's output:
*   v<w>a      at the start of window w
*   v<w>b      at its end

.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}}
.temp {{temp}}

* Supplies, one source per pg_pin and copy.
*@for r in supplies
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* Inputs held for the whole run.
*@for s in levels
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
* Inputs that move: PWL(time value ...).
*@for s in ramps
V{{s.name}} {{s.node}} 0 PWL({{s.pwl}})
*@end
* Charge meters, one per source of a power pg_pin and its bias pin: the
* source's current into a capacitor, integrated by the simulator's own
* rule, so its charge stays consistent with the devices' charges whatever
* the time step and wherever a window ends (a measure's integral of the
* current interpolates it at the window's ends, where it rings from step
* to step); the leak resistor only gives the node a DC path, its time
* constant far beyond the run.
*@for m in meters
F{{m.source}} 0 m_{{m.source}} V{{m.source}} 1
CM{{m.source}} m_{{m.source}} 0 {{meter_c}}
RM{{m.source}} m_{{m.source}} 0 {{meter_r}}
*@end
*@for d in duts
X{{d.k}} {{d.ports}} {{cell}}
C{{d.k}} {{d.out}} 0 {{d.load}}
*@end

* The transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; this deck's budget is in src/spice/StepCap.cc):
* a run that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
echo "@point 0"
*@for q in charges
meas tran a{{q.w}}_{{q.source}} find v(m_{{q.source}}) at={{q.from}}
meas tran t{{q.w}}_{{q.source}} find v(m_{{q.source}}) at={{q.tail}}
meas tran b{{q.w}}_{{q.source}} find v(m_{{q.source}}) at={{q.to}}
*@end
*@for p in probes
meas tran v{{p.w}}a find v({{p.out}}) at={{p.from}}
meas tran v{{p.w}}b find v({{p.out}}) at={{p.to}}
*@end
.endc
.end
