# INPUTS
# LIBRARY names the Liberty under test, and CHAIN the folder that
# `probearc chain` wrote chain.v, chain.tcl and chain.spef into. With SPEF set,
# the paths are timed again after that file is read, as wire_rise and so on.
foreach name {LIBRARY CHAIN} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
source [file join $::env(CHAIN) chain.tcl]
puts "chain corner: $chain_corner, input transition $input_transition ns"
puts "chain stages: $chain_stages"
if {[llength $left_out_stages] > 0} {
  puts "left out of the chain, their cells are not in the library: $left_out_stages"
}

read_liberty $::env(LIBRARY)
read_verilog [file join $::env(CHAIN) chain.v]
link_design chain

# The numbers below are ns and pF whatever units the library declares.
set_cmd_units -time ns -capacitance pF

# STIMULUS
# chain.tcl gives the transition that the deck's input ramp has at this corner.
set_input_transition $input_transition [get_ports in]
set_load 0.01 [get_ports {out out_long}]

# CONSTANTS
# Every input pin off the path must be held by a tie, or the path is not the
# one that the ngspice deck simulates.
foreach inst [get_cells *] {
  set name [get_full_name $inst]
  if {![dict exists $path_pins $name]} {
    error "$name is a [get_property $inst ref_name], which is not on the timed path"
  }
  foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
    set value [sta::pin_sim_logic_value $pin]
    set on_path [expr {[get_property $pin lib_pin_name] eq [dict get $path_pins $name]}]
    if {$on_path && $value ne "X"} {
      error "[get_full_name $pin] is on the path but held at $value"
    }
    if {!$on_path && $value ni {0 1}} {
      error "[get_full_name $pin] is off the path but not constant ($value)"
    }
  }
}
report_disabled_edges
foreach stage $chain_stages {
  set inst s_$stage
  # A three-state output is a tristate pin to OpenSTA, not an output
  set output {}
  foreach pin [get_pins -of_objects [get_cells $inst]] {
    if {[get_property $pin direction] in {output tristate}} {
      lappend output $pin
    }
  }
  if {[llength $output] != 1} {
    error "$inst has [llength $output] outputs"
  }
  report_edges -from $inst/[dict get $path_pins $inst] -to [get_full_name $output]
}

# PATHS
# The generator works out from the cell functions on which edge each path
# ends, and OpenSTA must find exactly that one path.
proc time_paths {prefix} {
  foreach {name from_edge to_edge port} $::timed_paths {
    report_checks -unconstrained -${from_edge}_from in -${to_edge}_to $port \
      -fields {slew cap input_pins} -digits 4
    set ends [find_timing_paths -unconstrained -${from_edge}_from in -${to_edge}_to $port]
    if {[llength $ends] != 1} {
      error "path $prefix$name: [llength $ends] paths from in $from_edge to $port $to_edge"
    }
    set arrival [[lindex $ends 0] data_arrival_time]
    puts [format "probearc path %s%s = %.6f" $prefix $name [expr {$arrival * 1e9}]]
  }
}

# Every wire net must hold the expected wire, and the first one is echoed in pF.
proc check_wires {state expected} {
  set scene [sta::cmd_scene]
  foreach name $::wire_nets {
    set wire [expr {[[get_nets $name] wire_capacitance $scene max] * 1e12}]
    if {abs($wire - $expected) > 1e-6 * $::wire_capacitance} {
      error "net $name has $wire pF of wire, not $expected"
    }
  }
  set first [lindex $::wire_nets 0]
  puts [format "probearc wire %s = %.6g" $state [expr {[[get_nets $first] wire_capacitance $scene max] * 1e12}]]
}

check_wires off 0
time_paths ""

# WIRES
if {[info exists ::env(SPEF)]} {
  read_spef $::env(SPEF)
  check_wires on $wire_capacitance
  time_paths wire_
}
