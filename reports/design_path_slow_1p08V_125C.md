<!-- Copied from build/reports/release/design_path_slow_1p08V_125C.md of the corner run as make reports copies it, written by the last run of its make target with commit 8aa75cb, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p08V_125C/alu16/mapped.v (module alu16, 778 cells) with the library build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, a point of the kit's delay template, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 29 | 4.9895 | 4.8627 | +2.61% | pass |
| fall | operation[2] v to bus[15] v | 30 | 5.0368 | 4.8946 | +2.90% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 4989.47 ps in OpenSTA and 4862.73 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0750_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 539.22 | 448.83 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0751_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 894.97 | 980.20 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0808_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 198.06 | 206.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0812_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 157.74 | 163.22 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0813_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 190.49 | 196.56 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0818_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 96.31 | 96.79 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0821_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 129.30 | 119.52 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 83.25 | 86.02 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0828_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 78.33 | 73.14 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0832_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 75.04 | 72.82 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0835_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 104.77 | 97.51 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0839_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 71.85 | 68.54 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0842_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 123.58 | 105.07 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0846_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 83.25 | 85.70 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0849_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 102.30 | 90.59 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0856_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 245.57 | 231.95 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0857_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 114.40 | 107.44 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0858_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 218.65 | 200.71 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 135.90 | 127.00 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 222.00 | 208.03 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 146.41 | 135.77 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0862_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 274.35 | 251.45 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 143.53 | 148.92 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _1471_ | sg13g2_nor4_2 | D to Y | v to ^ | _0691_ | 124.70 | 122.59 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 25 | _1472_ | sg13g2_inv_1 | A to Y | ^ to v | _0693_ | 95.41 | 93.06 | none | record, combinational state 1 of 1 for the falling output |
| 26 | _1473_ | sg13g2_nand2_1 | B to Y | v to ^ | _0694_ | 64.56 | 68.17 | A=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1474_ | sg13g2_nand2_1 | A to Y | ^ to v | _0695_ | 71.96 | 68.65 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1489_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 62.76 | 58.14 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1519_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 140.79 | 149.42 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0752_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0760_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0766_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0774_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0780_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0788_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0793_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0802_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0810_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0814_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0819_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0823_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0830_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0844_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0851_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0864_ | sg13g2_inv_1 | load | A (_0077_) | none | every input on the path |
| _0867_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0875_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0878_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0882_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0930_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0934_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0938_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0943_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0945_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0985_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1008_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1012_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1015_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1016_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1022_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1024_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1029_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1056_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1060_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1063_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1101_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1121_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1127_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1130_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1135_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1158_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1169_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1186_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1199_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1219_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1240_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1248_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1250_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1252_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1260_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1264_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1286_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1289_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1313_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1314_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1328_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1333_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1350_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1373_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1375_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1376_ | sg13g2_nand2_1 | load | B (_0032_) | A=1 | record, state 1 of B for the rising output |
| _1441_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1476_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1502_ | sg13g2_a221oi_1 | load | A1 (_0543_), B2 (_0693_), C1 (operation[2]) | A2=1 B1=1 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.15211 ns: stage 23 (_1022_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 5036.76 ps in OpenSTA and 4894.61 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0750_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 539.22 | 448.83 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0751_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 894.97 | 978.56 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0808_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 198.06 | 207.73 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0812_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 157.74 | 164.41 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0813_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 190.49 | 196.79 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0818_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 96.31 | 96.79 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0821_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 129.30 | 119.52 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 83.25 | 86.02 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0828_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 78.33 | 73.14 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0832_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 75.04 | 72.82 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0835_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 104.77 | 97.51 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0839_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 71.85 | 68.54 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0842_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 123.58 | 105.07 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0846_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 83.25 | 85.70 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0849_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 102.30 | 90.59 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0856_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 245.57 | 231.95 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0857_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 114.40 | 107.44 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0858_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 218.65 | 200.71 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 135.90 | 127.00 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 222.00 | 208.03 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 146.41 | 135.76 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0862_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 274.35 | 251.46 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 143.53 | 148.86 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0864_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 68.22 | 65.92 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0865_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 95.61 | 83.75 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1468_ | sg13g2_nand2_1 | A to Y | v to ^ | _0688_ | 88.38 | 90.26 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1473_ | sg13g2_nand2_1 | A to Y | ^ to v | _0694_ | 79.86 | 75.91 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1474_ | sg13g2_nand2_1 | A to Y | v to ^ | _0695_ | 59.18 | 59.75 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1489_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 76.27 | 66.75 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1519_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 139.96 | 149.04 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _0752_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0760_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0766_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0774_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0780_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0788_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0793_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0802_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0810_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0814_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0819_ | sg13g2_inv_1 | load | A (_0026_) | none | every input on the path |
| _0823_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0830_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0844_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0851_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0867_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0870_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0875_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0878_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0882_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0930_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0934_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0938_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0943_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0945_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0985_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1008_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1012_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1015_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1016_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1022_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1024_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1029_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1056_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1060_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1063_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1101_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1121_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1127_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1130_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1135_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1158_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1169_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1186_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1199_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1219_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1240_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1248_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1250_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1252_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1260_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1264_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1286_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1289_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1313_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1314_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1328_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1333_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1350_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1373_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1375_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1376_ | sg13g2_nand2_1 | load | B (_0032_) | A=1 | record, state 1 of B for the rising output |
| _1441_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1471_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1476_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1502_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0688_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 5.03836 ns: stage 26 (_1502_ sg13g2_a221oi_1 B2 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level

## Runs

- OpenSTA: `env LIBRARY='build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib' NETLIST='build/map/release/slow_1p08V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p08V_125C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p08V_125C.
