<!-- Copied from build/reports/release/design_path_typ_1p50V_25C.md of the corner run as make reports copies it, written by the last run of its make target with commit 8aa75cb, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/typ_1p50V_25C/alu16/mapped.v (module alu16, 777 cells) with the library build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, a point of the kit's delay template, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 30 | 2.1242 | 2.0496 | +3.64% | pass |
| fall | operation[2] v to bus[15] v | 30 | 2.1408 | 2.0595 | +3.95% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 2124.21 ps in OpenSTA and 2049.59 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0748_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 269.28 | 243.48 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0749_ | sg13g2_nand2_1 | B to Y | ^ to v | _0542_ | 367.59 | 394.65 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0806_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 66.80 | 67.93 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0810_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 61.72 | 61.38 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0811_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0027_ | 71.47 | 70.74 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0816_ | sg13g2_nand2_1 | A to Y | ^ to v | _0032_ | 56.65 | 56.08 | B=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _0819_ | sg13g2_nand2_1 | A to Y | v to ^ | _0035_ | 47.30 | 43.53 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0823_ | sg13g2_nand2_1 | A to Y | ^ to v | _0039_ | 37.18 | 37.51 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0826_ | sg13g2_nand2_1 | A to Y | v to ^ | _0042_ | 28.64 | 25.14 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0830_ | sg13g2_nand2_1 | A to Y | ^ to v | _0046_ | 42.30 | 36.78 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0833_ | sg13g2_nand2_1 | A to Y | v to ^ | _0049_ | 38.59 | 37.04 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0837_ | sg13g2_nand2_1 | A to Y | ^ to v | _0053_ | 34.39 | 30.91 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0840_ | sg13g2_nand2_1 | A to Y | v to ^ | _0056_ | 42.81 | 36.87 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0844_ | sg13g2_nand2_1 | A to Y | ^ to v | _0060_ | 37.46 | 36.90 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0847_ | sg13g2_nand2_1 | A to Y | v to ^ | _0063_ | 36.46 | 31.40 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0854_ | sg13g2_a221oi_1 | B1 to Y | ^ to v | _0070_ | 53.22 | 51.22 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 3 for the falling output |
| 17 | _0855_ | sg13g2_nor4_2 | D to Y | v to ^ | _0071_ | 76.80 | 67.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 18 | _0856_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0072_ | 48.59 | 50.11 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 19 | _0857_ | sg13g2_nor4_2 | D to Y | v to ^ | _0073_ | 103.61 | 88.97 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 20 | _0858_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0074_ | 55.95 | 58.79 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 21 | _0859_ | sg13g2_nor4_2 | D to Y | v to ^ | _0075_ | 119.10 | 105.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 22 | _0860_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0076_ | 70.97 | 76.19 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 23 | _0861_ | sg13g2_nor4_2 | D to Y | v to ^ | _0077_ | 92.69 | 87.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 24 | _0862_ | sg13g2_inv_1 | A to Y | ^ to v | _0078_ | 36.98 | 37.90 | none | record, combinational state 1 of 1 for the falling output |
| 25 | _0863_ | sg13g2_nand2_1 | A to Y | v to ^ | _0079_ | 34.52 | 32.81 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _1462_ | sg13g2_nand2_1 | A to Y | ^ to v | _0683_ | 44.94 | 39.50 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1467_ | sg13g2_nand2_1 | A to Y | v to ^ | _0688_ | 29.58 | 27.22 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _1468_ | sg13g2_nand2_1 | A to Y | ^ to v | _0689_ | 30.52 | 28.61 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _1483_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 27.28 | 23.49 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _1517_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 60.84 | 63.90 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0750_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0758_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0764_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0772_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0778_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0786_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0791_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0800_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0808_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0812_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0817_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0821_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0828_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0835_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0842_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0849_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0865_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0868_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0873_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0876_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0880_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0928_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0932_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0936_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0941_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0943_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1003_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1009_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1013_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1016_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1017_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1023_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1025_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1030_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1060_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1063_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1101_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1106_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1111_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1129_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1155_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1166_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1183_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1196_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1200_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1217_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1223_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1238_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1246_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1248_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1250_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1258_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1283_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1286_ | sg13g2_a221oi_1 | load | A1 (_0542_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1310_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1311_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1325_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1330_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1346_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1358_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1360_ | sg13g2_a221oi_1 | load | A1 (_0542_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1362_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1363_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1367_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1435_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1465_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1470_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1497_ | sg13g2_a221oi_1 | load | A1 (_0542_), B1 (_0683_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.19207 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 2140.84 ps in OpenSTA and 2059.52 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0748_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 269.28 | 243.48 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0749_ | sg13g2_nand2_1 | B to Y | ^ to v | _0542_ | 367.59 | 394.65 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0806_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 66.80 | 67.91 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0810_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 61.72 | 63.21 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0811_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 78.73 | 79.64 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0816_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 41.72 | 39.45 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0819_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 55.17 | 50.39 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0823_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 33.21 | 33.29 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0826_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 33.32 | 29.79 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0830_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 33.22 | 30.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0833_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 44.71 | 40.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0837_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 29.71 | 27.05 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0840_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 53.25 | 44.87 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0844_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 33.31 | 33.03 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0847_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 43.78 | 37.80 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0854_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 107.88 | 101.28 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0855_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 42.55 | 40.83 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0856_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 98.47 | 89.76 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0857_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 53.29 | 50.40 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0858_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 100.08 | 92.72 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 58.59 | 54.64 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 124.58 | 114.90 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 52.34 | 55.19 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0862_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 28.53 | 26.33 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0863_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 40.85 | 35.76 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1462_ | sg13g2_nand2_1 | A to Y | v to ^ | _0683_ | 37.75 | 36.54 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1467_ | sg13g2_nand2_1 | A to Y | ^ to v | _0688_ | 33.84 | 31.02 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1468_ | sg13g2_nand2_1 | A to Y | v to ^ | _0689_ | 25.14 | 24.28 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1483_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 32.46 | 27.44 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1517_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 58.98 | 62.16 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0750_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0758_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0764_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0772_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0778_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0786_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0791_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0800_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0808_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0812_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0817_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0821_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0828_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0835_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0842_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0849_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0865_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0868_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0873_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0876_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0880_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0928_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0932_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0936_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0941_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0943_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1003_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1009_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1013_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1016_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1017_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1023_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1025_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1030_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1060_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1063_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1101_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1106_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1111_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1129_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1155_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1166_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1183_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1196_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1200_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1217_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1223_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1238_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1246_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1248_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1250_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1258_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1283_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1286_ | sg13g2_a221oi_1 | load | A1 (_0542_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1310_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1311_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1325_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1330_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1346_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1358_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1360_ | sg13g2_a221oi_1 | load | A1 (_0542_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1362_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1363_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1367_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1435_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1465_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1470_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1497_ | sg13g2_a221oi_1 | load | A1 (_0542_), B1 (_0683_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib' NETLIST='build/map/release/typ_1p50V_25C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/typ_1p50V_25C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/typ_1p50V_25C.
