* aproscal: signal levels of a level shifter's data path, per input-side
* supply value (one point each).
*
* Per point the input-side rail is set to p.vsup, the data input ramps from 0
* to p.vsup over {{tramp}} s (slow: a quasi-static transfer curve that a
* cross-coupled shifter's latch can follow, where a DC sweep finds its
* metastable point), holds, ramps back down and holds. The output side stays
* at {{vout}} V; side inputs hold their sensitizing state.
*
* Named measures per point:
*   vil_up, vih_up   input voltage, rising input, where the output leaves its
*                    low rail (10 % of vout) and reaches 90 % of vout
*   vih_dn, vil_dn   the same on the falling input (90 %, then 10 %)
*   vol0             output before the input moves (low)
*   voh              output at the end of the high hold
*   vol              output at the end of the run (low again)
* A point where the cell does not shift has no vil_up/vih_up/vih_dn/vil_dn
* (those measures fail); vol0/voh/vol always exist and say whether it works.

.param vout={{vout}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
*@for s in sides
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
VIN in 0 PWL(0 0 1n 0)
XDUT {{ports}} {{cell}}
CLOAD out 0 {{load}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
*@for p in points
alter v{{rail}} = {{p.vsup}}
alter @vin[pwl] = [ {{p.pwl}} ]
tran {{tstep}} {{tstop}}
echo "@point {{p.k}}"
meas tran vol0 find v(out) at={{t_start}}
meas tran voh find v(out) at={{t_high_end}}
meas tran vol find v(out) at={{tstop}}
meas tran vil_up find v(in) when v(out)={{out_lo}} rise=1
meas tran vih_up find v(in) when v(out)={{out_hi}} rise=1
meas tran vih_dn find v(in) when v(out)={{out_hi}} fall=1
meas tran vil_dn find v(in) when v(out)={{out_lo}} fall=1
destroy all
*@end
.endc
.end
