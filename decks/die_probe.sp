* aproscal: the nominal values of the process parameters the die study
* draws, as the die section ({{section_name}}) defines them with no draw:
* each parameter set on a source, read at the operating point.
*
* Named values (point 0): pv_<i>  parameter i ({{count}} of them)

.include "{{section}}"
.param MC_MM_SWITCH=0
*@for p in probes
VPV{{p.i}} pv{{p.i}} 0 '{{p.name}}'
RPV{{p.i}} pv{{p.i}} 0 1
*@end

.control
op
echo "@point 0"
*@for p in probes
let pv_{{p.i}} = v(pv{{p.i}})
print pv_{{p.i}}
*@end
.endc
.end
