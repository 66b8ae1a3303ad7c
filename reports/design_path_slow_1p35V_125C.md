<!-- Copied by make reports from build/reports/release/design_path_slow_1p35V_125C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p35V_125C/alu16/mapped.v (module alu16, 785 cells) with the library build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input follows the library's driver waveform (build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib, normalized_driver_waveform) at 161.00 ps per rail-to-rail ramp, so that the set transition lies between the slew thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 30 | 3.0531 | 3.1605 | -3.40% | pass |
| fall | operation[2] v to bus[15] v | 30 | 3.0220 | 3.1249 | -3.29% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 3053.05 ps in OpenSTA and 3160.49 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0756_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 327.79 | 341.69 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0757_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 523.02 | 612.24 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0814_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 91.80 | 104.21 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0818_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 89.34 | 89.33 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0819_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0027_ | 107.62 | 103.04 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0824_ | sg13g2_nand2_1 | A to Y | ^ to v | _0032_ | 79.16 | 85.22 | B=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _0827_ | sg13g2_nand2_1 | A to Y | v to ^ | _0035_ | 69.06 | 66.28 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0831_ | sg13g2_nand2_1 | A to Y | ^ to v | _0039_ | 54.18 | 55.13 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0834_ | sg13g2_nand2_1 | A to Y | v to ^ | _0042_ | 42.05 | 39.07 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0838_ | sg13g2_nand2_1 | A to Y | ^ to v | _0046_ | 62.18 | 55.92 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0841_ | sg13g2_nand2_1 | A to Y | v to ^ | _0049_ | 55.81 | 54.14 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0845_ | sg13g2_nand2_1 | A to Y | ^ to v | _0053_ | 51.74 | 47.66 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0848_ | sg13g2_nand2_1 | A to Y | v to ^ | _0056_ | 51.90 | 46.49 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0852_ | sg13g2_nand2_1 | A to Y | ^ to v | _0060_ | 51.87 | 49.17 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0855_ | sg13g2_nand2_1 | A to Y | v to ^ | _0063_ | 62.62 | 55.94 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0862_ | sg13g2_a221oi_1 | B1 to Y | ^ to v | _0070_ | 83.10 | 84.42 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 3 for the falling output |
| 17 | _0863_ | sg13g2_nor4_2 | D to Y | v to ^ | _0071_ | 160.42 | 149.61 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 18 | _0864_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0072_ | 78.78 | 94.80 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 19 | _0865_ | sg13g2_nor4_2 | D to Y | v to ^ | _0073_ | 142.82 | 139.95 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 20 | _0866_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0074_ | 74.99 | 85.69 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 21 | _0867_ | sg13g2_nor4_2 | D to Y | v to ^ | _0075_ | 160.42 | 153.98 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 22 | _0868_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0076_ | 92.75 | 110.82 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 23 | _0869_ | sg13g2_nor4_2 | D to Y | v to ^ | _0077_ | 128.05 | 128.58 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 24 | _0870_ | sg13g2_inv_1 | A to Y | ^ to v | _0078_ | 64.93 | 73.72 | none | record, combinational state 1 of 1 for the falling output |
| 25 | _0871_ | sg13g2_nand2_1 | A to Y | v to ^ | _0079_ | 53.60 | 55.44 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _1474_ | sg13g2_nand2_1 | A to Y | ^ to v | _0687_ | 66.95 | 59.19 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1479_ | sg13g2_nand2_1 | A to Y | v to ^ | _0693_ | 43.32 | 42.11 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _1480_ | sg13g2_nand2_1 | A to Y | ^ to v | _0694_ | 47.13 | 43.92 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _1495_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 39.59 | 35.96 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _1533_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 96.05 | 96.77 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0758_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0766_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0772_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0780_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0786_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0794_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0799_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0808_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0816_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0820_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0825_ | sg13g2_inv_1 | load | A (_0026_) | none | every input switching |
| _0829_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0836_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0843_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0850_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0857_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0873_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0876_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0880_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0882_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0884_ | sg13g2_inv_1 | load | A (_0076_) | none | every input switching |
| _0915_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0917_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0941_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0953_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0956_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0959_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1021_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1026_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1029_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1032_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1033_ | sg13g2_inv_1 | load | A (_0075_) | none | every input switching |
| _1039_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1041_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _1046_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1078_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1116_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1140_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1143_ | sg13g2_inv_1 | load | A (_0071_) | none | every input switching |
| _1148_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1161_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1175_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1180_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1185_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0071_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1202_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1214_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1227_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1235_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1240_ | sg13g2_inv_1 | load | A (_0063_) | none | every input switching |
| _1258_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1265_ | sg13g2_inv_1 | load | A (_0056_) | none | every input switching |
| _1269_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1271_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1296_ | sg13g2_inv_1 | load | A (_0046_) | none | every input switching |
| _1299_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1323_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1324_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1336_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1341_ | sg13g2_inv_1 | load | A (_0035_) | none | every input switching |
| _1357_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1362_ | sg13g2_inv_1 | load | A (_0027_) | none | every input switching |
| _1364_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1365_ | sg13g2_nand2_1 | load | B (_0032_) | A=1 | record, state 1 of B for the rising output |
| _1375_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1447_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1477_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1482_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1499_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1500_ | sg13g2_a221oi_1 | load | C1 (_0071_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1501_ | sg13g2_a221oi_1 | load | A1 (_0543_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1513_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0687_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0759_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0760_ | sg13g2_nand2_1 | load | A (_0564_) | B=1 | record, state 1 of A for the rising output |
| _0761_ | sg13g2_inv_1 | load | A (_0574_) | none | every input switching |
| _0763_ | sg13g2_nand2_1 | load | A (_0553_) | B=1 | record, state 1 of A for the rising output |
| _0764_ | sg13g2_inv_1 | load | A (_0606_) | none | every input switching |
| _0768_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0769_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _0770_ | sg13g2_inv_1 | load | A (_0639_) | none | every input switching |
| _0773_ | sg13g2_inv_1 | load | A (_0703_) | none | every input switching |
| _0774_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0775_ | sg13g2_inv_1 | load | A (_0724_) | none | every input switching |
| _0777_ | sg13g2_nand2_1 | load | A (_0703_) | B=1 | record, state 1 of A for the rising output |
| _0778_ | sg13g2_inv_1 | load | A (_0737_) | none | every input switching |
| _0782_ | sg13g2_nand2_1 | load | A (_0740_) | B=1 | record, state 1 of A for the rising output |
| _0783_ | sg13g2_inv_1 | load | A (_0742_) | none | every input switching |
| _0784_ | sg13g2_inv_1 | load | A (_0740_) | none | every input switching |
| _0787_ | sg13g2_inv_1 | load | A (_0746_) | none | every input switching |
| _0788_ | sg13g2_nand2_1 | load | A (_0747_) | B=1 | record, state 1 of A for the rising output |
| _0789_ | sg13g2_inv_1 | load | A (_0748_) | none | every input switching |
| _0791_ | sg13g2_nand2_1 | load | A (_0746_) | B=1 | record, state 1 of A for the rising output |
| _0792_ | sg13g2_inv_1 | load | A (_0751_) | none | every input switching |
| _0796_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0797_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _0800_ | sg13g2_inv_1 | load | A (_0007_) | none | every input switching |
| _0801_ | sg13g2_inv_1 | load | A (_0002_) | none | every input switching |
| _0802_ | sg13g2_nand2_1 | load | A (_0008_) | B=1 | record, state 1 of A for the rising output |
| _0803_ | sg13g2_inv_1 | load | A (_0010_) | none | every input switching |
| _0805_ | sg13g2_nand2_1 | load | A (_0007_) | B=1 | record, state 1 of A for the rising output |
| _0806_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0810_ | sg13g2_nand2_1 | load | A (_0016_) | B=1 | record, state 1 of A for the rising output |
| _0811_ | sg13g2_inv_1 | load | A (_0018_) | none | every input switching |
| _0812_ | sg13g2_inv_1 | load | A (_0016_) | none | every input switching |
| _0817_ | sg13g2_inv_1 | load | A (_0024_) | none | every input switching |
| _0821_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0823_ | sg13g2_nand2_1 | load | A (_0029_) | B=1 | record, state 1 of A for the rising output |
| _0826_ | sg13g2_nand2_1 | load | A (_0033_) | B=1 | record, state 1 of A for the rising output |
| _0830_ | sg13g2_xnor2_1 | load | B (_0037_) | A=0 | record, state 1 of B for the rising output |
| _0832_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _0833_ | sg13g2_nand2_1 | load | A (_0040_) | B=1 | record, state 1 of A for the rising output |
| _0837_ | sg13g2_xnor2_1 | load | B (_0044_) | A=0 | record, state 1 of B for the rising output |
| _0839_ | sg13g2_inv_1 | load | A (_0044_) | none | every input switching |
| _0840_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0844_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0846_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0847_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0851_ | sg13g2_xnor2_1 | load | B (_0058_) | A=0 | record, state 1 of B for the rising output |
| _0853_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0854_ | sg13g2_nand2_1 | load | A (_0061_) | B=1 | record, state 1 of A for the rising output |
| _0858_ | sg13g2_xnor2_1 | load | B (_0065_) | A=0 | record, state 1 of B for the rising output |
| _0859_ | sg13g2_inv_1 | load | A (_0065_) | none | every input switching |
| _0860_ | sg13g2_nand2_1 | load | A (_0067_) | B=1 | record, state 1 of A for the rising output |
| _0861_ | sg13g2_inv_1 | load | A (_0068_) | none | every input switching |
| _0875_ | sg13g2_nand2_1 | load | A (_0081_) | B=1 | record, state 1 of A for the rising output |
| _0877_ | sg13g2_inv_1 | load | A (_0081_) | none | every input switching |
| _0878_ | sg13g2_nand2_1 | load | A (_0085_) | B=1 | record, state 1 of A for the rising output |
| _0879_ | sg13g2_nand2_1 | load | A (_0084_), B (_0086_) | none | every input switching |
| _0881_ | sg13g2_inv_1 | load | A (_0087_) | none | every input switching |
| _0883_ | sg13g2_inv_1 | load | A (_0089_) | none | every input switching |
| _0885_ | sg13g2_nand2_1 | load | A (_0091_), B (_0660_) | none | every input switching |
| _0886_ | sg13g2_nand2_1 | load | A (_0574_), B (_0606_) | none | every input switching |
| _0887_ | sg13g2_nand2_1 | load | A (_0092_), B (_0093_) | none | every input switching |
| _0888_ | sg13g2_nand2_1 | load | A (_0090_), B (_0094_) | none | every input switching |
| _0942_ | sg13g2_inv_1 | load | A (_0148_) | none | every input switching |
| _0957_ | sg13g2_inv_1 | load | A (_0163_) | none | every input switching |
| _0958_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _0960_ | sg13g2_inv_1 | load | A (_0166_) | none | every input switching |
| _0961_ | sg13g2_nand2_1 | load | A (_0165_), B (_0167_) | none | every input switching |
| _0962_ | sg13g2_a221oi_1 | load | A1 (_0149_), B2 (_0160_), C1 (_0168_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _0963_ | sg13g2_inv_1 | load | A (_0169_) | none | every input switching |
| _0964_ | sg13g2_a221oi_1 | load | A2 (_0122_), B1 (_0124_), C1 (_0170_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _0965_ | sg13g2_nand2_1 | load | A (_0095_), B (_0171_) | none | every input switching |
| _0987_ | sg13g2_inv_1 | load | A (_0122_) | none | every input switching |
| _0988_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1006_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1007_ | sg13g2_inv_1 | load | A (_0212_) | none | every input switching |
| _1017_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1022_ | sg13g2_inv_1 | load | A (_0227_) | none | every input switching |
| _1027_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0232_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1028_ | sg13g2_nand2_1 | load | A (_0223_), B (_0233_) | none | every input switching |
| _1030_ | sg13g2_inv_1 | load | A (_0235_) | none | every input switching |
| _1031_ | sg13g2_nand2_1 | load | A (_0682_) | B=1 | record, state 1 of A for the rising output |
| _1034_ | sg13g2_nand2_1 | load | A (_0239_), B (_0724_) | none | every input switching |
| _1035_ | sg13g2_nand2_1 | load | A (_0237_), B (_0660_) | none | every input switching |
| _1036_ | sg13g2_inv_1 | load | A (_0241_) | none | every input switching |
| _1037_ | sg13g2_nand2_1 | load | A (_0240_), B (_0242_) | none | every input switching |
| _1038_ | sg13g2_inv_1 | load | A (_0243_) | none | every input switching |
| _1040_ | sg13g2_nor4_2 | load | A (_0194_), B (_0213_), C (_0234_), D (_0245_) | none | every input switching |
| _1042_ | sg13g2_nand2_1 | load | A (_0247_), B (_0748_) | none | every input switching |
| _1043_ | sg13g2_nand2_1 | load | A (_0248_), B (_0742_) | none | every input switching |
| _1044_ | sg13g2_inv_1 | load | A (_0249_) | none | every input switching |
| _1045_ | sg13g2_a221oi_1 | load | A2 (_0744_), B1 (_0724_), B2 (_0737_), C1 (_0250_) | A1=1 | record, state 1 of A2 for the rising output |
| _1047_ | sg13g2_inv_1 | load | A (_0252_) | none | every input switching |
| _1060_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1061_ | sg13g2_inv_1 | load | A (_0266_) | none | every input switching |
| _1073_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1079_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0284_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1080_ | sg13g2_nand2_1 | load | A (_0279_), B (_0285_) | none | every input switching |
| _1081_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0267_), C1 (_0286_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1082_ | sg13g2_nand2_1 | load | A (_0253_), B (_0287_) | none | every input switching |
| _1083_ | sg13g2_xnor2_1 | load | B (_0740_) | A=0 | record, state 1 of B for the rising output |
| _1084_ | sg13g2_xnor2_1 | load | A (_0288_), B (_0248_) | none | every input switching |
| _1085_ | sg13g2_nand2_1 | load | A (_0289_), B (_0088_) | none | every input switching |
| _1099_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1100_ | sg13g2_inv_1 | load | A (_0304_) | none | every input switching |
| _1111_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1117_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0321_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1118_ | sg13g2_nand2_1 | load | A (_0316_), B (_0322_) | none | every input switching |
| _1119_ | sg13g2_a221oi_1 | load | A1 (_0160_), B1 (_0305_), C1 (_0323_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1120_ | sg13g2_nand2_1 | load | A (_0290_), B (_0324_) | none | every input switching |
| _1128_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1129_ | sg13g2_inv_1 | load | A (_0332_) | none | every input switching |
| _1133_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1134_ | sg13g2_inv_1 | load | A (_0337_) | none | every input switching |
| _1137_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1141_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0344_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1142_ | sg13g2_nand2_1 | load | A (_0341_), B (_0345_) | none | every input switching |
| _1144_ | sg13g2_nand2_1 | load | A (_0347_), B (_0010_) | none | every input switching |
| _1145_ | sg13g2_nand2_1 | load | A (_0348_), B (_0004_) | none | every input switching |
| _1146_ | sg13g2_inv_1 | load | A (_0349_) | none | every input switching |
| _1147_ | sg13g2_a221oi_1 | load | A2 (_0009_), B1 (_0748_), B2 (_0751_), C1 (_0350_) | A1=1 | record, state 1 of A2 for the rising output |
| _1149_ | sg13g2_nor4_2 | load | A (_0333_), B (_0338_), C (_0346_), D (_0352_) | none | every input switching |
| _1153_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1154_ | sg13g2_inv_1 | load | A (_0357_) | none | every input switching |
| _1155_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _1156_ | sg13g2_nand2_1 | load | A (_0359_), B (_0004_) | none | every input switching |
| _1157_ | sg13g2_xnor2_1 | load | A (_0360_), B (_0348_) | none | every input switching |
| _1162_ | sg13g2_nor4_2 | load | C (_0365_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1163_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0366_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1164_ | sg13g2_inv_1 | load | A (_0367_) | none | every input switching |
| _1165_ | sg13g2_a221oi_1 | load | A2 (_0358_), B1 (_0361_), B2 (_0088_), C1 (_0368_) | A1=1 | record, state 1 of A2 for the rising output |
| _1173_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1176_ | sg13g2_inv_1 | load | A (_0379_) | none | every input switching |
| _1177_ | sg13g2_nand2_1 | load | A (_0377_), B (_0380_) | none | every input switching |
| _1178_ | sg13g2_inv_1 | load | A (_0381_) | none | every input switching |
| _1179_ | sg13g2_nand2_1 | load | A (_0369_), B (_0382_) | none | every input switching |
| _1181_ | sg13g2_nand2_1 | load | A (_0383_), B (_0068_) | none | every input switching |
| _1182_ | sg13g2_nand2_1 | load | A (_0020_) | B=1 | record, state 1 of A for the rising output |
| _1183_ | sg13g2_inv_1 | load | A (_0385_) | none | every input switching |
| _1184_ | sg13g2_a221oi_1 | load | A1 (_0010_), A2 (_0013_), B1 (_0384_), B2 (_0018_), C1 (_0386_) | none | every input switching |
| _1186_ | sg13g2_inv_1 | load | A (_0388_) | none | every input switching |
| _1203_ | sg13g2_inv_1 | load | A (_0405_) | none | every input switching |
| _1204_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1205_ | sg13g2_nand2_1 | load | A (_0406_), B (_0407_) | none | every input switching |
| _1206_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0228_), C1 (_0408_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1207_ | sg13g2_inv_1 | load | A (_0409_) | none | every input switching |
| _1208_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0160_), C1 (_0410_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1209_ | sg13g2_nand2_1 | load | A (_0389_), B (_0411_) | none | every input switching |
| _1210_ | sg13g2_nand2_1 | load | A (_0385_), B (_0018_) | none | every input switching |
| _1211_ | sg13g2_xnor2_1 | load | A (_0412_), B (_0384_) | none | every input switching |
| _1212_ | sg13g2_nand2_1 | load | A (_0413_), B (_0088_) | none | every input switching |
| _1218_ | sg13g2_inv_1 | load | A (_0365_) | none | every input switching |
| _1219_ | sg13g2_nand2_1 | load | B (_0420_) | A=1 | record, state 1 of B for the rising output |
| _1228_ | sg13g2_inv_1 | load | A (_0429_) | none | every input switching |
| _1229_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1230_ | sg13g2_nand2_1 | load | A (_0421_), B (_0431_) | none | every input switching |
| _1236_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0437_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1237_ | sg13g2_inv_1 | load | A (_0438_) | none | every input switching |
| _1238_ | sg13g2_a221oi_1 | load | A2 (_0416_), B1 (_0432_), C1 (_0439_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1239_ | sg13g2_nand2_1 | load | A (_0414_), B (_0440_) | none | every input switching |
| _1241_ | sg13g2_xnor2_1 | load | A (_0066_), B (_0441_) | none | every input switching |
| _1242_ | sg13g2_nand2_1 | load | A (_0442_), B (_0088_) | none | every input switching |
| _1250_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1251_ | sg13g2_nand2_1 | load | B (_0420_) | A=1 | record, state 1 of B for the rising output |
| _1252_ | sg13g2_nand2_1 | load | A (_0451_), B (_0452_) | none | every input switching |
| _1259_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0459_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1260_ | sg13g2_inv_1 | load | A (_0460_) | none | every input switching |
| _1261_ | sg13g2_a221oi_1 | load | A2 (_0416_), B1 (_0453_), C1 (_0461_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1262_ | sg13g2_nand2_1 | load | A (_0443_), B (_0462_) | none | every input switching |
| _1266_ | sg13g2_xnor2_1 | load | A (_0059_), B (_0465_) | none | every input switching |
| _1270_ | sg13g2_inv_1 | load | A (_0469_) | none | every input switching |
| _1272_ | sg13g2_inv_1 | load | A (_0471_) | none | every input switching |
| _1273_ | sg13g2_nand2_1 | load | A (_0470_), B (_0472_) | none | every input switching |
| _1274_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0466_), B2 (_0088_), C1 (_0473_) | A2=1 | record, state 1 of A1 for the rising output |
| _1284_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1285_ | sg13g2_inv_1 | load | A (_0160_) | none | every input switching |
| _1286_ | sg13g2_nand2_1 | load | A (_0484_), B (_0485_) | none | every input switching |
| _1287_ | sg13g2_nand2_1 | load | B (_0486_) | A=1 | record, state 1 of B for the rising output |
| _1288_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1289_ | sg13g2_nand2_1 | load | A (_0487_), B (_0488_) | none | every input switching |
| _1290_ | sg13g2_inv_1 | load | A (_0489_) | none | every input switching |
| _1291_ | sg13g2_nand2_1 | load | A (_0474_), B (_0491_) | none | every input switching |
| _1295_ | sg13g2_nand2_1 | load | A (_0051_) | B=1 | record, state 1 of A for the rising output |
| _1297_ | sg13g2_a221oi_1 | load | A2 (_0047_), B1 (_0055_), B2 (_0495_), C1 (_0496_) | A1=1 | record, state 1 of A2 for the rising output |
| _1298_ | sg13g2_inv_1 | load | A (_0497_) | none | every input switching |
| _1303_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1304_ | sg13g2_inv_1 | load | A (_0504_) | none | every input switching |
| _1305_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0505_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1315_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1316_ | sg13g2_nand2_1 | load | A (_0517_), B (_0485_) | none | every input switching |
| _1317_ | sg13g2_nand2_1 | load | B (_0518_) | A=1 | record, state 1 of B for the rising output |
| _1318_ | sg13g2_nand2_1 | load | A (_0506_), B (_0519_) | none | every input switching |
| _1319_ | sg13g2_a221oi_1 | load | A1 (_0228_), B1 (_0498_), B2 (_0499_), C1 (_0520_) | A2=1 | record, state 1 of A1 for the rising output |
| _1321_ | sg13g2_nand2_1 | load | A (_0044_) | B=1 | record, state 1 of A for the rising output |
| _1322_ | sg13g2_inv_1 | load | A (_0041_) | none | every input switching |
| _1325_ | sg13g2_inv_1 | load | A (_0527_) | none | every input switching |
| _1333_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1337_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0540_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1338_ | sg13g2_nand2_1 | load | A (_0537_), B (_0541_) | none | every input switching |
| _1339_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0416_), C1 (_0542_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1340_ | sg13g2_nand2_1 | load | A (_0528_), B (_0544_) | none | every input switching |
| _1342_ | sg13g2_xnor2_1 | load | A (_0038_), B (_0545_) | none | every input switching |
| _1343_ | sg13g2_nand2_1 | load | A (_0546_), B (_0088_) | none | every input switching |
| _1351_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1358_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0562_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1359_ | sg13g2_nand2_1 | load | A (_0556_), B (_0563_) | none | every input switching |
| _1360_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0416_), C1 (_0565_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1361_ | sg13g2_nand2_1 | load | A (_0547_), B (_0566_) | none | every input switching |
| _1363_ | sg13g2_inv_1 | load | A (_0031_) | none | every input switching |
| _1376_ | sg13g2_inv_1 | load | A (_0581_) | none | every input switching |
| _1377_ | sg13g2_nand2_1 | load | A (_0582_), B (_0163_) | none | every input switching |
| _1380_ | sg13g2_nor4_2 | load | C (_0365_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1381_ | sg13g2_a221oi_1 | load | A1 (_0228_), B1 (_0583_), C1 (_0587_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1382_ | sg13g2_inv_1 | load | A (_0588_) | none | every input switching |
| _1383_ | sg13g2_a221oi_1 | load | A2 (_0416_), B1 (_0160_), C1 (_0589_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1384_ | sg13g2_nand2_1 | load | A (_0570_), B (_0590_) | none | every input switching |
| _1448_ | sg13g2_inv_1 | load | A (_0658_) | none | every input switching |
| _1449_ | sg13g2_nand2_1 | load | B (_0659_) | A=1 | record, state 1 of B for the rising output |
| _1464_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0228_), C1 (_0659_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1465_ | sg13g2_inv_1 | load | A (_0677_) | none | every input switching |
| _1466_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0678_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1467_ | sg13g2_inv_1 | load | A (_0679_) | none | every input switching |
| _1468_ | sg13g2_a221oi_1 | load | A1 (_0088_), B2 (_0160_), C1 (_0680_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1469_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1470_ | sg13g2_nand2_1 | load | A (_0681_), B (_0683_) | none | every input switching |
| _1471_ | sg13g2_nand2_1 | load | A (_0661_), B (_0684_) | none | every input switching |
| _1472_ | sg13g2_inv_1 | load | A (_0685_) | none | every input switching |
| _1473_ | sg13g2_nand2_1 | load | A (_0086_), B (_0083_) | none | every input switching |
| _1475_ | sg13g2_inv_1 | load | A (_0086_) | none | every input switching |
| _1476_ | sg13g2_inv_1 | load | A (_0083_) | none | every input switching |
| _1478_ | sg13g2_inv_1 | load | A (_0690_) | none | every input switching |
| _1483_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0696_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1484_ | sg13g2_inv_1 | load | A (_0697_) | none | every input switching |
| _1485_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0124_), C1 (_0698_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1491_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1492_ | sg13g2_inv_1 | load | A (_0706_) | none | every input switching |
| _1493_ | sg13g2_nand2_1 | load | A (_0699_), B (_0707_) | none | every input switching |
| _1494_ | sg13g2_inv_1 | load | A (_0708_) | none | every input switching |
| _1496_ | sg13g2_inv_1 | load | A (_0287_) | none | every input switching |
| _1497_ | sg13g2_nand2_1 | load | A (_0358_) | B=1 | record, state 1 of A for the rising output |
| _1498_ | sg13g2_nand2_1 | load | A (_0711_), B (_0367_) | none | every input switching |
| _1502_ | sg13g2_inv_1 | load | A (result[2]) | none | every input switching |
| _1503_ | sg13g2_nand2_1 | load | A (_0521_), B (_0717_) | none | every input switching |
| _1504_ | sg13g2_nor4_2 | load | A (result[3]), B (result[1]), C (_0718_), D (result[5]) | none | every input switching |
| _1505_ | sg13g2_inv_1 | load | A (_0719_) | none | every input switching |
| _1506_ | sg13g2_nor4_2 | load | A (result[6]), B (result[0]), C (result[7]), D (_0720_) | none | every input switching |
| _1507_ | sg13g2_inv_1 | load | A (result[8]) | none | every input switching |
| _1508_ | sg13g2_nand2_1 | load | A (_0721_), B (_0722_) | none | every input switching |
| _1509_ | sg13g2_nor4_2 | load | A (_0381_), B (_0712_), C (_0716_), D (_0723_) | none | every input switching |
| _1510_ | sg13g2_nand2_1 | load | A (_0353_), B (_0725_) | none | every input switching |
| _1511_ | sg13g2_nor4_2 | load | A (_0710_), B (result[11]), C (_0726_), D (_0252_) | none | every input switching |
| _1512_ | sg13g2_nand2_1 | load | A (_0246_), B (_0727_) | none | every input switching |
| _1514_ | sg13g2_nor4_2 | load | A (_0708_), B (_0728_), C (result[14]), D (_0729_) | none | every input switching |
| _1521_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _1522_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _1523_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _1524_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _1525_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1526_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _1527_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _1528_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _1529_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_einvn_8 | load | A (_0246_) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_einvn_8 | load | A (_0353_) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_einvn_8 | load | A (_0521_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10924 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10837 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.10837 ns: stage 26 (_1039_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 3022.03 ps in OpenSTA and 3124.87 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0756_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 327.79 | 341.69 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0757_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 523.02 | 612.22 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0814_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 91.80 | 104.18 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0818_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 89.34 | 91.66 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0819_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 117.54 | 118.65 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0824_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 58.72 | 60.12 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0827_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 79.20 | 76.37 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0831_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 46.34 | 48.60 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0834_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 50.93 | 45.71 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0838_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 49.48 | 46.44 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0841_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 65.42 | 60.77 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0845_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 43.05 | 41.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0848_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 63.26 | 56.28 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0852_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 42.84 | 43.17 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0855_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 76.99 | 68.61 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0862_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 153.59 | 156.90 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0863_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 77.71 | 81.44 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0864_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 140.84 | 137.92 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0865_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 70.56 | 77.43 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0866_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 138.54 | 136.14 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0867_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 77.09 | 83.55 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0868_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 167.48 | 166.14 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0869_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 68.88 | 81.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0870_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 51.04 | 51.67 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0871_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 63.06 | 59.94 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1474_ | sg13g2_nand2_1 | A to Y | v to ^ | _0687_ | 54.54 | 54.56 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1479_ | sg13g2_nand2_1 | A to Y | ^ to v | _0693_ | 50.65 | 47.76 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1480_ | sg13g2_nand2_1 | A to Y | v to ^ | _0694_ | 38.95 | 37.13 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1495_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 49.14 | 42.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1533_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 94.24 | 94.17 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0758_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0766_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0772_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0780_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0786_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0794_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0799_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0808_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0816_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0820_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0825_ | sg13g2_inv_1 | load | A (_0026_) | none | every input switching |
| _0829_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0836_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0843_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0850_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0857_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0873_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0876_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0880_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0882_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0884_ | sg13g2_inv_1 | load | A (_0076_) | none | every input switching |
| _0915_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0917_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0941_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0953_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0956_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0959_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1021_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1026_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1029_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1032_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1033_ | sg13g2_inv_1 | load | A (_0075_) | none | every input switching |
| _1039_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1041_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _1046_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1078_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1116_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1140_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1143_ | sg13g2_inv_1 | load | A (_0071_) | none | every input switching |
| _1148_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1161_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1175_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1180_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1185_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0071_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1202_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1214_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1227_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1235_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1240_ | sg13g2_inv_1 | load | A (_0063_) | none | every input switching |
| _1258_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1265_ | sg13g2_inv_1 | load | A (_0056_) | none | every input switching |
| _1269_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1271_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1296_ | sg13g2_inv_1 | load | A (_0046_) | none | every input switching |
| _1299_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0049_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1323_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1324_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1336_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1341_ | sg13g2_inv_1 | load | A (_0035_) | none | every input switching |
| _1357_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1362_ | sg13g2_inv_1 | load | A (_0027_) | none | every input switching |
| _1364_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1365_ | sg13g2_nand2_1 | load | B (_0032_) | A=1 | record, state 1 of B for the rising output |
| _1375_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1447_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1477_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1482_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1499_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1500_ | sg13g2_a221oi_1 | load | C1 (_0071_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1501_ | sg13g2_a221oi_1 | load | A1 (_0543_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1513_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0687_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0759_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0760_ | sg13g2_nand2_1 | load | A (_0564_) | B=1 | record, state 1 of A for the rising output |
| _0761_ | sg13g2_inv_1 | load | A (_0574_) | none | every input switching |
| _0763_ | sg13g2_nand2_1 | load | A (_0553_) | B=1 | record, state 1 of A for the rising output |
| _0764_ | sg13g2_inv_1 | load | A (_0606_) | none | every input switching |
| _0768_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0769_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _0770_ | sg13g2_inv_1 | load | A (_0639_) | none | every input switching |
| _0773_ | sg13g2_inv_1 | load | A (_0703_) | none | every input switching |
| _0774_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0775_ | sg13g2_inv_1 | load | A (_0724_) | none | every input switching |
| _0777_ | sg13g2_nand2_1 | load | A (_0703_) | B=1 | record, state 1 of A for the rising output |
| _0778_ | sg13g2_inv_1 | load | A (_0737_) | none | every input switching |
| _0782_ | sg13g2_nand2_1 | load | A (_0740_) | B=1 | record, state 1 of A for the rising output |
| _0783_ | sg13g2_inv_1 | load | A (_0742_) | none | every input switching |
| _0784_ | sg13g2_inv_1 | load | A (_0740_) | none | every input switching |
| _0787_ | sg13g2_inv_1 | load | A (_0746_) | none | every input switching |
| _0788_ | sg13g2_nand2_1 | load | A (_0747_) | B=1 | record, state 1 of A for the rising output |
| _0789_ | sg13g2_inv_1 | load | A (_0748_) | none | every input switching |
| _0791_ | sg13g2_nand2_1 | load | A (_0746_) | B=1 | record, state 1 of A for the rising output |
| _0792_ | sg13g2_inv_1 | load | A (_0751_) | none | every input switching |
| _0796_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0797_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _0800_ | sg13g2_inv_1 | load | A (_0007_) | none | every input switching |
| _0801_ | sg13g2_inv_1 | load | A (_0002_) | none | every input switching |
| _0802_ | sg13g2_nand2_1 | load | A (_0008_) | B=1 | record, state 1 of A for the rising output |
| _0803_ | sg13g2_inv_1 | load | A (_0010_) | none | every input switching |
| _0805_ | sg13g2_nand2_1 | load | A (_0007_) | B=1 | record, state 1 of A for the rising output |
| _0806_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0810_ | sg13g2_nand2_1 | load | A (_0016_) | B=1 | record, state 1 of A for the rising output |
| _0811_ | sg13g2_inv_1 | load | A (_0018_) | none | every input switching |
| _0812_ | sg13g2_inv_1 | load | A (_0016_) | none | every input switching |
| _0817_ | sg13g2_inv_1 | load | A (_0024_) | none | every input switching |
| _0821_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0823_ | sg13g2_nand2_1 | load | A (_0029_) | B=1 | record, state 1 of A for the rising output |
| _0826_ | sg13g2_nand2_1 | load | A (_0033_) | B=1 | record, state 1 of A for the rising output |
| _0830_ | sg13g2_xnor2_1 | load | B (_0037_) | A=0 | record, state 1 of B for the rising output |
| _0832_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _0833_ | sg13g2_nand2_1 | load | A (_0040_) | B=1 | record, state 1 of A for the rising output |
| _0837_ | sg13g2_xnor2_1 | load | B (_0044_) | A=0 | record, state 1 of B for the rising output |
| _0839_ | sg13g2_inv_1 | load | A (_0044_) | none | every input switching |
| _0840_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0844_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0846_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0847_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0851_ | sg13g2_xnor2_1 | load | B (_0058_) | A=0 | record, state 1 of B for the rising output |
| _0853_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0854_ | sg13g2_nand2_1 | load | A (_0061_) | B=1 | record, state 1 of A for the rising output |
| _0858_ | sg13g2_xnor2_1 | load | B (_0065_) | A=0 | record, state 1 of B for the rising output |
| _0859_ | sg13g2_inv_1 | load | A (_0065_) | none | every input switching |
| _0860_ | sg13g2_nand2_1 | load | A (_0067_) | B=1 | record, state 1 of A for the rising output |
| _0861_ | sg13g2_inv_1 | load | A (_0068_) | none | every input switching |
| _0875_ | sg13g2_nand2_1 | load | A (_0081_) | B=1 | record, state 1 of A for the rising output |
| _0877_ | sg13g2_inv_1 | load | A (_0081_) | none | every input switching |
| _0878_ | sg13g2_nand2_1 | load | A (_0085_) | B=1 | record, state 1 of A for the rising output |
| _0879_ | sg13g2_nand2_1 | load | A (_0084_), B (_0086_) | none | every input switching |
| _0881_ | sg13g2_inv_1 | load | A (_0087_) | none | every input switching |
| _0883_ | sg13g2_inv_1 | load | A (_0089_) | none | every input switching |
| _0885_ | sg13g2_nand2_1 | load | A (_0091_), B (_0660_) | none | every input switching |
| _0886_ | sg13g2_nand2_1 | load | A (_0574_), B (_0606_) | none | every input switching |
| _0887_ | sg13g2_nand2_1 | load | A (_0092_), B (_0093_) | none | every input switching |
| _0888_ | sg13g2_nand2_1 | load | A (_0090_), B (_0094_) | none | every input switching |
| _0942_ | sg13g2_inv_1 | load | A (_0148_) | none | every input switching |
| _0957_ | sg13g2_inv_1 | load | A (_0163_) | none | every input switching |
| _0958_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _0960_ | sg13g2_inv_1 | load | A (_0166_) | none | every input switching |
| _0961_ | sg13g2_nand2_1 | load | A (_0165_), B (_0167_) | none | every input switching |
| _0962_ | sg13g2_a221oi_1 | load | A1 (_0149_), B2 (_0160_), C1 (_0168_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _0963_ | sg13g2_inv_1 | load | A (_0169_) | none | every input switching |
| _0964_ | sg13g2_a221oi_1 | load | A2 (_0122_), B1 (_0124_), C1 (_0170_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _0965_ | sg13g2_nand2_1 | load | A (_0095_), B (_0171_) | none | every input switching |
| _0987_ | sg13g2_inv_1 | load | A (_0122_) | none | every input switching |
| _0988_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1006_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1007_ | sg13g2_inv_1 | load | A (_0212_) | none | every input switching |
| _1017_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1022_ | sg13g2_inv_1 | load | A (_0227_) | none | every input switching |
| _1027_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0232_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1028_ | sg13g2_nand2_1 | load | A (_0223_), B (_0233_) | none | every input switching |
| _1030_ | sg13g2_inv_1 | load | A (_0235_) | none | every input switching |
| _1031_ | sg13g2_nand2_1 | load | A (_0682_) | B=1 | record, state 1 of A for the rising output |
| _1034_ | sg13g2_nand2_1 | load | A (_0239_), B (_0724_) | none | every input switching |
| _1035_ | sg13g2_nand2_1 | load | A (_0237_), B (_0660_) | none | every input switching |
| _1036_ | sg13g2_inv_1 | load | A (_0241_) | none | every input switching |
| _1037_ | sg13g2_nand2_1 | load | A (_0240_), B (_0242_) | none | every input switching |
| _1038_ | sg13g2_inv_1 | load | A (_0243_) | none | every input switching |
| _1040_ | sg13g2_nor4_2 | load | A (_0194_), B (_0213_), C (_0234_), D (_0245_) | none | every input switching |
| _1042_ | sg13g2_nand2_1 | load | A (_0247_), B (_0748_) | none | every input switching |
| _1043_ | sg13g2_nand2_1 | load | A (_0248_), B (_0742_) | none | every input switching |
| _1044_ | sg13g2_inv_1 | load | A (_0249_) | none | every input switching |
| _1045_ | sg13g2_a221oi_1 | load | A2 (_0744_), B1 (_0724_), B2 (_0737_), C1 (_0250_) | A1=1 | record, state 1 of A2 for the rising output |
| _1047_ | sg13g2_inv_1 | load | A (_0252_) | none | every input switching |
| _1060_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1061_ | sg13g2_inv_1 | load | A (_0266_) | none | every input switching |
| _1073_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1079_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0284_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1080_ | sg13g2_nand2_1 | load | A (_0279_), B (_0285_) | none | every input switching |
| _1081_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0267_), C1 (_0286_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1082_ | sg13g2_nand2_1 | load | A (_0253_), B (_0287_) | none | every input switching |
| _1083_ | sg13g2_xnor2_1 | load | B (_0740_) | A=0 | record, state 1 of B for the rising output |
| _1084_ | sg13g2_xnor2_1 | load | A (_0288_), B (_0248_) | none | every input switching |
| _1085_ | sg13g2_nand2_1 | load | A (_0289_), B (_0088_) | none | every input switching |
| _1099_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1100_ | sg13g2_inv_1 | load | A (_0304_) | none | every input switching |
| _1111_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1117_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0321_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1118_ | sg13g2_nand2_1 | load | A (_0316_), B (_0322_) | none | every input switching |
| _1119_ | sg13g2_a221oi_1 | load | A1 (_0160_), B1 (_0305_), C1 (_0323_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1120_ | sg13g2_nand2_1 | load | A (_0290_), B (_0324_) | none | every input switching |
| _1128_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1129_ | sg13g2_inv_1 | load | A (_0332_) | none | every input switching |
| _1133_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1134_ | sg13g2_inv_1 | load | A (_0337_) | none | every input switching |
| _1137_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1141_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0344_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1142_ | sg13g2_nand2_1 | load | A (_0341_), B (_0345_) | none | every input switching |
| _1144_ | sg13g2_nand2_1 | load | A (_0347_), B (_0010_) | none | every input switching |
| _1145_ | sg13g2_nand2_1 | load | A (_0348_), B (_0004_) | none | every input switching |
| _1146_ | sg13g2_inv_1 | load | A (_0349_) | none | every input switching |
| _1147_ | sg13g2_a221oi_1 | load | A2 (_0009_), B1 (_0748_), B2 (_0751_), C1 (_0350_) | A1=1 | record, state 1 of A2 for the rising output |
| _1149_ | sg13g2_nor4_2 | load | A (_0333_), B (_0338_), C (_0346_), D (_0352_) | none | every input switching |
| _1153_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1154_ | sg13g2_inv_1 | load | A (_0357_) | none | every input switching |
| _1155_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _1156_ | sg13g2_nand2_1 | load | A (_0359_), B (_0004_) | none | every input switching |
| _1157_ | sg13g2_xnor2_1 | load | A (_0360_), B (_0348_) | none | every input switching |
| _1162_ | sg13g2_nor4_2 | load | C (_0365_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1163_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0366_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1164_ | sg13g2_inv_1 | load | A (_0367_) | none | every input switching |
| _1165_ | sg13g2_a221oi_1 | load | A2 (_0358_), B1 (_0361_), B2 (_0088_), C1 (_0368_) | A1=1 | record, state 1 of A2 for the rising output |
| _1173_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1176_ | sg13g2_inv_1 | load | A (_0379_) | none | every input switching |
| _1177_ | sg13g2_nand2_1 | load | A (_0377_), B (_0380_) | none | every input switching |
| _1178_ | sg13g2_inv_1 | load | A (_0381_) | none | every input switching |
| _1179_ | sg13g2_nand2_1 | load | A (_0369_), B (_0382_) | none | every input switching |
| _1181_ | sg13g2_nand2_1 | load | A (_0383_), B (_0068_) | none | every input switching |
| _1182_ | sg13g2_nand2_1 | load | A (_0020_) | B=1 | record, state 1 of A for the rising output |
| _1183_ | sg13g2_inv_1 | load | A (_0385_) | none | every input switching |
| _1184_ | sg13g2_a221oi_1 | load | A1 (_0010_), A2 (_0013_), B1 (_0384_), B2 (_0018_), C1 (_0386_) | none | every input switching |
| _1186_ | sg13g2_inv_1 | load | A (_0388_) | none | every input switching |
| _1203_ | sg13g2_inv_1 | load | A (_0405_) | none | every input switching |
| _1204_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1205_ | sg13g2_nand2_1 | load | A (_0406_), B (_0407_) | none | every input switching |
| _1206_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0228_), C1 (_0408_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1207_ | sg13g2_inv_1 | load | A (_0409_) | none | every input switching |
| _1208_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0160_), C1 (_0410_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1209_ | sg13g2_nand2_1 | load | A (_0389_), B (_0411_) | none | every input switching |
| _1210_ | sg13g2_nand2_1 | load | A (_0385_), B (_0018_) | none | every input switching |
| _1211_ | sg13g2_xnor2_1 | load | A (_0412_), B (_0384_) | none | every input switching |
| _1212_ | sg13g2_nand2_1 | load | A (_0413_), B (_0088_) | none | every input switching |
| _1218_ | sg13g2_inv_1 | load | A (_0365_) | none | every input switching |
| _1219_ | sg13g2_nand2_1 | load | B (_0420_) | A=1 | record, state 1 of B for the rising output |
| _1228_ | sg13g2_inv_1 | load | A (_0429_) | none | every input switching |
| _1229_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1230_ | sg13g2_nand2_1 | load | A (_0421_), B (_0431_) | none | every input switching |
| _1236_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0437_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1237_ | sg13g2_inv_1 | load | A (_0438_) | none | every input switching |
| _1238_ | sg13g2_a221oi_1 | load | A2 (_0416_), B1 (_0432_), C1 (_0439_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1239_ | sg13g2_nand2_1 | load | A (_0414_), B (_0440_) | none | every input switching |
| _1241_ | sg13g2_xnor2_1 | load | A (_0066_), B (_0441_) | none | every input switching |
| _1242_ | sg13g2_nand2_1 | load | A (_0442_), B (_0088_) | none | every input switching |
| _1250_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1251_ | sg13g2_nand2_1 | load | B (_0420_) | A=1 | record, state 1 of B for the rising output |
| _1252_ | sg13g2_nand2_1 | load | A (_0451_), B (_0452_) | none | every input switching |
| _1259_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0459_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1260_ | sg13g2_inv_1 | load | A (_0460_) | none | every input switching |
| _1261_ | sg13g2_a221oi_1 | load | A2 (_0416_), B1 (_0453_), C1 (_0461_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1262_ | sg13g2_nand2_1 | load | A (_0443_), B (_0462_) | none | every input switching |
| _1266_ | sg13g2_xnor2_1 | load | A (_0059_), B (_0465_) | none | every input switching |
| _1270_ | sg13g2_inv_1 | load | A (_0469_) | none | every input switching |
| _1272_ | sg13g2_inv_1 | load | A (_0471_) | none | every input switching |
| _1273_ | sg13g2_nand2_1 | load | A (_0470_), B (_0472_) | none | every input switching |
| _1274_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0466_), B2 (_0088_), C1 (_0473_) | A2=1 | record, state 1 of A1 for the rising output |
| _1284_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1285_ | sg13g2_inv_1 | load | A (_0160_) | none | every input switching |
| _1286_ | sg13g2_nand2_1 | load | A (_0484_), B (_0485_) | none | every input switching |
| _1287_ | sg13g2_nand2_1 | load | B (_0486_) | A=1 | record, state 1 of B for the rising output |
| _1288_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1289_ | sg13g2_nand2_1 | load | A (_0487_), B (_0488_) | none | every input switching |
| _1290_ | sg13g2_inv_1 | load | A (_0489_) | none | every input switching |
| _1291_ | sg13g2_nand2_1 | load | A (_0474_), B (_0491_) | none | every input switching |
| _1295_ | sg13g2_nand2_1 | load | A (_0051_) | B=1 | record, state 1 of A for the rising output |
| _1297_ | sg13g2_a221oi_1 | load | A2 (_0047_), B1 (_0055_), B2 (_0495_), C1 (_0496_) | A1=1 | record, state 1 of A2 for the rising output |
| _1298_ | sg13g2_inv_1 | load | A (_0497_) | none | every input switching |
| _1303_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1304_ | sg13g2_inv_1 | load | A (_0504_) | none | every input switching |
| _1305_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0505_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1315_ | sg13g2_nand2_1 | load | B (_0430_) | A=1 | record, state 1 of B for the rising output |
| _1316_ | sg13g2_nand2_1 | load | A (_0517_), B (_0485_) | none | every input switching |
| _1317_ | sg13g2_nand2_1 | load | B (_0518_) | A=1 | record, state 1 of B for the rising output |
| _1318_ | sg13g2_nand2_1 | load | A (_0506_), B (_0519_) | none | every input switching |
| _1319_ | sg13g2_a221oi_1 | load | A1 (_0228_), B1 (_0498_), B2 (_0499_), C1 (_0520_) | A2=1 | record, state 1 of A1 for the rising output |
| _1321_ | sg13g2_nand2_1 | load | A (_0044_) | B=1 | record, state 1 of A for the rising output |
| _1322_ | sg13g2_inv_1 | load | A (_0041_) | none | every input switching |
| _1325_ | sg13g2_inv_1 | load | A (_0527_) | none | every input switching |
| _1333_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1337_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0540_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1338_ | sg13g2_nand2_1 | load | A (_0537_), B (_0541_) | none | every input switching |
| _1339_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0416_), C1 (_0542_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1340_ | sg13g2_nand2_1 | load | A (_0528_), B (_0544_) | none | every input switching |
| _1342_ | sg13g2_xnor2_1 | load | A (_0038_), B (_0545_) | none | every input switching |
| _1343_ | sg13g2_nand2_1 | load | A (_0546_), B (_0088_) | none | every input switching |
| _1351_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1358_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0562_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1359_ | sg13g2_nand2_1 | load | A (_0556_), B (_0563_) | none | every input switching |
| _1360_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0416_), C1 (_0565_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1361_ | sg13g2_nand2_1 | load | A (_0547_), B (_0566_) | none | every input switching |
| _1363_ | sg13g2_inv_1 | load | A (_0031_) | none | every input switching |
| _1376_ | sg13g2_inv_1 | load | A (_0581_) | none | every input switching |
| _1377_ | sg13g2_nand2_1 | load | A (_0582_), B (_0163_) | none | every input switching |
| _1380_ | sg13g2_nor4_2 | load | C (_0365_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1381_ | sg13g2_a221oi_1 | load | A1 (_0228_), B1 (_0583_), C1 (_0587_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1382_ | sg13g2_inv_1 | load | A (_0588_) | none | every input switching |
| _1383_ | sg13g2_a221oi_1 | load | A2 (_0416_), B1 (_0160_), C1 (_0589_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1384_ | sg13g2_nand2_1 | load | A (_0570_), B (_0590_) | none | every input switching |
| _1448_ | sg13g2_inv_1 | load | A (_0658_) | none | every input switching |
| _1449_ | sg13g2_nand2_1 | load | B (_0659_) | A=1 | record, state 1 of B for the rising output |
| _1464_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0228_), C1 (_0659_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1465_ | sg13g2_inv_1 | load | A (_0677_) | none | every input switching |
| _1466_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0678_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1467_ | sg13g2_inv_1 | load | A (_0679_) | none | every input switching |
| _1468_ | sg13g2_a221oi_1 | load | A1 (_0088_), B2 (_0160_), C1 (_0680_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1469_ | sg13g2_nand2_1 | load | B (_0416_) | A=1 | record, state 1 of B for the rising output |
| _1470_ | sg13g2_nand2_1 | load | A (_0681_), B (_0683_) | none | every input switching |
| _1471_ | sg13g2_nand2_1 | load | A (_0661_), B (_0684_) | none | every input switching |
| _1472_ | sg13g2_inv_1 | load | A (_0685_) | none | every input switching |
| _1473_ | sg13g2_nand2_1 | load | A (_0086_), B (_0083_) | none | every input switching |
| _1475_ | sg13g2_inv_1 | load | A (_0086_) | none | every input switching |
| _1476_ | sg13g2_inv_1 | load | A (_0083_) | none | every input switching |
| _1478_ | sg13g2_inv_1 | load | A (_0690_) | none | every input switching |
| _1483_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0228_), C1 (_0696_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1484_ | sg13g2_inv_1 | load | A (_0697_) | none | every input switching |
| _1485_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0124_), C1 (_0698_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1491_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1492_ | sg13g2_inv_1 | load | A (_0706_) | none | every input switching |
| _1493_ | sg13g2_nand2_1 | load | A (_0699_), B (_0707_) | none | every input switching |
| _1494_ | sg13g2_inv_1 | load | A (_0708_) | none | every input switching |
| _1496_ | sg13g2_inv_1 | load | A (_0287_) | none | every input switching |
| _1497_ | sg13g2_nand2_1 | load | A (_0358_) | B=1 | record, state 1 of A for the rising output |
| _1498_ | sg13g2_nand2_1 | load | A (_0711_), B (_0367_) | none | every input switching |
| _1502_ | sg13g2_inv_1 | load | A (result[2]) | none | every input switching |
| _1503_ | sg13g2_nand2_1 | load | A (_0521_), B (_0717_) | none | every input switching |
| _1504_ | sg13g2_nor4_2 | load | A (result[3]), B (result[1]), C (_0718_), D (result[5]) | none | every input switching |
| _1505_ | sg13g2_inv_1 | load | A (_0719_) | none | every input switching |
| _1506_ | sg13g2_nor4_2 | load | A (result[6]), B (result[0]), C (result[7]), D (_0720_) | none | every input switching |
| _1507_ | sg13g2_inv_1 | load | A (result[8]) | none | every input switching |
| _1508_ | sg13g2_nand2_1 | load | A (_0721_), B (_0722_) | none | every input switching |
| _1509_ | sg13g2_nor4_2 | load | A (_0381_), B (_0712_), C (_0716_), D (_0723_) | none | every input switching |
| _1510_ | sg13g2_nand2_1 | load | A (_0353_), B (_0725_) | none | every input switching |
| _1511_ | sg13g2_nor4_2 | load | A (_0710_), B (result[11]), C (_0726_), D (_0252_) | none | every input switching |
| _1512_ | sg13g2_nand2_1 | load | A (_0246_), B (_0727_) | none | every input switching |
| _1514_ | sg13g2_nor4_2 | load | A (_0708_), B (_0728_), C (result[14]), D (_0729_) | none | every input switching |
| _1521_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _1522_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _1523_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _1524_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _1525_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1526_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _1527_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _1528_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _1529_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_einvn_8 | load | A (_0246_) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_einvn_8 | load | A (_0353_) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_einvn_8 | load | A (_0521_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 3.04966 ns: stage 27 (_1513_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level

## Runs

- OpenSTA: `env LIBRARY='build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib' NETLIST='build/map/release/slow_1p35V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p35V_125C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p35V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p35V_125C.
