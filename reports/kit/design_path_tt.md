<!-- Copied by make reports from build/reports/kit/design_path_tt.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/kit/tt/alu16/mapped.v (module alu16, 483 cells) with the library build/lib/tt/kit/probearc_tt.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied and its outputs open, every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input is a rail-to-rail ramp of 161.00 ps from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[0] ^ to zero ^ | 19 | 2.6471 | 2.7755 | -4.63% | pass |
| fall | operation[0] ^ to bus[15] v | 20 | 2.5823 | 2.7089 | -4.67% | pass |

Both paths pass.

## Path to a rising endpoint

operation[0] ^ to zero ^, 2647.09 ps in OpenSTA and 2775.48 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _464_ | sg13g2_nor2b_1 | B_N to Y | ^ to ^ | _424_ | 165.11 | 155.25 | A=0 | record, combinational state 1 of 1 for the rising output |
| 2 | _465_ | sg13g2_and2_1 | B to X | ^ to ^ | _425_ | 301.41 | 326.09 | A=1 | record, combinational state 1 of 1 for the rising output |
| 3 | _504_ | sg13g2_xnor2_1 | B to Y | ^ to ^ | _017_ | 169.84 | 205.92 | A=1 | record, combinational state 2 of 2 for the rising output |
| 4 | _516_ | sg13g2_nand2b_1 | B to Y | ^ to v | _029_ | 95.97 | 75.53 | A_N=0 | record, combinational state 1 of 1 for the falling output |
| 5 | _518_ | sg13g2_a21oi_1 | A2 to Y | v to ^ | _031_ | 114.46 | 117.49 | A1=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 6 | _519_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _032_ | 98.12 | 106.08 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _522_ | sg13g2_a21oi_1 | A1 to Y | v to ^ | _035_ | 109.59 | 115.02 | A2=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 8 | _523_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _036_ | 115.67 | 120.98 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _525_ | sg13g2_a221oi_1 | B2 to Y | v to ^ | _038_ | 180.59 | 184.90 | A1=1 A2=0 B1=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 10 | _526_ | sg13g2_or3_1 | C to X | ^ to ^ | _039_ | 128.91 | 140.71 | A=0 B=0 | record, combinational state 1 of 1 for the rising output |
| 11 | _527_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _040_ | 90.62 | 93.51 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 12 | _528_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _041_ | 139.85 | 142.01 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _530_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _043_ | 107.11 | 123.01 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 14 | _531_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _044_ | 135.94 | 134.47 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _533_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _046_ | 110.12 | 126.18 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 16 | _534_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _047_ | 154.95 | 154.49 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 17 | _888_ | sg13g2_and3_1 | B to X | ^ to ^ | _384_ | 154.78 | 177.69 | A=1 C=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _889_ | sg13g2_nor3_1 | C to Y | ^ to v | _385_ | 38.33 | 41.02 | A=0 B=0 | record, combinational state 1 of 1 for the falling output |
| 19 | _909_ | sg13g2_nor4_1 | B to Y | v to ^ | zero | 235.70 | 235.13 | A=0 C=0 D=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _466_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _468_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _471_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _474_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _477_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _480_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _483_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _486_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _489_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _492_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _495_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _498_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _500_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _505_ | sg13g2_nor2b_1 | load | A (_017_) | B_N=1 | record, state 1 of A for the rising output |
| _506_ | sg13g2_a21o_1 | load | A2 (_424_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _507_ | sg13g2_nand3_1 | load | C (_424_) | A=1 B=1 | record, state 1 of C for the rising output |
| _513_ | sg13g2_o21ai_1 | load | A2 (_425_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _517_ | sg13g2_nand2b_1 | load | B (_029_) | A_N=0 | record, state 1 of B for the rising output |
| _524_ | sg13g2_a21oi_1 | load | A2 (_036_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _529_ | sg13g2_nand2_1 | load | B (_041_) | A=1 | record, state 1 of B for the rising output |
| _532_ | sg13g2_nand2_1 | load | B (_044_) | A=1 | record, state 1 of B for the rising output |
| _535_ | sg13g2_a22oi_1 | load | B2 (_047_) | A1=1 A2=0 B1=1 | record, state 1 of B2 for the rising output |
| _537_ | sg13g2_nor3_1 | load | C (_046_) | A=0 B=0 | record, state 1 of C for the rising output |
| _538_ | sg13g2_nor2_1 | load | B (operation[0]) | A=0 | record, state 1 of B for the rising output |
| _541_ | sg13g2_nand2_1 | load | A (_047_) | B=1 | record, state 1 of A for the rising output |
| _542_ | sg13g2_nand2_1 | load | B (_424_) | A=1 | record, state 1 of B for the rising output |
| _576_ | sg13g2_and3_1 | load | C (operation[0]) | A=1 B=1 | record, state 1 of C for the rising output |
| _578_ | sg13g2_nor2b_1 | load | A (operation[0]) | B_N=1 | record, state 1 of A for the rising output |
| _636_ | sg13g2_or3_1 | load | C (_043_) | A=0 B=0 | record, state 1 of C for the rising output |
| _637_ | sg13g2_nand3_1 | load | A (_044_) | B=1 C=1 | record, state 1 of A for the rising output |
| _684_ | sg13g2_or3_1 | load | C (_040_) | A=0 B=0 | record, state 1 of C for the rising output |
| _685_ | sg13g2_nand3_1 | load | A (_041_) | B=1 C=1 | record, state 1 of A for the rising output |
| _701_ | sg13g2_nand2b_1 | load | B (_040_) | A_N=0 | record, state 1 of B for the rising output |
| _702_ | sg13g2_nand3_1 | load | B (_039_) | A=1 C=1 | record, state 1 of B for the rising output |
| _722_ | sg13g2_o21ai_1 | load | A2 (_038_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _723_ | sg13g2_nand3_1 | load | A (_039_) | B=1 C=1 | record, state 1 of A for the rising output |
| _758_ | sg13g2_a21oi_1 | load | A2 (_036_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _759_ | sg13g2_o21ai_1 | load | A2 (_036_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _773_ | sg13g2_xnor2_1 | load | B (_035_) | A=0 | record, state 1 of B for the rising output |
| _790_ | sg13g2_xor2_1 | load | A (_032_) | B=1 | record, state 1 of A for the rising output |
| _804_ | sg13g2_xnor2_1 | load | B (_031_) | A=0 | record, state 1 of B for the rising output |
| _874_ | sg13g2_nand4_1 | load | C (operation[0]) | A=1 B=1 D=1 | record, state 1 of C for the rising output |
| _887_ | sg13g2_a21oi_1 | load | A2 (_047_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _902_ | sg13g2_nand2b_1 | load | A_N (_385_) | B=1 | record, state 1 of A_N for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[0] ^ to bus[15] v, 2582.26 ps in OpenSTA and 2708.90 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _464_ | sg13g2_nor2b_1 | B_N to Y | ^ to ^ | _424_ | 165.11 | 155.25 | A=0 | record, combinational state 1 of 1 for the rising output |
| 2 | _465_ | sg13g2_and2_1 | B to X | ^ to ^ | _425_ | 301.41 | 326.09 | A=1 | record, combinational state 1 of 1 for the rising output |
| 3 | _504_ | sg13g2_xnor2_1 | B to Y | ^ to ^ | _017_ | 169.84 | 205.92 | A=1 | record, combinational state 2 of 2 for the rising output |
| 4 | _516_ | sg13g2_nand2b_1 | B to Y | ^ to v | _029_ | 95.97 | 75.53 | A_N=0 | record, combinational state 1 of 1 for the falling output |
| 5 | _518_ | sg13g2_a21oi_1 | A2 to Y | v to ^ | _031_ | 114.46 | 117.49 | A1=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 6 | _519_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _032_ | 98.12 | 106.08 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _522_ | sg13g2_a21oi_1 | A1 to Y | v to ^ | _035_ | 109.59 | 115.02 | A2=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 8 | _523_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _036_ | 115.67 | 120.98 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _525_ | sg13g2_a221oi_1 | B2 to Y | v to ^ | _038_ | 180.59 | 184.90 | A1=1 A2=0 B1=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 10 | _526_ | sg13g2_or3_1 | C to X | ^ to ^ | _039_ | 128.91 | 140.71 | A=0 B=0 | record, combinational state 1 of 1 for the rising output |
| 11 | _527_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _040_ | 90.62 | 93.51 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 12 | _528_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _041_ | 139.85 | 142.01 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _530_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _043_ | 107.11 | 123.01 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 14 | _531_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _044_ | 135.94 | 134.47 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _533_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _046_ | 110.12 | 126.18 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 16 | _534_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _047_ | 154.95 | 154.49 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 17 | _888_ | sg13g2_and3_1 | B to X | ^ to ^ | _384_ | 154.78 | 177.69 | A=1 C=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _889_ | sg13g2_nor3_1 | C to Y | ^ to v | _385_ | 38.33 | 40.97 | A=0 B=0 | record, combinational state 1 of 1 for the falling output |
| 19 | _902_ | sg13g2_nand2b_1 | A_N to Y | v to v | result[15] | 78.43 | 74.58 | B=1 | record, combinational state 1 of 1 for the falling output |
| 20 | _929_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 92.44 | 94.02 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets, simulated with their outputs open:

| instance | cell | role | pins on the path | tied inputs | held from |
|---|---|---|---|---|---|
| _466_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _468_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _471_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _474_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _477_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _480_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _483_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _486_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _489_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _492_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _495_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _498_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _500_ | sg13g2_xnor2_1 | load | B (_425_) | A=0 | record, state 1 of B for the rising output |
| _505_ | sg13g2_nor2b_1 | load | A (_017_) | B_N=1 | record, state 1 of A for the rising output |
| _506_ | sg13g2_a21o_1 | load | A2 (_424_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _507_ | sg13g2_nand3_1 | load | C (_424_) | A=1 B=1 | record, state 1 of C for the rising output |
| _513_ | sg13g2_o21ai_1 | load | A2 (_425_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _517_ | sg13g2_nand2b_1 | load | B (_029_) | A_N=0 | record, state 1 of B for the rising output |
| _524_ | sg13g2_a21oi_1 | load | A2 (_036_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _529_ | sg13g2_nand2_1 | load | B (_041_) | A=1 | record, state 1 of B for the rising output |
| _532_ | sg13g2_nand2_1 | load | B (_044_) | A=1 | record, state 1 of B for the rising output |
| _535_ | sg13g2_a22oi_1 | load | B2 (_047_) | A1=1 A2=0 B1=1 | record, state 1 of B2 for the rising output |
| _537_ | sg13g2_nor3_1 | load | C (_046_) | A=0 B=0 | record, state 1 of C for the rising output |
| _538_ | sg13g2_nor2_1 | load | B (operation[0]) | A=0 | record, state 1 of B for the rising output |
| _541_ | sg13g2_nand2_1 | load | A (_047_) | B=1 | record, state 1 of A for the rising output |
| _542_ | sg13g2_nand2_1 | load | B (_424_) | A=1 | record, state 1 of B for the rising output |
| _576_ | sg13g2_and3_1 | load | C (operation[0]) | A=1 B=1 | record, state 1 of C for the rising output |
| _578_ | sg13g2_nor2b_1 | load | A (operation[0]) | B_N=1 | record, state 1 of A for the rising output |
| _636_ | sg13g2_or3_1 | load | C (_043_) | A=0 B=0 | record, state 1 of C for the rising output |
| _637_ | sg13g2_nand3_1 | load | A (_044_) | B=1 C=1 | record, state 1 of A for the rising output |
| _684_ | sg13g2_or3_1 | load | C (_040_) | A=0 B=0 | record, state 1 of C for the rising output |
| _685_ | sg13g2_nand3_1 | load | A (_041_) | B=1 C=1 | record, state 1 of A for the rising output |
| _701_ | sg13g2_nand2b_1 | load | B (_040_) | A_N=0 | record, state 1 of B for the rising output |
| _702_ | sg13g2_nand3_1 | load | B (_039_) | A=1 C=1 | record, state 1 of B for the rising output |
| _722_ | sg13g2_o21ai_1 | load | A2 (_038_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _723_ | sg13g2_nand3_1 | load | A (_039_) | B=1 C=1 | record, state 1 of A for the rising output |
| _758_ | sg13g2_a21oi_1 | load | A2 (_036_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _759_ | sg13g2_o21ai_1 | load | A2 (_036_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _773_ | sg13g2_xnor2_1 | load | B (_035_) | A=0 | record, state 1 of B for the rising output |
| _790_ | sg13g2_xor2_1 | load | A (_032_) | B=1 | record, state 1 of A for the rising output |
| _804_ | sg13g2_xnor2_1 | load | B (_031_) | A=0 | record, state 1 of B for the rising output |
| _874_ | sg13g2_nand4_1 | load | C (operation[0]) | A=1 B=1 D=1 | record, state 1 of C for the rising output |
| _887_ | sg13g2_a21oi_1 | load | A2 (_047_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _909_ | sg13g2_nor4_1 | load | B (_385_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/tt/kit/probearc_tt.lib' NETLIST='build/map/kit/tt/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/kit/tt/sta.log.
- ngspice, operation[0] ^ to zero ^: deck build/design_path/kit/tt/spice/worker0/design_path_rise_1.sp, log build/design_path/kit/tt/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[0] ^ to bus[15] v: deck build/design_path/kit/tt/spice/worker0/design_path_fall_1.sp, log build/design_path/kit/tt/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/tt.
