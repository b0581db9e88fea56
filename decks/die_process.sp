* aproscal: the process draw of one die of the die study (an include file,
* not a deck). Die {{die}} of a run seeded {{seed}}: each parameter of the
* kit's process statistics (models_global.spice, `statistics { process {
* vary ... } }`) drawn once, from {{source}}. The die section {{section_name}}
* holds these parameters as plain numbers (scripts/models), so the lines
* below set them for every device of the die; MC_MM_SWITCH {{mismatch}}
* turns the kit's per-device mismatch on (1: the die's structures) or off
* (0: the die's own reference).

.include "{{section}}"
.param MC_MM_SWITCH={{mismatch}}
*@for p in params
.param {{p.name}}={{p.value}}
*@end
