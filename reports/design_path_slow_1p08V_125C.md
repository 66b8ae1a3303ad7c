<!-- Copied by make reports from build/reports/release/design_path_slow_1p08V_125C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p08V_125C/alu16/mapped.v (module alu16, 781 cells) with the library build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to zero ^ | 27 | 4.8192 | 5.1623 | -6.65% | pass |
| fall | operation[2] v to bus[15] v | 30 | 4.5149 | 4.7887 | -5.72% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to zero ^, 4819.21 ps in OpenSTA and 5162.32 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0753_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 431.46 | 404.10 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0754_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 784.71 | 932.68 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0811_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 183.02 | 206.89 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0815_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 145.78 | 163.73 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0816_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 179.63 | 196.66 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0821_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 87.31 | 96.57 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0824_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 115.46 | 117.62 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0828_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 75.91 | 86.20 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0831_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 72.41 | 73.18 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0835_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 68.29 | 72.82 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0838_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 94.83 | 97.51 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0842_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 65.40 | 68.54 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0845_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 110.57 | 105.07 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0849_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 75.90 | 85.70 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0852_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 92.94 | 90.58 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0859_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 227.83 | 231.95 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0860_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 105.56 | 107.44 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0861_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 202.19 | 200.71 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0862_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 123.91 | 127.01 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0863_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 205.02 | 207.96 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0864_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 123.91 | 127.17 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0988_ | sg13g2_inv_1 | A to Y | v to ^ | _0197_ | 58.66 | 64.22 | none | record, combinational state 1 of 1 for the rising output |
| 23 | _0989_ | sg13g2_nand2_1 | A to Y | ^ to v | _0198_ | 75.42 | 80.26 | B=1 | record, combinational state 1 of 1 for the falling output |
| 24 | _0990_ | sg13g2_xnor2_1 | B to Y | v to v | _0199_ | 143.22 | 153.71 | A=1 | record, combinational state 2 of 2 for the falling output |
| 25 | _1028_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0237_ | 469.66 | 455.60 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 26 | _1505_ | sg13g2_nand2_1 | A to Y | ^ to v | _0725_ | 224.84 | 323.79 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1507_ | sg13g2_nor4_2 | B to Y | v to ^ | zero | 275.35 | 284.65 | A=0 C=0 D=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0755_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0763_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0769_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0777_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0783_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0791_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0796_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0805_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0813_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0817_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0822_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0826_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0833_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0840_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0847_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0854_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0865_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _0870_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0881_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0910_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0912_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0936_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0948_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0951_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0954_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1005_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1029_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1031_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1036_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1067_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1102_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1107_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1126_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1132_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1135_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1140_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1163_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1174_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1191_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1204_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1217_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1231_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1245_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1253_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1255_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1257_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1265_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1269_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1291_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1294_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1318_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1319_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1333_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1338_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1355_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1367_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1369_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1371_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1372_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1376_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1444_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1479_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1506_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1526_ | sg13g2_einvn_8 | load | A (_0237_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[2] v to bus[15] v, 4514.92 ps in OpenSTA and 4788.69 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0753_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 431.46 | 404.10 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0754_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 784.71 | 932.59 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0811_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 183.02 | 206.97 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0815_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 145.78 | 164.02 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0816_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 179.63 | 196.74 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0821_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 87.31 | 96.57 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0824_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 115.46 | 117.62 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0828_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 75.91 | 86.21 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0831_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 72.41 | 73.17 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0835_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 68.29 | 72.83 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0838_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 94.83 | 97.50 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0842_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 65.40 | 68.54 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0845_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 110.57 | 105.07 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0849_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 75.90 | 85.70 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0852_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 92.94 | 90.59 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0859_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 227.83 | 231.95 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0860_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 105.56 | 107.44 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0861_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 202.19 | 200.71 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0862_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 123.91 | 127.00 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0863_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 205.02 | 207.96 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0864_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 123.91 | 127.21 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0865_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 248.84 | 248.05 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0866_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 129.24 | 148.79 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0867_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 61.67 | 65.91 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0868_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 86.24 | 83.75 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1471_ | sg13g2_nand2_1 | A to Y | v to ^ | _0688_ | 79.61 | 90.25 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1476_ | sg13g2_nand2_1 | A to Y | ^ to v | _0694_ | 73.53 | 75.91 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1477_ | sg13g2_nand2_1 | A to Y | v to ^ | _0695_ | 54.44 | 59.75 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1493_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 71.35 | 66.75 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1525_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 137.93 | 149.04 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0755_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0763_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0769_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0777_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0783_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0791_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0796_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0805_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0813_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0817_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0822_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0826_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0833_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0840_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0847_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0854_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0870_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0873_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0881_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0910_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0912_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0936_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0948_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0951_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0954_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _0988_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1005_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1029_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1031_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1036_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1067_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1102_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1107_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1126_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1132_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1135_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1140_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1163_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1174_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1191_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1204_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1217_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1231_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1245_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1253_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1255_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1257_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1265_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1269_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1291_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1294_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1318_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1319_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1333_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1338_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1355_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1367_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1369_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1371_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1372_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1376_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1444_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1474_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1479_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1506_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0688_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.52176 ns: stage 26 (_1506_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level

## Runs

- OpenSTA: `env LIBRARY='build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib' NETLIST='build/map/release/slow_1p08V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p08V_125C/sta.log.
- ngspice, operation[2] v to zero ^: deck build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p08V_125C.
