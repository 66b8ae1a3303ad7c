<!-- Copied from build/reports/release/design_path_slow_1p35V_125C.md of the corner run as make reports copies it, written by the last run of its make target with commit 8aa75cb, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p35V_125C/alu16/mapped.v (module alu16, 777 cells) with the library build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, a point of the kit's delay template, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 29 | 3.1716 | 3.0617 | +3.59% | pass |
| fall | operation[2] v to bus[15] v | 30 | 3.1977 | 3.0789 | +3.86% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 3171.59 ps in OpenSTA and 3061.66 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0748_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 367.85 | 322.92 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0749_ | sg13g2_nand2_1 | B to Y | ^ to v | _0542_ | 555.98 | 598.19 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0806_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 107.09 | 109.44 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0810_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 94.93 | 97.05 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0811_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 120.44 | 121.91 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0816_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 61.10 | 59.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0819_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 83.25 | 75.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0823_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 51.02 | 51.45 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0826_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 50.59 | 45.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0830_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 48.99 | 46.42 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0833_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 67.56 | 61.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0837_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 45.13 | 41.67 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0840_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 80.59 | 67.96 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0844_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 51.01 | 51.09 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0847_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 66.32 | 57.60 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0854_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 159.65 | 150.41 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0855_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 67.06 | 63.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0856_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 144.88 | 132.41 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0857_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 82.62 | 77.39 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0858_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 147.29 | 136.90 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 90.35 | 83.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 182.50 | 167.81 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 82.02 | 86.26 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _1465_ | sg13g2_nor4_2 | D to Y | v to ^ | _0686_ | 79.67 | 77.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 25 | _1466_ | sg13g2_inv_1 | A to Y | ^ to v | _0687_ | 60.58 | 56.65 | none | record, combinational state 1 of 1 for the falling output |
| 26 | _1467_ | sg13g2_nand2_1 | B to Y | v to ^ | _0688_ | 43.63 | 43.72 | A=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1468_ | sg13g2_nand2_1 | A to Y | ^ to v | _0689_ | 46.37 | 43.64 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1483_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 41.16 | 35.98 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1517_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 91.99 | 96.78 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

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
| _0862_ | sg13g2_inv_1 | load | A (_0077_) | none | every input on the path |
| _0865_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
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
| _1470_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1497_ | sg13g2_a221oi_1 | load | A1 (_0542_), B2 (_0687_), C1 (operation[2]) | A2=1 B1=1 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.26687 ns: stage 23 (_1023_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 3197.72 ps in OpenSTA and 3078.86 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0748_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 367.85 | 322.92 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0749_ | sg13g2_nand2_1 | B to Y | ^ to v | _0542_ | 555.98 | 597.37 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0806_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 107.09 | 110.16 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0810_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 94.93 | 97.73 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0811_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 120.44 | 122.05 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0816_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 61.10 | 59.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0819_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 83.25 | 75.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0823_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 51.02 | 51.44 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0826_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 50.59 | 45.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0830_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 48.99 | 46.42 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0833_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 67.56 | 61.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0837_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 45.13 | 41.67 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0840_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 80.59 | 67.96 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0844_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 51.01 | 51.09 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0847_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 66.32 | 57.60 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0854_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 159.65 | 150.41 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0855_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 67.06 | 63.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0856_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 144.88 | 132.41 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0857_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 82.62 | 77.39 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0858_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 147.29 | 136.90 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 90.35 | 83.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 182.50 | 167.81 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 82.02 | 86.17 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0862_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 43.39 | 40.29 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0863_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 62.08 | 54.18 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1462_ | sg13g2_nand2_1 | A to Y | v to ^ | _0683_ | 56.39 | 55.61 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1467_ | sg13g2_nand2_1 | A to Y | ^ to v | _0688_ | 51.08 | 47.50 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1468_ | sg13g2_nand2_1 | A to Y | v to ^ | _0689_ | 37.95 | 37.11 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1483_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 49.48 | 42.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1517_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 89.15 | 94.17 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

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

- OpenSTA: `env LIBRARY='build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib' NETLIST='build/map/release/slow_1p35V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p35V_125C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p35V_125C.
