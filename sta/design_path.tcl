# INPUTS
# LIBRARY and NETLIST name the Liberty and the mapped netlist, TOP its module,
# SLEW (ns) and LOAD (pF) the stimulus, PATHS how many paths to list per
# endpoint edge and ENDPOINT_PATHS how many of them may end at one port.
foreach name {LIBRARY NETLIST TOP SLEW LOAD PATHS ENDPOINT_PATHS} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

read_liberty $::env(LIBRARY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# The numbers below are ns and pF whatever units the library declares.
set_cmd_units -time ns -capacitance pF

# STIMULUS
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
puts "probearc slew = $::env(SLEW) load = $::env(LOAD)"

# PATHS
# The worst paths to a rising and to a falling endpoint, slowest first.
# probearc takes the slowest that ngspice can simulate, which passes over a
# path through a three-state disable arc, because its endpoint goes to high
# impedance rather than to a rail.
foreach edge {rise fall} {
  puts "probearc paths to $edge"
  report_checks -unconstrained -${edge}_to [all_outputs] -group_path_count $::env(PATHS) \
    -endpoint_path_count $::env(ENDPOINT_PATHS) -fields {slew cap input_pins} -digits 6
}
puts "probearc done"
