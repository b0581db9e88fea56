* aproscal: Rosc/Inv structures under mismatch, the 63-structure array of
* Yang, Gao and Yu, «Research on a Measurement Circuit for UDSM CMOS Process
* Parameter Variation», section 3, Fig. 2. Each structure is {{n}} inverter
* stages ({{inv_cell}}) closed by an isolation cell ({{gate_cell}}) as the
* enable gate, as in decks/ring_osc.sp: x0 is the gate output and stage
* 1's input, stage k drives x<k>, x{{n}} drives the gate's data input.
*
* Models: section {{section}} (tt_mm: every transistor instance draws its
* own mismatch). Per structure the control section sets its seed and
* `reset` draws a new realization; no `.option seed`. Every measurement of
* one structure runs under its one draw:
*   chain mode  the enable is off at the operating point: the static
*               chain's rail currents (the DC solution, which is what a
*               long settling run converges to)
*   oscillation the enable switches on at t_en; one whole period from the
*               first data-driven {{edge}} of x0 to the next
*
* Every pg_pin of the inverters (i_*) and of the gate (g_*) has its own
* source, so each rail's current is measured on its own.
*
* Named values per structure (point 2k: chain mode, 2k + 1: oscillation):
*   leak_<rail>  static current of each source with the enable off, A
*   pv_<i>       in the die study, the value of process parameter i as the
*                circuit holds it after this structure's reset (a source
*                set to the parameter), to show one draw per die
*   t1, t2       x0 crossing vth, {{edge}} 1 and 2: t2 - t1 is one period
*   i_<rail>     mean current of each source from t1 to t2, A
*   gd_r, go_r   data input x{{n}} rising, then x0 rising: the gate's
*                in-ring rise delay is go_r - gd_r
*   gd_f, go_f   the same for the falling edge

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
*@for p in probes
VPV{{p.i}} pv{{p.i}} 0 '{{p.name}}'
*@end
XG {{gate_ports}} {{gate_cell}}
*@for s in stages
XI{{s.k}} {{s.ports}} {{inv_cell}}
*@end
* The chain's static levels as Newton's starting point (enable off).
*@for s in nodeset
.nodeset v({{s.node}})={{s.volts}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; `reset` clears it, so it is set after each
* reset): a point that reaches it fails.
.control
*@for m in structures
setseed {{m.seed}}
reset
stop after {{step_cap}}
op
echo "@point {{m.chain}}"
*@for r in rails
let leak_{{r.node}} = i(v{{r.node}})
print leak_{{r.node}}
*@end
*@for p in probes
let pv_{{p.i}} = v(pv{{p.i}})
print pv_{{p.i}}
*@end
destroy all
save x0 {{last}}
*@for r in rails
save v{{r.node}}#branch
*@end
tran {{tstep}} {{tstop}}
echo "@point {{m.osc}}"
meas tran t1 when v(x0)={{vth}} {{edge}}=1
meas tran t2 when v(x0)={{vth}} {{edge}}=2
*@for r in rails
meas tran i_{{r.node}} avg i(v{{r.node}}) from=$&t1 to=$&t2
*@end
meas tran gd_r when v({{last}})={{vth}} rise=1 td=$&t1
meas tran go_r when v(x0)={{vth}} rise=1 td=$&gd_r
meas tran gd_f when v({{last}})={{vth}} fall=1 td=$&t1
meas tran go_f when v(x0)={{vth}} fall=1 td=$&gd_f
destroy all
*@end
.endc
.end
