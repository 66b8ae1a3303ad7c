<!-- Copied by make reports from build/reports/release/design_path_tt.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/tt/alu16/mapped.v (module alu16, 779 cells) with the library build/lib/tt/probearc_tt.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to zero ^ | 27 | 3.1018 | 3.3131 | -6.38% | pass |
| fall | operation[2] v to bus[15] v | 30 | 2.8976 | 3.0614 | -5.35% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to zero ^, 3101.76 ps in OpenSTA and 3313.10 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0751_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 305.58 | 289.14 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0752_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 502.12 | 599.34 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0809_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 107.81 | 120.85 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0813_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 90.32 | 101.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0814_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 112.23 | 122.31 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0819_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 55.59 | 60.49 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0822_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 73.52 | 76.08 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0826_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 47.15 | 52.85 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0829_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 45.67 | 45.51 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0833_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 43.70 | 45.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0836_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 60.16 | 61.63 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0840_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 40.98 | 42.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0843_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 70.29 | 66.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0847_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 47.15 | 52.66 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0850_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 58.79 | 56.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0857_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 147.44 | 148.67 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0858_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 65.86 | 67.63 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0859_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 132.10 | 129.76 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0860_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 77.87 | 80.58 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0861_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 133.95 | 134.37 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0862_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 77.87 | 80.64 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0982_ | sg13g2_inv_1 | A to Y | v to ^ | _0193_ | 37.51 | 39.95 | none | record, combinational state 1 of 1 for the rising output |
| 23 | _0983_ | sg13g2_nand2_1 | A to Y | ^ to v | _0194_ | 47.57 | 50.52 | B=1 | record, combinational state 1 of 1 for the falling output |
| 24 | _0984_ | sg13g2_xnor2_1 | B to Y | v to v | _0195_ | 89.62 | 95.53 | A=1 | record, combinational state 2 of 2 for the falling output |
| 25 | _1027_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0238_ | 313.72 | 303.67 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 26 | _1503_ | sg13g2_nand2_1 | A to Y | ^ to v | _0725_ | 142.48 | 208.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1505_ | sg13g2_nor4_2 | B to Y | v to ^ | zero | 174.72 | 180.14 | A=0 C=0 D=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0753_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0761_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0767_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0775_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0781_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0789_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0794_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0803_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0815_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0820_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0824_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0831_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0838_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0845_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0852_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0863_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _0868_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0879_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0883_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0931_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0935_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0939_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0944_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0946_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0987_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1002_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1004_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1028_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1030_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1035_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1065_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1102_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1122_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1128_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1131_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1136_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1159_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1170_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1187_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1200_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1220_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1226_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1241_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1249_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1251_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1253_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1261_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1265_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1287_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1290_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1314_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1315_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1329_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1334_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1351_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1374_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1376_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1377_ | sg13g2_nand2_1 | load | B (_0032_) | A=1 | record, state 1 of B for the rising output |
| _1442_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1477_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1504_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1522_ | sg13g2_einvn_8 | load | A (_0238_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[2] v to bus[15] v, 2897.63 ps in OpenSTA and 3061.41 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0751_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 305.58 | 289.14 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0752_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 502.12 | 599.31 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0809_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 107.81 | 120.94 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0813_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 90.32 | 101.58 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0814_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 112.23 | 122.36 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0819_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 55.59 | 60.50 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0822_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 73.52 | 76.08 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0826_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 47.15 | 52.85 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0829_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 45.67 | 45.50 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0833_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 43.70 | 45.93 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0836_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 60.16 | 61.63 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0840_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 40.98 | 42.26 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0843_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 70.29 | 66.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0847_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 47.15 | 52.65 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0850_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 58.79 | 56.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0857_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 147.44 | 148.68 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0858_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 65.86 | 67.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0859_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 132.10 | 129.76 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0860_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 77.87 | 80.58 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0861_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 133.95 | 134.37 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0862_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 77.87 | 80.70 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0863_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 163.34 | 161.64 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0864_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 81.38 | 94.36 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0865_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 39.30 | 40.84 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0866_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 54.59 | 52.80 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1469_ | sg13g2_nand2_1 | A to Y | v to ^ | _0688_ | 50.50 | 56.35 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1474_ | sg13g2_nand2_1 | A to Y | ^ to v | _0694_ | 46.50 | 47.43 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1475_ | sg13g2_nand2_1 | A to Y | v to ^ | _0695_ | 34.29 | 37.10 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1491_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 44.94 | 41.61 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1521_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 86.66 | 93.77 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0753_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0761_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0767_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0775_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0781_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0789_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0794_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0803_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0815_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0820_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0824_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0831_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0838_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0845_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0852_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0868_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0876_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0879_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0883_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0931_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0935_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0939_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0944_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0946_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0982_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _0987_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1002_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1004_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1028_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1030_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1035_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1065_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1102_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1122_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1128_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1131_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1136_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1159_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1170_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1187_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1200_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1220_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1226_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1241_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1249_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1251_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1253_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1261_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1265_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1287_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1290_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1314_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1315_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1329_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1334_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1351_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1374_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1376_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1377_ | sg13g2_nand2_1 | load | B (_0032_) | A=1 | record, state 1 of B for the rising output |
| _1442_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1472_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1477_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1504_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0688_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.90648 ns: stage 26 (_1504_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level

## Runs

- OpenSTA: `env LIBRARY='build/lib/tt/probearc_tt.lib' NETLIST='build/map/release/tt/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/tt/sta.log.
- ngspice, operation[2] v to zero ^: deck build/design_path/release/tt/spice/worker0/design_path_rise_1.sp, log build/design_path/release/tt/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/tt/spice/worker0/design_path_fall_1.sp, log build/design_path/release/tt/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/tt.
