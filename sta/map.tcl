# INPUTS
# LIBRARY names the Liberty, DESIGN the source Verilog and MAPPED the netlist
# to write. ABC_SCRIPT is default where the library has a buffer cell and
# classic where it has none.
foreach name {LIBRARY DESIGN MAPPED ABC_SCRIPT} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set library $::env(LIBRARY)
set script $::env(ABC_SCRIPT)
if {$script ne "default" && $script ne "classic"} {
  error "ABC_SCRIPT is $script, where default or classic is expected"
}
set here [file dirname [file normalize [info script]]]

# The mux4 and einvn steps run only where the library holds that cell.
set handle [open $library]
set liberty [read $handle]
close $handle
proc has_cell {liberty name} {
  return [regexp "cell\\s*\\(\\s*\"?$name\"?\\s*\\)" $liberty]
}

# READ
# Yosys keys its cache of the library converted for ABC on the file's path and
# time stamp, so a library rewritten within the same second would be mapped
# with its old cells. ABC therefore reads the Liberty itself, and its log then
# counts the cells that it skipped.
yosys libcache -scl -disable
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

# The inverter that map_cells.v puts on an enable which is already inverted is
# folded here. ABC would otherwise see a bare connection, for which &nf places
# a buffer cell.
yosys opt_expr
yosys opt_clean

# ABC's default script maps with &nf, which crashes on a library without a
# buffer cell, so the classic map command serves such a library.
if {$script eq "default"} {
  yosys abc -liberty $library
} else {
  yosys abc -liberty $library -script "+strash;dc2;dch,-f;map;topo"
}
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
