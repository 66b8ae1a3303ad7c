<!-- Copied by make reports from build/reports/release/design_path_slow_1p35V_125C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p35V_125C/alu16/mapped.v (module alu16, 780 cells) with the library build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 29 | 2.9231 | 3.0617 | -4.53% | pass |
| fall | operation[2] v to bus[15] v | 30 | 2.9568 | 3.0976 | -4.55% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 2923.09 ps in OpenSTA and 3061.65 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0752_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 328.27 | 322.92 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0753_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 509.63 | 598.19 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0810_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 99.17 | 109.43 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0814_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 88.77 | 97.06 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0815_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 114.11 | 121.91 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0820_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 56.18 | 59.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0823_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 75.30 | 75.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0827_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 46.71 | 51.45 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0830_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 47.08 | 45.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0834_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 44.92 | 46.42 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0837_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 61.65 | 61.81 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0841_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 41.36 | 41.68 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0844_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 72.83 | 67.96 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0848_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 46.70 | 51.09 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0851_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 60.63 | 57.60 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0858_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 149.47 | 150.41 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 62.10 | 63.45 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 135.17 | 132.41 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 75.47 | 77.39 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0862_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 137.23 | 136.91 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 82.28 | 83.61 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0864_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 167.95 | 167.81 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0865_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 75.23 | 86.27 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _1473_ | sg13g2_nor4_2 | D to Y | v to ^ | _0691_ | 75.09 | 77.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 25 | _1474_ | sg13g2_inv_1 | A to Y | ^ to v | _0693_ | 56.29 | 56.64 | none | record, combinational state 1 of 1 for the falling output |
| 26 | _1475_ | sg13g2_nand2_1 | B to Y | v to ^ | _0694_ | 40.97 | 43.72 | A=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1476_ | sg13g2_nand2_1 | A to Y | ^ to v | _0695_ | 43.28 | 43.64 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1491_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 37.93 | 35.99 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1523_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 91.31 | 96.77 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0754_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0762_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0768_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0776_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0782_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0795_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0804_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0812_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0816_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0821_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0825_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0832_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0839_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0846_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0853_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0866_ | sg13g2_inv_1 | load | A (_0077_) | none | every input on the path |
| _0869_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0876_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0880_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0886_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0934_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0938_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0942_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0947_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0949_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1009_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1015_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1019_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1022_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1023_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1029_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1031_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1036_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1066_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1069_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1107_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1132_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1135_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1140_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1163_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1174_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1191_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1204_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1208_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1231_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1246_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1254_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1256_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1258_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1266_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1291_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1294_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1318_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1319_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1333_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1338_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1354_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1366_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1368_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1370_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1371_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1375_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1443_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1478_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1504_ | sg13g2_a221oi_1 | load | A1 (_0543_), B2 (_0693_), C1 (operation[2]) | A2=1 B1=1 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.02367 ns: stage 23 (_1029_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 2956.76 ps in OpenSTA and 3097.61 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0752_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 328.27 | 322.92 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0753_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 509.63 | 597.37 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0810_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 99.17 | 110.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0814_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 88.77 | 97.73 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0815_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 114.11 | 122.05 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0820_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 56.18 | 59.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0823_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 75.30 | 75.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0827_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 46.71 | 51.45 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0830_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 47.08 | 45.76 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0834_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 44.92 | 46.43 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0837_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 61.65 | 61.81 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0841_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 41.36 | 41.68 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0844_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 72.83 | 67.96 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0848_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 46.70 | 51.08 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0851_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 60.63 | 57.61 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0858_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 149.47 | 150.41 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 62.10 | 63.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 135.17 | 132.41 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 75.47 | 77.39 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0862_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 137.23 | 136.90 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 82.28 | 83.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0864_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 167.95 | 167.81 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0865_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 75.23 | 86.12 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0866_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 50.75 | 50.71 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0867_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 59.79 | 61.97 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1470_ | sg13g2_nand2_1 | A to Y | v to ^ | _0688_ | 51.54 | 56.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1475_ | sg13g2_nand2_1 | A to Y | ^ to v | _0694_ | 47.37 | 47.54 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1476_ | sg13g2_nand2_1 | A to Y | v to ^ | _0695_ | 35.22 | 37.11 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1491_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 45.88 | 42.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1523_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 88.01 | 94.17 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0754_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0762_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0768_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0776_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0782_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0795_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0804_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0812_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0816_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0821_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0825_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0832_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0839_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0846_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0853_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0869_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0872_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0876_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0878_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0880_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0886_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0934_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0938_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0942_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0947_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0949_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1009_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1015_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1019_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1022_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1023_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1029_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1031_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1036_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1066_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1069_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1107_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1132_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1135_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1140_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1163_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1174_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1191_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1204_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1208_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1231_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1246_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1254_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1256_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1258_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1266_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1291_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1294_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1318_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1319_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1333_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1338_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1354_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1366_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1368_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1370_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1371_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1375_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1443_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1473_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1478_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1504_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0688_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib' NETLIST='build/map/release/slow_1p35V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p35V_125C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p35V_125C.
