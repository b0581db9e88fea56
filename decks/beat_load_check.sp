* aproscal: why a swapped inverter's driver does not follow the Liberty.
* Two copies of the driver {{driver_cell}}, driven by the same ramps (the
* slews the driver sees in the beat ring), one into a lumped capacitor of
* the load's Liberty pin capacitance ({{cap}} F), one into the load cell
* itself ({{load_cell}}, its output loaded by {{tail_cap}} F). The Liberty
* tables were made the first way; the ring works the second way.
*
* Named values:
*   t_ir, t_if   input crossing vth rising (ramp {{ramp_rise}} s) and falling
*   yl_f, yl_r   lumped-load driver output crossing vth after them
*   yx_f, yx_r   inverter-load driver output crossing vth after them

.param vth={{vth}}
.include "{{models}}"
.include "{{driver_netlist}}"
.include "{{load_netlist}}"
.option scale=1e-6
.option chgtol={{chgtol}} reltol={{reltol}} trtol={{trtol}}
.temp {{temp}}

*@for r in rails
V{{r.node}} {{r.node}} 0 {{r.volts}}
*@end
VIN in 0 PWL({{in_pwl}})
XL {{driver_lumped_ports}} {{driver_cell}}
CL yl 0 {{cap}}
XD {{driver_real_ports}} {{driver_cell}}
XX {{load_ports}} {{load_cell}}
CX zx 0 {{tail_cap}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a point that reaches it fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}}
echo "@point 1"
meas tran t_ir when v(in)={{vth}} rise=1
meas tran t_if when v(in)={{vth}} fall=1
meas tran yl_f when v(yl)={{vth}} fall=1 td=$&t_ir
meas tran yl_r when v(yl)={{vth}} rise=1 td=$&t_if
meas tran yx_f when v(yx)={{vth}} fall=1 td=$&t_ir
meas tran yx_r when v(yx)={{vth}} rise=1 td=$&t_if
.endc
.end
