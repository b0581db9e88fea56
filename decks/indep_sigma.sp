* aproscal: an independent Monte Carlo of one cell's delay arc at one grid
* point under the kit's mismatch, filled and read by
* src/validate/indep/LvfSigmaCheck.cc (the ctest IndependentSigma and the
* planted sigma faults of aproscal faults).
* It shares nothing with the characterization's Monte Carlo decks but the
* models and the kit's cell netlist.
*
* Every sample is a copy of the cell of its own (suffix _<k>), all in one
* transient, each loaded by an ideal capacitor on its own output. The kit's
* mismatch section gives every transistor's threshold an AGAUSS term in
* the .param of its model subcircuit, drawn once per device instance when
* the netlist is expanded: each copy's devices draw their own values, and
* the seed option below, read before the expansion, fixes them.
*
* One input source drives every copy (an ideal source: no copy loads
* another). It rises at {{td}} and settles (the toggle), falls a phase later
* (measured) and rises again one more phase later (measured), each edge a
* linear ramp; a phase leaves the output time to settle.
*
* Named measures per sample (the @point marker is the copy):
*   dr, tr   input threshold to output rise threshold; output rise between
*            the slew thresholds
*   df, tf   the same for the output fall
*   r0, r1   output where the input edge that raises it starts, and at the
*            end of that window (settled check)
*   f0, f1   the same for the falling window
.option seed={{seed}}
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol=1e-16 reltol=1e-5 trtol=1
.temp {{temp}}

* Supplies, one per pg_pin.
*@for r in rails
V{{r.name}} {{r.node}} 0 {{r.volts}}
*@end
* The input: PULSE(from to delay first_edge second_edge width period).
Vin in 0 PULSE({{v_lo}} {{v_hi}} {{td}} {{ramp_r}} {{ramp_f}} {{width}} {{period}})
*@for s in samples
X{{s.k}} {{s.ports}} {{cell}}
C{{s.k}} {{s.out}} 0 {{load}}
*@end

* The transient stops after {{step_cap}} accepted time points (the step
* cap, src/spice/StepCap.hh): a deck it stops fails.
.control
stop after {{step_cap}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
*@for s in samples
echo "@point {{s.k}}"
meas tran dr trig v(in) val={{in_th_r}} td={{td_r}} {{edge_r}}=1
+ targ v({{s.out}}) val={{out_th_r}} td={{td_r}} rise=1
meas tran tr trig v({{s.out}}) val={{lo_r}} td={{td_r}} rise=1
+ targ v({{s.out}}) val={{hi_r}} td={{td_r}} rise=1
meas tran df trig v(in) val={{in_th_f}} td={{td_f}} {{edge_f}}=1
+ targ v({{s.out}}) val={{out_th_f}} td={{td_f}} fall=1
meas tran tf trig v({{s.out}}) val={{hi_f}} td={{td_f}} fall=1
+ targ v({{s.out}}) val={{lo_f}} td={{td_f}} fall=1
meas tran r0 find v({{s.out}}) at={{td_r}}
meas tran r1 find v({{s.out}}) at={{end_r}}
meas tran f0 find v({{s.out}}) at={{td_f}}
meas tran f1 find v({{s.out}}) at={{end_f}}
*@end
.endc
.end
