<!-- Copied by make reports from build/reports/release/design_path_slow_1p35V_125C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p35V_125C/alu16/mapped.v (module alu16, 777 cells) with the library build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input follows the library's driver waveform (build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib, normalized_driver_waveform) at 161.00 ps per rail-to-rail ramp, so that the set transition lies between the slew thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to zero ^ | 27 | 3.1063 | 3.2396 | -4.12% | pass |
| fall | operation[2] v to bus[15] v | 30 | 2.9348 | 3.0190 | -2.79% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to zero ^, 3106.29 ps in OpenSTA and 3239.61 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0747_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 298.38 | 308.72 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0748_ | sg13g2_nand2_1 | B to Y | ^ to v | _0542_ | 483.13 | 561.90 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0805_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 89.61 | 100.47 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0809_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 88.12 | 87.14 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0810_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0027_ | 115.61 | 114.93 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0815_ | sg13g2_nand2_1 | A to Y | ^ to v | _0032_ | 64.25 | 67.65 | B=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _0818_ | sg13g2_nand2_1 | A to Y | v to ^ | _0035_ | 53.53 | 50.58 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0822_ | sg13g2_nand2_1 | A to Y | ^ to v | _0039_ | 50.70 | 49.43 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0042_ | 52.45 | 47.58 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0829_ | sg13g2_nand2_1 | A to Y | ^ to v | _0046_ | 50.70 | 49.24 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0832_ | sg13g2_nand2_1 | A to Y | v to ^ | _0049_ | 62.58 | 55.82 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0836_ | sg13g2_nand2_1 | A to Y | ^ to v | _0053_ | 53.87 | 53.48 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0839_ | sg13g2_nand2_1 | A to Y | v to ^ | _0056_ | 42.03 | 38.93 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0843_ | sg13g2_nand2_1 | A to Y | ^ to v | _0060_ | 62.18 | 55.96 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0846_ | sg13g2_nand2_1 | A to Y | v to ^ | _0063_ | 67.17 | 67.11 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0853_ | sg13g2_a221oi_1 | B1 to Y | ^ to v | _0070_ | 84.55 | 84.96 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 3 for the falling output |
| 17 | _0854_ | sg13g2_nor4_2 | D to Y | v to ^ | _0071_ | 160.42 | 149.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 18 | _0855_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0072_ | 78.78 | 94.81 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 19 | _0856_ | sg13g2_nor4_2 | D to Y | v to ^ | _0073_ | 142.82 | 139.94 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 20 | _0857_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0074_ | 74.99 | 85.70 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 21 | _0858_ | sg13g2_nor4_2 | D to Y | v to ^ | _0075_ | 142.82 | 136.46 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 22 | _0972_ | sg13g2_inv_1 | A to Y | ^ to v | _0187_ | 52.31 | 57.42 | none | record, combinational state 1 of 1 for the falling output |
| 23 | _0973_ | sg13g2_nand2_1 | A to Y | v to ^ | _0188_ | 45.56 | 46.30 | B=1 | record, combinational state 1 of 1 for the rising output |
| 24 | _0974_ | sg13g2_xnor2_1 | B to Y | ^ to v | _0189_ | 96.46 | 57.82 | A=0 | record, combinational state 1 of 2 for the falling output |
| 25 | _1023_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0238_ | 302.26 | 314.62 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 26 | _1495_ | sg13g2_nand2_1 | A to Y | ^ to v | _0718_ | 115.81 | 187.59 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1497_ | sg13g2_nor4_2 | B to Y | v to ^ | zero | 175.20 | 175.43 | A=0 C=0 D=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0749_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0757_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0763_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0771_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0777_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0785_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0799_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0807_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0816_ | sg13g2_inv_1 | load | A (_0026_) | none | every input switching |
| _0820_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0827_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0834_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0848_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0859_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _0864_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0880_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0905_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0929_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0941_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0944_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0947_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1013_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1018_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1024_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1026_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _1031_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1051_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1100_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1124_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1127_ | sg13g2_inv_1 | load | A (_0071_) | none | every input switching |
| _1132_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1146_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1160_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1165_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1170_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0071_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1189_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1201_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1214_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1222_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1227_ | sg13g2_inv_1 | load | A (_0063_) | none | every input switching |
| _1245_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1253_ | sg13g2_a221oi_1 | load | B1 (_0049_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1254_ | sg13g2_inv_1 | load | A (_0060_) | none | every input switching |
| _1255_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1271_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1276_ | sg13g2_inv_1 | load | A (_0049_) | none | every input switching |
| _1294_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1299_ | sg13g2_inv_1 | load | A (_0042_) | none | every input switching |
| _1318_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1323_ | sg13g2_inv_1 | load | A (_0035_) | none | every input switching |
| _1340_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1346_ | sg13g2_xnor2_1 | load | B (_0027_) | A=0 | record, state 1 of B for the rising output |
| _1428_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1436_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1439_ | sg13g2_a221oi_1 | load | A1 (operation[2]) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1476_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1489_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1490_ | sg13g2_a221oi_1 | load | C1 (_0071_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1491_ | sg13g2_a221oi_1 | load | A1 (_0542_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1496_ | sg13g2_a221oi_1 | load | A1 (_0542_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1518_ | sg13g2_einvn_8 | load | A (_0238_) | TE_B=0 | record, state 1 of A for the rising output |
| _0750_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0751_ | sg13g2_nand2_1 | load | A (_0563_) | B=1 | record, state 1 of A for the rising output |
| _0752_ | sg13g2_inv_1 | load | A (_0574_) | none | every input switching |
| _0754_ | sg13g2_nand2_1 | load | A (_0553_) | B=1 | record, state 1 of A for the rising output |
| _0755_ | sg13g2_inv_1 | load | A (_0606_) | none | every input switching |
| _0759_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0760_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _0761_ | sg13g2_inv_1 | load | A (_0639_) | none | every input switching |
| _0764_ | sg13g2_inv_1 | load | A (_0702_) | none | every input switching |
| _0765_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0766_ | sg13g2_inv_1 | load | A (_0723_) | none | every input switching |
| _0768_ | sg13g2_nand2_1 | load | A (_0702_) | B=1 | record, state 1 of A for the rising output |
| _0769_ | sg13g2_inv_1 | load | A (_0728_) | none | every input switching |
| _0773_ | sg13g2_nand2_1 | load | A (_0731_) | B=1 | record, state 1 of A for the rising output |
| _0774_ | sg13g2_inv_1 | load | A (_0733_) | none | every input switching |
| _0775_ | sg13g2_inv_1 | load | A (_0731_) | none | every input switching |
| _0778_ | sg13g2_inv_1 | load | A (_0737_) | none | every input switching |
| _0779_ | sg13g2_nand2_1 | load | A (_0738_) | B=1 | record, state 1 of A for the rising output |
| _0780_ | sg13g2_inv_1 | load | A (_0739_) | none | every input switching |
| _0782_ | sg13g2_nand2_1 | load | A (_0737_) | B=1 | record, state 1 of A for the rising output |
| _0783_ | sg13g2_inv_1 | load | A (_0742_) | none | every input switching |
| _0787_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0788_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _0791_ | sg13g2_inv_1 | load | A (_0007_) | none | every input switching |
| _0792_ | sg13g2_inv_1 | load | A (_0002_) | none | every input switching |
| _0793_ | sg13g2_nand2_1 | load | A (_0008_) | B=1 | record, state 1 of A for the rising output |
| _0794_ | sg13g2_inv_1 | load | A (_0010_) | none | every input switching |
| _0796_ | sg13g2_nand2_1 | load | A (_0007_) | B=1 | record, state 1 of A for the rising output |
| _0797_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0801_ | sg13g2_nand2_1 | load | A (_0016_) | B=1 | record, state 1 of A for the rising output |
| _0802_ | sg13g2_inv_1 | load | A (_0018_) | none | every input switching |
| _0803_ | sg13g2_inv_1 | load | A (_0016_) | none | every input switching |
| _0808_ | sg13g2_inv_1 | load | A (_0024_) | none | every input switching |
| _0812_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0814_ | sg13g2_nand2_1 | load | A (_0029_) | B=1 | record, state 1 of A for the rising output |
| _0817_ | sg13g2_nand2_1 | load | A (_0033_) | B=1 | record, state 1 of A for the rising output |
| _0821_ | sg13g2_xnor2_1 | load | B (_0037_) | A=0 | record, state 1 of B for the rising output |
| _0823_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _0824_ | sg13g2_nand2_1 | load | A (_0040_) | B=1 | record, state 1 of A for the rising output |
| _0828_ | sg13g2_xnor2_1 | load | B (_0044_) | A=0 | record, state 1 of B for the rising output |
| _0830_ | sg13g2_inv_1 | load | A (_0044_) | none | every input switching |
| _0831_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0835_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0838_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0842_ | sg13g2_xnor2_1 | load | B (_0058_) | A=0 | record, state 1 of B for the rising output |
| _0844_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0845_ | sg13g2_nand2_1 | load | A (_0061_) | B=1 | record, state 1 of A for the rising output |
| _0849_ | sg13g2_xnor2_1 | load | B (_0065_) | A=0 | record, state 1 of B for the rising output |
| _0850_ | sg13g2_inv_1 | load | A (_0065_) | none | every input switching |
| _0851_ | sg13g2_nand2_1 | load | A (_0067_) | B=1 | record, state 1 of A for the rising output |
| _0852_ | sg13g2_inv_1 | load | A (_0068_) | none | every input switching |
| _0860_ | sg13g2_nor4_2 | load | A (_0584_), B (_0617_), C (_0671_), D (_0076_) | none | every input switching |
| _0861_ | sg13g2_inv_1 | load | A (_0077_) | none | every input switching |
| _0862_ | sg13g2_nand2_1 | load | A (_0078_), B (_0574_) | none | every input switching |
| _0866_ | sg13g2_nand2_1 | load | A (_0081_) | B=1 | record, state 1 of A for the rising output |
| _0867_ | sg13g2_nand2_1 | load | A (_0079_), B (_0083_) | none | every input switching |
| _0868_ | sg13g2_inv_1 | load | A (_0081_) | none | every input switching |
| _0869_ | sg13g2_nand2_1 | load | A (_0085_) | B=1 | record, state 1 of A for the rising output |
| _0870_ | sg13g2_nand2_1 | load | A (_0084_), B (_0086_) | none | every input switching |
| _0872_ | sg13g2_inv_1 | load | A (_0087_) | none | every input switching |
| _0873_ | sg13g2_nand2_1 | load | A (_0078_), B (_0088_) | none | every input switching |
| _0874_ | sg13g2_inv_1 | load | A (_0089_) | none | every input switching |
| _0875_ | sg13g2_inv_1 | load | A (_0076_) | none | every input switching |
| _0876_ | sg13g2_nand2_1 | load | A (_0091_), B (_0660_) | none | every input switching |
| _0877_ | sg13g2_nand2_1 | load | A (_0574_), B (_0606_) | none | every input switching |
| _0878_ | sg13g2_nand2_1 | load | A (_0092_), B (_0093_) | none | every input switching |
| _0879_ | sg13g2_nand2_1 | load | A (_0090_), B (_0094_) | none | every input switching |
| _0930_ | sg13g2_inv_1 | load | A (_0145_) | none | every input switching |
| _0945_ | sg13g2_inv_1 | load | A (_0160_) | none | every input switching |
| _0946_ | sg13g2_nand2_1 | load | A (_0161_) | B=1 | record, state 1 of A for the rising output |
| _0948_ | sg13g2_inv_1 | load | A (_0163_) | none | every input switching |
| _0949_ | sg13g2_nand2_1 | load | A (_0162_), B (_0164_) | none | every input switching |
| _0950_ | sg13g2_a221oi_1 | load | A1 (_0146_), B2 (_0157_), C1 (_0165_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _0951_ | sg13g2_inv_1 | load | A (_0166_) | none | every input switching |
| _0952_ | sg13g2_a221oi_1 | load | A1 (_0096_), B1 (_0121_), C1 (_0167_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0953_ | sg13g2_nand2_1 | load | A (_0095_), B (_0168_) | none | every input switching |
| _0971_ | sg13g2_xnor2_1 | load | B (_0639_) | A=0 | record, state 1 of B for the rising output |
| _0999_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1009_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1014_ | sg13g2_inv_1 | load | A (_0228_) | none | every input switching |
| _1019_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0233_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1020_ | sg13g2_nand2_1 | load | A (_0224_), B (_0234_) | none | every input switching |
| _1021_ | sg13g2_inv_1 | load | A (_0235_) | none | every input switching |
| _1022_ | sg13g2_nand2_1 | load | A (_0214_), B (_0236_) | none | every input switching |
| _1025_ | sg13g2_inv_1 | load | A (_0239_) | none | every input switching |
| _1027_ | sg13g2_nand2_1 | load | A (_0241_), B (_0739_) | none | every input switching |
| _1028_ | sg13g2_nand2_1 | load | A (_0735_) | B=1 | record, state 1 of A for the rising output |
| _1029_ | sg13g2_inv_1 | load | A (_0243_) | none | every input switching |
| _1030_ | sg13g2_a221oi_1 | load | A1 (_0723_), A2 (_0728_), B1 (_0242_), B2 (_0733_), C1 (_0244_) | none | every input switching |
| _1032_ | sg13g2_inv_1 | load | A (_0246_) | none | every input switching |
| _1052_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0266_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1053_ | sg13g2_inv_1 | load | A (_0267_) | none | every input switching |
| _1054_ | sg13g2_a221oi_1 | load | A2 (_0157_), B2 (_0121_), C1 (_0268_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _1064_ | sg13g2_inv_1 | load | A (_0096_) | none | every input switching |
| _1065_ | sg13g2_a221oi_1 | load | C1 (_0279_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1066_ | sg13g2_inv_1 | load | A (_0280_) | none | every input switching |
| _1067_ | sg13g2_nand2_1 | load | A (_0269_), B (_0281_) | none | every input switching |
| _1068_ | sg13g2_inv_1 | load | A (_0282_) | none | every input switching |
| _1069_ | sg13g2_nand2_1 | load | A (_0247_), B (_0283_) | none | every input switching |
| _1070_ | sg13g2_nand2_1 | load | A (_0243_), B (_0733_) | none | every input switching |
| _1071_ | sg13g2_xnor2_1 | load | A (_0284_), B (_0242_) | none | every input switching |
| _1072_ | sg13g2_nand2_1 | load | A (_0285_), B (_0088_) | none | every input switching |
| _1095_ | sg13g2_nand2_1 | load | B (_0121_) | A=1 | record, state 1 of B for the rising output |
| _1101_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0314_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1102_ | sg13g2_nand2_1 | load | A (_0309_), B (_0315_) | none | every input switching |
| _1103_ | sg13g2_a221oi_1 | load | A1 (_0096_), B1 (_0157_), C1 (_0316_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1104_ | sg13g2_nand2_1 | load | A (_0286_), B (_0317_) | none | every input switching |
| _1112_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1113_ | sg13g2_inv_1 | load | A (_0325_) | none | every input switching |
| _1117_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1118_ | sg13g2_inv_1 | load | A (_0330_) | none | every input switching |
| _1121_ | sg13g2_nand2_1 | load | B (_0121_) | A=1 | record, state 1 of B for the rising output |
| _1125_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0337_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1126_ | sg13g2_nand2_1 | load | A (_0334_), B (_0338_) | none | every input switching |
| _1128_ | sg13g2_nand2_1 | load | A (_0340_), B (_0010_) | none | every input switching |
| _1129_ | sg13g2_nand2_1 | load | A (_0341_), B (_0004_) | none | every input switching |
| _1130_ | sg13g2_inv_1 | load | A (_0342_) | none | every input switching |
| _1131_ | sg13g2_a221oi_1 | load | A2 (_0009_), B1 (_0739_), B2 (_0742_), C1 (_0343_) | A1=1 | record, state 1 of A2 for the rising output |
| _1133_ | sg13g2_nor4_2 | load | A (_0326_), B (_0331_), C (_0339_), D (_0345_) | none | every input switching |
| _1138_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1139_ | sg13g2_inv_1 | load | A (_0351_) | none | every input switching |
| _1140_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _1141_ | sg13g2_nand2_1 | load | A (_0353_), B (_0004_) | none | every input switching |
| _1142_ | sg13g2_xnor2_1 | load | A (_0354_), B (_0341_) | none | every input switching |
| _1147_ | sg13g2_nor4_2 | load | C (_0359_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1148_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0360_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1149_ | sg13g2_inv_1 | load | A (_0361_) | none | every input switching |
| _1150_ | sg13g2_a221oi_1 | load | A2 (_0352_), B1 (_0355_), B2 (_0088_), C1 (_0362_) | A1=1 | record, state 1 of A2 for the rising output |
| _1158_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1161_ | sg13g2_inv_1 | load | A (_0373_) | none | every input switching |
| _1162_ | sg13g2_nand2_1 | load | A (_0371_), B (_0374_) | none | every input switching |
| _1163_ | sg13g2_inv_1 | load | A (_0375_) | none | every input switching |
| _1164_ | sg13g2_nand2_1 | load | A (_0363_), B (_0376_) | none | every input switching |
| _1166_ | sg13g2_nand2_1 | load | A (_0377_), B (_0068_) | none | every input switching |
| _1167_ | sg13g2_nand2_1 | load | A (_0020_) | B=1 | record, state 1 of A for the rising output |
| _1168_ | sg13g2_inv_1 | load | A (_0379_) | none | every input switching |
| _1169_ | sg13g2_a221oi_1 | load | A1 (_0010_), A2 (_0013_), B1 (_0378_), B2 (_0018_), C1 (_0380_) | none | every input switching |
| _1171_ | sg13g2_inv_1 | load | A (_0382_) | none | every input switching |
| _1181_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1182_ | sg13g2_inv_1 | load | A (_0393_) | none | every input switching |
| _1190_ | sg13g2_inv_1 | load | A (_0401_) | none | every input switching |
| _1191_ | sg13g2_nand2_1 | load | A (_0161_) | B=1 | record, state 1 of A for the rising output |
| _1192_ | sg13g2_nand2_1 | load | A (_0402_), B (_0403_) | none | every input switching |
| _1193_ | sg13g2_a221oi_1 | load | A1 (_0121_), B1 (_0229_), C1 (_0404_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1194_ | sg13g2_inv_1 | load | A (_0405_) | none | every input switching |
| _1195_ | sg13g2_a221oi_1 | load | A1 (_0157_), B1 (_0394_), C1 (_0406_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1196_ | sg13g2_nand2_1 | load | A (_0383_), B (_0407_) | none | every input switching |
| _1197_ | sg13g2_nand2_1 | load | A (_0379_), B (_0018_) | none | every input switching |
| _1198_ | sg13g2_xnor2_1 | load | A (_0408_), B (_0378_) | none | every input switching |
| _1199_ | sg13g2_nand2_1 | load | A (_0409_), B (_0088_) | none | every input switching |
| _1205_ | sg13g2_inv_1 | load | A (_0359_) | none | every input switching |
| _1206_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1215_ | sg13g2_inv_1 | load | A (_0425_) | none | every input switching |
| _1216_ | sg13g2_nand2_1 | load | B (_0426_) | A=1 | record, state 1 of B for the rising output |
| _1217_ | sg13g2_nand2_1 | load | A (_0417_), B (_0427_) | none | every input switching |
| _1223_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0433_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1224_ | sg13g2_inv_1 | load | A (_0434_) | none | every input switching |
| _1225_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0428_), C1 (_0435_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1226_ | sg13g2_nand2_1 | load | A (_0410_), B (_0436_) | none | every input switching |
| _1228_ | sg13g2_xnor2_1 | load | A (_0066_), B (_0437_) | none | every input switching |
| _1229_ | sg13g2_nand2_1 | load | A (_0438_), B (_0088_) | none | every input switching |
| _1237_ | sg13g2_nand2_1 | load | B (_0426_) | A=1 | record, state 1 of B for the rising output |
| _1238_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1239_ | sg13g2_nand2_1 | load | A (_0447_), B (_0448_) | none | every input switching |
| _1246_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0455_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1247_ | sg13g2_inv_1 | load | A (_0456_) | none | every input switching |
| _1248_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0449_), C1 (_0457_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1249_ | sg13g2_nand2_1 | load | A (_0439_), B (_0458_) | none | every input switching |
| _1251_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _1252_ | sg13g2_inv_1 | load | A (_0055_) | none | every input switching |
| _1256_ | sg13g2_inv_1 | load | A (_0464_) | none | every input switching |
| _1264_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1265_ | sg13g2_inv_1 | load | A (_0473_) | none | every input switching |
| _1268_ | sg13g2_nand2_1 | load | B (_0412_) | A=1 | record, state 1 of B for the rising output |
| _1272_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0480_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1273_ | sg13g2_nand2_1 | load | A (_0477_), B (_0481_) | none | every input switching |
| _1274_ | sg13g2_a221oi_1 | load | A1 (_0096_), B1 (_0474_), C1 (_0482_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1275_ | sg13g2_nand2_1 | load | A (_0465_), B (_0483_) | none | every input switching |
| _1277_ | sg13g2_xnor2_1 | load | A (_0052_), B (_0484_) | none | every input switching |
| _1278_ | sg13g2_nand2_1 | load | A (_0485_), B (_0088_) | none | every input switching |
| _1286_ | sg13g2_nand2_1 | load | B (_0426_) | A=1 | record, state 1 of B for the rising output |
| _1287_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1288_ | sg13g2_nand2_1 | load | A (_0495_), B (_0496_) | none | every input switching |
| _1295_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0504_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1296_ | sg13g2_inv_1 | load | A (_0505_) | none | every input switching |
| _1297_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0497_), C1 (_0506_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1298_ | sg13g2_nand2_1 | load | A (_0486_), B (_0507_) | none | every input switching |
| _1300_ | sg13g2_xnor2_1 | load | A (_0045_), B (_0508_) | none | every input switching |
| _1301_ | sg13g2_nand2_1 | load | A (_0509_), B (_0088_) | none | every input switching |
| _1308_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1309_ | sg13g2_inv_1 | load | A (_0518_) | none | every input switching |
| _1312_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1319_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0529_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1320_ | sg13g2_nand2_1 | load | A (_0523_), B (_0530_) | none | every input switching |
| _1321_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0519_), C1 (_0531_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1322_ | sg13g2_nand2_1 | load | A (_0511_), B (_0533_) | none | every input switching |
| _1324_ | sg13g2_xnor2_1 | load | A (_0038_), B (_0534_) | none | every input switching |
| _1325_ | sg13g2_nand2_1 | load | A (_0535_), B (_0088_) | none | every input switching |
| _1332_ | sg13g2_inv_1 | load | A (_0157_) | none | every input switching |
| _1333_ | sg13g2_a221oi_1 | load | C1 (_0544_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1334_ | sg13g2_inv_1 | load | A (_0545_) | none | every input switching |
| _1341_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0552_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1342_ | sg13g2_nand2_1 | load | A (_0546_), B (_0554_) | none | every input switching |
| _1343_ | sg13g2_a221oi_1 | load | A1 (_0096_), B2 (_0412_), C1 (_0555_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1344_ | sg13g2_nand2_1 | load | A (_0536_), B (_0556_) | none | every input switching |
| _1345_ | sg13g2_inv_1 | load | A (_0031_) | none | every input switching |
| _1347_ | sg13g2_nand2_1 | load | A (_0558_), B (_0088_) | none | every input switching |
| _1351_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1352_ | sg13g2_inv_1 | load | A (_0564_) | none | every input switching |
| _1359_ | sg13g2_nand2_1 | load | B (_0412_) | A=1 | record, state 1 of B for the rising output |
| _1364_ | sg13g2_nor4_2 | load | C (_0359_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1365_ | sg13g2_a221oi_1 | load | A1 (_0146_), B1 (_0161_), C1 (_0578_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1366_ | sg13g2_nand2_1 | load | A (_0572_), B (_0579_) | none | every input switching |
| _1367_ | sg13g2_a221oi_1 | load | A1 (_0229_), B1 (_0565_), C1 (_0580_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1368_ | sg13g2_nand2_1 | load | A (_0559_), B (_0581_) | none | every input switching |
| _1429_ | sg13g2_inv_1 | load | A (_0646_) | none | every input switching |
| _1430_ | sg13g2_nand2_1 | load | B (_0647_) | A=1 | record, state 1 of B for the rising output |
| _1435_ | sg13g2_nand2_1 | load | A (_0161_) | B=1 | record, state 1 of A for the rising output |
| _1437_ | sg13g2_inv_1 | load | A (_0655_) | none | every input switching |
| _1438_ | sg13g2_nand2_1 | load | A (_0654_), B (_0656_) | none | every input switching |
| _1440_ | sg13g2_inv_1 | load | A (_0658_) | none | every input switching |
| _1441_ | sg13g2_a221oi_1 | load | A1 (_0239_), B2 (_0412_), C1 (_0659_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1451_ | sg13g2_a221oi_1 | load | C1 (_0544_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1452_ | sg13g2_inv_1 | load | A (_0672_) | none | every input switching |
| _1453_ | sg13g2_nand2_1 | load | A (_0661_), B (_0673_) | none | every input switching |
| _1454_ | sg13g2_nand2_1 | load | A (_0648_), B (_0674_) | none | every input switching |
| _1455_ | sg13g2_inv_1 | load | A (_0675_) | none | every input switching |
| _1456_ | sg13g2_nand2_1 | load | A (_0086_), B (_0083_) | none | every input switching |
| _1457_ | sg13g2_nand2_1 | load | A (_0079_), B (_0676_) | none | every input switching |
| _1458_ | sg13g2_inv_1 | load | A (_0086_) | none | every input switching |
| _1459_ | sg13g2_inv_1 | load | A (_0083_) | none | every input switching |
| _1460_ | sg13g2_nor4_2 | load | A (_0678_), B (_0679_), C (_0584_), D (_0077_) | none | every input switching |
| _1461_ | sg13g2_inv_1 | load | A (_0680_) | none | every input switching |
| _1462_ | sg13g2_nand2_1 | load | A (_0677_), B (_0682_) | none | every input switching |
| _1463_ | sg13g2_nand2_1 | load | A (_0683_), B (_0088_) | none | every input switching |
| _1472_ | sg13g2_nand2_1 | load | B (_0121_) | A=1 | record, state 1 of B for the rising output |
| _1473_ | sg13g2_inv_1 | load | A (_0694_) | none | every input switching |
| _1474_ | sg13g2_a221oi_1 | load | A1 (_0157_), B2 (_0096_), C1 (_0695_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1477_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0698_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1478_ | sg13g2_nand2_1 | load | A (_0696_), B (_0699_) | none | every input switching |
| _1479_ | sg13g2_inv_1 | load | A (_0700_) | none | every input switching |
| _1480_ | sg13g2_nand2_1 | load | A (_0684_), B (_0701_) | none | every input switching |
| _1481_ | sg13g2_nand2_1 | load | A (_0352_) | B=1 | record, state 1 of A for the rising output |
| _1482_ | sg13g2_nand2_1 | load | A (_0703_), B (_0361_) | none | every input switching |
| _1483_ | sg13g2_inv_1 | load | A (result[8]) | none | every input switching |
| _1484_ | sg13g2_inv_1 | load | A (result[5]) | none | every input switching |
| _1485_ | sg13g2_nor4_2 | load | A (result[3]), B (result[2]), C (result[1]), D (result[4]) | none | every input switching |
| _1486_ | sg13g2_nand2_1 | load | A (_0706_), B (_0707_) | none | every input switching |
| _1487_ | sg13g2_nor4_2 | load | A (result[6]), B (result[0]), C (_0708_), D (result[7]) | none | every input switching |
| _1488_ | sg13g2_nand2_1 | load | A (_0705_), B (_0709_) | none | every input switching |
| _1492_ | sg13g2_nor4_2 | load | A (_0375_), B (_0704_), C (_0710_), D (_0714_) | none | every input switching |
| _1493_ | sg13g2_nand2_1 | load | A (_0346_), B (_0715_) | none | every input switching |
| _1494_ | sg13g2_nor4_2 | load | A (_0246_), B (_0282_), C (_0716_), D (result[11]) | none | every input switching |
| _1504_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _1505_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _1506_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _1507_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _1508_ | sg13g2_ebufn_2 | load | A (result[4]) | TE_B=0 | record, state 1 of A for the rising output |
| _1509_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1510_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _1511_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _1512_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _1513_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _1514_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _1515_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _1516_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _1517_ | sg13g2_ebufn_2 | load | A (result[15]) | TE_B=0 | record, state 1 of A for the rising output |
| _1519_ | sg13g2_einvn_8 | load | A (_0346_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[2] v to bus[15] v, 2934.82 ps in OpenSTA and 3018.96 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0747_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 298.38 | 308.66 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0748_ | sg13g2_nand2_1 | B to Y | ^ to v | _0542_ | 483.13 | 561.65 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0805_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 89.61 | 100.39 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0809_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 88.12 | 89.40 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0810_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 124.58 | 125.24 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0815_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 48.18 | 46.96 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0818_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 61.99 | 57.60 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0822_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 42.51 | 43.40 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0825_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 63.93 | 57.04 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0829_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 42.85 | 43.25 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0832_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 76.95 | 68.58 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0836_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 46.10 | 47.86 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0839_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 50.91 | 45.64 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0843_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 49.47 | 46.51 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0846_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 79.31 | 76.64 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0853_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 153.96 | 156.82 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0854_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 77.69 | 81.43 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0855_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 140.84 | 137.93 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0856_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 70.54 | 77.42 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0857_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 138.54 | 136.28 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0858_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 70.46 | 77.38 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0859_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 165.35 | 163.96 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0860_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 68.82 | 81.60 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0861_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 51.02 | 51.65 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0862_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 63.06 | 59.94 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1457_ | sg13g2_nand2_1 | A to Y | v to ^ | _0677_ | 54.54 | 54.56 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1462_ | sg13g2_nand2_1 | A to Y | ^ to v | _0683_ | 50.65 | 47.76 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1463_ | sg13g2_nand2_1 | A to Y | v to ^ | _0684_ | 38.95 | 37.13 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1480_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 49.87 | 42.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1517_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 94.50 | 94.17 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0749_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0757_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0763_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0771_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0777_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0785_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0799_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0807_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0816_ | sg13g2_inv_1 | load | A (_0026_) | none | every input switching |
| _0820_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0827_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0834_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0848_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0864_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0867_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0871_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0873_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0875_ | sg13g2_inv_1 | load | A (_0076_) | none | every input switching |
| _0880_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0905_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0929_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0941_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0944_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0947_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _0972_ | sg13g2_inv_1 | load | A (_0075_) | none | every input switching |
| _1013_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1018_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1024_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1026_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _1031_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1051_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1100_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1124_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1127_ | sg13g2_inv_1 | load | A (_0071_) | none | every input switching |
| _1132_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1146_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1160_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1165_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1170_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0071_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1189_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1201_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1214_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1222_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1227_ | sg13g2_inv_1 | load | A (_0063_) | none | every input switching |
| _1245_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1253_ | sg13g2_a221oi_1 | load | B1 (_0049_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1254_ | sg13g2_inv_1 | load | A (_0060_) | none | every input switching |
| _1255_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1271_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1276_ | sg13g2_inv_1 | load | A (_0049_) | none | every input switching |
| _1294_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1299_ | sg13g2_inv_1 | load | A (_0042_) | none | every input switching |
| _1318_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1323_ | sg13g2_inv_1 | load | A (_0035_) | none | every input switching |
| _1340_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1346_ | sg13g2_xnor2_1 | load | B (_0027_) | A=0 | record, state 1 of B for the rising output |
| _1428_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1436_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1439_ | sg13g2_a221oi_1 | load | A1 (operation[2]) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1460_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1476_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1489_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1490_ | sg13g2_a221oi_1 | load | C1 (_0071_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1491_ | sg13g2_a221oi_1 | load | A1 (_0542_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1496_ | sg13g2_a221oi_1 | load | A1 (_0542_), B1 (_0677_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0750_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0751_ | sg13g2_nand2_1 | load | A (_0563_) | B=1 | record, state 1 of A for the rising output |
| _0752_ | sg13g2_inv_1 | load | A (_0574_) | none | every input switching |
| _0754_ | sg13g2_nand2_1 | load | A (_0553_) | B=1 | record, state 1 of A for the rising output |
| _0755_ | sg13g2_inv_1 | load | A (_0606_) | none | every input switching |
| _0759_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0760_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _0761_ | sg13g2_inv_1 | load | A (_0639_) | none | every input switching |
| _0764_ | sg13g2_inv_1 | load | A (_0702_) | none | every input switching |
| _0765_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0766_ | sg13g2_inv_1 | load | A (_0723_) | none | every input switching |
| _0768_ | sg13g2_nand2_1 | load | A (_0702_) | B=1 | record, state 1 of A for the rising output |
| _0769_ | sg13g2_inv_1 | load | A (_0728_) | none | every input switching |
| _0773_ | sg13g2_nand2_1 | load | A (_0731_) | B=1 | record, state 1 of A for the rising output |
| _0774_ | sg13g2_inv_1 | load | A (_0733_) | none | every input switching |
| _0775_ | sg13g2_inv_1 | load | A (_0731_) | none | every input switching |
| _0778_ | sg13g2_inv_1 | load | A (_0737_) | none | every input switching |
| _0779_ | sg13g2_nand2_1 | load | A (_0738_) | B=1 | record, state 1 of A for the rising output |
| _0780_ | sg13g2_inv_1 | load | A (_0739_) | none | every input switching |
| _0782_ | sg13g2_nand2_1 | load | A (_0737_) | B=1 | record, state 1 of A for the rising output |
| _0783_ | sg13g2_inv_1 | load | A (_0742_) | none | every input switching |
| _0787_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0788_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _0791_ | sg13g2_inv_1 | load | A (_0007_) | none | every input switching |
| _0792_ | sg13g2_inv_1 | load | A (_0002_) | none | every input switching |
| _0793_ | sg13g2_nand2_1 | load | A (_0008_) | B=1 | record, state 1 of A for the rising output |
| _0794_ | sg13g2_inv_1 | load | A (_0010_) | none | every input switching |
| _0796_ | sg13g2_nand2_1 | load | A (_0007_) | B=1 | record, state 1 of A for the rising output |
| _0797_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0801_ | sg13g2_nand2_1 | load | A (_0016_) | B=1 | record, state 1 of A for the rising output |
| _0802_ | sg13g2_inv_1 | load | A (_0018_) | none | every input switching |
| _0803_ | sg13g2_inv_1 | load | A (_0016_) | none | every input switching |
| _0808_ | sg13g2_inv_1 | load | A (_0024_) | none | every input switching |
| _0812_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0814_ | sg13g2_nand2_1 | load | A (_0029_) | B=1 | record, state 1 of A for the rising output |
| _0817_ | sg13g2_nand2_1 | load | A (_0033_) | B=1 | record, state 1 of A for the rising output |
| _0821_ | sg13g2_xnor2_1 | load | B (_0037_) | A=0 | record, state 1 of B for the rising output |
| _0823_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _0824_ | sg13g2_nand2_1 | load | A (_0040_) | B=1 | record, state 1 of A for the rising output |
| _0828_ | sg13g2_xnor2_1 | load | B (_0044_) | A=0 | record, state 1 of B for the rising output |
| _0830_ | sg13g2_inv_1 | load | A (_0044_) | none | every input switching |
| _0831_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0835_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0838_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0842_ | sg13g2_xnor2_1 | load | B (_0058_) | A=0 | record, state 1 of B for the rising output |
| _0844_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0845_ | sg13g2_nand2_1 | load | A (_0061_) | B=1 | record, state 1 of A for the rising output |
| _0849_ | sg13g2_xnor2_1 | load | B (_0065_) | A=0 | record, state 1 of B for the rising output |
| _0850_ | sg13g2_inv_1 | load | A (_0065_) | none | every input switching |
| _0851_ | sg13g2_nand2_1 | load | A (_0067_) | B=1 | record, state 1 of A for the rising output |
| _0852_ | sg13g2_inv_1 | load | A (_0068_) | none | every input switching |
| _0866_ | sg13g2_nand2_1 | load | A (_0081_) | B=1 | record, state 1 of A for the rising output |
| _0868_ | sg13g2_inv_1 | load | A (_0081_) | none | every input switching |
| _0869_ | sg13g2_nand2_1 | load | A (_0085_) | B=1 | record, state 1 of A for the rising output |
| _0870_ | sg13g2_nand2_1 | load | A (_0084_), B (_0086_) | none | every input switching |
| _0872_ | sg13g2_inv_1 | load | A (_0087_) | none | every input switching |
| _0874_ | sg13g2_inv_1 | load | A (_0089_) | none | every input switching |
| _0876_ | sg13g2_nand2_1 | load | A (_0091_), B (_0660_) | none | every input switching |
| _0877_ | sg13g2_nand2_1 | load | A (_0574_), B (_0606_) | none | every input switching |
| _0878_ | sg13g2_nand2_1 | load | A (_0092_), B (_0093_) | none | every input switching |
| _0879_ | sg13g2_nand2_1 | load | A (_0090_), B (_0094_) | none | every input switching |
| _0930_ | sg13g2_inv_1 | load | A (_0145_) | none | every input switching |
| _0945_ | sg13g2_inv_1 | load | A (_0160_) | none | every input switching |
| _0946_ | sg13g2_nand2_1 | load | A (_0161_) | B=1 | record, state 1 of A for the rising output |
| _0948_ | sg13g2_inv_1 | load | A (_0163_) | none | every input switching |
| _0949_ | sg13g2_nand2_1 | load | A (_0162_), B (_0164_) | none | every input switching |
| _0950_ | sg13g2_a221oi_1 | load | A1 (_0146_), B2 (_0157_), C1 (_0165_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _0951_ | sg13g2_inv_1 | load | A (_0166_) | none | every input switching |
| _0952_ | sg13g2_a221oi_1 | load | A1 (_0096_), B1 (_0121_), C1 (_0167_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0953_ | sg13g2_nand2_1 | load | A (_0095_), B (_0168_) | none | every input switching |
| _0971_ | sg13g2_xnor2_1 | load | B (_0639_) | A=0 | record, state 1 of B for the rising output |
| _0973_ | sg13g2_nand2_1 | load | A (_0187_), B (_0723_) | none | every input switching |
| _0974_ | sg13g2_xnor2_1 | load | A (_0186_), B (_0188_) | none | every input switching |
| _0999_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1009_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1014_ | sg13g2_inv_1 | load | A (_0228_) | none | every input switching |
| _1019_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0233_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1020_ | sg13g2_nand2_1 | load | A (_0224_), B (_0234_) | none | every input switching |
| _1021_ | sg13g2_inv_1 | load | A (_0235_) | none | every input switching |
| _1022_ | sg13g2_nand2_1 | load | A (_0214_), B (_0236_) | none | every input switching |
| _1023_ | sg13g2_a221oi_1 | load | A1 (_0121_), B1 (_0189_), B2 (_0088_), C1 (_0237_) | A2=1 | record, state 1 of A1 for the rising output |
| _1025_ | sg13g2_inv_1 | load | A (_0239_) | none | every input switching |
| _1027_ | sg13g2_nand2_1 | load | A (_0241_), B (_0739_) | none | every input switching |
| _1028_ | sg13g2_nand2_1 | load | A (_0735_) | B=1 | record, state 1 of A for the rising output |
| _1029_ | sg13g2_inv_1 | load | A (_0243_) | none | every input switching |
| _1030_ | sg13g2_a221oi_1 | load | A1 (_0723_), A2 (_0728_), B1 (_0242_), B2 (_0733_), C1 (_0244_) | none | every input switching |
| _1032_ | sg13g2_inv_1 | load | A (_0246_) | none | every input switching |
| _1052_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0266_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1053_ | sg13g2_inv_1 | load | A (_0267_) | none | every input switching |
| _1054_ | sg13g2_a221oi_1 | load | A2 (_0157_), B2 (_0121_), C1 (_0268_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _1064_ | sg13g2_inv_1 | load | A (_0096_) | none | every input switching |
| _1065_ | sg13g2_a221oi_1 | load | C1 (_0279_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1066_ | sg13g2_inv_1 | load | A (_0280_) | none | every input switching |
| _1067_ | sg13g2_nand2_1 | load | A (_0269_), B (_0281_) | none | every input switching |
| _1068_ | sg13g2_inv_1 | load | A (_0282_) | none | every input switching |
| _1069_ | sg13g2_nand2_1 | load | A (_0247_), B (_0283_) | none | every input switching |
| _1070_ | sg13g2_nand2_1 | load | A (_0243_), B (_0733_) | none | every input switching |
| _1071_ | sg13g2_xnor2_1 | load | A (_0284_), B (_0242_) | none | every input switching |
| _1072_ | sg13g2_nand2_1 | load | A (_0285_), B (_0088_) | none | every input switching |
| _1095_ | sg13g2_nand2_1 | load | B (_0121_) | A=1 | record, state 1 of B for the rising output |
| _1101_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0314_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1102_ | sg13g2_nand2_1 | load | A (_0309_), B (_0315_) | none | every input switching |
| _1103_ | sg13g2_a221oi_1 | load | A1 (_0096_), B1 (_0157_), C1 (_0316_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1104_ | sg13g2_nand2_1 | load | A (_0286_), B (_0317_) | none | every input switching |
| _1112_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1113_ | sg13g2_inv_1 | load | A (_0325_) | none | every input switching |
| _1117_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1118_ | sg13g2_inv_1 | load | A (_0330_) | none | every input switching |
| _1121_ | sg13g2_nand2_1 | load | B (_0121_) | A=1 | record, state 1 of B for the rising output |
| _1125_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0337_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1126_ | sg13g2_nand2_1 | load | A (_0334_), B (_0338_) | none | every input switching |
| _1128_ | sg13g2_nand2_1 | load | A (_0340_), B (_0010_) | none | every input switching |
| _1129_ | sg13g2_nand2_1 | load | A (_0341_), B (_0004_) | none | every input switching |
| _1130_ | sg13g2_inv_1 | load | A (_0342_) | none | every input switching |
| _1131_ | sg13g2_a221oi_1 | load | A2 (_0009_), B1 (_0739_), B2 (_0742_), C1 (_0343_) | A1=1 | record, state 1 of A2 for the rising output |
| _1133_ | sg13g2_nor4_2 | load | A (_0326_), B (_0331_), C (_0339_), D (_0345_) | none | every input switching |
| _1138_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1139_ | sg13g2_inv_1 | load | A (_0351_) | none | every input switching |
| _1140_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _1141_ | sg13g2_nand2_1 | load | A (_0353_), B (_0004_) | none | every input switching |
| _1142_ | sg13g2_xnor2_1 | load | A (_0354_), B (_0341_) | none | every input switching |
| _1147_ | sg13g2_nor4_2 | load | C (_0359_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1148_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0360_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1149_ | sg13g2_inv_1 | load | A (_0361_) | none | every input switching |
| _1150_ | sg13g2_a221oi_1 | load | A2 (_0352_), B1 (_0355_), B2 (_0088_), C1 (_0362_) | A1=1 | record, state 1 of A2 for the rising output |
| _1158_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1161_ | sg13g2_inv_1 | load | A (_0373_) | none | every input switching |
| _1162_ | sg13g2_nand2_1 | load | A (_0371_), B (_0374_) | none | every input switching |
| _1163_ | sg13g2_inv_1 | load | A (_0375_) | none | every input switching |
| _1164_ | sg13g2_nand2_1 | load | A (_0363_), B (_0376_) | none | every input switching |
| _1166_ | sg13g2_nand2_1 | load | A (_0377_), B (_0068_) | none | every input switching |
| _1167_ | sg13g2_nand2_1 | load | A (_0020_) | B=1 | record, state 1 of A for the rising output |
| _1168_ | sg13g2_inv_1 | load | A (_0379_) | none | every input switching |
| _1169_ | sg13g2_a221oi_1 | load | A1 (_0010_), A2 (_0013_), B1 (_0378_), B2 (_0018_), C1 (_0380_) | none | every input switching |
| _1171_ | sg13g2_inv_1 | load | A (_0382_) | none | every input switching |
| _1181_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1182_ | sg13g2_inv_1 | load | A (_0393_) | none | every input switching |
| _1190_ | sg13g2_inv_1 | load | A (_0401_) | none | every input switching |
| _1191_ | sg13g2_nand2_1 | load | A (_0161_) | B=1 | record, state 1 of A for the rising output |
| _1192_ | sg13g2_nand2_1 | load | A (_0402_), B (_0403_) | none | every input switching |
| _1193_ | sg13g2_a221oi_1 | load | A1 (_0121_), B1 (_0229_), C1 (_0404_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1194_ | sg13g2_inv_1 | load | A (_0405_) | none | every input switching |
| _1195_ | sg13g2_a221oi_1 | load | A1 (_0157_), B1 (_0394_), C1 (_0406_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1196_ | sg13g2_nand2_1 | load | A (_0383_), B (_0407_) | none | every input switching |
| _1197_ | sg13g2_nand2_1 | load | A (_0379_), B (_0018_) | none | every input switching |
| _1198_ | sg13g2_xnor2_1 | load | A (_0408_), B (_0378_) | none | every input switching |
| _1199_ | sg13g2_nand2_1 | load | A (_0409_), B (_0088_) | none | every input switching |
| _1205_ | sg13g2_inv_1 | load | A (_0359_) | none | every input switching |
| _1206_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1215_ | sg13g2_inv_1 | load | A (_0425_) | none | every input switching |
| _1216_ | sg13g2_nand2_1 | load | B (_0426_) | A=1 | record, state 1 of B for the rising output |
| _1217_ | sg13g2_nand2_1 | load | A (_0417_), B (_0427_) | none | every input switching |
| _1223_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0433_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1224_ | sg13g2_inv_1 | load | A (_0434_) | none | every input switching |
| _1225_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0428_), C1 (_0435_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1226_ | sg13g2_nand2_1 | load | A (_0410_), B (_0436_) | none | every input switching |
| _1228_ | sg13g2_xnor2_1 | load | A (_0066_), B (_0437_) | none | every input switching |
| _1229_ | sg13g2_nand2_1 | load | A (_0438_), B (_0088_) | none | every input switching |
| _1237_ | sg13g2_nand2_1 | load | B (_0426_) | A=1 | record, state 1 of B for the rising output |
| _1238_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1239_ | sg13g2_nand2_1 | load | A (_0447_), B (_0448_) | none | every input switching |
| _1246_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0455_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1247_ | sg13g2_inv_1 | load | A (_0456_) | none | every input switching |
| _1248_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0449_), C1 (_0457_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1249_ | sg13g2_nand2_1 | load | A (_0439_), B (_0458_) | none | every input switching |
| _1251_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _1252_ | sg13g2_inv_1 | load | A (_0055_) | none | every input switching |
| _1256_ | sg13g2_inv_1 | load | A (_0464_) | none | every input switching |
| _1264_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1265_ | sg13g2_inv_1 | load | A (_0473_) | none | every input switching |
| _1268_ | sg13g2_nand2_1 | load | B (_0412_) | A=1 | record, state 1 of B for the rising output |
| _1272_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0480_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1273_ | sg13g2_nand2_1 | load | A (_0477_), B (_0481_) | none | every input switching |
| _1274_ | sg13g2_a221oi_1 | load | A1 (_0096_), B1 (_0474_), C1 (_0482_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1275_ | sg13g2_nand2_1 | load | A (_0465_), B (_0483_) | none | every input switching |
| _1277_ | sg13g2_xnor2_1 | load | A (_0052_), B (_0484_) | none | every input switching |
| _1278_ | sg13g2_nand2_1 | load | A (_0485_), B (_0088_) | none | every input switching |
| _1286_ | sg13g2_nand2_1 | load | B (_0426_) | A=1 | record, state 1 of B for the rising output |
| _1287_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1288_ | sg13g2_nand2_1 | load | A (_0495_), B (_0496_) | none | every input switching |
| _1295_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0504_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1296_ | sg13g2_inv_1 | load | A (_0505_) | none | every input switching |
| _1297_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0497_), C1 (_0506_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1298_ | sg13g2_nand2_1 | load | A (_0486_), B (_0507_) | none | every input switching |
| _1300_ | sg13g2_xnor2_1 | load | A (_0045_), B (_0508_) | none | every input switching |
| _1301_ | sg13g2_nand2_1 | load | A (_0509_), B (_0088_) | none | every input switching |
| _1308_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1309_ | sg13g2_inv_1 | load | A (_0518_) | none | every input switching |
| _1312_ | sg13g2_nand2_1 | load | B (_0096_) | A=1 | record, state 1 of B for the rising output |
| _1319_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0146_), C1 (_0529_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1320_ | sg13g2_nand2_1 | load | A (_0523_), B (_0530_) | none | every input switching |
| _1321_ | sg13g2_a221oi_1 | load | A2 (_0412_), B1 (_0519_), C1 (_0531_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1322_ | sg13g2_nand2_1 | load | A (_0511_), B (_0533_) | none | every input switching |
| _1324_ | sg13g2_xnor2_1 | load | A (_0038_), B (_0534_) | none | every input switching |
| _1325_ | sg13g2_nand2_1 | load | A (_0535_), B (_0088_) | none | every input switching |
| _1332_ | sg13g2_inv_1 | load | A (_0157_) | none | every input switching |
| _1333_ | sg13g2_a221oi_1 | load | C1 (_0544_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1334_ | sg13g2_inv_1 | load | A (_0545_) | none | every input switching |
| _1341_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0552_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1342_ | sg13g2_nand2_1 | load | A (_0546_), B (_0554_) | none | every input switching |
| _1343_ | sg13g2_a221oi_1 | load | A1 (_0096_), B2 (_0412_), C1 (_0555_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1344_ | sg13g2_nand2_1 | load | A (_0536_), B (_0556_) | none | every input switching |
| _1345_ | sg13g2_inv_1 | load | A (_0031_) | none | every input switching |
| _1347_ | sg13g2_nand2_1 | load | A (_0558_), B (_0088_) | none | every input switching |
| _1351_ | sg13g2_nand2_1 | load | B (_0157_) | A=1 | record, state 1 of B for the rising output |
| _1352_ | sg13g2_inv_1 | load | A (_0564_) | none | every input switching |
| _1359_ | sg13g2_nand2_1 | load | B (_0412_) | A=1 | record, state 1 of B for the rising output |
| _1364_ | sg13g2_nor4_2 | load | C (_0359_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1365_ | sg13g2_a221oi_1 | load | A1 (_0146_), B1 (_0161_), C1 (_0578_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1366_ | sg13g2_nand2_1 | load | A (_0572_), B (_0579_) | none | every input switching |
| _1367_ | sg13g2_a221oi_1 | load | A1 (_0229_), B1 (_0565_), C1 (_0580_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1368_ | sg13g2_nand2_1 | load | A (_0559_), B (_0581_) | none | every input switching |
| _1429_ | sg13g2_inv_1 | load | A (_0646_) | none | every input switching |
| _1430_ | sg13g2_nand2_1 | load | B (_0647_) | A=1 | record, state 1 of B for the rising output |
| _1435_ | sg13g2_nand2_1 | load | A (_0161_) | B=1 | record, state 1 of A for the rising output |
| _1437_ | sg13g2_inv_1 | load | A (_0655_) | none | every input switching |
| _1438_ | sg13g2_nand2_1 | load | A (_0654_), B (_0656_) | none | every input switching |
| _1440_ | sg13g2_inv_1 | load | A (_0658_) | none | every input switching |
| _1441_ | sg13g2_a221oi_1 | load | A1 (_0239_), B2 (_0412_), C1 (_0659_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1451_ | sg13g2_a221oi_1 | load | C1 (_0544_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1452_ | sg13g2_inv_1 | load | A (_0672_) | none | every input switching |
| _1453_ | sg13g2_nand2_1 | load | A (_0661_), B (_0673_) | none | every input switching |
| _1454_ | sg13g2_nand2_1 | load | A (_0648_), B (_0674_) | none | every input switching |
| _1455_ | sg13g2_inv_1 | load | A (_0675_) | none | every input switching |
| _1456_ | sg13g2_nand2_1 | load | A (_0086_), B (_0083_) | none | every input switching |
| _1458_ | sg13g2_inv_1 | load | A (_0086_) | none | every input switching |
| _1459_ | sg13g2_inv_1 | load | A (_0083_) | none | every input switching |
| _1461_ | sg13g2_inv_1 | load | A (_0680_) | none | every input switching |
| _1472_ | sg13g2_nand2_1 | load | B (_0121_) | A=1 | record, state 1 of B for the rising output |
| _1473_ | sg13g2_inv_1 | load | A (_0694_) | none | every input switching |
| _1474_ | sg13g2_a221oi_1 | load | A1 (_0157_), B2 (_0096_), C1 (_0695_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1477_ | sg13g2_a221oi_1 | load | A1 (_0161_), B1 (_0229_), C1 (_0698_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1478_ | sg13g2_nand2_1 | load | A (_0696_), B (_0699_) | none | every input switching |
| _1479_ | sg13g2_inv_1 | load | A (_0700_) | none | every input switching |
| _1481_ | sg13g2_nand2_1 | load | A (_0352_) | B=1 | record, state 1 of A for the rising output |
| _1482_ | sg13g2_nand2_1 | load | A (_0703_), B (_0361_) | none | every input switching |
| _1483_ | sg13g2_inv_1 | load | A (result[8]) | none | every input switching |
| _1484_ | sg13g2_inv_1 | load | A (result[5]) | none | every input switching |
| _1485_ | sg13g2_nor4_2 | load | A (result[3]), B (result[2]), C (result[1]), D (result[4]) | none | every input switching |
| _1486_ | sg13g2_nand2_1 | load | A (_0706_), B (_0707_) | none | every input switching |
| _1487_ | sg13g2_nor4_2 | load | A (result[6]), B (result[0]), C (_0708_), D (result[7]) | none | every input switching |
| _1488_ | sg13g2_nand2_1 | load | A (_0705_), B (_0709_) | none | every input switching |
| _1492_ | sg13g2_nor4_2 | load | A (_0375_), B (_0704_), C (_0710_), D (_0714_) | none | every input switching |
| _1493_ | sg13g2_nand2_1 | load | A (_0346_), B (_0715_) | none | every input switching |
| _1494_ | sg13g2_nor4_2 | load | A (_0246_), B (_0282_), C (_0716_), D (result[11]) | none | every input switching |
| _1495_ | sg13g2_nand2_1 | load | A (_0238_), B (_0717_) | none | every input switching |
| _1497_ | sg13g2_nor4_2 | load | A (_0700_), B (_0718_), C (result[14]), D (_0719_) | none | every input switching |
| _1504_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _1505_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _1506_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _1507_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _1508_ | sg13g2_ebufn_2 | load | A (result[4]) | TE_B=0 | record, state 1 of A for the rising output |
| _1509_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1510_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _1511_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _1512_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _1513_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _1514_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _1515_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _1516_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _1518_ | sg13g2_einvn_8 | load | A (_0238_) | TE_B=0 | record, state 1 of A for the rising output |
| _1519_ | sg13g2_einvn_8 | load | A (_0346_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 2.94267 ns: stage 27 (_1496_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0542_, so the path reconverges and the input cannot be held at a DC level

## Runs

- OpenSTA: `env LIBRARY='build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib' NETLIST='build/map/release/slow_1p35V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p35V_125C/sta.log.
- ngspice, operation[2] v to zero ^: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p35V_125C.
