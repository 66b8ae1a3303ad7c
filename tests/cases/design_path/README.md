# Design path cases

The design path tests read these files. The netlists written by hand are small enough that the side levels of every path cell are known from the cell functions.

| file | made by | read by |
|---|---|---|
| three_gates.v | hand: NAND2 and NOR4 on the path from a to y, and an ebufn_2 whose A loads the NAND's output | the path writer test, with tests/cases/map/release_cells.lib |
| inv_nand2.v | hand: an inverter and two NAND2 gates on the path from a to y, and a third NAND2 on the inverter's output | the whole command, with inv_nand2.lib |
| inv_nand2.lib | `probearc merge --corner tt -o inv_nand2.lib build/cells/tt/sg13g2_inv_1.lib build/cells/tt/sg13g2_nand2_1.lib` on the release characterisation of commit 0a4e6b5, whose two cells equal those of its build/lib/tt/probearc_tt.lib | the whole command |
| map_design_sta.txt | sta/design_path.tcl on tests/cases/map/mapped_release.v with that build/lib/tt/probearc_tt.lib, PATHS=3 | the report parser and the worst-path pick |
| enable_path.v | `probearc map` of `assign bus = ((a & b) ^ c) ? 1'bz : d;` with the same library | the enable-stage writer test |
| enable_path_sta.txt | sta/design_path.tcl on enable_path.v with the same library, PATHS=2 | the report parser and the enable-stage writer test |
| records/sg13g2_xnor2_1.json | hand: the pair A to Y of a characterisation record, listing B=1 before B=0 for both output edges | the record test |

The OpenSTA outputs were written with

```
LIBRARY=build/lib/tt/probearc_tt.lib NETLIST=tests/cases/map/mapped_release.v TOP=map_design \
  SLEW=0.0966 LOAD=0.01 PATHS=3 sta -no_init -no_splash -exit sta/design_path.tcl > map_design_sta.txt
```

and the same command with NETLIST=tests/cases/design_path/enable_path.v, TOP=enable_path and PATHS=2. OpenSTA 3.1.0 prints no folder in this output. map_design_sta.txt lists select[0] rising once and falling twice at the same arrival to the rising endpoint, because the non_unate arc S0 to X of sg13g2_mux4_1 has one table for both input edges. The pick test relies on that.
