# aproscal: the reference side of the phase-accumulation method. OpenSTA
# reads a Liberty on one beat ring (ring A, or ring B holding the DUT) broken
# at the enable gate's data input and reports every cell's delay at its
# in-ring input slew and load. Port ring_in drives the gate's data pin with
# the slews the last cell produces (the caller iterates until they agree);
# port ring_out carries the gate's data pin capacitance; every held side
# input (the enable, the DUT's isolation enable) is a port set by case
# analysis. With net_loads, a ring net carries that load in place of the
# Liberty pin capacitance of the input it drives. Values in ns and pF.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design ring
set_cmd_units -time ns -capacitance pF
#@for c in cases
set_case_analysis {{c.level}} [get_ports {{c.port}}]
#@end
set_input_transition -rise {{slew_rise}} [get_ports ring_in]
set_input_transition -fall {{slew_fall}} [get_ports ring_in]
set_load -rise {{load_rise}} [get_ports ring_out]
set_load -fall {{load_fall}} [get_ports ring_out]
#@for l in net_loads
set_load -subtract_pin_load {{l.cap}} [get_nets {{l.net}}]
#@end
#@for s in cells
puts "@point {{s.k}}"
report_dcalc -from {{s.from}} -to {{s.to}} -digits 8
#@end
