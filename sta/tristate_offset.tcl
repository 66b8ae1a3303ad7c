# INPUTS
# LIBRARY names the Liberty under test, and DESIGN the folder into which
# `probearc offset` wrote design.v and stimulus.tcl for one cell.
foreach name {LIBRARY DESIGN} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
source [file join $::env(DESIGN) stimulus.tcl]

read_liberty $::env(LIBRARY)
read_verilog [file join $::env(DESIGN) design.v]
link_design $top

# The numbers below are ns and pF whatever units the library declares.
set_cmd_units -time ns -capacitance pF

# ARCS
# The marker line names the input slew and external load of the reports that follow it.
foreach slew $slews {
  set_input_transition $slew [all_inputs]
  foreach load $loads {
    set_load $load [get_ports $outputs]
    puts "probearc slew = $slew load = $load"
    foreach arc $arcs {
      lassign $arc from to
      report_dcalc -from $instance/$from -to $instance/$to -digits 6
    }
  }
}
puts "probearc done"
