<!-- Copied by make reports from build/reports/release/design_path_fast_1p32V_m40C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/fast_1p32V_m40C/alu16/mapped.v (module alu16, 782 cells) with the library build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 30 | 1.9892 | 2.0938 | -5.00% | pass |
| fall | operation[2] v to bus[15] v | 30 | 2.0070 | 2.1050 | -4.65% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 1989.21 ps in OpenSTA and 2093.80 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0754_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 240.12 | 231.61 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0755_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 359.14 | 424.83 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0812_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 64.11 | 71.00 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0816_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 62.17 | 67.89 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0817_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0027_ | 69.52 | 69.27 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0822_ | sg13g2_nand2_1 | A to Y | ^ to v | _0032_ | 53.75 | 57.76 | B=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0035_ | 41.60 | 43.32 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0829_ | sg13g2_nand2_1 | A to Y | ^ to v | _0039_ | 35.07 | 38.79 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0832_ | sg13g2_nand2_1 | A to Y | v to ^ | _0042_ | 25.69 | 25.16 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0836_ | sg13g2_nand2_1 | A to Y | ^ to v | _0046_ | 40.18 | 37.92 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0839_ | sg13g2_nand2_1 | A to Y | v to ^ | _0049_ | 34.72 | 37.94 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0843_ | sg13g2_nand2_1 | A to Y | ^ to v | _0053_ | 32.59 | 32.03 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0846_ | sg13g2_nand2_1 | A to Y | v to ^ | _0056_ | 37.18 | 36.13 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0850_ | sg13g2_nand2_1 | A to Y | ^ to v | _0060_ | 35.35 | 37.98 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0853_ | sg13g2_nand2_1 | A to Y | v to ^ | _0063_ | 32.13 | 31.10 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0860_ | sg13g2_a221oi_1 | B1 to Y | ^ to v | _0070_ | 50.51 | 52.43 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 3 for the falling output |
| 17 | _0861_ | sg13g2_nor4_2 | D to Y | v to ^ | _0071_ | 69.77 | 65.93 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 18 | _0862_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0072_ | 45.10 | 51.40 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 19 | _0863_ | sg13g2_nor4_2 | D to Y | v to ^ | _0073_ | 92.35 | 84.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 20 | _0864_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0074_ | 53.23 | 61.20 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 21 | _0865_ | sg13g2_nor4_2 | D to Y | v to ^ | _0075_ | 105.10 | 99.73 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 22 | _0866_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0076_ | 66.09 | 79.26 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 23 | _0867_ | sg13g2_nor4_2 | D to Y | v to ^ | _0077_ | 83.54 | 83.11 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 24 | _0868_ | sg13g2_inv_1 | A to Y | ^ to v | _0078_ | 46.47 | 52.84 | none | record, combinational state 1 of 1 for the falling output |
| 25 | _0869_ | sg13g2_nand2_1 | A to Y | v to ^ | _0079_ | 32.37 | 37.06 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _1474_ | sg13g2_nand2_1 | A to Y | ^ to v | _0690_ | 43.02 | 40.87 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1479_ | sg13g2_nand2_1 | A to Y | v to ^ | _0696_ | 27.38 | 27.60 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _1480_ | sg13g2_nand2_1 | A to Y | ^ to v | _0697_ | 29.02 | 29.53 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _1495_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 24.32 | 23.61 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _1527_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 57.62 | 61.88 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0756_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0764_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0770_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0778_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0784_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0792_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0797_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0806_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0814_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0818_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0823_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0827_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0834_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0848_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0855_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0874_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0880_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0882_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0913_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0915_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0939_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0951_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0954_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0957_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _0996_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1017_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1022_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1025_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1028_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1029_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1035_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1037_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1042_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1072_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1110_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1129_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1135_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1138_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1143_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1166_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1177_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1194_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1207_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1220_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1228_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1234_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1248_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1256_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1258_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1260_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1268_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1272_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1294_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1297_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1321_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1322_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1336_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1341_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1358_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1370_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1372_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1374_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1375_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1379_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1447_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1477_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1482_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1508_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0690_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.05085 ns: stage 23 (_1035_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 2007.04 ps in OpenSTA and 2104.97 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0754_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 240.12 | 231.62 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0755_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 359.14 | 424.83 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0812_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 64.11 | 70.98 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0816_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 62.17 | 69.71 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0817_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 76.54 | 82.58 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0822_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 38.38 | 40.22 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0825_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 51.74 | 52.09 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0829_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 31.05 | 34.61 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0832_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 32.21 | 31.00 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0836_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 29.51 | 30.58 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0839_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 41.99 | 41.93 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0843_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 27.40 | 27.45 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0846_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 50.14 | 46.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0850_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 31.09 | 34.42 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0853_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 41.81 | 39.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0860_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 96.21 | 96.72 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 42.10 | 43.08 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0862_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 86.48 | 84.10 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 51.01 | 52.25 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0864_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 87.79 | 87.31 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0865_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 55.04 | 56.24 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0866_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 108.09 | 107.38 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0867_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 51.35 | 59.80 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0868_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 32.40 | 32.67 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0869_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 40.85 | 42.28 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1474_ | sg13g2_nand2_1 | A to Y | v to ^ | _0690_ | 34.33 | 37.72 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1479_ | sg13g2_nand2_1 | A to Y | ^ to v | _0696_ | 31.99 | 32.16 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1480_ | sg13g2_nand2_1 | A to Y | v to ^ | _0697_ | 22.91 | 24.34 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1495_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 30.83 | 28.26 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1527_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 58.26 | 62.89 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0756_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0764_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0770_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0778_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0784_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0792_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0797_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0806_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0814_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0818_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0823_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0827_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0834_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0848_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0855_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0874_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0880_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0882_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0913_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0915_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0939_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0951_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0954_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0957_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _0996_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1017_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1022_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1025_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1028_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1029_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1035_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1037_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1042_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1072_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1110_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1129_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1135_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1138_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1143_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1166_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1177_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1194_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1207_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1220_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1228_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1234_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1248_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1256_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1258_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1260_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1268_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1272_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1294_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1297_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1321_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1322_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1336_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1341_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1358_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1370_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1372_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1374_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1375_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1379_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1447_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1477_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1482_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1508_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0690_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib' NETLIST='build/map/release/fast_1p32V_m40C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/fast_1p32V_m40C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/fast_1p32V_m40C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/fast_1p32V_m40C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/fast_1p32V_m40C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/fast_1p32V_m40C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/fast_1p32V_m40C.
