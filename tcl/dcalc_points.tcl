# aproscal: the delay and output slew OpenSTA interpolates from a Liberty at
# given (input transition, load) points, one arc of a one-cell-per-instance
# netlist per point, under a chosen delay calculator. Values in ns and pF
# (set_cmd_units), so a library whose units are off shows up in the numbers.
source {{readout}}
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design top
set_delay_calculator {{delay_calc}}
set_cmd_units -time ns -capacitance pF
#@for p in points
set_input_transition {{p.slew}} [get_ports {{p.in_port}}]
set_load {{p.load}} [get_ports {{p.out_port}}]
puts "@point {{p.k}}"
aproscal_arc_report {{delay_calc}} {{p.from}} {{p.to}} 8
#@end
