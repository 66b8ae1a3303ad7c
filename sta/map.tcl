# INPUTS
# LIBRARY names our Liberty, DESIGN the source Verilog and MAPPED the netlist
# to write.
foreach name {LIBRARY DESIGN MAPPED} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set library $::env(LIBRARY)
set here [file dirname [file normalize [info script]]]

# The mux4 and einvn steps run only where the library holds that cell.
set handle [open $library]
set liberty [read $handle]
close $handle
proc has_cell {liberty name} {
  return [regexp "cell\\s*\\(\\s*\"?$name\"?\\s*\\)" $liberty]
}

# READ
yosys read_liberty -lib $library
yosys read_verilog $::env(DESIGN)
yosys hierarchy -check -auto-top

# Tri-state drivers must become $tribuf cells before synth, whose opt passes
# would otherwise drop the z of a conditional as a don't care.
yosys proc
yosys tribuf
yosys synth -auto-top -flatten -noabc

# CELLS
if {[has_cell $liberty sg13g2_mux4_1]} {
  yosys muxcover -mux4
}
yosys techmap -map [file join $here map_cells.v]

# ABC's default script maps with &nf, which crashes on a library without a
# buffer cell. Ours has none, so the classic map command is used.
yosys abc -liberty $library -script "+strash;dc2;dch,-f;map;topo"
yosys opt_clean

if {[has_cell $liberty sg13g2_einvn_8]} {
  yosys extract -map [file join $here map_einvn.v]
  yosys opt_clean
}

# WRITE
yosys hierarchy -check
yosys check -assert
yosys stat -liberty $library
yosys write_verilog -noattr -noexpr $::env(MAPPED)
