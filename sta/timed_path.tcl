# INPUTS
# LIBRARY names the Liberty under test, and DESIGN can replace chain.v.
if {![info exists ::env(LIBRARY)]} {
  error "LIBRARY is not set"
}
set design [file join [file dirname [file normalize [info script]]] chain.v]
if {[info exists ::env(DESIGN)]} {
  set design $::env(DESIGN)
}

read_liberty $::env(LIBRARY)
read_verilog $design
link_design chain

# The numbers below are ns and pF whatever units the library declares.
set_cmd_units -time ns -capacitance pF

# STIMULUS
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports {out out_long}]

# CONSTANTS
# Every input pin off the path must be held by a tie, or the path is not the
# one that chain.sp simulates.
set path_pins {sg13g2_xnor2_1 A sg13g2_nor4_2 A sg13g2_a221oi_1 A1 sg13g2_mux4_1 A0}
foreach inst [get_cells *] {
  set cell [get_property $inst ref_name]
  if {![dict exists $path_pins $cell]} {
    error "[get_full_name $inst] is a $cell, which is not on the timed path"
  }
  foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
    set value [sta::pin_sim_logic_value $pin]
    set on_path [expr {[get_property $pin lib_pin_name] eq [dict get $path_pins $cell]}]
    if {$on_path && $value ne "X"} {
      error "[get_full_name $pin] is on the path but held at $value"
    }
    if {!$on_path && $value ni {0 1}} {
      error "[get_full_name $pin] is off the path but not constant ($value)"
    }
  }
}
report_disabled_edges
foreach inst {s_xnor2 s_a221oi} {
  set cell [get_property [get_cells $inst] ref_name]
  report_edges -from $inst/[dict get $path_pins $cell] -to $inst/Y
}

# PATHS
# The chain is positive unate, so each path must end on the edge it started with.
foreach {name from_edge port} {rise rise out fall fall out long_rise rise out_long long_fall fall out_long} {
  report_checks -unconstrained -${from_edge}_from in -${from_edge}_to $port \
    -fields {slew cap input_pins} -digits 4
  set ends [find_timing_paths -unconstrained -${from_edge}_from in -${from_edge}_to $port]
  if {[llength $ends] != 1} {
    error "path $name: [llength $ends] paths from in $from_edge to $port $from_edge"
  }
  set arrival [[lindex $ends 0] data_arrival_time]
  puts [format "probearc path %s = %.6f" $name [expr {$arrival * 1e9}]]
}
