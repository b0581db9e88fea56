# aproscal: the power model of a Liberty played back on a ring oscillator:
# OpenSTA report_power on the ring broken at the enable gate (as in
# ring_dcalc.tcl), with every ring net toggling twice per period of the
# simulated ring (a clock of that period) and the enable held.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design ring
set_cmd_units -time ns -capacitance pF -power W
set_case_analysis {{enable_level}} [get_ports en]
set_input_transition -rise {{slew_rise}} [get_ports ring_in]
set_input_transition -fall {{slew_fall}} [get_ports ring_in]
set_load -rise {{load_rise}} [get_ports ring_out]
set_load -fall {{load_fall}} [get_ports ring_out]
#@for l in net_loads
set_load -subtract_pin_load {{l.cap}} [get_nets [list {{l.nets}}]]
#@end
create_clock -name ring -period {{period}}
set_power_activity -input_ports en -activity 0 -duty {{enable_level}}
set_power_activity -input_ports ring_in -activity 2 -duty 0.5
set_power_activity -pins [get_pins [list g/{{gate_out}} i*/{{inv_out}}]] -activity 2 -duty 0.5
puts "@power"
report_power -instances [get_cells *] -digits 10
