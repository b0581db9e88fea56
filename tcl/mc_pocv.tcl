# aproscal: OpenSTA reads an LVF library and times a path with its sigmas.
# In POCV mode a reported arrival is mean + quantile * sigma: the path's
# sigma is the arrival at quantile 1 less the arrival at quantile 0. The
# POCV mode must be set before the first report.
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design chain_all
sta::set_pocv_mode normal
set_cmd_units -time ns -capacitance pF
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
set_case_analysis 0 [get_ports sleep]
set_case_analysis 1 [get_ports sleep_b]
set_case_analysis 1 [get_ports en]
#@for q in quantiles
sta::set_pocv_quantile {{q.value}}
puts "@quantile {{q.value}}"
report_checks -{{edge}}_from [get_ports in] -to [get_pins u8/D] -unconstrained -digits 6
#@end
