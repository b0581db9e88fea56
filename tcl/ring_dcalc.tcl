# aproscal: the in-ring operating point of every stage of a ring oscillator,
# read by OpenSTA from a Liberty. The ring is broken at the enable gate's data
# input: port ring_in drives it with the slews the last stage produces (the
# caller iterates until they agree), port ring_out carries the gate's data
# pin capacitance. With net_loads, the inverter nets and ring_out carry the
# load the ring was measured to present instead of the Liberty's pin
# capacitances. Values in ns and pF.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design ring
set_cmd_units -time ns -capacitance pF
set_case_analysis {{enable_level}} [get_ports en]
set_input_transition -rise {{slew_rise}} [get_ports ring_in]
set_input_transition -fall {{slew_fall}} [get_ports ring_in]
set_load -rise {{load_rise}} [get_ports ring_out]
set_load -fall {{load_fall}} [get_ports ring_out]
#@for l in net_loads
set_load -subtract_pin_load {{l.cap}} [get_nets [list {{l.nets}}]]
#@end
#@for s in stages
puts "@point {{s.k}}"
report_dcalc -from {{s.from}} -to {{s.to}} -digits 8
#@end
