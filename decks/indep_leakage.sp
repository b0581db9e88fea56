* aproscal: the static supply power of one cell in one `when` state, from
* DC operating points (an independent check of leakage_power; it shares
* nothing with the characterization's leakage bench).
*
* Every pg_pin sits at its voltage_map value and every input at the state's
* level; the output is left open. A latch's or a flop's stored nodes get
* .nodeset guesses at the state's levels: Newton starts in that half of the
* bistable loop, and the caller reads the nodes back to check that the
* solution is the state and not the other one or the metastable point.
* No transient runs: a static state is an operating point.
*
* One operating point per record of `points`, each at its own gmin (the
* conductance ngspice puts across every junction). Named values after
* "@point k":
*   i_<rail>   current the rail's source delivers into the cell (A)
*   v_<node>   the output and stored node voltages (V)

.include "{{models}}"
{{subckt}}
.option scale=1e-6
.temp {{temp}}

*@for r in rails
VR_{{r.name}} r_{{r.name}} 0 {{r.volts}}
*@end
*@for x in inputs
VI_{{x.name}} i_{{x.name}} 0 {{x.volts}}
*@end
XDUT {{ports}} {{cell}}
*@for n in stored
.nodeset v(xdut.{{n.node}})={{n.volts}}
*@end

.control
*@for p in points
option gmin={{p.gmin}}
op
echo "@point {{p.k}}"
*@for r in rails
let i_{{r.name}} = -i(vr_{{r.name}})
print i_{{r.name}}
*@end
*@for o in probes
let v_{{o.name}} = v({{o.node}})
print v_{{o.name}}
*@end
*@end
.endc
.end
