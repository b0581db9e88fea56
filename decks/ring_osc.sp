* aproscal: ring oscillator of {{n}} inverter stages ({{inv_cell}}) closed by
* an isolation cell ({{gate_cell}}) as the enable gate: the Rosc/Inv test
* structure of Yang, Gao and Yu, «Research on a Measurement Circuit for UDSM
* CMOS Process Parameter Variation», section 3, Fig. 1.
*
* x0 is the gate output and stage 1's input, stage k drives x<k>, x<n> drives
* the gate's data input. The enable starts off: the operating point is the
* static inverter chain (chain mode). At t_en the enable switches on and the
* ring oscillates; the first periods are skipped as start-up.
*
* Every pg_pin of the inverters (i_*) and of the gate (g_*) has its own
* source, so each rail's current is measured on its own.
*
* Two 0 V sources measure the charge the ring's loads really draw: VPS in
* front of stage {{probe_stage}}'s input (a stage in the middle of the chain) and
* VPG in front of the gate's data input. Each edge's charge is integrated
* over a half period centred on the edge, so the feed-through when the
* loading stage's own output switches is included.
*
* Named values:
*   leak_<rail>  static current of each source with the enable off (op), A
*   t1, t2       x0 crossing vth rising, the {{r1}}th and {{r2}}th time: t2 - t1
*                is {{periods}} whole periods
*   i_<rail>     mean current of each source from t1 to t2, A
*   qs_r, qs_f   charge into stage {{probe_stage}}'s input on its rising and
*                falling edge after t1, C
*   qg_r, qg_f   the same into the gate's data input, C
*   so_f, so_r   stage {{probe_stage}}'s output crossing vth falling (after its
*                input rose at ps_r) and rising (after ps_f): its in-ring delays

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
VEN en 0 PWL({{en_pwl}})
XG {{gate_ports}} {{gate_cell}}
*@for s in stages
XI{{s.k}} {{s.ports}} {{inv_cell}}
*@end
VPS {{probe_from}} {{probe_to}} 0
VPG {{gate_from}} {{gate_to}} 0
* The chain's static levels as Newton's starting point (enable off).
*@for s in nodeset
.nodeset v({{s.node}})={{s.volts}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
op
echo "@point 0"
*@for r in rails
let leak_{{r.node}} = i(v{{r.node}})
print leak_{{r.node}}
*@end
destroy all
save x0 {{probe_from}} {{probe_out}} {{gate_from}} vps#branch vpg#branch
*@for r in rails
save v{{r.node}}#branch
*@end
tran {{tstep}} {{tstop}}
echo "@point 1"
meas tran t1 when v(x0)={{vth}} rise={{r1}}
meas tran t2 when v(x0)={{vth}} rise={{r2}}
*@for r in rails
meas tran i_{{r.node}} avg i(v{{r.node}}) from=$&t1 to=$&t2
*@end
let quarter = (t2 - t1) / {{periods}} / 4
meas tran ps_r when v({{probe_from}})={{vth}} rise=1 td=$&t1
meas tran ps_f when v({{probe_from}})={{vth}} fall=1 td=$&t1
meas tran pg_r when v({{gate_from}})={{vth}} rise=1 td=$&t1
meas tran pg_f when v({{gate_from}})={{vth}} fall=1 td=$&t1
let ws_r0 = ps_r - quarter
let ws_r1 = ps_r + quarter
let ws_f0 = ps_f - quarter
let ws_f1 = ps_f + quarter
let wg_r0 = pg_r - quarter
let wg_r1 = pg_r + quarter
let wg_f0 = pg_f - quarter
let wg_f1 = pg_f + quarter
meas tran so_f when v({{probe_out}})={{vth}} fall=1 td=$&ps_r
meas tran so_r when v({{probe_out}})={{vth}} rise=1 td=$&ps_f
meas tran qs_r integ i(vps) from=$&ws_r0 to=$&ws_r1
meas tran qs_f integ i(vps) from=$&ws_f0 to=$&ws_f1
meas tran qg_r integ i(vpg) from=$&wg_r0 to=$&wg_r1
meas tran qg_f integ i(vpg) from=$&wg_f0 to=$&wg_f1
.endc
.end
