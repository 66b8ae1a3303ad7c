# INPUTS
# LIBRARY names the Liberty, DESIGN the source Verilog, MAPPED the netlist to
# prove and CELLS the JSON file into which the netlist's cells are written.
foreach name {LIBRARY DESIGN MAPPED CELLS} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set here [file dirname [file normalize [info script]]]

# SOURCE
yosys read_verilog $::env(DESIGN)
yosys hierarchy -check -auto-top
set top [string trim [yosys tee -q -s result.string select -list-mod A:top]]
yosys proc
yosys tribuf
yosys flatten
yosys opt_clean
yosys design -stash gold

# MAPPED NETLIST
# The cells are written as the netlist holds them, before the library's models
# are read, so a cell of any other library or a Yosys cell stays visible.
# -icells reads an instance of a Yosys cell such as \$_NOT_ as that cell.
yosys read_verilog -icells $::env(MAPPED)
yosys proc
yosys write_json $::env(CELLS)

# The models come from each output's function and three_state in the Liberty.
# A cell without a function on an output, such as the kit's clock gates with
# their internal pin, is left without a model, so that the other cells can be
# read. A netlist that uses such a cell stops at hierarchy -check.
yosys read_liberty -ignore_miss_func $::env(LIBRARY)
yosys hierarchy -check -top $top
yosys flatten
yosys tribuf
yosys opt_clean
yosys design -stash gate

# PROOF
# Every $tribuf becomes EN ? A : x in both designs, and the miter compares the
# outputs with $eqx. The proof therefore covers each three-state output's
# enable and driven value together, since an output that is Z in one design
# must be Z in the other.
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys techmap -map [file join $here map_tribuf.v]
yosys opt_clean
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys log "probearc proof of $top"
yosys sat -verify -enable_undef -set-def-inputs -prove trigger 0 -show-ports miter
