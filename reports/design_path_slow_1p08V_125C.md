<!-- Copied by make reports from build/reports/release/design_path_slow_1p08V_125C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/slow_1p08V_125C/alu16/mapped.v (module alu16, 787 cells) with the library build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input follows the library's driver waveform (build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib, normalized_driver_waveform) at 161.00 ps per rail-to-rail ramp, so that the set transition lies between the slew thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[2] v to bus[15] ^ | 30 | 4.6964 | 4.8360 | -2.89% | pass |
| fall | operation[2] v to bus[15] v | 30 | 4.6738 | 4.8357 | -3.35% | pass |

Both paths pass.

## Path to a rising endpoint

operation[2] v to bus[15] ^, 4696.44 ps in OpenSTA and 4836.04 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0757_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 459.39 | 464.18 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0758_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 797.21 | 945.89 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0815_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 166.21 | 188.87 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0819_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 147.59 | 145.13 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0820_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0027_ | 176.63 | 159.22 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0825_ | sg13g2_nand2_1 | A to Y | ^ to v | _0032_ | 127.72 | 135.59 | B=1 | record, combinational state 1 of 1 for the falling output |
| 7 | _0828_ | sg13g2_nand2_1 | A to Y | v to ^ | _0035_ | 109.47 | 102.51 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0832_ | sg13g2_nand2_1 | A to Y | ^ to v | _0039_ | 88.04 | 87.54 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0835_ | sg13g2_nand2_1 | A to Y | v to ^ | _0042_ | 69.00 | 63.34 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0839_ | sg13g2_nand2_1 | A to Y | ^ to v | _0046_ | 96.63 | 86.94 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0842_ | sg13g2_nand2_1 | A to Y | v to ^ | _0049_ | 72.99 | 72.38 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0846_ | sg13g2_nand2_1 | A to Y | ^ to v | _0053_ | 97.18 | 89.69 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0849_ | sg13g2_nand2_1 | A to Y | v to ^ | _0056_ | 72.99 | 72.41 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0853_ | sg13g2_nand2_1 | A to Y | ^ to v | _0060_ | 97.14 | 89.84 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0856_ | sg13g2_nand2_1 | A to Y | v to ^ | _0063_ | 105.74 | 106.81 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0863_ | sg13g2_a221oi_1 | B1 to Y | ^ to v | _0070_ | 131.41 | 132.28 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 3 for the falling output |
| 17 | _0864_ | sg13g2_nor4_2 | D to Y | v to ^ | _0071_ | 168.93 | 157.97 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 18 | _0865_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0072_ | 111.93 | 120.90 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 19 | _0866_ | sg13g2_nor4_2 | D to Y | v to ^ | _0073_ | 216.78 | 201.78 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 20 | _0867_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0074_ | 126.46 | 142.93 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 21 | _0868_ | sg13g2_nor4_2 | D to Y | v to ^ | _0075_ | 242.39 | 235.79 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 22 | _0869_ | sg13g2_a221oi_1 | C1 to Y | ^ to v | _0076_ | 155.28 | 183.18 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 7 for the falling output |
| 23 | _0870_ | sg13g2_nor4_2 | D to Y | v to ^ | _0077_ | 196.92 | 198.85 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the rising output |
| 24 | _0871_ | sg13g2_inv_1 | A to Y | ^ to v | _0078_ | 110.21 | 123.74 | none | record, combinational state 1 of 1 for the falling output |
| 25 | _0872_ | sg13g2_nand2_1 | A to Y | v to ^ | _0079_ | 85.85 | 88.25 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _1477_ | sg13g2_nand2_1 | A to Y | ^ to v | _0688_ | 105.84 | 93.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _1482_ | sg13g2_nand2_1 | A to Y | v to ^ | _0694_ | 70.70 | 69.47 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _1483_ | sg13g2_nand2_1 | A to Y | ^ to v | _0695_ | 74.69 | 69.64 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _1498_ | sg13g2_nand2_1 | A to Y | v to ^ | result[15] | 64.97 | 58.09 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _1537_ | sg13g2_ebufn_2 | A to Z | ^ to ^ | bus[15] | 150.15 | 149.41 | TE_B=0 | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0759_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0767_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0773_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0781_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0787_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0795_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0800_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0809_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0817_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0821_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0826_ | sg13g2_inv_1 | load | A (_0026_) | none | every input switching |
| _0830_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0844_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0851_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0858_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0874_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0877_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0881_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0883_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0885_ | sg13g2_inv_1 | load | A (_0076_) | none | every input switching |
| _0916_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0918_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0942_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0954_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0957_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0960_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _0999_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1020_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1025_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1028_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1031_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1032_ | sg13g2_inv_1 | load | A (_0075_) | none | every input switching |
| _1038_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1040_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _1045_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1075_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1113_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1132_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1138_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1141_ | sg13g2_inv_1 | load | A (_0071_) | none | every input switching |
| _1146_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1171_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1181_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1192_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1212_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1225_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1233_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1238_ | sg13g2_inv_1 | load | A (_0063_) | none | every input switching |
| _1256_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1263_ | sg13g2_inv_1 | load | A (_0053_) | none | every input switching |
| _1265_ | sg13g2_inv_1 | load | A (_0060_) | none | every input switching |
| _1266_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1272_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1276_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1296_ | sg13g2_inv_1 | load | A (_0046_) | none | every input switching |
| _1298_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1325_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1326_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1338_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1343_ | sg13g2_inv_1 | load | A (_0035_) | none | every input switching |
| _1360_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1372_ | sg13g2_inv_1 | load | A (_0027_) | none | every input switching |
| _1374_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1376_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1377_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1381_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1450_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1480_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1485_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1501_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1516_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0688_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0760_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0761_ | sg13g2_nand2_1 | load | A (_0564_) | B=1 | record, state 1 of A for the rising output |
| _0762_ | sg13g2_inv_1 | load | A (_0574_) | none | every input switching |
| _0764_ | sg13g2_nand2_1 | load | A (_0553_) | B=1 | record, state 1 of A for the rising output |
| _0765_ | sg13g2_inv_1 | load | A (_0606_) | none | every input switching |
| _0769_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0770_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _0771_ | sg13g2_inv_1 | load | A (_0639_) | none | every input switching |
| _0774_ | sg13g2_inv_1 | load | A (_0703_) | none | every input switching |
| _0775_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0776_ | sg13g2_inv_1 | load | A (_0724_) | none | every input switching |
| _0778_ | sg13g2_nand2_1 | load | A (_0703_) | B=1 | record, state 1 of A for the rising output |
| _0779_ | sg13g2_inv_1 | load | A (_0738_) | none | every input switching |
| _0783_ | sg13g2_nand2_1 | load | A (_0741_) | B=1 | record, state 1 of A for the rising output |
| _0784_ | sg13g2_inv_1 | load | A (_0743_) | none | every input switching |
| _0785_ | sg13g2_inv_1 | load | A (_0741_) | none | every input switching |
| _0788_ | sg13g2_inv_1 | load | A (_0747_) | none | every input switching |
| _0789_ | sg13g2_nand2_1 | load | A (_0748_) | B=1 | record, state 1 of A for the rising output |
| _0790_ | sg13g2_inv_1 | load | A (_0749_) | none | every input switching |
| _0792_ | sg13g2_nand2_1 | load | A (_0747_) | B=1 | record, state 1 of A for the rising output |
| _0793_ | sg13g2_inv_1 | load | A (_0752_) | none | every input switching |
| _0797_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0798_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _0801_ | sg13g2_inv_1 | load | A (_0007_) | none | every input switching |
| _0802_ | sg13g2_inv_1 | load | A (_0002_) | none | every input switching |
| _0803_ | sg13g2_nand2_1 | load | A (_0008_) | B=1 | record, state 1 of A for the rising output |
| _0804_ | sg13g2_inv_1 | load | A (_0010_) | none | every input switching |
| _0806_ | sg13g2_nand2_1 | load | A (_0007_) | B=1 | record, state 1 of A for the rising output |
| _0807_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0811_ | sg13g2_nand2_1 | load | A (_0016_) | B=1 | record, state 1 of A for the rising output |
| _0812_ | sg13g2_inv_1 | load | A (_0018_) | none | every input switching |
| _0813_ | sg13g2_inv_1 | load | A (_0016_) | none | every input switching |
| _0818_ | sg13g2_inv_1 | load | A (_0024_) | none | every input switching |
| _0822_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0824_ | sg13g2_nand2_1 | load | A (_0029_) | B=1 | record, state 1 of A for the rising output |
| _0827_ | sg13g2_nand2_1 | load | A (_0033_) | B=1 | record, state 1 of A for the rising output |
| _0831_ | sg13g2_xnor2_1 | load | B (_0037_) | A=0 | record, state 1 of B for the rising output |
| _0833_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _0834_ | sg13g2_nand2_1 | load | A (_0040_) | B=1 | record, state 1 of A for the rising output |
| _0838_ | sg13g2_xnor2_1 | load | B (_0044_) | A=0 | record, state 1 of B for the rising output |
| _0840_ | sg13g2_inv_1 | load | A (_0044_) | none | every input switching |
| _0841_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0845_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0847_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0848_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0852_ | sg13g2_xnor2_1 | load | B (_0058_) | A=0 | record, state 1 of B for the rising output |
| _0854_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0855_ | sg13g2_nand2_1 | load | A (_0061_) | B=1 | record, state 1 of A for the rising output |
| _0859_ | sg13g2_xnor2_1 | load | B (_0065_) | A=0 | record, state 1 of B for the rising output |
| _0860_ | sg13g2_inv_1 | load | A (_0065_) | none | every input switching |
| _0861_ | sg13g2_nand2_1 | load | A (_0067_) | B=1 | record, state 1 of A for the rising output |
| _0862_ | sg13g2_inv_1 | load | A (_0068_) | none | every input switching |
| _0876_ | sg13g2_nand2_1 | load | A (_0081_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_inv_1 | load | A (_0081_) | none | every input switching |
| _0879_ | sg13g2_nand2_1 | load | A (_0085_) | B=1 | record, state 1 of A for the rising output |
| _0880_ | sg13g2_nand2_1 | load | A (_0084_), B (_0086_) | none | every input switching |
| _0882_ | sg13g2_inv_1 | load | A (_0087_) | none | every input switching |
| _0884_ | sg13g2_inv_1 | load | A (_0089_) | none | every input switching |
| _0886_ | sg13g2_nand2_1 | load | A (_0091_), B (_0660_) | none | every input switching |
| _0887_ | sg13g2_nand2_1 | load | A (_0574_), B (_0606_) | none | every input switching |
| _0888_ | sg13g2_nand2_1 | load | A (_0092_), B (_0093_) | none | every input switching |
| _0889_ | sg13g2_nand2_1 | load | A (_0090_), B (_0094_) | none | every input switching |
| _0943_ | sg13g2_inv_1 | load | A (_0148_) | none | every input switching |
| _0958_ | sg13g2_inv_1 | load | A (_0163_) | none | every input switching |
| _0959_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _0961_ | sg13g2_inv_1 | load | A (_0166_) | none | every input switching |
| _0962_ | sg13g2_nand2_1 | load | A (_0165_), B (_0167_) | none | every input switching |
| _0963_ | sg13g2_a221oi_1 | load | A1 (_0149_), B2 (_0160_), C1 (_0168_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _0964_ | sg13g2_inv_1 | load | A (_0169_) | none | every input switching |
| _0965_ | sg13g2_a221oi_1 | load | A2 (_0122_), B1 (_0124_), C1 (_0170_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _0966_ | sg13g2_nand2_1 | load | A (_0095_), B (_0171_) | none | every input switching |
| _0988_ | sg13g2_inv_1 | load | A (_0122_) | none | every input switching |
| _0989_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1017_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1021_ | sg13g2_inv_1 | load | A (_0225_) | none | every input switching |
| _1026_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0230_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1027_ | sg13g2_nand2_1 | load | A (_0222_), B (_0231_) | none | every input switching |
| _1029_ | sg13g2_inv_1 | load | A (_0233_) | none | every input switching |
| _1030_ | sg13g2_nand2_1 | load | A (_0682_) | B=1 | record, state 1 of A for the rising output |
| _1033_ | sg13g2_nand2_1 | load | A (_0237_), B (_0724_) | none | every input switching |
| _1034_ | sg13g2_nand2_1 | load | A (_0235_), B (_0660_) | none | every input switching |
| _1035_ | sg13g2_inv_1 | load | A (_0239_) | none | every input switching |
| _1036_ | sg13g2_nand2_1 | load | A (_0238_), B (_0240_) | none | every input switching |
| _1037_ | sg13g2_inv_1 | load | A (_0241_) | none | every input switching |
| _1039_ | sg13g2_nor4_2 | load | A (_0194_), B (_0204_), C (_0232_), D (_0243_) | none | every input switching |
| _1041_ | sg13g2_nand2_1 | load | A (_0245_), B (_0749_) | none | every input switching |
| _1042_ | sg13g2_nand2_1 | load | A (_0246_), B (_0743_) | none | every input switching |
| _1043_ | sg13g2_inv_1 | load | A (_0247_) | none | every input switching |
| _1044_ | sg13g2_a221oi_1 | load | A2 (_0745_), B1 (_0724_), B2 (_0738_), C1 (_0248_) | A1=1 | record, state 1 of A2 for the rising output |
| _1046_ | sg13g2_inv_1 | load | A (_0250_) | none | every input switching |
| _1059_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1060_ | sg13g2_inv_1 | load | A (_0264_) | none | every input switching |
| _1072_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1076_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0280_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1077_ | sg13g2_nand2_1 | load | A (_0277_), B (_0281_) | none | every input switching |
| _1078_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0265_), C1 (_0282_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1079_ | sg13g2_nand2_1 | load | A (_0251_), B (_0283_) | none | every input switching |
| _1080_ | sg13g2_xnor2_1 | load | B (_0741_) | A=0 | record, state 1 of B for the rising output |
| _1081_ | sg13g2_xnor2_1 | load | A (_0284_), B (_0246_) | none | every input switching |
| _1082_ | sg13g2_nand2_1 | load | A (_0285_), B (_0088_) | none | every input switching |
| _1096_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1097_ | sg13g2_inv_1 | load | A (_0300_) | none | every input switching |
| _1108_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1114_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0317_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1115_ | sg13g2_nand2_1 | load | A (_0312_), B (_0318_) | none | every input switching |
| _1116_ | sg13g2_a221oi_1 | load | A1 (_0160_), B1 (_0301_), C1 (_0319_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1117_ | sg13g2_nand2_1 | load | A (_0286_), B (_0320_) | none | every input switching |
| _1125_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1126_ | sg13g2_inv_1 | load | A (_0328_) | none | every input switching |
| _1130_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1131_ | sg13g2_inv_1 | load | A (_0333_) | none | every input switching |
| _1134_ | sg13g2_nor4_2 | load | C (_0335_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1135_ | sg13g2_inv_1 | load | A (_0337_) | none | every input switching |
| _1139_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0341_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1140_ | sg13g2_nand2_1 | load | A (_0338_), B (_0342_) | none | every input switching |
| _1142_ | sg13g2_nand2_1 | load | A (_0344_), B (_0010_) | none | every input switching |
| _1143_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _1144_ | sg13g2_inv_1 | load | A (_0346_) | none | every input switching |
| _1145_ | sg13g2_a221oi_1 | load | A1 (_0749_), A2 (_0752_), B1 (_0345_), B2 (_0004_), C1 (_0347_) | none | every input switching |
| _1147_ | sg13g2_nor4_2 | load | A (_0329_), B (_0334_), C (_0343_), D (_0349_) | none | every input switching |
| _1150_ | sg13g2_nand2_1 | load | A (_0346_), B (_0004_) | none | every input switching |
| _1151_ | sg13g2_xnor2_1 | load | A (_0353_), B (_0345_) | none | every input switching |
| _1154_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1155_ | sg13g2_inv_1 | load | A (_0357_) | none | every input switching |
| _1157_ | sg13g2_nand2_1 | load | A (_0358_) | B=1 | record, state 1 of A for the rising output |
| _1158_ | sg13g2_inv_1 | load | A (_0360_) | none | every input switching |
| _1159_ | sg13g2_a221oi_1 | load | A1 (_0226_), B1 (_0354_), B2 (_0088_), C1 (_0361_) | A2=1 | record, state 1 of A1 for the rising output |
| _1172_ | sg13g2_inv_1 | load | A (_0374_) | none | every input switching |
| _1173_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1174_ | sg13g2_nand2_1 | load | A (_0375_), B (_0376_) | none | every input switching |
| _1175_ | sg13g2_a221oi_1 | load | A1 (_0124_), B2 (_0160_), C1 (_0377_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1176_ | sg13g2_nand2_1 | load | A (_0362_), B (_0378_) | none | every input switching |
| _1180_ | sg13g2_nand2_1 | load | A (_0010_), B (_0013_) | none | every input switching |
| _1182_ | sg13g2_nand2_1 | load | A (_0383_), B (_0068_) | none | every input switching |
| _1183_ | sg13g2_nand2_1 | load | A (_0384_), B (_0018_) | none | every input switching |
| _1184_ | sg13g2_nand2_1 | load | A (_0020_) | B=1 | record, state 1 of A for the rising output |
| _1185_ | sg13g2_nand2_1 | load | A (_0385_), B (_0386_) | none | every input switching |
| _1186_ | sg13g2_xnor2_1 | load | A (_0382_), B (_0387_) | none | every input switching |
| _1193_ | sg13g2_inv_1 | load | A (_0394_) | none | every input switching |
| _1194_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1195_ | sg13g2_nand2_1 | load | A (_0395_), B (_0396_) | none | every input switching |
| _1196_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0226_), C1 (_0397_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1197_ | sg13g2_inv_1 | load | A (_0398_) | none | every input switching |
| _1198_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0388_), B2 (_0088_), C1 (_0399_) | A2=1 | record, state 1 of A1 for the rising output |
| _1206_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1207_ | sg13g2_nand2_1 | load | A (_0400_), B (_0408_) | none | every input switching |
| _1208_ | sg13g2_nand2_1 | load | A (_0386_), B (_0018_) | none | every input switching |
| _1209_ | sg13g2_xnor2_1 | load | A (_0409_), B (_0384_) | none | every input switching |
| _1210_ | sg13g2_nand2_1 | load | A (_0410_), B (_0088_) | none | every input switching |
| _1216_ | sg13g2_inv_1 | load | A (_0335_) | none | every input switching |
| _1217_ | sg13g2_nand2_1 | load | B (_0417_) | A=1 | record, state 1 of B for the rising output |
| _1226_ | sg13g2_inv_1 | load | A (_0426_) | none | every input switching |
| _1227_ | sg13g2_nand2_1 | load | B (_0427_) | A=1 | record, state 1 of B for the rising output |
| _1228_ | sg13g2_nand2_1 | load | A (_0418_), B (_0428_) | none | every input switching |
| _1234_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0434_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1235_ | sg13g2_inv_1 | load | A (_0435_) | none | every input switching |
| _1236_ | sg13g2_a221oi_1 | load | A2 (_0413_), B1 (_0429_), C1 (_0436_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1237_ | sg13g2_nand2_1 | load | A (_0411_), B (_0437_) | none | every input switching |
| _1239_ | sg13g2_xnor2_1 | load | A (_0066_), B (_0438_) | none | every input switching |
| _1240_ | sg13g2_nand2_1 | load | A (_0439_), B (_0088_) | none | every input switching |
| _1248_ | sg13g2_nand2_1 | load | B (_0427_) | A=1 | record, state 1 of B for the rising output |
| _1249_ | sg13g2_nand2_1 | load | B (_0417_) | A=1 | record, state 1 of B for the rising output |
| _1250_ | sg13g2_nand2_1 | load | A (_0448_), B (_0449_) | none | every input switching |
| _1257_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0456_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1258_ | sg13g2_inv_1 | load | A (_0457_) | none | every input switching |
| _1259_ | sg13g2_a221oi_1 | load | A2 (_0413_), B1 (_0450_), C1 (_0458_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1260_ | sg13g2_nand2_1 | load | A (_0440_), B (_0459_) | none | every input switching |
| _1262_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _1264_ | sg13g2_a221oi_1 | load | A2 (_0054_), B1 (_0062_), B2 (_0461_), C1 (_0462_) | A1=1 | record, state 1 of A2 for the rising output |
| _1267_ | sg13g2_inv_1 | load | A (_0465_) | none | every input switching |
| _1273_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0471_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1274_ | sg13g2_nand2_1 | load | A (_0466_), B (_0472_) | none | every input switching |
| _1275_ | sg13g2_inv_1 | load | A (_0473_) | none | every input switching |
| _1277_ | sg13g2_inv_1 | load | A (_0475_) | none | every input switching |
| _1278_ | sg13g2_inv_1 | load | A (_0160_) | none | every input switching |
| _1279_ | sg13g2_nand2_1 | load | A (_0476_), B (_0477_) | none | every input switching |
| _1289_ | sg13g2_nand2_1 | load | A (_0478_) | B=1 | record, state 1 of A for the rising output |
| _1290_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1291_ | sg13g2_nand2_1 | load | A (_0488_), B (_0489_) | none | every input switching |
| _1292_ | sg13g2_inv_1 | load | A (_0491_) | none | every input switching |
| _1293_ | sg13g2_nand2_1 | load | A (_0474_), B (_0492_) | none | every input switching |
| _1295_ | sg13g2_nand2_1 | load | A (_0051_) | B=1 | record, state 1 of A for the rising output |
| _1297_ | sg13g2_a221oi_1 | load | A2 (_0047_), B1 (_0055_), B2 (_0494_), C1 (_0495_) | A1=1 | record, state 1 of A2 for the rising output |
| _1299_ | sg13g2_inv_1 | load | A (_0497_) | none | every input switching |
| _1311_ | sg13g2_nand2_1 | load | B (_0427_) | A=1 | record, state 1 of B for the rising output |
| _1312_ | sg13g2_nand2_1 | load | A (_0512_), B (_0477_) | none | every input switching |
| _1316_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1317_ | sg13g2_inv_1 | load | A (_0517_) | none | every input switching |
| _1318_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0518_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1319_ | sg13g2_inv_1 | load | A (_0519_) | none | every input switching |
| _1320_ | sg13g2_a221oi_1 | load | A1 (_0226_), B2 (_0513_), C1 (_0520_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1321_ | sg13g2_nand2_1 | load | A (_0498_), B (_0521_) | none | every input switching |
| _1323_ | sg13g2_nand2_1 | load | A (_0044_) | B=1 | record, state 1 of A for the rising output |
| _1324_ | sg13g2_inv_1 | load | A (_0041_) | none | every input switching |
| _1327_ | sg13g2_inv_1 | load | A (_0527_) | none | every input switching |
| _1335_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1339_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0540_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1340_ | sg13g2_nand2_1 | load | A (_0537_), B (_0541_) | none | every input switching |
| _1341_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0413_), C1 (_0542_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1342_ | sg13g2_nand2_1 | load | A (_0528_), B (_0544_) | none | every input switching |
| _1344_ | sg13g2_xnor2_1 | load | A (_0038_), B (_0545_) | none | every input switching |
| _1345_ | sg13g2_nand2_1 | load | A (_0546_), B (_0088_) | none | every input switching |
| _1353_ | sg13g2_nor4_2 | load | C (_0335_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1354_ | sg13g2_inv_1 | load | A (_0556_) | none | every input switching |
| _1361_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0563_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1362_ | sg13g2_nand2_1 | load | A (_0557_), B (_0565_) | none | every input switching |
| _1363_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0413_), C1 (_0566_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1364_ | sg13g2_nand2_1 | load | A (_0547_), B (_0567_) | none | every input switching |
| _1373_ | sg13g2_inv_1 | load | A (_0031_) | none | every input switching |
| _1382_ | sg13g2_inv_1 | load | A (_0586_) | none | every input switching |
| _1383_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1384_ | sg13g2_nand2_1 | load | A (_0587_), B (_0588_) | none | every input switching |
| _1385_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0413_), C1 (_0589_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1386_ | sg13g2_nand2_1 | load | A (_0581_), B (_0590_) | none | every input switching |
| _1451_ | sg13g2_inv_1 | load | A (_0659_) | none | every input switching |
| _1452_ | sg13g2_nand2_1 | load | B (_0661_) | A=1 | record, state 1 of B for the rising output |
| _1467_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0226_), C1 (_0661_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1468_ | sg13g2_inv_1 | load | A (_0678_) | none | every input switching |
| _1469_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0679_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1470_ | sg13g2_inv_1 | load | A (_0680_) | none | every input switching |
| _1471_ | sg13g2_a221oi_1 | load | A1 (_0088_), B2 (_0160_), C1 (_0681_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1472_ | sg13g2_nand2_1 | load | B (_0413_) | A=1 | record, state 1 of B for the rising output |
| _1473_ | sg13g2_nand2_1 | load | A (_0683_), B (_0684_) | none | every input switching |
| _1474_ | sg13g2_nand2_1 | load | A (_0662_), B (_0685_) | none | every input switching |
| _1475_ | sg13g2_inv_1 | load | A (_0686_) | none | every input switching |
| _1476_ | sg13g2_nand2_1 | load | A (_0086_), B (_0083_) | none | every input switching |
| _1478_ | sg13g2_inv_1 | load | A (_0086_) | none | every input switching |
| _1479_ | sg13g2_inv_1 | load | A (_0083_) | none | every input switching |
| _1481_ | sg13g2_inv_1 | load | A (_0691_) | none | every input switching |
| _1486_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0697_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1487_ | sg13g2_inv_1 | load | A (_0698_) | none | every input switching |
| _1488_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0124_), C1 (_0699_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1494_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1495_ | sg13g2_inv_1 | load | A (_0707_) | none | every input switching |
| _1496_ | sg13g2_nand2_1 | load | A (_0700_), B (_0708_) | none | every input switching |
| _1497_ | sg13g2_inv_1 | load | A (_0709_) | none | every input switching |
| _1499_ | sg13g2_inv_1 | load | A (_0283_) | none | every input switching |
| _1500_ | sg13g2_inv_1 | load | A (result[6]) | none | every input switching |
| _1502_ | sg13g2_nand2_1 | load | B (_0513_) | A=1 | record, state 1 of B for the rising output |
| _1503_ | sg13g2_nand2_1 | load | A (_0519_), B (_0715_) | none | every input switching |
| _1504_ | sg13g2_nor4_2 | load | A (_0714_), B (_0716_), C (result[2]), D (_0497_) | none | every input switching |
| _1505_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1506_ | sg13g2_nand2_1 | load | B (_0413_) | A=1 | record, state 1 of B for the rising output |
| _1507_ | sg13g2_nand2_1 | load | A (_0718_), B (_0719_) | none | every input switching |
| _1508_ | sg13g2_nor4_2 | load | A (_0542_), B (_0720_), C (result[1]), D (_0527_) | none | every input switching |
| _1509_ | sg13g2_nand2_1 | load | A (_0717_), B (_0721_) | none | every input switching |
| _1510_ | sg13g2_nor4_2 | load | A (_0491_), B (result[0]), C (_0722_), D (_0473_) | none | every input switching |
| _1511_ | sg13g2_nand2_1 | load | A (_0712_), B (_0723_) | none | every input switching |
| _1512_ | sg13g2_nor4_2 | load | A (result[8]), B (result[7]), C (_0725_), D (result[9]) | none | every input switching |
| _1513_ | sg13g2_nand2_1 | load | A (_0726_), B (_0350_) | none | every input switching |
| _1514_ | sg13g2_nor4_2 | load | A (_0711_), B (result[11]), C (_0727_), D (_0250_) | none | every input switching |
| _1515_ | sg13g2_nand2_1 | load | A (_0244_), B (_0728_) | none | every input switching |
| _1517_ | sg13g2_nor4_2 | load | A (_0709_), B (_0729_), C (result[14]), D (_0730_) | none | every input switching |
| _1524_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _1525_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _1526_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _1527_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _1528_ | sg13g2_ebufn_2 | load | A (result[4]) | TE_B=0 | record, state 1 of A for the rising output |
| _1529_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _1533_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _1538_ | sg13g2_einvn_8 | load | A (_0244_) | TE_B=0 | record, state 1 of A for the rising output |
| _1539_ | sg13g2_einvn_8 | load | A (_0350_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78709 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78656 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.78656 ns: stage 26 (_1038_ sg13g2_nor4_2 D to Y) has its side input A on the path net operation[2], so the path reconverges and the input cannot be held at a DC level

## Path to a falling endpoint

operation[2] v to bus[15] v, 4673.76 ps in OpenSTA and 4835.75 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0757_ | sg13g2_inv_1 | A to Y | v to ^ | _0532_ | 459.39 | 464.18 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0758_ | sg13g2_nand2_1 | B to Y | ^ to v | _0543_ | 797.21 | 945.78 | A=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0815_ | sg13g2_nand2_1 | A to Y | v to ^ | _0022_ | 166.21 | 188.81 | B=1 | record, combinational state 1 of 1 for the rising output |
| 4 | _0819_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 147.59 | 148.05 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0820_ | sg13g2_xnor2_1 | B to Y | v to v | _0027_ | 190.76 | 190.65 | A=1 | record, combinational state 2 of 2 for the falling output |
| 6 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0032_ | 93.00 | 96.62 | B=1 | record, combinational state 1 of 1 for the rising output |
| 7 | _0828_ | sg13g2_nand2_1 | A to Y | ^ to v | _0035_ | 122.58 | 117.88 | B=1 | record, combinational state 1 of 1 for the falling output |
| 8 | _0832_ | sg13g2_nand2_1 | A to Y | v to ^ | _0039_ | 77.37 | 80.76 | B=1 | record, combinational state 1 of 1 for the rising output |
| 9 | _0835_ | sg13g2_nand2_1 | A to Y | ^ to v | _0042_ | 82.76 | 73.27 | B=1 | record, combinational state 1 of 1 for the falling output |
| 10 | _0839_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 78.01 | 73.01 | B=1 | record, combinational state 1 of 1 for the rising output |
| 11 | _0842_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 83.23 | 79.73 | B=1 | record, combinational state 1 of 1 for the falling output |
| 12 | _0846_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 78.15 | 74.58 | B=1 | record, combinational state 1 of 1 for the rising output |
| 13 | _0849_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 83.23 | 79.75 | B=1 | record, combinational state 1 of 1 for the falling output |
| 14 | _0853_ | sg13g2_nand2_1 | A to Y | v to ^ | _0060_ | 78.15 | 74.61 | B=1 | record, combinational state 1 of 1 for the rising output |
| 15 | _0856_ | sg13g2_nand2_1 | A to Y | ^ to v | _0063_ | 123.62 | 119.17 | B=1 | record, combinational state 1 of 1 for the falling output |
| 16 | _0863_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0070_ | 238.00 | 244.77 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 17 | _0864_ | sg13g2_nor4_2 | D to Y | ^ to v | _0071_ | 100.43 | 107.62 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 18 | _0865_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0072_ | 203.85 | 199.60 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 19 | _0866_ | sg13g2_nor4_2 | D to Y | ^ to v | _0073_ | 118.50 | 127.05 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 20 | _0867_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0074_ | 209.83 | 206.78 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 21 | _0868_ | sg13g2_nor4_2 | D to Y | ^ to v | _0075_ | 128.50 | 135.77 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 22 | _0869_ | sg13g2_a221oi_1 | C1 to Y | v to ^ | _0076_ | 252.32 | 249.53 | A1=1 A2=0 B1=1 B2=0 | record, combinational state 1 of 4 for the rising output |
| 23 | _0870_ | sg13g2_nor4_2 | D to Y | ^ to v | _0077_ | 118.94 | 140.78 | A=0 B=0 C=0 | record, combinational state 1 of 1 for the falling output |
| 24 | _0871_ | sg13g2_inv_1 | A to Y | v to ^ | _0078_ | 82.20 | 82.96 | none | record, combinational state 1 of 1 for the rising output |
| 25 | _0872_ | sg13g2_nand2_1 | A to Y | ^ to v | _0079_ | 99.57 | 93.44 | B=1 | record, combinational state 1 of 1 for the falling output |
| 26 | _1477_ | sg13g2_nand2_1 | A to Y | v to ^ | _0688_ | 86.52 | 88.41 | B=1 | record, combinational state 1 of 1 for the rising output |
| 27 | _1482_ | sg13g2_nand2_1 | A to Y | ^ to v | _0694_ | 80.84 | 76.60 | B=1 | record, combinational state 1 of 1 for the falling output |
| 28 | _1483_ | sg13g2_nand2_1 | A to Y | v to ^ | _0695_ | 62.35 | 59.79 | B=1 | record, combinational state 1 of 1 for the rising output |
| 29 | _1498_ | sg13g2_nand2_1 | A to Y | ^ to v | result[15] | 79.81 | 66.75 | B=1 | record, combinational state 1 of 1 for the falling output |
| 30 | _1537_ | sg13g2_ebufn_2 | A to Z | v to v | bus[15] | 150.83 | 149.05 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0759_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0767_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0773_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0781_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0787_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0795_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0800_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0809_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0817_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0821_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0826_ | sg13g2_inv_1 | load | A (_0026_) | none | every input switching |
| _0830_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0844_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0851_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0858_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0874_ | sg13g2_xnor2_1 | load | B (_0543_) | A=0 | record, state 1 of B for the rising output |
| _0877_ | sg13g2_nand2_1 | load | A (_0079_) | B=1 | record, state 1 of A for the rising output |
| _0881_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0883_ | sg13g2_nand2_1 | load | A (_0078_) | B=1 | record, state 1 of A for the rising output |
| _0885_ | sg13g2_inv_1 | load | A (_0076_) | none | every input switching |
| _0916_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _0918_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _0942_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _0954_ | sg13g2_nor4_2 | load | D (_0532_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _0957_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _0960_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _0999_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1020_ | sg13g2_nand2_1 | load | B (_0532_) | A=1 | record, state 1 of B for the rising output |
| _1025_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1028_ | sg13g2_nand2_1 | load | A (_0543_) | B=1 | record, state 1 of A for the rising output |
| _1031_ | sg13g2_a221oi_1 | load | C1 (_0075_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1032_ | sg13g2_inv_1 | load | A (_0075_) | none | every input switching |
| _1038_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1040_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _1045_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0075_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1075_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1113_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1132_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1138_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1141_ | sg13g2_inv_1 | load | A (_0071_) | none | every input switching |
| _1146_ | sg13g2_nor4_2 | load | A (operation[2]), B (_0073_) | C=0 D=0 | record, state 1 of A for the rising output |
| _1171_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1181_ | sg13g2_nand2_1 | load | A (_0063_) | B=1 | record, state 1 of A for the rising output |
| _1192_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1212_ | sg13g2_nor4_2 | load | C (_0532_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1225_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1233_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1238_ | sg13g2_inv_1 | load | A (_0063_) | none | every input switching |
| _1256_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1263_ | sg13g2_inv_1 | load | A (_0053_) | none | every input switching |
| _1265_ | sg13g2_inv_1 | load | A (_0060_) | none | every input switching |
| _1266_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1272_ | sg13g2_nor4_2 | load | A (_0532_) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1276_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1296_ | sg13g2_inv_1 | load | A (_0046_) | none | every input switching |
| _1298_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1325_ | sg13g2_a221oi_1 | load | B1 (_0035_) | A1=1 A2=0 B2=1 C1=0 | record, state 1 of B1 for the rising output |
| _1326_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1338_ | sg13g2_nor4_2 | load | B (operation[2]) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1343_ | sg13g2_inv_1 | load | A (_0035_) | none | every input switching |
| _1360_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1372_ | sg13g2_inv_1 | load | A (_0027_) | none | every input switching |
| _1374_ | sg13g2_a221oi_1 | load | A1 (_0543_), C1 (operation[2]) | A2=1 B1=1 B2=0 | record, state 1 of A1 for the rising output |
| _1376_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1377_ | sg13g2_a221oi_1 | load | B2 (_0032_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1381_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1450_ | sg13g2_nand2_1 | load | B (operation[2]) | A=1 | record, state 1 of B for the rising output |
| _1480_ | sg13g2_nor4_2 | load | D (_0077_) | A=0 B=0 C=0 | record, state 1 of D for the rising output |
| _1485_ | sg13g2_nor4_2 | load | B (_0532_) | A=0 C=0 D=0 | record, state 1 of B for the rising output |
| _1501_ | sg13g2_nor4_2 | load | A (operation[2]) | B=0 C=0 D=0 | record, state 1 of A for the rising output |
| _1516_ | sg13g2_a221oi_1 | load | A1 (_0543_), B1 (_0688_), C1 (operation[2]) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _0760_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0761_ | sg13g2_nand2_1 | load | A (_0564_) | B=1 | record, state 1 of A for the rising output |
| _0762_ | sg13g2_inv_1 | load | A (_0574_) | none | every input switching |
| _0764_ | sg13g2_nand2_1 | load | A (_0553_) | B=1 | record, state 1 of A for the rising output |
| _0765_ | sg13g2_inv_1 | load | A (_0606_) | none | every input switching |
| _0769_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0770_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _0771_ | sg13g2_inv_1 | load | A (_0639_) | none | every input switching |
| _0774_ | sg13g2_inv_1 | load | A (_0703_) | none | every input switching |
| _0775_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0776_ | sg13g2_inv_1 | load | A (_0724_) | none | every input switching |
| _0778_ | sg13g2_nand2_1 | load | A (_0703_) | B=1 | record, state 1 of A for the rising output |
| _0779_ | sg13g2_inv_1 | load | A (_0738_) | none | every input switching |
| _0783_ | sg13g2_nand2_1 | load | A (_0741_) | B=1 | record, state 1 of A for the rising output |
| _0784_ | sg13g2_inv_1 | load | A (_0743_) | none | every input switching |
| _0785_ | sg13g2_inv_1 | load | A (_0741_) | none | every input switching |
| _0788_ | sg13g2_inv_1 | load | A (_0747_) | none | every input switching |
| _0789_ | sg13g2_nand2_1 | load | A (_0748_) | B=1 | record, state 1 of A for the rising output |
| _0790_ | sg13g2_inv_1 | load | A (_0749_) | none | every input switching |
| _0792_ | sg13g2_nand2_1 | load | A (_0747_) | B=1 | record, state 1 of A for the rising output |
| _0793_ | sg13g2_inv_1 | load | A (_0752_) | none | every input switching |
| _0797_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0798_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _0801_ | sg13g2_inv_1 | load | A (_0007_) | none | every input switching |
| _0802_ | sg13g2_inv_1 | load | A (_0002_) | none | every input switching |
| _0803_ | sg13g2_nand2_1 | load | A (_0008_) | B=1 | record, state 1 of A for the rising output |
| _0804_ | sg13g2_inv_1 | load | A (_0010_) | none | every input switching |
| _0806_ | sg13g2_nand2_1 | load | A (_0007_) | B=1 | record, state 1 of A for the rising output |
| _0807_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0811_ | sg13g2_nand2_1 | load | A (_0016_) | B=1 | record, state 1 of A for the rising output |
| _0812_ | sg13g2_inv_1 | load | A (_0018_) | none | every input switching |
| _0813_ | sg13g2_inv_1 | load | A (_0016_) | none | every input switching |
| _0818_ | sg13g2_inv_1 | load | A (_0024_) | none | every input switching |
| _0822_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0824_ | sg13g2_nand2_1 | load | A (_0029_) | B=1 | record, state 1 of A for the rising output |
| _0827_ | sg13g2_nand2_1 | load | A (_0033_) | B=1 | record, state 1 of A for the rising output |
| _0831_ | sg13g2_xnor2_1 | load | B (_0037_) | A=0 | record, state 1 of B for the rising output |
| _0833_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _0834_ | sg13g2_nand2_1 | load | A (_0040_) | B=1 | record, state 1 of A for the rising output |
| _0838_ | sg13g2_xnor2_1 | load | B (_0044_) | A=0 | record, state 1 of B for the rising output |
| _0840_ | sg13g2_inv_1 | load | A (_0044_) | none | every input switching |
| _0841_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0845_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0847_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0848_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0852_ | sg13g2_xnor2_1 | load | B (_0058_) | A=0 | record, state 1 of B for the rising output |
| _0854_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0855_ | sg13g2_nand2_1 | load | A (_0061_) | B=1 | record, state 1 of A for the rising output |
| _0859_ | sg13g2_xnor2_1 | load | B (_0065_) | A=0 | record, state 1 of B for the rising output |
| _0860_ | sg13g2_inv_1 | load | A (_0065_) | none | every input switching |
| _0861_ | sg13g2_nand2_1 | load | A (_0067_) | B=1 | record, state 1 of A for the rising output |
| _0862_ | sg13g2_inv_1 | load | A (_0068_) | none | every input switching |
| _0876_ | sg13g2_nand2_1 | load | A (_0081_) | B=1 | record, state 1 of A for the rising output |
| _0878_ | sg13g2_inv_1 | load | A (_0081_) | none | every input switching |
| _0879_ | sg13g2_nand2_1 | load | A (_0085_) | B=1 | record, state 1 of A for the rising output |
| _0880_ | sg13g2_nand2_1 | load | A (_0084_), B (_0086_) | none | every input switching |
| _0882_ | sg13g2_inv_1 | load | A (_0087_) | none | every input switching |
| _0884_ | sg13g2_inv_1 | load | A (_0089_) | none | every input switching |
| _0886_ | sg13g2_nand2_1 | load | A (_0091_), B (_0660_) | none | every input switching |
| _0887_ | sg13g2_nand2_1 | load | A (_0574_), B (_0606_) | none | every input switching |
| _0888_ | sg13g2_nand2_1 | load | A (_0092_), B (_0093_) | none | every input switching |
| _0889_ | sg13g2_nand2_1 | load | A (_0090_), B (_0094_) | none | every input switching |
| _0943_ | sg13g2_inv_1 | load | A (_0148_) | none | every input switching |
| _0958_ | sg13g2_inv_1 | load | A (_0163_) | none | every input switching |
| _0959_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _0961_ | sg13g2_inv_1 | load | A (_0166_) | none | every input switching |
| _0962_ | sg13g2_nand2_1 | load | A (_0165_), B (_0167_) | none | every input switching |
| _0963_ | sg13g2_a221oi_1 | load | A1 (_0149_), B2 (_0160_), C1 (_0168_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _0964_ | sg13g2_inv_1 | load | A (_0169_) | none | every input switching |
| _0965_ | sg13g2_a221oi_1 | load | A2 (_0122_), B1 (_0124_), C1 (_0170_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _0966_ | sg13g2_nand2_1 | load | A (_0095_), B (_0171_) | none | every input switching |
| _0988_ | sg13g2_inv_1 | load | A (_0122_) | none | every input switching |
| _0989_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1017_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1021_ | sg13g2_inv_1 | load | A (_0225_) | none | every input switching |
| _1026_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0230_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1027_ | sg13g2_nand2_1 | load | A (_0222_), B (_0231_) | none | every input switching |
| _1029_ | sg13g2_inv_1 | load | A (_0233_) | none | every input switching |
| _1030_ | sg13g2_nand2_1 | load | A (_0682_) | B=1 | record, state 1 of A for the rising output |
| _1033_ | sg13g2_nand2_1 | load | A (_0237_), B (_0724_) | none | every input switching |
| _1034_ | sg13g2_nand2_1 | load | A (_0235_), B (_0660_) | none | every input switching |
| _1035_ | sg13g2_inv_1 | load | A (_0239_) | none | every input switching |
| _1036_ | sg13g2_nand2_1 | load | A (_0238_), B (_0240_) | none | every input switching |
| _1037_ | sg13g2_inv_1 | load | A (_0241_) | none | every input switching |
| _1039_ | sg13g2_nor4_2 | load | A (_0194_), B (_0204_), C (_0232_), D (_0243_) | none | every input switching |
| _1041_ | sg13g2_nand2_1 | load | A (_0245_), B (_0749_) | none | every input switching |
| _1042_ | sg13g2_nand2_1 | load | A (_0246_), B (_0743_) | none | every input switching |
| _1043_ | sg13g2_inv_1 | load | A (_0247_) | none | every input switching |
| _1044_ | sg13g2_a221oi_1 | load | A2 (_0745_), B1 (_0724_), B2 (_0738_), C1 (_0248_) | A1=1 | record, state 1 of A2 for the rising output |
| _1046_ | sg13g2_inv_1 | load | A (_0250_) | none | every input switching |
| _1059_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1060_ | sg13g2_inv_1 | load | A (_0264_) | none | every input switching |
| _1072_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1076_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0280_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1077_ | sg13g2_nand2_1 | load | A (_0277_), B (_0281_) | none | every input switching |
| _1078_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0265_), C1 (_0282_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1079_ | sg13g2_nand2_1 | load | A (_0251_), B (_0283_) | none | every input switching |
| _1080_ | sg13g2_xnor2_1 | load | B (_0741_) | A=0 | record, state 1 of B for the rising output |
| _1081_ | sg13g2_xnor2_1 | load | A (_0284_), B (_0246_) | none | every input switching |
| _1082_ | sg13g2_nand2_1 | load | A (_0285_), B (_0088_) | none | every input switching |
| _1096_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1097_ | sg13g2_inv_1 | load | A (_0300_) | none | every input switching |
| _1108_ | sg13g2_nand2_1 | load | B (_0124_) | A=1 | record, state 1 of B for the rising output |
| _1114_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0317_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1115_ | sg13g2_nand2_1 | load | A (_0312_), B (_0318_) | none | every input switching |
| _1116_ | sg13g2_a221oi_1 | load | A1 (_0160_), B1 (_0301_), C1 (_0319_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1117_ | sg13g2_nand2_1 | load | A (_0286_), B (_0320_) | none | every input switching |
| _1125_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1126_ | sg13g2_inv_1 | load | A (_0328_) | none | every input switching |
| _1130_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1131_ | sg13g2_inv_1 | load | A (_0333_) | none | every input switching |
| _1134_ | sg13g2_nor4_2 | load | C (_0335_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1135_ | sg13g2_inv_1 | load | A (_0337_) | none | every input switching |
| _1139_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0341_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1140_ | sg13g2_nand2_1 | load | A (_0338_), B (_0342_) | none | every input switching |
| _1142_ | sg13g2_nand2_1 | load | A (_0344_), B (_0010_) | none | every input switching |
| _1143_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _1144_ | sg13g2_inv_1 | load | A (_0346_) | none | every input switching |
| _1145_ | sg13g2_a221oi_1 | load | A1 (_0749_), A2 (_0752_), B1 (_0345_), B2 (_0004_), C1 (_0347_) | none | every input switching |
| _1147_ | sg13g2_nor4_2 | load | A (_0329_), B (_0334_), C (_0343_), D (_0349_) | none | every input switching |
| _1150_ | sg13g2_nand2_1 | load | A (_0346_), B (_0004_) | none | every input switching |
| _1151_ | sg13g2_xnor2_1 | load | A (_0353_), B (_0345_) | none | every input switching |
| _1154_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1155_ | sg13g2_inv_1 | load | A (_0357_) | none | every input switching |
| _1157_ | sg13g2_nand2_1 | load | A (_0358_) | B=1 | record, state 1 of A for the rising output |
| _1158_ | sg13g2_inv_1 | load | A (_0360_) | none | every input switching |
| _1159_ | sg13g2_a221oi_1 | load | A1 (_0226_), B1 (_0354_), B2 (_0088_), C1 (_0361_) | A2=1 | record, state 1 of A1 for the rising output |
| _1172_ | sg13g2_inv_1 | load | A (_0374_) | none | every input switching |
| _1173_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1174_ | sg13g2_nand2_1 | load | A (_0375_), B (_0376_) | none | every input switching |
| _1175_ | sg13g2_a221oi_1 | load | A1 (_0124_), B2 (_0160_), C1 (_0377_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1176_ | sg13g2_nand2_1 | load | A (_0362_), B (_0378_) | none | every input switching |
| _1180_ | sg13g2_nand2_1 | load | A (_0010_), B (_0013_) | none | every input switching |
| _1182_ | sg13g2_nand2_1 | load | A (_0383_), B (_0068_) | none | every input switching |
| _1183_ | sg13g2_nand2_1 | load | A (_0384_), B (_0018_) | none | every input switching |
| _1184_ | sg13g2_nand2_1 | load | A (_0020_) | B=1 | record, state 1 of A for the rising output |
| _1185_ | sg13g2_nand2_1 | load | A (_0385_), B (_0386_) | none | every input switching |
| _1186_ | sg13g2_xnor2_1 | load | A (_0382_), B (_0387_) | none | every input switching |
| _1193_ | sg13g2_inv_1 | load | A (_0394_) | none | every input switching |
| _1194_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1195_ | sg13g2_nand2_1 | load | A (_0395_), B (_0396_) | none | every input switching |
| _1196_ | sg13g2_a221oi_1 | load | A1 (_0124_), B1 (_0226_), C1 (_0397_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1197_ | sg13g2_inv_1 | load | A (_0398_) | none | every input switching |
| _1198_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0388_), B2 (_0088_), C1 (_0399_) | A2=1 | record, state 1 of A1 for the rising output |
| _1206_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1207_ | sg13g2_nand2_1 | load | A (_0400_), B (_0408_) | none | every input switching |
| _1208_ | sg13g2_nand2_1 | load | A (_0386_), B (_0018_) | none | every input switching |
| _1209_ | sg13g2_xnor2_1 | load | A (_0409_), B (_0384_) | none | every input switching |
| _1210_ | sg13g2_nand2_1 | load | A (_0410_), B (_0088_) | none | every input switching |
| _1216_ | sg13g2_inv_1 | load | A (_0335_) | none | every input switching |
| _1217_ | sg13g2_nand2_1 | load | B (_0417_) | A=1 | record, state 1 of B for the rising output |
| _1226_ | sg13g2_inv_1 | load | A (_0426_) | none | every input switching |
| _1227_ | sg13g2_nand2_1 | load | B (_0427_) | A=1 | record, state 1 of B for the rising output |
| _1228_ | sg13g2_nand2_1 | load | A (_0418_), B (_0428_) | none | every input switching |
| _1234_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0434_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1235_ | sg13g2_inv_1 | load | A (_0435_) | none | every input switching |
| _1236_ | sg13g2_a221oi_1 | load | A2 (_0413_), B1 (_0429_), C1 (_0436_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1237_ | sg13g2_nand2_1 | load | A (_0411_), B (_0437_) | none | every input switching |
| _1239_ | sg13g2_xnor2_1 | load | A (_0066_), B (_0438_) | none | every input switching |
| _1240_ | sg13g2_nand2_1 | load | A (_0439_), B (_0088_) | none | every input switching |
| _1248_ | sg13g2_nand2_1 | load | B (_0427_) | A=1 | record, state 1 of B for the rising output |
| _1249_ | sg13g2_nand2_1 | load | B (_0417_) | A=1 | record, state 1 of B for the rising output |
| _1250_ | sg13g2_nand2_1 | load | A (_0448_), B (_0449_) | none | every input switching |
| _1257_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0456_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1258_ | sg13g2_inv_1 | load | A (_0457_) | none | every input switching |
| _1259_ | sg13g2_a221oi_1 | load | A2 (_0413_), B1 (_0450_), C1 (_0458_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1260_ | sg13g2_nand2_1 | load | A (_0440_), B (_0459_) | none | every input switching |
| _1262_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _1264_ | sg13g2_a221oi_1 | load | A2 (_0054_), B1 (_0062_), B2 (_0461_), C1 (_0462_) | A1=1 | record, state 1 of A2 for the rising output |
| _1267_ | sg13g2_inv_1 | load | A (_0465_) | none | every input switching |
| _1273_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0471_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1274_ | sg13g2_nand2_1 | load | A (_0466_), B (_0472_) | none | every input switching |
| _1275_ | sg13g2_inv_1 | load | A (_0473_) | none | every input switching |
| _1277_ | sg13g2_inv_1 | load | A (_0475_) | none | every input switching |
| _1278_ | sg13g2_inv_1 | load | A (_0160_) | none | every input switching |
| _1279_ | sg13g2_nand2_1 | load | A (_0476_), B (_0477_) | none | every input switching |
| _1289_ | sg13g2_nand2_1 | load | A (_0478_) | B=1 | record, state 1 of A for the rising output |
| _1290_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1291_ | sg13g2_nand2_1 | load | A (_0488_), B (_0489_) | none | every input switching |
| _1292_ | sg13g2_inv_1 | load | A (_0491_) | none | every input switching |
| _1293_ | sg13g2_nand2_1 | load | A (_0474_), B (_0492_) | none | every input switching |
| _1295_ | sg13g2_nand2_1 | load | A (_0051_) | B=1 | record, state 1 of A for the rising output |
| _1297_ | sg13g2_a221oi_1 | load | A2 (_0047_), B1 (_0055_), B2 (_0494_), C1 (_0495_) | A1=1 | record, state 1 of A2 for the rising output |
| _1299_ | sg13g2_inv_1 | load | A (_0497_) | none | every input switching |
| _1311_ | sg13g2_nand2_1 | load | B (_0427_) | A=1 | record, state 1 of B for the rising output |
| _1312_ | sg13g2_nand2_1 | load | A (_0512_), B (_0477_) | none | every input switching |
| _1316_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1317_ | sg13g2_inv_1 | load | A (_0517_) | none | every input switching |
| _1318_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0518_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1319_ | sg13g2_inv_1 | load | A (_0519_) | none | every input switching |
| _1320_ | sg13g2_a221oi_1 | load | A1 (_0226_), B2 (_0513_), C1 (_0520_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1321_ | sg13g2_nand2_1 | load | A (_0498_), B (_0521_) | none | every input switching |
| _1323_ | sg13g2_nand2_1 | load | A (_0044_) | B=1 | record, state 1 of A for the rising output |
| _1324_ | sg13g2_inv_1 | load | A (_0041_) | none | every input switching |
| _1327_ | sg13g2_inv_1 | load | A (_0527_) | none | every input switching |
| _1335_ | sg13g2_nand2_1 | load | B (_0122_) | A=1 | record, state 1 of B for the rising output |
| _1339_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0149_), C1 (_0540_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1340_ | sg13g2_nand2_1 | load | A (_0537_), B (_0541_) | none | every input switching |
| _1341_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0413_), C1 (_0542_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1342_ | sg13g2_nand2_1 | load | A (_0528_), B (_0544_) | none | every input switching |
| _1344_ | sg13g2_xnor2_1 | load | A (_0038_), B (_0545_) | none | every input switching |
| _1345_ | sg13g2_nand2_1 | load | A (_0546_), B (_0088_) | none | every input switching |
| _1353_ | sg13g2_nor4_2 | load | C (_0335_) | A=0 B=0 D=0 | record, state 1 of C for the rising output |
| _1354_ | sg13g2_inv_1 | load | A (_0556_) | none | every input switching |
| _1361_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0563_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1362_ | sg13g2_nand2_1 | load | A (_0557_), B (_0565_) | none | every input switching |
| _1363_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0413_), C1 (_0566_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1364_ | sg13g2_nand2_1 | load | A (_0547_), B (_0567_) | none | every input switching |
| _1373_ | sg13g2_inv_1 | load | A (_0031_) | none | every input switching |
| _1382_ | sg13g2_inv_1 | load | A (_0586_) | none | every input switching |
| _1383_ | sg13g2_nand2_1 | load | A (_0164_) | B=1 | record, state 1 of A for the rising output |
| _1384_ | sg13g2_nand2_1 | load | A (_0587_), B (_0588_) | none | every input switching |
| _1385_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0413_), C1 (_0589_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1386_ | sg13g2_nand2_1 | load | A (_0581_), B (_0590_) | none | every input switching |
| _1451_ | sg13g2_inv_1 | load | A (_0659_) | none | every input switching |
| _1452_ | sg13g2_nand2_1 | load | B (_0661_) | A=1 | record, state 1 of B for the rising output |
| _1467_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0226_), C1 (_0661_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1468_ | sg13g2_inv_1 | load | A (_0678_) | none | every input switching |
| _1469_ | sg13g2_a221oi_1 | load | A1 (_0149_), B1 (_0164_), C1 (_0679_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1470_ | sg13g2_inv_1 | load | A (_0680_) | none | every input switching |
| _1471_ | sg13g2_a221oi_1 | load | A1 (_0088_), B2 (_0160_), C1 (_0681_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1472_ | sg13g2_nand2_1 | load | B (_0413_) | A=1 | record, state 1 of B for the rising output |
| _1473_ | sg13g2_nand2_1 | load | A (_0683_), B (_0684_) | none | every input switching |
| _1474_ | sg13g2_nand2_1 | load | A (_0662_), B (_0685_) | none | every input switching |
| _1475_ | sg13g2_inv_1 | load | A (_0686_) | none | every input switching |
| _1476_ | sg13g2_nand2_1 | load | A (_0086_), B (_0083_) | none | every input switching |
| _1478_ | sg13g2_inv_1 | load | A (_0086_) | none | every input switching |
| _1479_ | sg13g2_inv_1 | load | A (_0083_) | none | every input switching |
| _1481_ | sg13g2_inv_1 | load | A (_0691_) | none | every input switching |
| _1486_ | sg13g2_a221oi_1 | load | A1 (_0164_), B1 (_0226_), C1 (_0697_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1487_ | sg13g2_inv_1 | load | A (_0698_) | none | every input switching |
| _1488_ | sg13g2_a221oi_1 | load | A1 (_0160_), B2 (_0124_), C1 (_0699_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1494_ | sg13g2_a221oi_1 | load | C1 (_0193_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1495_ | sg13g2_inv_1 | load | A (_0707_) | none | every input switching |
| _1496_ | sg13g2_nand2_1 | load | A (_0700_), B (_0708_) | none | every input switching |
| _1497_ | sg13g2_inv_1 | load | A (_0709_) | none | every input switching |
| _1499_ | sg13g2_inv_1 | load | A (_0283_) | none | every input switching |
| _1500_ | sg13g2_inv_1 | load | A (result[6]) | none | every input switching |
| _1502_ | sg13g2_nand2_1 | load | B (_0513_) | A=1 | record, state 1 of B for the rising output |
| _1503_ | sg13g2_nand2_1 | load | A (_0519_), B (_0715_) | none | every input switching |
| _1504_ | sg13g2_nor4_2 | load | A (_0714_), B (_0716_), C (result[2]), D (_0497_) | none | every input switching |
| _1505_ | sg13g2_nand2_1 | load | B (_0160_) | A=1 | record, state 1 of B for the rising output |
| _1506_ | sg13g2_nand2_1 | load | B (_0413_) | A=1 | record, state 1 of B for the rising output |
| _1507_ | sg13g2_nand2_1 | load | A (_0718_), B (_0719_) | none | every input switching |
| _1508_ | sg13g2_nor4_2 | load | A (_0542_), B (_0720_), C (result[1]), D (_0527_) | none | every input switching |
| _1509_ | sg13g2_nand2_1 | load | A (_0717_), B (_0721_) | none | every input switching |
| _1510_ | sg13g2_nor4_2 | load | A (_0491_), B (result[0]), C (_0722_), D (_0473_) | none | every input switching |
| _1511_ | sg13g2_nand2_1 | load | A (_0712_), B (_0723_) | none | every input switching |
| _1512_ | sg13g2_nor4_2 | load | A (result[8]), B (result[7]), C (_0725_), D (result[9]) | none | every input switching |
| _1513_ | sg13g2_nand2_1 | load | A (_0726_), B (_0350_) | none | every input switching |
| _1514_ | sg13g2_nor4_2 | load | A (_0711_), B (result[11]), C (_0727_), D (_0250_) | none | every input switching |
| _1515_ | sg13g2_nand2_1 | load | A (_0244_), B (_0728_) | none | every input switching |
| _1517_ | sg13g2_nor4_2 | load | A (_0709_), B (_0729_), C (result[14]), D (_0730_) | none | every input switching |
| _1524_ | sg13g2_ebufn_2 | load | A (result[0]) | TE_B=0 | record, state 1 of A for the rising output |
| _1525_ | sg13g2_ebufn_2 | load | A (result[1]) | TE_B=0 | record, state 1 of A for the rising output |
| _1526_ | sg13g2_ebufn_2 | load | A (result[2]) | TE_B=0 | record, state 1 of A for the rising output |
| _1527_ | sg13g2_ebufn_2 | load | A (result[3]) | TE_B=0 | record, state 1 of A for the rising output |
| _1528_ | sg13g2_ebufn_2 | load | A (result[4]) | TE_B=0 | record, state 1 of A for the rising output |
| _1529_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_ebufn_2 | load | A (result[6]) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_ebufn_2 | load | A (result[7]) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_ebufn_2 | load | A (result[8]) | TE_B=0 | record, state 1 of A for the rising output |
| _1533_ | sg13g2_ebufn_2 | load | A (result[9]) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_ebufn_2 | load | A (result[11]) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_ebufn_2 | load | A (result[12]) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_ebufn_2 | load | A (result[14]) | TE_B=0 | record, state 1 of A for the rising output |
| _1538_ | sg13g2_einvn_8 | load | A (_0244_) | TE_B=0 | record, state 1 of A for the rising output |
| _1539_ | sg13g2_einvn_8 | load | A (_0350_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

Paths passed over at or above this arrival:

- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level
- operation[2] to zero at 4.69151 ns: stage 27 (_1516_ sg13g2_a221oi_1 B1 to Y) has its side input A1 on the path net _0543_, so the path reconverges and the input cannot be held at a DC level

## Runs

- OpenSTA: `env LIBRARY='build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib' NETLIST='build/map/release/slow_1p08V_125C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/slow_1p08V_125C/sta.log.
- ngspice, operation[2] v to bus[15] ^: deck build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[2] v to bus[15] v: deck build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/slow_1p08V_125C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/slow_1p08V_125C.
