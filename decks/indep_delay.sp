* aproscal: an independent check of one cell's delay arc (cell_rise,
* cell_fall, rise_transition, fall_transition) at a few (slew, load) points,
* built and read by src/validate/indep/DelayCheck.cc. It shares nothing with
* the characterization decks but the models and the cells' netlist.
*
* One copy of the cell in one side state: its output loaded by an ideal
* capacitor, its side inputs held by DC sources. The models load once; the
* points run one after another, each its own transient from the DC state
* after the load and the moving pins' sources are set to the point. The
* pins that move are PULSE sources (linear ramps of the point's slew) or
* PWL sources (the driver waveform the library states for the pin:
* normalized_driver_waveform) whose edges start at phase boundaries, so
* each measured edge comes after an edge of the same pin that toggled it
* once and settled:
*   a combinational arc: the input rises, falls (measured), rises (measured);
*   an edge arc: the clock (or enable) opens to capture the low data,
*   closes, the data rises, the clock opens (measured: Q rises), closes,
*   the data falls, the clock opens (measured: Q falls).
* The related pin's source is `vrel`, an edge arc's data pin's `vdata`.
*
* Named measures per point, each window starting where its input edge does:
*   cr, rt   input threshold to output rise threshold; output rise between
*            the slew thresholds
*   cf, ft   the same for the output fall
*   r0, r1   output before the rising window and at its end (settled check)
*   f0, f1   the same for the falling window

.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol=1e-16 reltol=1e-5 trtol=1
.temp {{temp}}

* Supplies, one per pg_pin.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* Inputs held for the whole run.
*@for s in levels
V{{s.name}} {{s.node}} 0 {{s.volts}}
*@end
* Inputs that move in linear ramps, here at the first point:
* PULSE(from to delay first_edge second_edge width period).
*@for s in pulses
V{{s.name}} {{s.node}} 0 PULSE({{s.v1}} {{s.v2}} {{s.td}} {{s.tr}} {{s.tf}} {{s.pw}} {{s.per}})
*@end
* Inputs that move in the library's driver waveform for the pin at the
* slew, here at the first point: PWL(time volts ...).
*@for s in waves
V{{s.name}} {{s.node}} 0 PWL({{s.points}})
*@end
XDUT {{ports}} {{cell}}
CLOAD {{out}} 0 {{load}}

* Every transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh, this deck's budget in StepCap.cc): a point it
* stops fails.
.control
stop after {{step_cap}}
*@for p in points
alter cload = {{p.load}}
*@for s in rel_pulse
alter @vrel[pulse] = [ {{s.v1}} {{s.v2}} {{p.rel_td}} {{p.rel_tr}} {{p.rel_tf}} {{p.rel_pw}} {{p.rel_per}} ]
*@end
*@for s in rel_wave
alter @vrel[pwl] = [ {{p.rel_points}} ]
*@end
*@for s in data_pulse
alter @vdata[pulse] = [ {{s.v1}} {{s.v2}} {{p.data_td}} {{p.data_tr}} {{p.data_tf}} {{p.data_pw}} {{p.data_per}} ]
*@end
*@for s in data_wave
alter @vdata[pwl] = [ {{p.data_points}} ]
*@end
tran {{tstep}} {{p.tstop}} 0 {{tmax}}
echo "@point {{p.k}}"
meas tran cr trig v({{in}}) val={{p.in_th_r}} td={{p.td_r}} {{p.edge_r}}=1 targ v({{out}}) val={{out_th_r}} td={{p.td_r}} rise=1
meas tran rt trig v({{out}}) val={{lo_r}} td={{p.td_r}} rise=1 targ v({{out}}) val={{hi_r}} td={{p.td_r}} rise=1
meas tran cf trig v({{in}}) val={{p.in_th_f}} td={{p.td_f}} {{p.edge_f}}=1 targ v({{out}}) val={{out_th_f}} td={{p.td_f}} fall=1
meas tran ft trig v({{out}}) val={{hi_f}} td={{p.td_f}} fall=1 targ v({{out}}) val={{lo_f}} td={{p.td_f}} fall=1
meas tran r0 find v({{out}}) at={{p.td_r}}
meas tran r1 find v({{out}}) at={{p.end_r}}
meas tran f0 find v({{out}}) at={{p.td_f}}
meas tran f1 find v({{out}}) at={{p.end_f}}
destroy all
*@end
.endc
.end
