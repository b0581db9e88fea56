* aproscal: the threshold-counting bench (request, Priority 2, item 7; Yang,
* Gao and Yu, «Research on a Measurement Circuit for UDSM CMOS Process
* Parameter Variation», section 3, Fig. 3 and 4). {{chains}} parallel
* chains of {{stages}} {{inv}}
* stages under the mismatch models ({{section}}: every transistor instance
* draws its own AGAUSS, so every chain, driver and flop has its own
* realization; `setseed` then one `reset` fix it, no `.option seed`).
*
* Launch: one ideal PWL source `launch` (ramp from the library slew) drives
* one {{drv}} per chain (identical cells, identical load: the
* balanced drivers); driver i drives chain node c<i>_0. Stage k of chain i
* drives c<i>_k from c<i>_(k-1); c<i>_{{stages}} is the D input of flop
* {{flop}} i, whose CLK is the ideal clock `clk` shared by all
* flops (zero skew). The launch toggles once per cycle (rising, falling, ...);
* the clock rises P_k after launch k (50 % to 50 %); each flop's Q is read
* t_read after that clock edge. Once every chain has settled, a second clock
* pulse re-clocks the settled value, so every capture starts from Q = the
* value before its launch, as under a free-running clock (the flop's setup
* depends on its previous Q). A deck holds many launches, each with its own
* P_k: the stepped clock offsets of one sweep pass.
*
* Named measures:
*   point 0 (the deck's first rising and first falling launch):
*     dr<i>, df<i>  chain delay c<i>_0 -> c<i>_{{stages}} (50 %), rising / falling launch
*     br<i>, bf<i>  driver delay launch -> c<i>_0 (50 %)
*     sr<i>, sf<i>  rise / fall slew-threshold time at mid-chain node c<i>_{{mid}}
*     ta<i>_<k>, tb<i>_<k>  stage k's delay (50 % to 50 %) in the rising /
*                   falling launch, when the stage delays are asked for
*   point k + 1 (launch k): qr<i>  flop i's Q at the read instant (a measure named
*   like a node would shadow v(node) in later measures)

.param vdd={{vdd}}
.include "{{models}}"
*@for n in netlists
.include "{{n.path}}"
*@end
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
VL launch 0 PWL({{launch_pwl}})
VC clk 0 PWL({{clk_pwl}})

*@for d in drivers
XB{{d.i}} {{d.ports}} {{drv}}
*@end
*@for s in stage_list
XI{{s.name}} {{s.ports}} {{inv}}
*@end
*@for f in flops
XF{{f.i}} {{f.ports}} {{flop}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh; `reset` clears it, so it is set after each
* reset): a point that reaches it fails. `reset` clears `save` too: the
* saved nodes are named after it.
.control
setseed {{seed}}
reset
save launch clk {{saved}}
stop after {{step_cap}}
tran {{tstep}} {{tstop}}
echo "@point 0"
*@for c in chain_meas
meas tran dr{{c.i}} trig v(c{{c.i}}_0) val={{vth}} rise=1 targ v(c{{c.i}}_{{stages}}) val={{vth}} {{end_on_rise}}=1
meas tran df{{c.i}} trig v(c{{c.i}}_0) val={{vth}} fall=1 targ v(c{{c.i}}_{{stages}}) val={{vth}} {{end_on_fall}}=1
meas tran br{{c.i}} trig v(launch) val={{vth}} rise=1 targ v(c{{c.i}}_0) val={{vth}} rise=1
meas tran bf{{c.i}} trig v(launch) val={{vth}} fall=1 targ v(c{{c.i}}_0) val={{vth}} fall=1
meas tran sr{{c.i}} trig v(c{{c.i}}_{{mid}}) val={{s_lo_r}} rise=1 targ v(c{{c.i}}_{{mid}}) val={{s_hi_r}} rise=1
meas tran sf{{c.i}} trig v(c{{c.i}}_{{mid}}) val={{s_hi_f}} fall=1 targ v(c{{c.i}}_{{mid}}) val={{s_lo_f}} fall=1
*@end
*@for s in stage_meas
meas tran {{s.name}} trig v({{s.a}}) val={{vth}} {{s.in_edge}}=1 targ v({{s.y}}) val={{vth}} {{s.out_edge}}=1
*@end
*@for l in launches
echo "@point {{l.point}}"
*@for q in flops
meas tran qr{{q.i}} find v(q{{q.i}}) at={{l.t_read}}
*@end
*@end
.endc
.end
