# aproscal: the power model of a Liberty played back on a ring oscillator.
# Appended to tcl/ring_dcalc.tcl filled with no stages (the ring broken at
# the enable gate, its slews and loads): OpenSTA report_power with every
# ring net toggling twice per period of the simulated ring (a clock of that
# period) and the enable held.
set_cmd_units -power W
create_clock -name ring -period {{period}}
set_power_activity -input_ports en -activity 0 -duty {{enable_level}}
set_power_activity -input_ports ring_in -activity 2 -duty 0.5
set_power_activity -pins [get_pins [list g/{{gate_out}} i*/{{inv_out}}]] -activity 2 -duty 0.5
puts "@power"
report_power -instances [get_cells *] -digits 10
