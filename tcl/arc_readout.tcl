# aproscal: the delay and output slew of one timing arc of an instance, under
# the delay calculator in use, printed as report_dcalc prints them
# ("FROM ^ -> TO v", "Delay = d", "Slew = s"; parseDcalc reads them), so one
# reader serves every calculator. `digits`: report_dcalc's -digits. Sourced by
# dcalc_points.tcl and paths.tcl.
#
# report_dcalc under ccs_ceff crashes OpenSTA 3.1 (segmentation fault) on
# this project's CCS library: on a one-inverter netlist with a lumped load,
# with or without SPEF, at every load tried; on other netlists the same arc
# ran (measured), so the crash is not to be relied on either way. Under
# ccs_ceff the values therefore come from the timing graph: the edge's
# delay_max_rise/fall property and the output pin's slew_max_rise/fall with
# every other arc into the pin disabled for the query (the pin's slew is the
# worst over its arcs). These properties print 6 decimals (1 fs in ns).
# The graph propagates no slew through a latch's D->Q arc (the pin reads 0
# with the enable arc disabled), so that arc's slew is report_dcalc's under
# dmp_ceff_elmore, which is what ccs_ceff falls back to on a lumped load.

# {rise SLEW fall SLEW} of an arc by report_dcalc under dmp_ceff_elmore.
proc aproscal_dmp_slews {from to digits} {
  set_delay_calculator dmp_ceff_elmore
  sta::redirect_string_begin
  report_dcalc -from $from -to $to -digits $digits
  set text [sta::redirect_string_end]
  set_delay_calculator ccs_ceff
  set out {}
  set rf ""
  foreach line [split $text "\n"] {
    if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> mark]} {
      set rf [expr {$mark == "^" ? "rise" : "fall"}]
    }
    if {[regexp {^Slew = (\S+)} $line -> s] && $rf != ""} { lappend out $rf $s }
  }
  return $out
}

proc aproscal_arc_report {calc from to digits} {
  if {$calc != "ccs_ceff"} {
    report_dcalc -from $from -to $to -digits $digits
    return
  }
  set edges [get_timing_edges -from [get_pins $from] -to [get_pins $to]]
  if {[llength $edges] != 1} {
    error "aproscal_arc_report: [llength $edges] timing edges from $from to $to, expected 1"
  }
  set edge [lindex $edges 0]
  set slews {}
  if {[string match "*Latch D to Q" [get_full_name $edge]]} {
    set slews [aproscal_dmp_slews $from $to $digits]
    set edge [lindex [get_timing_edges -from [get_pins $from] -to [get_pins $to]] 0]
  }
  set disabled {}
  foreach e [get_timing_edges -to [get_pins $to]] {
    if {$e != $edge} {
      set_disable_timing $e
      lappend disabled $e
    }
  }
  set inverting [string match "negative*" [get_property $edge sense]]
  foreach {rf out_mark in_mark} [list rise ^ [expr {$inverting ? "v" : "^"}] \
                                      fall v [expr {$inverting ? "^" : "v"}]] {
    puts "$from $in_mark -> $to $out_mark"
    puts "Delay = [get_property $edge delay_max_$rf]"
    if {[dict exists $slews $rf]} {
      puts "Slew = [dict get $slews $rf]"
    } else {
      puts "Slew = [get_property [get_pins $to] slew_max_$rf]"
    }
  }
  foreach e $disabled { unset_disable_timing $e }
}
