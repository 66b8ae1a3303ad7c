<!-- Copied by make reports from build/reports/kit/design_path_tt.md, written by the last run of its make target at commit a5f770a, 2026-12-22. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/kit/tt/alu16/mapped.v (module alu16, 483 cells) with the library build/lib/tt/kit/probearc_tt.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input follows the library's driver waveform (build/lib/tt/kit/probearc_tt.lib, normalized_driver_waveform) at 161.00 ps per rail-to-rail ramp, so that the set transition lies between the slew thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[0] ^ to zero ^ | 19 | 2.6695 | 2.7310 | -2.25% | pass |
| fall | operation[0] ^ to bus[15] v | 20 | 2.6108 | 2.6644 | -2.01% | pass |

Both paths pass.

## Path to a rising endpoint

operation[0] ^ to zero ^, 2669.53 ps in OpenSTA and 2731.02 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _464_ | sg13g2_nor2b_1 | B_N to Y | ^ to ^ | _424_ | 161.39 | 158.28 | A=0 | record, combinational state 1 of 1 for the rising output |
| 2 | _465_ | sg13g2_and2_1 | B to X | ^ to ^ | _425_ | 297.03 | 322.36 | A=1 | record, combinational state 1 of 1 for the rising output |
| 3 | _504_ | sg13g2_xnor2_1 | B to Y | ^ to ^ | _017_ | 163.66 | 187.16 | A=1 | record, combinational state 2 of 2 for the rising output |
| 4 | _516_ | sg13g2_nand2b_1 | B to Y | ^ to v | _029_ | 96.27 | 74.79 | A_N=0 | record, combinational state 1 of 1 for the falling output |
| 5 | _518_ | sg13g2_a21oi_1 | A2 to Y | v to ^ | _031_ | 118.44 | 116.27 | A1=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 6 | _519_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _032_ | 99.70 | 104.81 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _522_ | sg13g2_a21oi_1 | A1 to Y | v to ^ | _035_ | 112.16 | 115.12 | A2=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 8 | _523_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _036_ | 116.65 | 119.53 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _525_ | sg13g2_a221oi_1 | B2 to Y | v to ^ | _038_ | 184.58 | 183.89 | A1=1 A2=0 B1=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 10 | _526_ | sg13g2_or3_1 | C to X | ^ to ^ | _039_ | 127.84 | 141.17 | A=0 B=0 | record, combinational state 1 of 1 for the rising output |
| 11 | _527_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _040_ | 90.69 | 91.79 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 12 | _528_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _041_ | 144.18 | 141.92 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _530_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _043_ | 107.00 | 116.99 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 14 | _531_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _044_ | 141.05 | 134.82 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _533_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _046_ | 109.95 | 120.02 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 16 | _534_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _047_ | 158.56 | 152.70 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 17 | _888_ | sg13g2_and3_1 | B to X | ^ to ^ | _384_ | 155.15 | 173.00 | A=1 C=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _889_ | sg13g2_nor3_1 | C to Y | ^ to v | _385_ | 42.09 | 41.28 | A=0 B=0 | record, combinational state 1 of 1 for the falling output |
| 19 | _909_ | sg13g2_nor4_1 | B to Y | v to ^ | zero | 243.12 | 235.14 | A=0 C=0 D=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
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
| _467_ | sg13g2_nor2_1 | load | B (_426_) | A=0 | record, state 1 of B for the rising output |
| _469_ | sg13g2_nand2b_1 | load | A_N (_428_) | B=1 | record, state 1 of A_N for the rising output |
| _470_ | sg13g2_xnor2_1 | load | B (_428_) | A=0 | record, state 1 of B for the rising output |
| _472_ | sg13g2_and2_1 | load | B (_431_) | A=1 | record, state 1 of B for the rising output |
| _473_ | sg13g2_nor2_1 | load | B (_431_) | A=0 | record, state 1 of B for the rising output |
| _475_ | sg13g2_nand2b_1 | load | A_N (_434_) | B=1 | record, state 1 of A_N for the rising output |
| _476_ | sg13g2_xnor2_1 | load | B (_434_) | A=0 | record, state 1 of B for the rising output |
| _478_ | sg13g2_nor2_1 | load | B (_437_) | A=0 | record, state 1 of B for the rising output |
| _479_ | sg13g2_and2_1 | load | B (_437_) | A=1 | record, state 1 of B for the rising output |
| _481_ | sg13g2_nand2b_1 | load | A_N (_440_) | B=1 | record, state 1 of A_N for the rising output |
| _482_ | sg13g2_xnor2_1 | load | B (_440_) | A=0 | record, state 1 of B for the rising output |
| _484_ | sg13g2_nor2b_1 | load | A (_443_) | B_N=1 | record, state 1 of A for the rising output |
| _485_ | sg13g2_nor2b_1 | load | B_N (_443_) | A=0 | record, state 1 of B_N for the rising output |
| _487_ | sg13g2_nand2b_1 | load | A_N (_446_) | B=1 | record, state 1 of A_N for the rising output |
| _488_ | sg13g2_xor2_1 | load | B (_446_) | A=1 | record, state 1 of B for the rising output |
| _490_ | sg13g2_inv_1 | load | A (_002_) | none | every input switching |
| _491_ | sg13g2_nor2_1 | load | B (_003_) | A=0 | record, state 1 of B for the rising output |
| _493_ | sg13g2_nor2b_1 | load | A (_005_) | B_N=1 | record, state 1 of A for the rising output |
| _494_ | sg13g2_xnor2_1 | load | B (_005_) | A=0 | record, state 1 of B for the rising output |
| _496_ | sg13g2_nand2b_1 | load | A_N (_008_) | B=1 | record, state 1 of A_N for the rising output |
| _497_ | sg13g2_xnor2_1 | load | B (_008_) | A=0 | record, state 1 of B for the rising output |
| _499_ | sg13g2_nor2b_1 | load | A (_011_) | B_N=1 | record, state 1 of A for the rising output |
| _501_ | sg13g2_nand2b_1 | load | A_N (_013_) | B=1 | record, state 1 of A_N for the rising output |
| _502_ | sg13g2_nor2b_1 | load | B_N (_013_) | A=0 | record, state 1 of B_N for the rising output |
| _503_ | sg13g2_xnor2_1 | load | B (_013_) | A=0 | record, state 1 of B for the rising output |
| _508_ | sg13g2_nand2_1 | load | A (_019_), B (_020_) | none | every input switching |
| _509_ | sg13g2_nand3_1 | load | B (_019_), C (_020_) | A=1 | record, state 1 of B for the rising output |
| _510_ | sg13g2_a21oi_1 | load | A1 (_019_), A2 (_020_) | B1=0 | record, state 1 of A1 for the rising output |
| _511_ | sg13g2_xnor2_1 | load | B (_021_) | A=0 | record, state 1 of B for the rising output |
| _514_ | sg13g2_nand2b_1 | load | A_N (_026_), B (_024_) | none | every input switching |
| _515_ | sg13g2_o21ai_1 | load | A1 (_023_), A2 (_026_), B1 (_022_) | none | every input switching |
| _520_ | sg13g2_nand2b_1 | load | B (_011_) | A_N=0 | record, state 1 of B for the rising output |
| _521_ | sg13g2_nand2b_1 | load | A_N (_012_), B (_033_) | none | every input switching |
| _536_ | sg13g2_or2_1 | load | A (_427_), B (_048_) | none | every input switching |
| _543_ | sg13g2_inv_1 | load | A (_054_) | none | every input switching |
| _544_ | sg13g2_nor2_1 | load | B (_054_) | A=0 | record, state 1 of B for the rising output |
| _545_ | sg13g2_nand2_1 | load | B (_055_) | A=1 | record, state 1 of B for the rising output |
| _559_ | sg13g2_nor2_1 | load | A (_057_) | B=0 | record, state 1 of A for the rising output |
| _560_ | sg13g2_nor2_1 | load | B (_054_) | A=0 | record, state 1 of B for the rising output |
| _561_ | sg13g2_nand2_1 | load | B (_055_) | A=1 | record, state 1 of B for the rising output |
| _575_ | sg13g2_nor2_1 | load | A (_073_) | B=0 | record, state 1 of A for the rising output |
| _577_ | sg13g2_a21oi_1 | load | A2 (_088_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _579_ | sg13g2_and2_1 | load | B (_090_) | A=1 | record, state 1 of B for the rising output |
| _580_ | sg13g2_a21oi_1 | load | A2 (_091_), B1 (_088_) | A1=1 | record, state 1 of A2 for the rising output |
| _584_ | sg13g2_nand2_1 | load | B (_090_) | A=1 | record, state 1 of B for the rising output |
| _585_ | sg13g2_nor2_1 | load | B (_096_) | A=0 | record, state 1 of B for the rising output |
| _586_ | sg13g2_nand3_1 | load | C (_090_) | A=1 B=1 | record, state 1 of C for the rising output |
| _589_ | sg13g2_and2_1 | load | B (_050_) | A=1 | record, state 1 of B for the rising output |
| _590_ | sg13g2_nand2_1 | load | B (_050_) | A=1 | record, state 1 of B for the rising output |
| _591_ | sg13g2_a22oi_1 | load | A2 (_097_), B2 (_101_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _592_ | sg13g2_o21ai_1 | load | A1 (_089_), A2 (_092_), B1 (_103_) | none | every input switching |
| _593_ | sg13g2_nor3_1 | load | A (_071_), B (_087_), C (_104_) | none | every input switching |
| _594_ | sg13g2_o21ai_1 | load | A1 (_049_), A2 (_053_), B1 (_105_) | none | every input switching |
| _595_ | sg13g2_nor2_1 | load | A (_432_), B (_433_) | none | every input switching |
| _596_ | sg13g2_xnor2_1 | load | A (_045_), B (_106_) | none | every input switching |
| _609_ | sg13g2_a21oi_1 | load | B1 (_073_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _610_ | sg13g2_o21ai_1 | load | B1 (_120_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _621_ | sg13g2_o21ai_1 | load | B1 (_055_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _622_ | sg13g2_a21oi_1 | load | B1 (_132_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _625_ | sg13g2_nand2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _626_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _627_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _633_ | sg13g2_nand4_1 | load | A (_121_), B (_136_), C (_137_), D (_138_) | none | every input switching |
| _634_ | sg13g2_a221oi_1 | load | A2 (_133_), B2 (_097_), C1 (_144_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _635_ | sg13g2_o21ai_1 | load | A2 (_107_), B1 (_145_) | A1=0 | record, state 1 of A2 for the rising output |
| _647_ | sg13g2_a21oi_1 | load | B1 (_073_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _655_ | sg13g2_a22oi_1 | load | A1 (_101_), B2 (_088_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _656_ | sg13g2_o21ai_1 | load | A1 (_098_), B1 (_165_) | A2=0 | record, state 1 of A1 for the rising output |
| _657_ | sg13g2_a21oi_1 | load | A2 (_157_), B1 (_166_) | A1=1 | record, state 1 of A2 for the rising output |
| _658_ | sg13g2_a22oi_1 | load | A1 (_056_), B2 (_091_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _659_ | sg13g2_nand3_1 | load | A (_147_), B (_167_), C (_168_) | none | every input switching |
| _660_ | sg13g2_nor2_1 | load | A (_438_), B (_439_) | none | every input switching |
| _661_ | sg13g2_o21ai_1 | load | A1 (_042_), A2 (_169_) | B1=1 | record, state 1 of A1 for the rising output |
| _662_ | sg13g2_a21o_1 | load | A1 (_042_), A2 (_169_), B1 (_170_) | none | every input switching |
| _667_ | sg13g2_o21ai_1 | load | B1 (_072_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _668_ | sg13g2_a21oi_1 | load | B1 (_176_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _675_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _678_ | sg13g2_a22oi_1 | load | A1 (_088_), B2 (_101_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _682_ | sg13g2_a221oi_1 | load | A1 (_097_), B2 (_056_), C1 (_177_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _683_ | sg13g2_nand4_1 | load | A (_171_), B (_184_), C (_187_), D (_191_) | none | every input switching |
| _692_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _694_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _695_ | sg13g2_nand2_1 | load | A (_200_), B (_202_) | none | every input switching |
| _697_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_101_), C1 (_203_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _698_ | sg13g2_a22oi_1 | load | A1 (_097_), B2 (_056_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _699_ | sg13g2_nand3_1 | load | A (_193_), B (_205_), C (_206_) | none | every input switching |
| _700_ | sg13g2_or2_1 | load | A (_444_), B (_445_) | none | every input switching |
| _703_ | sg13g2_nand3_1 | load | B (_208_), C (_209_) | A=1 | record, state 1 of B for the rising output |
| _709_ | sg13g2_nand2b_1 | load | B (_097_) | A_N=0 | record, state 1 of B for the rising output |
| _711_ | sg13g2_nor2_1 | load | A (_073_) | B=0 | record, state 1 of A for the rising output |
| _712_ | sg13g2_o21ai_1 | load | B1 (_218_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _713_ | sg13g2_nor3_1 | load | B (_057_) | A=0 C=0 | record, state 1 of B for the rising output |
| _717_ | sg13g2_and3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _718_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _719_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_225_) | A2=0 | record, state 1 of A1 for the rising output |
| _720_ | sg13g2_nor3_1 | load | A (_220_), B (_224_), C (_226_) | none | every input switching |
| _721_ | sg13g2_nand4_1 | load | A (_210_), B (_216_), C (_219_), D (_227_) | none | every input switching |
| _724_ | sg13g2_a21oi_1 | load | B1 (_073_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _725_ | sg13g2_o21ai_1 | load | B1 (_230_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _733_ | sg13g2_and2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _735_ | sg13g2_a221oi_1 | load | A1 (_056_), B2 (_088_), C1 (_239_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _737_ | sg13g2_a22oi_1 | load | A1 (_097_), B2 (_091_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _738_ | sg13g2_nand4_1 | load | A (_229_), B (_231_), C (_241_), D (_243_) | none | every input switching |
| _739_ | sg13g2_xnor2_1 | load | B (_002_) | A=0 | record, state 1 of B for the rising output |
| _740_ | sg13g2_xnor2_1 | load | A (_037_), B (_244_) | none | every input switching |
| _746_ | sg13g2_o21ai_1 | load | B1 (_097_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _747_ | sg13g2_a21oi_1 | load | B1 (_251_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _750_ | sg13g2_a21oi_1 | load | A1 (_101_), B1 (_088_) | A2=1 | record, state 1 of A1 for the rising output |
| _752_ | sg13g2_nor2_1 | load | B (_096_) | A=0 | record, state 1 of B for the rising output |
| _753_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _754_ | sg13g2_o21ai_1 | load | A2 (_255_), B1 (_258_) | A1=0 | record, state 1 of A2 for the rising output |
| _755_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_257_), C1 (_259_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _756_ | sg13g2_nor2b_1 | load | A (_252_), B_N (_260_) | none | every input switching |
| _757_ | sg13g2_o21ai_1 | load | A2 (_245_), B1 (_261_) | A1=0 | record, state 1 of A2 for the rising output |
| _760_ | sg13g2_nand2b_1 | load | B (_072_) | A_N=0 | record, state 1 of B for the rising output |
| _763_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _765_ | sg13g2_a21oi_1 | load | A1 (_101_), B1 (_088_) | A2=1 | record, state 1 of A1 for the rising output |
| _766_ | sg13g2_o21ai_1 | load | A2 (_269_), B1 (_267_) | A1=0 | record, state 1 of A2 for the rising output |
| _771_ | sg13g2_a221oi_1 | load | A2 (_257_), B2 (_097_), C1 (_270_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _772_ | sg13g2_nand3_1 | load | A (_263_), B (_264_), C (_275_) | none | every input switching |
| _778_ | sg13g2_nor2_1 | load | A (_096_) | B=0 | record, state 1 of A for the rising output |
| _779_ | sg13g2_o21ai_1 | load | B1 (_281_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _780_ | sg13g2_nand2b_1 | load | A_N (_133_), B (_282_) | none | every input switching |
| _781_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _785_ | sg13g2_nand2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _786_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _787_ | sg13g2_nand3_1 | load | A (_284_), B (_288_), C (_289_) | none | every input switching |
| _788_ | sg13g2_a221oi_1 | load | A2 (_257_), B1 (_283_), C1 (_290_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _789_ | sg13g2_o21ai_1 | load | A2 (_276_), B1 (_291_) | A1=0 | record, state 1 of A2 for the rising output |
| _794_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _795_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _797_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_297_) | A2=0 | record, state 1 of A1 for the rising output |
| _800_ | sg13g2_a21oi_1 | load | B1 (_096_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _801_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_302_), C1 (_299_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _802_ | sg13g2_and2_1 | load | A (_296_), B (_303_) | none | every input switching |
| _803_ | sg13g2_o21ai_1 | load | A2 (_292_), B1 (_304_) | A1=0 | record, state 1 of A2 for the rising output |
| _805_ | sg13g2_nand2_1 | load | B (_305_) | A=1 | record, state 1 of B for the rising output |
| _806_ | sg13g2_nand2_1 | load | B (_257_) | A=1 | record, state 1 of B for the rising output |
| _812_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _816_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _817_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_317_) | A2=0 | record, state 1 of A1 for the rising output |
| _818_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_097_), C1 (_318_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _819_ | sg13g2_nand4_1 | load | A (_306_), B (_307_), C (_313_), D (_319_) | none | every input switching |
| _820_ | sg13g2_xor2_1 | load | A (_028_), B (_030_) | none | every input switching |
| _825_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _828_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _829_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_328_) | A2=0 | record, state 1 of A1 for the rising output |
| _830_ | sg13g2_nor2b_1 | load | A (_329_), B_N (_325_) | none | every input switching |
| _831_ | sg13g2_o21ai_1 | load | A1 (_098_), B1 (_330_) | A2=0 | record, state 1 of A1 for the rising output |
| _832_ | sg13g2_a221oi_1 | load | A1 (_072_), B1 (_257_), C1 (_331_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _833_ | sg13g2_o21ai_1 | load | A2 (_320_), B1 (_332_) | A1=0 | record, state 1 of A2 for the rising output |
| _834_ | sg13g2_nand2b_1 | load | A_N (_024_), B (_026_) | none | every input switching |
| _835_ | sg13g2_nand3_1 | load | A (_027_), C (_333_) | B=1 | record, state 1 of A for the rising output |
| _836_ | sg13g2_nor2b_1 | load | B_N (_257_) | A=0 | record, state 1 of B_N for the rising output |
| _840_ | sg13g2_nor2_1 | load | A (_098_) | B=0 | record, state 1 of A for the rising output |
| _841_ | sg13g2_nor3_1 | load | B (_073_) | A=0 C=0 | record, state 1 of B for the rising output |
| _845_ | sg13g2_a21oi_1 | load | A2 (_091_), B1 (_088_) | A1=1 | record, state 1 of A2 for the rising output |
| _846_ | sg13g2_nand2b_1 | load | A_N (_344_) | B=1 | record, state 1 of A_N for the rising output |
| _847_ | sg13g2_nor2_1 | load | A (_335_), B (_339_) | none | every input switching |
| _848_ | sg13g2_a221oi_1 | load | A2 (_088_), B1 (_101_), C1 (_340_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _849_ | sg13g2_nand4_1 | load | A (_334_), B (_345_), C (_346_), D (_347_) | none | every input switching |
| _877_ | sg13g2_a21oi_1 | load | B1 (_098_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _878_ | sg13g2_o21ai_1 | load | B1 (_374_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _880_ | sg13g2_o21ai_1 | load | A2 (_101_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _881_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _882_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _883_ | sg13g2_nand3_1 | load | A (_377_), B (_378_), C (_379_) | none | every input switching |
| _884_ | sg13g2_a221oi_1 | load | A1 (_072_), B1 (_257_), C1 (_380_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _885_ | sg13g2_nand3_1 | load | A (_371_), B (_375_), C (_381_) | none | every input switching |
| _886_ | sg13g2_xnor2_1 | load | B (_426_) | A=0 | record, state 1 of B for the rising output |
| _895_ | sg13g2_nand2_1 | load | A (_097_) | B=1 | record, state 1 of A for the rising output |
| _896_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _897_ | sg13g2_nand2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _898_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _899_ | sg13g2_nand4_1 | load | A (_391_), B (_392_), C (_393_), D (_394_) | none | every input switching |
| _900_ | sg13g2_a221oi_1 | load | A1 (_056_), B2 (_072_), C1 (_395_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _901_ | sg13g2_inv_1 | load | A (_396_) | none | every input switching |
| _903_ | sg13g2_or3_1 | load | A (result[3]), B (result[2]), C (result[1]) | none | every input switching |
| _904_ | sg13g2_nor4_1 | load | A (result[5]), B (result[4]), C (result[0]), D (_398_) | none | every input switching |
| _905_ | sg13g2_nand2b_1 | load | A_N (result[6]), B (_399_) | none | every input switching |
| _906_ | sg13g2_or4_1 | load | A (result[9]), B (result[8]), C (result[7]), D (_400_) | none | every input switching |
| _907_ | sg13g2_nor4_1 | load | A (result[12]), B (result[11]), C (result[10]), D (_401_) | none | every input switching |
| _908_ | sg13g2_nand2b_1 | load | A_N (result[13]), B (_402_) | none | every input switching |
| _914_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _915_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _916_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _917_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _918_ | sg13g2_ebufn_2 | load | A (result[4]) | TE_B=0 | record, state 1 of A for the rising output |
| _919_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _920_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _921_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _922_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _923_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _924_ | sg13g2_ebufn_2 | load | A (result[10]) | TE_B=0 | record, state 1 of A for the rising output |
| _925_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _926_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _927_ | sg13g2_ebufn_2 | load | A (result[13]) | TE_B=0 | record, state 1 of A for the rising output |
| _928_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _929_ | sg13g2_ebufn_2 | load | A (result[15]) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[0] ^ to bus[15] v, 2610.77 ps in OpenSTA and 2664.44 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _464_ | sg13g2_nor2b_1 | B_N to Y | ^ to ^ | _424_ | 161.39 | 158.28 | A=0 | record, combinational state 1 of 1 for the rising output |
| 2 | _465_ | sg13g2_and2_1 | B to X | ^ to ^ | _425_ | 297.03 | 322.36 | A=1 | record, combinational state 1 of 1 for the rising output |
| 3 | _504_ | sg13g2_xnor2_1 | B to Y | ^ to ^ | _017_ | 163.66 | 187.16 | A=1 | record, combinational state 2 of 2 for the rising output |
| 4 | _516_ | sg13g2_nand2b_1 | B to Y | ^ to v | _029_ | 96.27 | 74.79 | A_N=0 | record, combinational state 1 of 1 for the falling output |
| 5 | _518_ | sg13g2_a21oi_1 | A2 to Y | v to ^ | _031_ | 118.44 | 116.27 | A1=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 6 | _519_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _032_ | 99.70 | 104.81 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _522_ | sg13g2_a21oi_1 | A1 to Y | v to ^ | _035_ | 112.16 | 115.12 | A2=1 B1=0 | record, combinational state 1 of 1 for the rising output |
| 8 | _523_ | sg13g2_o21ai_1 | A2 to Y | ^ to v | _036_ | 116.65 | 119.53 | A1=0 B1=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _525_ | sg13g2_a221oi_1 | B2 to Y | v to ^ | _038_ | 184.58 | 183.89 | A1=1 A2=0 B1=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 10 | _526_ | sg13g2_or3_1 | C to X | ^ to ^ | _039_ | 127.84 | 141.17 | A=0 B=0 | record, combinational state 1 of 1 for the rising output |
| 11 | _527_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _040_ | 90.69 | 91.79 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 12 | _528_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _041_ | 144.18 | 141.92 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _530_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _043_ | 107.00 | 116.99 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 14 | _531_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _044_ | 141.05 | 134.82 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _533_ | sg13g2_a21oi_1 | A2 to Y | ^ to v | _046_ | 109.95 | 120.02 | A1=1 B1=0 | record, combinational state 1 of 1 for the falling output |
| 16 | _534_ | sg13g2_o21ai_1 | A2 to Y | v to ^ | _047_ | 158.56 | 152.70 | A1=0 B1=1 | record, combinational state 1 of 1 for the rising output |
| 17 | _888_ | sg13g2_and3_1 | B to X | ^ to ^ | _384_ | 155.15 | 173.00 | A=1 C=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _889_ | sg13g2_nor3_1 | C to Y | ^ to v | _385_ | 42.09 | 41.22 | A=0 B=0 | record, combinational state 1 of 1 for the falling output |
| 19 | _902_ | sg13g2_nand2b_1 | A_N to Y | v to v | result[15] | 85.11 | 74.61 | B=1 | record, combinational state 1 of 1 for the falling output |
| 20 | _929_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 99.25 | 94.01 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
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
| _467_ | sg13g2_nor2_1 | load | B (_426_) | A=0 | record, state 1 of B for the rising output |
| _469_ | sg13g2_nand2b_1 | load | A_N (_428_) | B=1 | record, state 1 of A_N for the rising output |
| _470_ | sg13g2_xnor2_1 | load | B (_428_) | A=0 | record, state 1 of B for the rising output |
| _472_ | sg13g2_and2_1 | load | B (_431_) | A=1 | record, state 1 of B for the rising output |
| _473_ | sg13g2_nor2_1 | load | B (_431_) | A=0 | record, state 1 of B for the rising output |
| _475_ | sg13g2_nand2b_1 | load | A_N (_434_) | B=1 | record, state 1 of A_N for the rising output |
| _476_ | sg13g2_xnor2_1 | load | B (_434_) | A=0 | record, state 1 of B for the rising output |
| _478_ | sg13g2_nor2_1 | load | B (_437_) | A=0 | record, state 1 of B for the rising output |
| _479_ | sg13g2_and2_1 | load | B (_437_) | A=1 | record, state 1 of B for the rising output |
| _481_ | sg13g2_nand2b_1 | load | A_N (_440_) | B=1 | record, state 1 of A_N for the rising output |
| _482_ | sg13g2_xnor2_1 | load | B (_440_) | A=0 | record, state 1 of B for the rising output |
| _484_ | sg13g2_nor2b_1 | load | A (_443_) | B_N=1 | record, state 1 of A for the rising output |
| _485_ | sg13g2_nor2b_1 | load | B_N (_443_) | A=0 | record, state 1 of B_N for the rising output |
| _487_ | sg13g2_nand2b_1 | load | A_N (_446_) | B=1 | record, state 1 of A_N for the rising output |
| _488_ | sg13g2_xor2_1 | load | B (_446_) | A=1 | record, state 1 of B for the rising output |
| _490_ | sg13g2_inv_1 | load | A (_002_) | none | every input switching |
| _491_ | sg13g2_nor2_1 | load | B (_003_) | A=0 | record, state 1 of B for the rising output |
| _493_ | sg13g2_nor2b_1 | load | A (_005_) | B_N=1 | record, state 1 of A for the rising output |
| _494_ | sg13g2_xnor2_1 | load | B (_005_) | A=0 | record, state 1 of B for the rising output |
| _496_ | sg13g2_nand2b_1 | load | A_N (_008_) | B=1 | record, state 1 of A_N for the rising output |
| _497_ | sg13g2_xnor2_1 | load | B (_008_) | A=0 | record, state 1 of B for the rising output |
| _499_ | sg13g2_nor2b_1 | load | A (_011_) | B_N=1 | record, state 1 of A for the rising output |
| _501_ | sg13g2_nand2b_1 | load | A_N (_013_) | B=1 | record, state 1 of A_N for the rising output |
| _502_ | sg13g2_nor2b_1 | load | B_N (_013_) | A=0 | record, state 1 of B_N for the rising output |
| _503_ | sg13g2_xnor2_1 | load | B (_013_) | A=0 | record, state 1 of B for the rising output |
| _508_ | sg13g2_nand2_1 | load | A (_019_), B (_020_) | none | every input switching |
| _509_ | sg13g2_nand3_1 | load | B (_019_), C (_020_) | A=1 | record, state 1 of B for the rising output |
| _510_ | sg13g2_a21oi_1 | load | A1 (_019_), A2 (_020_) | B1=0 | record, state 1 of A1 for the rising output |
| _511_ | sg13g2_xnor2_1 | load | B (_021_) | A=0 | record, state 1 of B for the rising output |
| _514_ | sg13g2_nand2b_1 | load | A_N (_026_), B (_024_) | none | every input switching |
| _515_ | sg13g2_o21ai_1 | load | A1 (_023_), A2 (_026_), B1 (_022_) | none | every input switching |
| _520_ | sg13g2_nand2b_1 | load | B (_011_) | A_N=0 | record, state 1 of B for the rising output |
| _521_ | sg13g2_nand2b_1 | load | A_N (_012_), B (_033_) | none | every input switching |
| _536_ | sg13g2_or2_1 | load | A (_427_), B (_048_) | none | every input switching |
| _543_ | sg13g2_inv_1 | load | A (_054_) | none | every input switching |
| _544_ | sg13g2_nor2_1 | load | B (_054_) | A=0 | record, state 1 of B for the rising output |
| _545_ | sg13g2_nand2_1 | load | B (_055_) | A=1 | record, state 1 of B for the rising output |
| _559_ | sg13g2_nor2_1 | load | A (_057_) | B=0 | record, state 1 of A for the rising output |
| _560_ | sg13g2_nor2_1 | load | B (_054_) | A=0 | record, state 1 of B for the rising output |
| _561_ | sg13g2_nand2_1 | load | B (_055_) | A=1 | record, state 1 of B for the rising output |
| _575_ | sg13g2_nor2_1 | load | A (_073_) | B=0 | record, state 1 of A for the rising output |
| _577_ | sg13g2_a21oi_1 | load | A2 (_088_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _579_ | sg13g2_and2_1 | load | B (_090_) | A=1 | record, state 1 of B for the rising output |
| _580_ | sg13g2_a21oi_1 | load | A2 (_091_), B1 (_088_) | A1=1 | record, state 1 of A2 for the rising output |
| _584_ | sg13g2_nand2_1 | load | B (_090_) | A=1 | record, state 1 of B for the rising output |
| _585_ | sg13g2_nor2_1 | load | B (_096_) | A=0 | record, state 1 of B for the rising output |
| _586_ | sg13g2_nand3_1 | load | C (_090_) | A=1 B=1 | record, state 1 of C for the rising output |
| _589_ | sg13g2_and2_1 | load | B (_050_) | A=1 | record, state 1 of B for the rising output |
| _590_ | sg13g2_nand2_1 | load | B (_050_) | A=1 | record, state 1 of B for the rising output |
| _591_ | sg13g2_a22oi_1 | load | A2 (_097_), B2 (_101_) | A1=1 B1=0 | record, state 1 of A2 for the rising output |
| _592_ | sg13g2_o21ai_1 | load | A1 (_089_), A2 (_092_), B1 (_103_) | none | every input switching |
| _593_ | sg13g2_nor3_1 | load | A (_071_), B (_087_), C (_104_) | none | every input switching |
| _594_ | sg13g2_o21ai_1 | load | A1 (_049_), A2 (_053_), B1 (_105_) | none | every input switching |
| _595_ | sg13g2_nor2_1 | load | A (_432_), B (_433_) | none | every input switching |
| _596_ | sg13g2_xnor2_1 | load | A (_045_), B (_106_) | none | every input switching |
| _609_ | sg13g2_a21oi_1 | load | B1 (_073_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _610_ | sg13g2_o21ai_1 | load | B1 (_120_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _621_ | sg13g2_o21ai_1 | load | B1 (_055_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _622_ | sg13g2_a21oi_1 | load | B1 (_132_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _625_ | sg13g2_nand2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _626_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _627_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _633_ | sg13g2_nand4_1 | load | A (_121_), B (_136_), C (_137_), D (_138_) | none | every input switching |
| _634_ | sg13g2_a221oi_1 | load | A2 (_133_), B2 (_097_), C1 (_144_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _635_ | sg13g2_o21ai_1 | load | A2 (_107_), B1 (_145_) | A1=0 | record, state 1 of A2 for the rising output |
| _647_ | sg13g2_a21oi_1 | load | B1 (_073_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _655_ | sg13g2_a22oi_1 | load | A1 (_101_), B2 (_088_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _656_ | sg13g2_o21ai_1 | load | A1 (_098_), B1 (_165_) | A2=0 | record, state 1 of A1 for the rising output |
| _657_ | sg13g2_a21oi_1 | load | A2 (_157_), B1 (_166_) | A1=1 | record, state 1 of A2 for the rising output |
| _658_ | sg13g2_a22oi_1 | load | A1 (_056_), B2 (_091_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _659_ | sg13g2_nand3_1 | load | A (_147_), B (_167_), C (_168_) | none | every input switching |
| _660_ | sg13g2_nor2_1 | load | A (_438_), B (_439_) | none | every input switching |
| _661_ | sg13g2_o21ai_1 | load | A1 (_042_), A2 (_169_) | B1=1 | record, state 1 of A1 for the rising output |
| _662_ | sg13g2_a21o_1 | load | A1 (_042_), A2 (_169_), B1 (_170_) | none | every input switching |
| _667_ | sg13g2_o21ai_1 | load | B1 (_072_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _668_ | sg13g2_a21oi_1 | load | B1 (_176_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _675_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _678_ | sg13g2_a22oi_1 | load | A1 (_088_), B2 (_101_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _682_ | sg13g2_a221oi_1 | load | A1 (_097_), B2 (_056_), C1 (_177_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _683_ | sg13g2_nand4_1 | load | A (_171_), B (_184_), C (_187_), D (_191_) | none | every input switching |
| _692_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _694_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _695_ | sg13g2_nand2_1 | load | A (_200_), B (_202_) | none | every input switching |
| _697_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_101_), C1 (_203_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _698_ | sg13g2_a22oi_1 | load | A1 (_097_), B2 (_056_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _699_ | sg13g2_nand3_1 | load | A (_193_), B (_205_), C (_206_) | none | every input switching |
| _700_ | sg13g2_or2_1 | load | A (_444_), B (_445_) | none | every input switching |
| _703_ | sg13g2_nand3_1 | load | B (_208_), C (_209_) | A=1 | record, state 1 of B for the rising output |
| _709_ | sg13g2_nand2b_1 | load | B (_097_) | A_N=0 | record, state 1 of B for the rising output |
| _711_ | sg13g2_nor2_1 | load | A (_073_) | B=0 | record, state 1 of A for the rising output |
| _712_ | sg13g2_o21ai_1 | load | B1 (_218_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _713_ | sg13g2_nor3_1 | load | B (_057_) | A=0 C=0 | record, state 1 of B for the rising output |
| _717_ | sg13g2_and3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _718_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _719_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_225_) | A2=0 | record, state 1 of A1 for the rising output |
| _720_ | sg13g2_nor3_1 | load | A (_220_), B (_224_), C (_226_) | none | every input switching |
| _721_ | sg13g2_nand4_1 | load | A (_210_), B (_216_), C (_219_), D (_227_) | none | every input switching |
| _724_ | sg13g2_a21oi_1 | load | B1 (_073_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _725_ | sg13g2_o21ai_1 | load | B1 (_230_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _733_ | sg13g2_and2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _735_ | sg13g2_a221oi_1 | load | A1 (_056_), B2 (_088_), C1 (_239_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _737_ | sg13g2_a22oi_1 | load | A1 (_097_), B2 (_091_) | A2=1 B1=0 | record, state 1 of A1 for the rising output |
| _738_ | sg13g2_nand4_1 | load | A (_229_), B (_231_), C (_241_), D (_243_) | none | every input switching |
| _739_ | sg13g2_xnor2_1 | load | B (_002_) | A=0 | record, state 1 of B for the rising output |
| _740_ | sg13g2_xnor2_1 | load | A (_037_), B (_244_) | none | every input switching |
| _746_ | sg13g2_o21ai_1 | load | B1 (_097_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _747_ | sg13g2_a21oi_1 | load | B1 (_251_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _750_ | sg13g2_a21oi_1 | load | A1 (_101_), B1 (_088_) | A2=1 | record, state 1 of A1 for the rising output |
| _752_ | sg13g2_nor2_1 | load | B (_096_) | A=0 | record, state 1 of B for the rising output |
| _753_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _754_ | sg13g2_o21ai_1 | load | A2 (_255_), B1 (_258_) | A1=0 | record, state 1 of A2 for the rising output |
| _755_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_257_), C1 (_259_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _756_ | sg13g2_nor2b_1 | load | A (_252_), B_N (_260_) | none | every input switching |
| _757_ | sg13g2_o21ai_1 | load | A2 (_245_), B1 (_261_) | A1=0 | record, state 1 of A2 for the rising output |
| _760_ | sg13g2_nand2b_1 | load | B (_072_) | A_N=0 | record, state 1 of B for the rising output |
| _763_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _765_ | sg13g2_a21oi_1 | load | A1 (_101_), B1 (_088_) | A2=1 | record, state 1 of A1 for the rising output |
| _766_ | sg13g2_o21ai_1 | load | A2 (_269_), B1 (_267_) | A1=0 | record, state 1 of A2 for the rising output |
| _771_ | sg13g2_a221oi_1 | load | A2 (_257_), B2 (_097_), C1 (_270_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _772_ | sg13g2_nand3_1 | load | A (_263_), B (_264_), C (_275_) | none | every input switching |
| _778_ | sg13g2_nor2_1 | load | A (_096_) | B=0 | record, state 1 of A for the rising output |
| _779_ | sg13g2_o21ai_1 | load | B1 (_281_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _780_ | sg13g2_nand2b_1 | load | A_N (_133_), B (_282_) | none | every input switching |
| _781_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _785_ | sg13g2_nand2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _786_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _787_ | sg13g2_nand3_1 | load | A (_284_), B (_288_), C (_289_) | none | every input switching |
| _788_ | sg13g2_a221oi_1 | load | A2 (_257_), B1 (_283_), C1 (_290_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _789_ | sg13g2_o21ai_1 | load | A2 (_276_), B1 (_291_) | A1=0 | record, state 1 of A2 for the rising output |
| _794_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _795_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _797_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_297_) | A2=0 | record, state 1 of A1 for the rising output |
| _800_ | sg13g2_a21oi_1 | load | B1 (_096_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _801_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_302_), C1 (_299_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _802_ | sg13g2_and2_1 | load | A (_296_), B (_303_) | none | every input switching |
| _803_ | sg13g2_o21ai_1 | load | A2 (_292_), B1 (_304_) | A1=0 | record, state 1 of A2 for the rising output |
| _805_ | sg13g2_nand2_1 | load | B (_305_) | A=1 | record, state 1 of B for the rising output |
| _806_ | sg13g2_nand2_1 | load | B (_257_) | A=1 | record, state 1 of B for the rising output |
| _812_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _816_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _817_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_317_) | A2=0 | record, state 1 of A1 for the rising output |
| _818_ | sg13g2_a221oi_1 | load | A1 (_072_), B2 (_097_), C1 (_318_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _819_ | sg13g2_nand4_1 | load | A (_306_), B (_307_), C (_313_), D (_319_) | none | every input switching |
| _820_ | sg13g2_xor2_1 | load | A (_028_), B (_030_) | none | every input switching |
| _825_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _828_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _829_ | sg13g2_o21ai_1 | load | A1 (_102_), B1 (_328_) | A2=0 | record, state 1 of A1 for the rising output |
| _830_ | sg13g2_nor2b_1 | load | A (_329_), B_N (_325_) | none | every input switching |
| _831_ | sg13g2_o21ai_1 | load | A1 (_098_), B1 (_330_) | A2=0 | record, state 1 of A1 for the rising output |
| _832_ | sg13g2_a221oi_1 | load | A1 (_072_), B1 (_257_), C1 (_331_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _833_ | sg13g2_o21ai_1 | load | A2 (_320_), B1 (_332_) | A1=0 | record, state 1 of A2 for the rising output |
| _834_ | sg13g2_nand2b_1 | load | A_N (_024_), B (_026_) | none | every input switching |
| _835_ | sg13g2_nand3_1 | load | A (_027_), C (_333_) | B=1 | record, state 1 of A for the rising output |
| _836_ | sg13g2_nor2b_1 | load | B_N (_257_) | A=0 | record, state 1 of B_N for the rising output |
| _840_ | sg13g2_nor2_1 | load | A (_098_) | B=0 | record, state 1 of A for the rising output |
| _841_ | sg13g2_nor3_1 | load | B (_073_) | A=0 C=0 | record, state 1 of B for the rising output |
| _845_ | sg13g2_a21oi_1 | load | A2 (_091_), B1 (_088_) | A1=1 | record, state 1 of A2 for the rising output |
| _846_ | sg13g2_nand2b_1 | load | A_N (_344_) | B=1 | record, state 1 of A_N for the rising output |
| _847_ | sg13g2_nor2_1 | load | A (_335_), B (_339_) | none | every input switching |
| _848_ | sg13g2_a221oi_1 | load | A2 (_088_), B1 (_101_), C1 (_340_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _849_ | sg13g2_nand4_1 | load | A (_334_), B (_345_), C (_346_), D (_347_) | none | every input switching |
| _877_ | sg13g2_a21oi_1 | load | B1 (_098_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _878_ | sg13g2_o21ai_1 | load | B1 (_374_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _880_ | sg13g2_o21ai_1 | load | A2 (_101_) | A1=0 B1=1 | record, state 1 of A2 for the rising output |
| _881_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _882_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _883_ | sg13g2_nand3_1 | load | A (_377_), B (_378_), C (_379_) | none | every input switching |
| _884_ | sg13g2_a221oi_1 | load | A1 (_072_), B1 (_257_), C1 (_380_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _885_ | sg13g2_nand3_1 | load | A (_371_), B (_375_), C (_381_) | none | every input switching |
| _886_ | sg13g2_xnor2_1 | load | B (_426_) | A=0 | record, state 1 of B for the rising output |
| _895_ | sg13g2_nand2_1 | load | A (_097_) | B=1 | record, state 1 of A for the rising output |
| _896_ | sg13g2_nand3_1 | load | C (_091_) | A=1 B=1 | record, state 1 of C for the rising output |
| _897_ | sg13g2_nand2_1 | load | A (_101_) | B=1 | record, state 1 of A for the rising output |
| _898_ | sg13g2_o21ai_1 | load | B1 (_088_) | A1=1 A2=0 | record, state 1 of B1 for the rising output |
| _899_ | sg13g2_nand4_1 | load | A (_391_), B (_392_), C (_393_), D (_394_) | none | every input switching |
| _900_ | sg13g2_a221oi_1 | load | A1 (_056_), B2 (_072_), C1 (_395_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _901_ | sg13g2_inv_1 | load | A (_396_) | none | every input switching |
| _903_ | sg13g2_or3_1 | load | A (result[3]), B (result[2]), C (result[1]) | none | every input switching |
| _904_ | sg13g2_nor4_1 | load | A (result[5]), B (result[4]), C (result[0]), D (_398_) | none | every input switching |
| _905_ | sg13g2_nand2b_1 | load | A_N (result[6]), B (_399_) | none | every input switching |
| _906_ | sg13g2_or4_1 | load | A (result[9]), B (result[8]), C (result[7]), D (_400_) | none | every input switching |
| _907_ | sg13g2_nor4_1 | load | A (result[12]), B (result[11]), C (result[10]), D (_401_) | none | every input switching |
| _908_ | sg13g2_nand2b_1 | load | A_N (result[13]), B (_402_) | none | every input switching |
| _914_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _915_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _916_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _917_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _918_ | sg13g2_ebufn_2 | load | A (result[4]) | TE_B=0 | record, state 1 of A for the rising output |
| _919_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _920_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _921_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _922_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _923_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _924_ | sg13g2_ebufn_2 | load | A (result[10]) | TE_B=0 | record, state 1 of A for the rising output |
| _925_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _926_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _927_ | sg13g2_ebufn_2 | load | A (result[13]) | TE_B=0 | record, state 1 of A for the rising output |
| _928_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/tt/kit/probearc_tt.lib' NETLIST='build/map/kit/tt/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/kit/tt/sta.log.
- ngspice, operation[0] ^ to zero ^: deck build/design_path/kit/tt/spice/worker0/design_path_rise_1.sp, log build/design_path/kit/tt/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[0] ^ to bus[15] v: deck build/design_path/kit/tt/spice/worker0/design_path_fall_1.sp, log build/design_path/kit/tt/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/tt.
