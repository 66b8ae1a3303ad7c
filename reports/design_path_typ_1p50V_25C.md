<!-- Copied by make reports from build/reports/release/design_path_typ_1p50V_25C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/typ_1p50V_25C/alu16/mapped.v (module alu16, 779 cells) with the library build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 30 | 1.9784 | 2.0672 | -4.29% | pass |
| fall | operation[2] v to bus[15] v | 30 | 1.9960 | 2.0726 | -3.70% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 1978.42 ps in OpenSTA and 2067.19 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0750_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 243.53 | 243.47 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0751_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 340.33 | 394.65 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0808_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 62.21 | 67.93 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0812_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 57.84 | 61.38 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0813_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0027_ | 68.01 | 70.74 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0818_ | sg13g2_nand2_1 | A to Y | ^ to v | _0032_ | 52.48 | 56.09 | B=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _0821_ | sg13g2_nand2_1 | A to Y | v to ^ | _0035_ | 43.15 | 43.53 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0825_ | sg13g2_nand2_1 | A to Y | ^ to v | _0039_ | 34.59 | 37.51 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0828_ | sg13g2_nand2_1 | A to Y | v to ^ | _0042_ | 26.66 | 25.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0832_ | sg13g2_nand2_1 | A to Y | ^ to v | _0046_ | 38.98 | 36.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0835_ | sg13g2_nand2_1 | A to Y | v to ^ | _0049_ | 35.37 | 37.04 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0839_ | sg13g2_nand2_1 | A to Y | ^ to v | _0053_ | 32.05 | 30.91 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0842_ | sg13g2_nand2_1 | A to Y | v to ^ | _0056_ | 39.15 | 36.87 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0846_ | sg13g2_nand2_1 | A to Y | ^ to v | _0060_ | 34.79 | 36.90 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0849_ | sg13g2_nand2_1 | A to Y | v to ^ | _0063_ | 33.60 | 31.40 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0856_ | sg13g2_a221oi_1 | B1 to Y | ^ to v | _0070_ | 49.24 | 51.22 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 3 for the falling output |
| 17 | _0857_ | sg13g2_nor4_2 | D to Y | v to ^ | _0071_ | 72.11 | 67.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 18 | _0858_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0072_ | 44.69 | 50.10 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 19 | _0859_ | sg13g2_nor4_2 | D to Y | v to ^ | _0073_ | 95.88 | 88.98 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 20 | _0860_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0074_ | 51.27 | 58.79 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 21 | _0861_ | sg13g2_nor4_2 | D to Y | v to ^ | _0075_ | 109.44 | 105.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 22 | _0862_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0076_ | 64.31 | 76.19 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 23 | _0863_ | sg13g2_nor4_2 | D to Y | v to ^ | _0077_ | 86.10 | 87.26 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 24 | _0864_ | sg13g2_inv_1 | A to Y | ^ to v | _0078_ | 45.04 | 50.71 | none | record, combinational state 1 of 1 for the falling output |
| 25 | _0865_ | sg13g2_nand2_1 | A to Y | v to ^ | _0079_ | 34.28 | 37.51 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _1466_ | sg13g2_nand2_1 | A to Y | ^ to v | _0685_ | 41.85 | 39.78 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1471_ | sg13g2_nand2_1 | A to Y | v to ^ | _0690_ | 27.30 | 27.23 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _1472_ | sg13g2_nand2_1 | A to Y | ^ to v | _0691_ | 28.61 | 28.61 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _1487_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 25.23 | 23.49 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _1521_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 60.35 | 63.90 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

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
| _0874_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0876_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0884_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0932_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0936_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0940_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0945_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0947_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1007_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1013_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1017_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1020_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1021_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1027_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1029_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1034_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1064_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1067_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1105_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1110_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1115_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1133_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1159_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1170_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1187_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1200_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1204_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1221_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1227_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1242_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1250_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1252_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1254_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1262_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1287_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1290_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1314_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1315_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1329_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1334_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1350_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1362_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1364_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1366_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1367_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1371_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1439_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1469_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1474_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1501_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0685_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.04646 ns: stage 23 (_1027_ sg13g2_nor4_2 C to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 1995.95 ps in OpenSTA and 2072.65 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0750_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 243.53 | 243.47 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0751_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 340.33 | 394.65 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0808_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 62.21 | 67.91 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0812_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 57.84 | 63.21 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0813_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 74.99 | 79.64 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0818_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 38.78 | 39.45 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0821_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 50.26 | 50.39 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 30.57 | 33.29 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0828_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 31.26 | 29.79 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0832_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 30.69 | 30.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0835_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 41.03 | 40.82 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0839_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 27.39 | 27.05 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0842_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 48.49 | 44.87 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0846_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 30.66 | 33.03 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0849_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 40.36 | 37.80 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0856_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 101.80 | 101.28 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0857_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 39.64 | 40.83 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0858_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 92.65 | 89.76 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0859_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 49.31 | 50.40 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0860_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 94.04 | 92.72 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0861_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 53.91 | 54.64 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0862_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 115.75 | 114.90 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 48.24 | 55.15 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0864_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 34.14 | 33.66 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0865_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 39.84 | 41.22 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1466_ | sg13g2_nand2_1 | A to Y | v to ^ | _0685_ | 34.79 | 36.89 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1471_ | sg13g2_nand2_1 | A to Y | ^ to v | _0690_ | 31.55 | 31.05 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1472_ | sg13g2_nand2_1 | A to Y | v to ^ | _0691_ | 23.45 | 24.28 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1487_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 30.14 | 27.44 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1521_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 58.33 | 62.16 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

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
| _0874_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0876_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_inv_1 | load | A (_0076_) | none | every input on the path |
| _0884_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0932_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0936_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0940_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0945_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0947_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1007_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1013_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1017_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1020_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1021_ | sg13g2_inv_1 | load | A (_0075_) | none | every input on the path |
| _1027_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1029_ | sg13g2_inv_1 | load | A (_0073_) | none | every input on the path |
| _1034_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1064_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1067_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1105_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1110_ | sg13g2_inv_1 | load | A (_0071_) | none | every input on the path |
| _1115_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1133_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1159_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1170_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1187_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1200_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1204_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1221_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1227_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1242_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1250_ | sg13g2_a221oi_1 | load | B1 (_0056_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1252_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1254_ | sg13g2_inv_1 | load | A (_0056_) | none | every input on the path |
| _1262_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1287_ | sg13g2_inv_1 | load | A (_0046_) | none | every input on the path |
| _1290_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1314_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1315_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1329_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1334_ | sg13g2_inv_1 | load | A (_0035_) | none | every input on the path |
| _1350_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1362_ | sg13g2_inv_1 | load | A (_0027_) | none | every input on the path |
| _1364_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1366_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1367_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1371_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1439_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1469_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1474_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1501_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0685_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib' NETLIST='build/map/release/typ_1p50V_25C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/typ_1p50V_25C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/typ_1p50V_25C.
