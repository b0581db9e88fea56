# aproscal: a placed-and-routed design timed with one set of libraries
# (src/sta/DesignTiming). OpenSTA reads the libraries, links the gate-level
# netlist, lists every instance that bound to no cell of those libraries
# ("@unbound CELL INSTANCE") and stops there when any did; otherwise it reads
# the SPEF and the SDC and prints, each after its @-marker:
#   @endpoint SETUP HOLD NAME  per endpoint (capture pin or output port) the
#                              worst setup and hold slack, INF unconstrained
#                              (sta::endpoints: the endpoints OpenSTA's own
#                              wns/tns run over)
#   @summary                   report_wns, report_tns, report_worst_slack
#   @paths setup, @paths hold  report_checks -format full, one path per
#                              endpoint, the worst first; every pin with its
#                              slew, edge and arrival, every net named
#   @retime k                  path k of a list given (another library's
#                              worst paths) timed through the same pins
#                              with the same edges
#   @power                     report_power with the activity the SDC sets;
#                              where it sets none, OpenSTA's defaults (every
#                              input 0.1 transitions per clock period, duty
#                              0.5, propagated; the clock 2)
# Command units ns, pF and W from before the SDC on, whatever units the
# libraries state: the SDC (written for sky130, in ns and pF) is read as
# written, and every figure prints at 6 decimals (1 fs, 1 aF) but power.
# `report_checks -format json` of OpenSTA 3.1 gives neither the edge at a pin
# nor more than 4 significant digits, so the full text is what is parsed.
set worst_paths {{worst_paths}}
#@for l in libs
read_liberty {{l.path}}
#@end
read_verilog {{netlist}}
link_design {{top}}
set unbound 0
foreach inst [get_cells -hierarchical *] {
  if {[get_property $inst is_hierarchical]} { continue }
  set lib_cell [get_property $inst liberty_cell]
  if {$lib_cell == "" || $lib_cell == "NULL"} {
    puts "@unbound [get_property $inst ref_name] [get_full_name $inst]"
    incr unbound
  }
}
if {$unbound > 0} { exit }
set_cmd_units -time ns -capacitance pF -power W
read_spef {{spef}}
read_sdc {{sdc}}
puts "@endpoints [sta::endpoint_count]"
foreach pin [sta::endpoints] {
  puts "@endpoint [get_property $pin slack_max] [get_property $pin slack_min] [get_full_name $pin]"
}
puts "@summary"
report_wns -max -digits 6
report_tns -max -digits 6
report_worst_slack -max -digits 6
report_wns -min -digits 6
report_tns -min -digits 6
report_worst_slack -min -digits 6
foreach {check delay} {setup max hold min} {
  puts "@paths $check"
  if {$worst_paths > 0} {
    report_checks -path_delay $delay -format full -fields {slew cap input_pins net} \
      -digits 6 -group_path_count $worst_paths -endpoint_path_count 1 -sort_by_slack \
      -no_line_splits
  }
}
#@for r in retime
puts "@retime {{r.k}}"
report_checks -path_delay {{r.delay}} -from [{{r.from_kind}} {{r.from}}]{{r.through}} \
  -{{r.to_edge}}_to [{{r.to_kind}} {{r.to}}] -format full -fields {slew cap input_pins net} \
  -digits 6 -no_line_splits
#@end
puts "@power"
report_power -digits 8
puts "@end"
