# INPUTS
# LIBERTY is a Tcl list of Liberty files, read in this order, and the design
# links to the cells of the first. VERILOG holds module chain, which SPEF and
# SDF annotate. The wrapper expects exactly the `probearc` lines below, so any
# message of OpenSTA fails the check.
foreach name {LIBERTY VERILOG SPEF SDF} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# LIBERTY
foreach library $::env(LIBERTY) {
  read_liberty $library
  puts "probearc liberty $library"
}

# DESIGN
read_verilog $::env(VERILOG)
link_design chain
puts "probearc verilog $::env(VERILOG)"

# ANNOTATION
read_spef $::env(SPEF)
puts "probearc spef $::env(SPEF)"
read_sdf $::env(SDF)
puts "probearc sdf $::env(SDF)"
puts "probearc done"
