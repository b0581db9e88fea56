* aproscal: the die study's direct per-arc reference. The inverter
* {{inv_cell}} as it sits in the Rosc/Inv ring, at one die's process draw
* with mismatch off ({{models}}): an ideal ramp at x0, shaped by stages 1
* and 2, drives the DUT (stage 3, x2 -> x3), which drives stage 4, loaded
* in turn by stage 5 (every net one inverter input, as in the ring).
*
* Named measures (point 0), at the Liberty's input and output thresholds:
*   tf  DUT output falling (input rising), s
*   tr  DUT output rising (input falling), s

.param vdd={{vdd}}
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
VIN x0 0 PWL({{in_pwl}})
*@for s in stages
XI{{s.k}} {{s.ports}} {{inv_cell}}
*@end

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
save x2 x3
tran {{tstep}} {{tstop}}
echo "@point 0"
meas tran tf trig v(x2) val={{vin_r}} rise=1 targ v(x3) val={{vout_f}} fall=1
meas tran tr trig v(x2) val={{vin_f}} fall=1 targ v(x3) val={{vout_r}} rise=1
.endc
.end
