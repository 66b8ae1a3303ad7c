# INPUTS
# LIBRARY names the Liberty, CHAIN the folder that `probearc chain` wrote, SDF
# the file that STEP write makes and STEP read reads back, SDF_DIGITS its
# decimals of a ns and PATHS the file for the path reports. Each step prints
# only its own `probearc` lines, because the wrapper fails on any other.
foreach name {LIBRARY CHAIN SDF SDF_DIGITS STEP PATHS} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set step $::env(STEP)
if {$step ni {write read}} {
  error "STEP is write or read, not $step"
}
source [file join $::env(CHAIN) chain.tcl]

read_liberty $::env(LIBRARY)
read_verilog [file join $::env(CHAIN) chain.v]
link_design chain

# The numbers below are ns and pF whatever units the library declares.
set_cmd_units -time ns -capacitance pF

# STIMULUS
# chain.tcl gives the transition that the deck's input ramp has at this corner.
set_input_transition $input_transition [get_ports in]
set_load 0.01 [get_ports {out out_long}]

# ANNOTATION
if {$step eq "write"} {
  read_spef [file join $::env(CHAIN) chain.spef]
  set scene [sta::cmd_scene]
  foreach name $wire_nets {
    set wire [expr {[[get_nets $name] wire_capacitance $scene max] * 1e12}]
    if {abs($wire - $wire_capacitance) > 1e-6 * $wire_capacitance} {
      error "net $name has $wire pF of wire from the SPEF, not $wire_capacitance"
    }
  }
} else {
  read_sdf $::env(SDF)
  # The last line of the table holds the totals: all, annotated, not annotated.
  with_output_to_variable annotation { report_annotated_delay }
  set totals [lindex [split [string trim $annotation] "\n"] end]
  if {![regexp {^\s*(\d+)\s+(\d+)\s+(\d+)\s*$} $totals -> all annotated missing]} {
    error "report_annotated_delay ends with '$totals'"
  }
  puts "probearc delays annotated = $annotated"
  puts "probearc delays not annotated = $missing"
}

# PATHS
file delete $::env(PATHS)
foreach {name from_edge to_edge port} $timed_paths {
  report_checks -unconstrained -${from_edge}_from in -${to_edge}_to $port \
    -fields {slew cap input_pins} -digits 6 >> $::env(PATHS)
  set ends [find_timing_paths -unconstrained -${from_edge}_from in -${to_edge}_to $port]
  if {[llength $ends] != 1} {
    error "path $name: [llength $ends] paths from in $from_edge to $port $to_edge"
  }
  puts [format "probearc path %s = %.9f" $name [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]]
}

# SDF
if {$step eq "write"} {
  write_sdf -digits $::env(SDF_DIGITS) -no_timestamp $::env(SDF)
  puts "probearc sdf written"
}
