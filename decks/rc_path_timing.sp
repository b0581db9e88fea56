* aproscal: one timed path of a gate netlist with real wires at transistor
* level: the kit's cell subcircuits, every RC wire as the same pi sections
* (resistors and grounded capacitors) as the SPEF OpenSTA reads, the other
* nets' lumped wire capacitance, the same input edge and output load as the
* timing run. The path's input makes one edge; the other inputs hold the
* path's sensitizing values.
*
* Named measures:
*   delay   path input threshold crossing to the output's first crossing of
*           its threshold
*   vend    the output at the end of the run: which edge it made, and the
*           settling check
*   at_<k>  path input threshold crossing to the first crossing of half the
*           supply at probe node k (every instance pin on an RC net), for
*           the per-stage comparison

.param slew={{slew}} load={{load}}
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
meas tran delay trig v({{from}}) val={{vin_th}} {{in_edge}}=1 targ v({{to}}) val={{vout_th}} cross=1
meas tran vend find v({{to}}) at={{tend}}
*@for m in probes
meas tran at_{{m.k}} trig v({{from}}) val={{vin_th}} {{in_edge}}=1 targ v({{m.node}}) val={{vmid}} cross=1
*@end
.endc
.end
