* aproscal: phase accumulation between two rings (Matkarimov, Paltashev and
* Churaev, «In-Circuit High-Precision Measurements of Timing Parameters of
* Standard Library Cells», section 2). Two ring oscillators in one
* transient: ring A ({{n}} x {{inv_cell}} closed by {{gate_cell}} as the
* enable gate) and ring B, the same ring holding the DUT {{dut_cell}}
* ({{placement}}). Both share the models, the rails and the enable, which
* switches on at t_en.
*
* Ring A's nodes are a0 ... (a0 the gate output), ring B's b0 ...; cell k
* drives node k. Side inputs of the DUT are tied to their passing level.
*
* 0 V sources vp<name> sit in front of probed cells' inputs: the charge the
* input draws on each edge (integrated over a quarter period either side of
* the edge) and the probed cell's delays in the ring.
*
* Named values:
*   ra<k>, rb<k>    the k-th rising crossing of vth at a0 and b0
*   <p>_tr, <p>_tf  probe p's input crossing vth rising and falling after
*                   edge {{probe_edge}} of its ring
*   <p>_or, <p>_of  the probed cell's output crossing vth after those edges
*   <p>_qr, <p>_qf  charge into the probed input on those edges, C
*   <p>_hr, <p>_hf  the part of it drawn until the input crosses vth, C

.param vth={{vth}} t_en={{t_en}}
.include "{{models}}"
*@for f in netlists
.include "{{f.path}}"
*@end
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.node}} {{r.node}} 0 {{r.volts}}
*@end
*@for t in ties
VT{{t.node}} {{t.node}} 0 {{t.volts}}
*@end
VEN en 0 PWL({{en_pwl}})
*@for x in instances
X{{x.inst}} {{x.ports}} {{x.cell}}
*@end
*@for p in probes
VP{{p.name}} {{p.from}} {{p.to}} 0
*@end
* The static levels with the enable off as Newton's starting point.
*@for s in nodeset
.nodeset v({{s.node}})={{s.volts}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
save a0 b0
*@for p in probes
save {{p.from}} {{p.out}} vp{{p.name}}#branch
*@end
tran {{tstep}} {{tstop}}
echo "@point 1"
*@for e in edges_a
meas tran ra{{e.k}} when v(a0)={{vth}} rise={{e.k}}
*@end
*@for e in edges_b
meas tran rb{{e.k}} when v(b0)={{vth}} rise={{e.k}}
*@end
echo "@point 2"
*@for p in probes
let {{p.name}}_q = ({{p.e2}} - {{p.e1}}) / 4
meas tran {{p.name}}_tr when v({{p.from}})={{vth}} rise=1 td=$&{{p.e1}}
meas tran {{p.name}}_tf when v({{p.from}})={{vth}} fall=1 td=$&{{p.e1}}
meas tran {{p.name}}_or when v({{p.out}})={{vth}} {{p.out_after_rise}}=1 td=$&{{p.name}}_tr
meas tran {{p.name}}_of when v({{p.out}})={{vth}} {{p.out_after_fall}}=1 td=$&{{p.name}}_tf
let {{p.name}}_r0 = {{p.name}}_tr - {{p.name}}_q
let {{p.name}}_r1 = {{p.name}}_tr + {{p.name}}_q
let {{p.name}}_f0 = {{p.name}}_tf - {{p.name}}_q
let {{p.name}}_f1 = {{p.name}}_tf + {{p.name}}_q
meas tran {{p.name}}_qr integ i(vp{{p.name}}) from=$&{{p.name}}_r0 to=$&{{p.name}}_r1
meas tran {{p.name}}_qf integ i(vp{{p.name}}) from=$&{{p.name}}_f0 to=$&{{p.name}}_f1
meas tran {{p.name}}_hr integ i(vp{{p.name}}) from=$&{{p.name}}_r0 to=$&{{p.name}}_tr
meas tran {{p.name}}_hf integ i(vp{{p.name}}) from=$&{{p.name}}_f0 to=$&{{p.name}}_tf
*@end
.endc
.end
