* aproscal: the random-sampling DUT (request, Priority 1, item 4; Matkarimov,
* Paltashev and Churaev, «In-Circuit High-Precision Measurements of Timing
* Parameters of Standard Library Cells», section 1, after Maggioni et al.
* 2003). A chain of identical non-inverting cells
* {{cell}}: stage k drives node n<k> from n<k-1>; the chain input is n0
* ({{in_node}}), its output {{out_node}}; one more cell of the same kind
* loads the last stage like every other stage. Side inputs sit at the state
* that passes A to X. The input is a periodic ramp (PULSE) of period T, 50 %
* duty at the 50 % threshold, whose ramp time comes from the library slew
* thresholds (computed by the caller).
*
* Per point (one period T), for each measured period j (rise/fall count r):
*   trr_j  in rising threshold  -> out rising threshold   (rising edge in flight)
*   thh_j  out rising threshold -> in falling threshold   (both high)
*   tff_j  in falling threshold -> out falling threshold  (falling edge in flight)
*   tll_j  out falling threshold -> next in rising threshold (both low)
* s1r, s1f: the first stage's output lower-to-upper slew threshold time (the
* in-chain slew), sor, sof: the same at the chain output; drK, dfK: the
* rising and falling delay of stage K in the first measured period; and a binary raw
* file with v({{in_node}}) and v({{out_node}}) for the sampling in C++.

.param vin={{vin}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

* Supplies, one source per pg_pin.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* Side inputs in the pass state.
*@for s in sides
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
VIN {{in_node}} 0 PULSE(0 {{vin}} 0 10p 10p 1n 2n)
*@for x in stages
X{{x.k}} {{x.ports}} {{cell}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
set filetype=binary
*@for p in points
alter @vin[pulse] = [ 0 {{vin}} {{p.td}} {{p.tr}} {{p.tf}} {{p.pw}} {{p.per}} ]
tran {{p.tstep}} {{p.tstop}} 0 {{p.tmax}}
echo "@point {{p.k}}"
*@for j in periods
meas tran trr_{{j.j}} trig v({{in_node}}) val={{vin_th_r}} rise={{j.r}} targ v({{out_node}}) val={{vout_th_r}} rise={{j.r}}
meas tran thh_{{j.j}} trig v({{out_node}}) val={{vout_th_r}} rise={{j.r}} targ v({{in_node}}) val={{vin_th_f}} fall={{j.r}}
meas tran tff_{{j.j}} trig v({{in_node}}) val={{vin_th_f}} fall={{j.r}} targ v({{out_node}}) val={{vout_th_f}} fall={{j.r}}
meas tran tll_{{j.j}} trig v({{out_node}}) val={{vout_th_f}} fall={{j.r}} targ v({{in_node}}) val={{vin_th_r}} rise={{j.rn}}
*@end
meas tran s1r trig v(n1) val={{s1_lo_r}} rise={{r_first}} targ v(n1) val={{s1_hi_r}} rise={{r_first}}
meas tran s1f trig v(n1) val={{s1_hi_f}} fall={{r_first}} targ v(n1) val={{s1_lo_f}} fall={{r_first}}
meas tran sor trig v({{out_node}}) val={{s1_lo_r}} rise={{r_first}} targ v({{out_node}}) val={{s1_hi_r}} rise={{r_first}}
meas tran sof trig v({{out_node}}) val={{s1_hi_f}} fall={{r_first}} targ v({{out_node}}) val={{s1_lo_f}} fall={{r_first}}
*@for x in links
meas tran dr{{x.k}} trig v({{x.a}}) val={{vin_th_r}} rise={{r_first}} targ v({{x.y}}) val={{vout_th_r}} rise={{r_first}}
meas tran df{{x.k}} trig v({{x.a}}) val={{vin_th_f}} fall={{r_first}} targ v({{x.y}}) val={{vout_th_f}} fall={{r_first}}
*@end
write {{p.raw}} v({{in_node}}) v({{out_node}})
destroy all
*@end
.endc
.end
