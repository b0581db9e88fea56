* Independent single-point check of a cell_fall value (GoogleTest input).
* One inverter, one PULSE input edge, the load as a plain capacitor, the
* delay by a netlist .measure. No control loop and no PWL: nothing shared
* with decks/comb_arc.sp but the models and the cell netlist.
.include "{{models}}"
.include "{{netlist}}"
.option scale=1e-6
.option chgtol=1e-16 reltol=1e-5 trtol=1
.temp {{temp}}
VKAPWR kapwr 0 {{vdd}}
VVPWR vpwr 0 {{vdd}}
VVPB vpb 0 {{vdd}}
VVGND vgnd 0 0
VVNB vnb 0 0
VA a 0 PULSE(0 {{vdd}} 200p {{ramp}} {{ramp}} 5n 20n)
X1 a kapwr vgnd vnb vpb vpwr y {{cell}}
C1 y 0 {{load}}
.tran 1p 3n
.meas tran tphl trig v(a) val={{half}} rise=1 targ v(y) val={{half}} fall=1
.end
