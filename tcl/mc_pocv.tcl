# aproscal: OpenSTA reads an LVF library and times a path with its sigmas.
# In POCV mode a reported arrival is mean + quantile * sigma: the path's
# sigma is the arrival at quantile 1 less the arrival at quantile 0. The
# POCV mode must be set before the first report.
read_liberty {{liberty}}
read_verilog {{netlist}}
link_design {{design}}
sta::set_pocv_mode normal
set_cmd_units -time ns -capacitance pF
set_input_transition {{input_transition}} [all_inputs]
set_load {{load}} [all_outputs]
#@for c in cases
set_case_analysis {{c.level}} [get_ports {{c.port}}]
#@end
#@for q in quantiles
sta::set_pocv_quantile {{q.value}}
puts "@quantile {{q.value}}"
report_checks -{{edge}}_from {{from}} -to {{to}} -unconstrained -digits 6
#@end
