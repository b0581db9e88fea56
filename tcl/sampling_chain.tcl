# aproscal: the delay of every stage of the random-sampling DUT chain as
# OpenSTA computes it from a Liberty: the chain input ramps with the deck's
# library slew, each stage sees the slew the stage before it propagates and
# the pin load of the next cell (the last stage: one more cell of the same
# kind). Values in ns and pF (set_cmd_units).
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design top
set_cmd_units -time ns -capacitance pF
set_input_transition {{slew}} [get_ports {{in_port}}]
#@for s in stages
puts "@point {{s.k}}"
report_dcalc -from {{s.from}} -to {{s.to}} -digits 8
#@end
