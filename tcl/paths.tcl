# aproscal: timed paths of a gate netlist whose wires a SPEF gives (lumped
# caps or RC networks), under a chosen delay calculator. Side inputs of each
# path are held by set_case_analysis, so only arcs that the transistor-level
# run also exercises are timed. A path that ends at a transparent latch's D
# is continued through the latch's D->Q arc (aproscal_arc_report) at the
# slew and load the timing graph holds.
source {{readout}}
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{top}}
set_delay_calculator {{delay_calc}}
read_spef {{spef}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]
#@for p in paths
foreach {port val} [list {{p.cases}}] { set_case_analysis $val [get_ports $port] }
puts "@path {{p.k}} max"
report_checks -{{p.edge}}_from [get_ports [list {{p.from}}]] -to [{{p.to_kind}} [list {{p.to}}]] -unconstrained -path_delay max -fields {slew cap input_pins} -digits 6
puts "@path {{p.k}} min"
report_checks -{{p.edge}}_from [get_ports [list {{p.from}}]] -to [{{p.to_kind}} [list {{p.to}}]] -unconstrained -path_delay min -fields {slew cap input_pins} -digits 6
puts "@latch {{p.k}}"
if {"{{p.latch}}" != ""} { aproscal_arc_report {{delay_calc}} {{p.latch}}/D {{p.latch}}/Q 6 }
foreach {port val} [list {{p.cases}}] { unset_case_analysis [get_ports $port] }
#@end
write_sdf -digits 6 {{sdf}}
