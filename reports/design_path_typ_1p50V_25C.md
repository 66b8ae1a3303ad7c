<!-- Copied by make reports from build/reports/release/design_path_typ_1p50V_25C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/typ_1p50V_25C/alu16/mapped.v (module alu16, 783 cells) with the library build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input follows the library's driver waveform (build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib, normalized_driver_waveform) at 161.00 ps per rail-to-rail ramp, so that the set transition lies between the slew thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[1] v to zero ^ | 38 | 2.0388 | 2.0362 | +0.13% | pass |
| fall | operation[1] v to bus[15] v | 37 | 1.9619 | 1.9173 | +2.33% | pass |

Both paths pass.

## Path to a rising endpoint

operation[1] v to zero ^, 2038.83 ps in OpenSTA and 2036.22 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0763_ | sg13g2_inv_1 | A to Y | v to ^ | _0500_ | 56.82 | 54.53 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0764_ | sg13g2_nand2_1 | A to Y | ^ to v | _0510_ | 37.41 | 37.90 | B=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0765_ | sg13g2_inv_1 | A to Y | v to ^ | _0521_ | 32.39 | 30.20 | none | record, combinational state 1 of 1 for the rising output |
| 4 | _0767_ | sg13g2_nand2_1 | A to Y | ^ to v | _0542_ | 248.04 | 239.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0768_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0553_ | 131.16 | 161.25 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0769_ | sg13g2_xnor2_1 | B to Y | ^ to v | _0563_ | 90.75 | 72.23 | A=0 | record, combinational state 1 of 2 for the falling output |
| 7 | _0775_ | sg13g2_nand2_1 | A to Y | v to ^ | _0628_ | 39.97 | 42.17 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0778_ | sg13g2_nand2_1 | A to Y | ^ to v | _0660_ | 43.82 | 41.99 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0782_ | sg13g2_nand2_1 | A to Y | v to ^ | _0702_ | 28.19 | 28.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0785_ | sg13g2_nand2_1 | A to Y | ^ to v | _0735_ | 42.39 | 37.49 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0789_ | sg13g2_nand2_1 | A to Y | v to ^ | _0749_ | 27.95 | 28.02 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0792_ | sg13g2_nand2_1 | A to Y | ^ to v | _0752_ | 42.39 | 37.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0796_ | sg13g2_nand2_1 | A to Y | v to ^ | _0756_ | 27.95 | 28.02 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0799_ | sg13g2_nand2_1 | A to Y | ^ to v | _0759_ | 42.39 | 37.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0803_ | sg13g2_nand2_1 | A to Y | v to ^ | _0001_ | 27.95 | 28.01 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0806_ | sg13g2_nand2_1 | A to Y | ^ to v | _0004_ | 42.39 | 37.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 17 | _0810_ | sg13g2_nand2_1 | A to Y | v to ^ | _0008_ | 27.95 | 28.04 | B=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _0813_ | sg13g2_nand2_1 | A to Y | ^ to v | _0011_ | 47.75 | 42.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 19 | _0818_ | sg13g2_nand2_1 | A to Y | v to ^ | _0016_ | 29.30 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 20 | _0821_ | sg13g2_nand2_1 | A to Y | ^ to v | _0019_ | 47.14 | 42.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 21 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0023_ | 29.43 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 22 | _0828_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 47.10 | 42.28 | B=1 | record, combinational state 1 of 1 for the falling output |
| 23 | _0833_ | sg13g2_nand2_1 | A to Y | v to ^ | _0031_ | 29.23 | 29.16 | B=1 | record, combinational state 1 of 1 for the rising output |
| 24 | _0836_ | sg13g2_nand2_1 | A to Y | ^ to v | _0034_ | 47.14 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 25 | _0840_ | sg13g2_nand2_1 | A to Y | v to ^ | _0038_ | 29.43 | 29.14 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _0843_ | sg13g2_nand2_1 | A to Y | ^ to v | _0041_ | 47.10 | 42.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _0848_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 29.23 | 29.16 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _0851_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 47.14 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _0855_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 29.43 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _0858_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 47.10 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 31 | _0863_ | sg13g2_nand2_1 | A to Y | v to ^ | _0061_ | 29.23 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 32 | _0866_ | sg13g2_nand2_1 | A to Y | ^ to v | _0064_ | 47.14 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 33 | _0870_ | sg13g2_nand2_1 | A to Y | v to ^ | _0068_ | 29.43 | 29.17 | B=1 | record, combinational state 1 of 1 for the rising output |
| 34 | _0873_ | sg13g2_nand2_1 | A to Y | ^ to v | _0071_ | 47.10 | 43.80 | B=1 | record, combinational state 1 of 1 for the falling output |
| 35 | _1477_ | sg13g2_xnor2_1 | B to Y | v to v | _0691_ | 65.02 | 67.72 | A=1 | record, combinational state 2 of 2 for the falling output |
| 36 | _1486_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0701_ | 210.56 | 222.87 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 37 | _1520_ | sg13g2_nand2_1 | A to Y | ^ to v | _0739_ | 63.82 | 107.98 | B=1 | record, combinational state 1 of 1 for the falling output |
| 38 | _1521_ | sg13g2_inv_1 | A to Y | v to ^ | zero | 50.12 | 52.32 | none | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0770_ | sg13g2_inv_1 | load | A (_0542_) | none | every input switching |
| _0776_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0780_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0787_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0794_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0801_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0808_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0815_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0823_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0830_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0838_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0845_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0853_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0860_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0868_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0875_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0878_ | sg13g2_nand2_1 | load | A (_0071_) | B=1 | record, state 1 of A for the rising output |
| _0909_ | sg13g2_nand2_1 | load | A (_0521_) | B=1 | record, state 1 of A for the rising output |
| _0917_ | sg13g2_xnor2_1 | load | B (_0064_) | A=0 | record, state 1 of B for the rising output |
| _0918_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _0922_ | sg13g2_nand2_1 | load | A (operation[1]) | B=1 | record, state 1 of A for the rising output |
| _0933_ | sg13g2_nand2_1 | load | B (operation[1]) | A=1 | record, state 1 of B for the rising output |
| _0939_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _1004_ | sg13g2_xnor2_1 | load | B (_0056_) | A=0 | record, state 1 of B for the rising output |
| _1055_ | sg13g2_xnor2_1 | load | B (_0049_) | A=0 | record, state 1 of B for the rising output |
| _1096_ | sg13g2_xnor2_1 | load | B (_0041_) | A=0 | record, state 1 of B for the rising output |
| _1131_ | sg13g2_xnor2_1 | load | B (_0034_) | A=0 | record, state 1 of B for the rising output |
| _1157_ | sg13g2_xnor2_1 | load | B (_0026_) | A=0 | record, state 1 of B for the rising output |
| _1187_ | sg13g2_xnor2_1 | load | B (_0019_) | A=0 | record, state 1 of B for the rising output |
| _1208_ | sg13g2_xnor2_1 | load | B (_0011_) | A=0 | record, state 1 of B for the rising output |
| _1236_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _1261_ | sg13g2_inv_1 | load | A (_0759_) | none | every input switching |
| _1289_ | sg13g2_inv_1 | load | A (_0752_) | none | every input switching |
| _1321_ | sg13g2_inv_1 | load | A (_0735_) | none | every input switching |
| _1336_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _1358_ | sg13g2_inv_1 | load | A (_0563_) | none | every input switching |
| _1360_ | sg13g2_a221oi_1 | load | A1 (_0542_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1380_ | sg13g2_a221oi_1 | load | B2 (_0628_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1445_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1533_ | sg13g2_einvn_8 | load | A (_0701_) | TE_B=0 | record, state 1 of A for the rising output |
| _0772_ | sg13g2_nand2_1 | load | A (_0574_) | B=1 | record, state 1 of A for the rising output |
| _0774_ | sg13g2_nand2_1 | load | A (_0595_) | B=1 | record, state 1 of A for the rising output |
| _0777_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0781_ | sg13g2_xnor2_1 | load | B (_0681_) | A=0 | record, state 1 of B for the rising output |
| _0783_ | sg13g2_inv_1 | load | A (_0681_) | none | every input switching |
| _0784_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0788_ | sg13g2_xnor2_1 | load | B (_0747_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_inv_1 | load | A (_0747_) | none | every input switching |
| _0791_ | sg13g2_nand2_1 | load | A (_0750_) | B=1 | record, state 1 of A for the rising output |
| _0795_ | sg13g2_xnor2_1 | load | B (_0754_) | A=0 | record, state 1 of B for the rising output |
| _0797_ | sg13g2_inv_1 | load | A (_0754_) | none | every input switching |
| _0798_ | sg13g2_nand2_1 | load | A (_0757_) | B=1 | record, state 1 of A for the rising output |
| _0802_ | sg13g2_xnor2_1 | load | B (_0761_) | A=0 | record, state 1 of B for the rising output |
| _0804_ | sg13g2_inv_1 | load | A (_0761_) | none | every input switching |
| _0805_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0809_ | sg13g2_xnor2_1 | load | B (_0006_) | A=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_inv_1 | load | A (_0006_) | none | every input switching |
| _0812_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _0817_ | sg13g2_nand2_1 | load | A (_0013_) | B=1 | record, state 1 of A for the rising output |
| _0819_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0820_ | sg13g2_nand2_1 | load | A (_0017_) | B=1 | record, state 1 of A for the rising output |
| _0824_ | sg13g2_xnor2_1 | load | B (_0021_) | A=0 | record, state 1 of B for the rising output |
| _0826_ | sg13g2_inv_1 | load | A (_0021_) | none | every input switching |
| _0827_ | sg13g2_nand2_1 | load | A (_0024_) | B=1 | record, state 1 of A for the rising output |
| _0832_ | sg13g2_nand2_1 | load | A (_0028_) | B=1 | record, state 1 of A for the rising output |
| _0834_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0835_ | sg13g2_nand2_1 | load | A (_0032_) | B=1 | record, state 1 of A for the rising output |
| _0839_ | sg13g2_xnor2_1 | load | B (_0036_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_inv_1 | load | A (_0036_) | none | every input switching |
| _0842_ | sg13g2_nand2_1 | load | A (_0039_) | B=1 | record, state 1 of A for the rising output |
| _0847_ | sg13g2_nand2_1 | load | A (_0043_) | B=1 | record, state 1 of A for the rising output |
| _0849_ | sg13g2_inv_1 | load | A (_0043_) | none | every input switching |
| _0850_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0854_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0856_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0857_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0862_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _0864_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0865_ | sg13g2_nand2_1 | load | A (_0062_) | B=1 | record, state 1 of A for the rising output |
| _0869_ | sg13g2_xnor2_1 | load | B (_0066_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_inv_1 | load | A (_0066_) | none | every input switching |
| _0872_ | sg13g2_nand2_1 | load | A (_0069_) | B=1 | record, state 1 of A for the rising output |
| _0877_ | sg13g2_nand2_1 | load | A (_0073_) | B=1 | record, state 1 of A for the rising output |
| _0879_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _0880_ | sg13g2_nand2_1 | load | A (_0077_) | B=1 | record, state 1 of A for the rising output |
| _0881_ | sg13g2_nand2_1 | load | A (_0076_), B (_0078_) | none | every input switching |
| _0910_ | sg13g2_inv_1 | load | A (_0106_) | none | every input switching |
| _0912_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0913_ | sg13g2_inv_1 | load | A (_0109_) | none | every input switching |
| _0914_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _0915_ | sg13g2_inv_1 | load | A (_0111_) | none | every input switching |
| _0916_ | sg13g2_inv_1 | load | A (_0067_) | none | every input switching |
| _0919_ | sg13g2_inv_1 | load | A (_0115_) | none | every input switching |
| _0923_ | sg13g2_inv_1 | load | A (_0119_) | none | every input switching |
| _0924_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _0925_ | sg13g2_inv_1 | load | A (_0121_) | none | every input switching |
| _0934_ | sg13g2_inv_1 | load | A (_0130_) | none | every input switching |
| _0935_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0936_ | sg13g2_inv_1 | load | A (_0132_) | none | every input switching |
| _0937_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _0938_ | sg13g2_inv_1 | load | A (_0134_) | none | every input switching |
| _0940_ | sg13g2_inv_1 | load | A (_0136_) | none | every input switching |
| _0941_ | sg13g2_nand2_1 | load | A (_0137_) | B=1 | record, state 1 of A for the rising output |
| _0942_ | sg13g2_inv_1 | load | A (_0138_) | none | every input switching |
| _0946_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _0947_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0948_ | sg13g2_inv_1 | load | A (_0144_) | none | every input switching |
| _0950_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _0951_ | sg13g2_nand2_1 | load | A (_0143_), B (_0147_) | none | every input switching |
| _0952_ | sg13g2_a221oi_1 | load | A2 (_0122_), B2 (_0135_), C1 (_0148_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _0973_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0974_ | sg13g2_inv_1 | load | A (_0170_) | none | every input switching |
| _0975_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _0976_ | sg13g2_nand2_1 | load | A (_0149_), B (_0172_) | none | every input switching |
| _0977_ | sg13g2_a221oi_1 | load | A2 (_0112_), B1 (_0114_), B2 (_0116_), C1 (_0173_) | A1=1 | record, state 1 of A2 for the rising output |
| _1001_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1002_ | sg13g2_inv_1 | load | A (_0198_) | none | every input switching |
| _1003_ | sg13g2_nand2_1 | load | A (_0063_), B (_0060_) | none | every input switching |
| _1019_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1020_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1021_ | sg13g2_nand2_1 | load | A (_0216_), B (_0217_) | none | every input switching |
| _1022_ | sg13g2_a221oi_1 | load | A1 (_0139_), B2 (_0135_), C1 (_0218_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1040_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1041_ | sg13g2_nand2_1 | load | A (_0219_), B (_0237_) | none | every input switching |
| _1042_ | sg13g2_a221oi_1 | load | A2 (_0199_), B1 (_0201_), B2 (_0116_), C1 (_0238_) | A1=1 | record, state 1 of A2 for the rising output |
| _1052_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1053_ | sg13g2_inv_1 | load | A (_0249_) | none | every input switching |
| _1054_ | sg13g2_inv_1 | load | A (_0052_) | none | every input switching |
| _1068_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1069_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1070_ | sg13g2_nand2_1 | load | A (_0265_), B (_0266_) | none | every input switching |
| _1071_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0135_), C1 (_0267_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1080_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1081_ | sg13g2_nand2_1 | load | A (_0268_), B (_0277_) | none | every input switching |
| _1082_ | sg13g2_a221oi_1 | load | A2 (_0250_), B1 (_0252_), B2 (_0116_), C1 (_0278_) | A1=1 | record, state 1 of A2 for the rising output |
| _1093_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1094_ | sg13g2_inv_1 | load | A (_0290_) | none | every input switching |
| _1095_ | sg13g2_nand2_1 | load | A (_0048_), B (_0045_) | none | every input switching |
| _1107_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1108_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1109_ | sg13g2_nand2_1 | load | A (_0304_), B (_0305_) | none | every input switching |
| _1110_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0306_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1120_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1121_ | sg13g2_nand2_1 | load | A (_0307_), B (_0317_) | none | every input switching |
| _1122_ | sg13g2_a221oi_1 | load | A2 (_0291_), B1 (_0293_), B2 (_0116_), C1 (_0318_) | A1=1 | record, state 1 of A2 for the rising output |
| _1130_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _1136_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1145_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1146_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1147_ | sg13g2_nand2_1 | load | A (_0342_), B (_0343_) | none | every input switching |
| _1148_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0344_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1149_ | sg13g2_nand2_1 | load | A (_0333_), B (_0345_) | none | every input switching |
| _1150_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0328_), B2 (_0116_), C1 (_0346_) | A2=1 | record, state 1 of A1 for the rising output |
| _1154_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1155_ | sg13g2_inv_1 | load | A (_0351_) | none | every input switching |
| _1156_ | sg13g2_nand2_1 | load | A (_0033_), B (_0030_) | none | every input switching |
| _1165_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1166_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1167_ | sg13g2_nand2_1 | load | A (_0362_), B (_0363_) | none | every input switching |
| _1168_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0364_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1176_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1177_ | sg13g2_nand2_1 | load | A (_0365_), B (_0373_) | none | every input switching |
| _1178_ | sg13g2_a221oi_1 | load | A2 (_0352_), B1 (_0354_), B2 (_0116_), C1 (_0374_) | A1=1 | record, state 1 of A2 for the rising output |
| _1186_ | sg13g2_inv_1 | load | A (_0022_) | none | every input switching |
| _1193_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1196_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1197_ | sg13g2_nand2_1 | load | A (_0390_), B (_0393_) | none | every input switching |
| _1198_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0171_), C1 (_0394_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1202_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1203_ | sg13g2_nand2_1 | load | A (_0395_), B (_0399_) | none | every input switching |
| _1204_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0384_), B2 (_0116_), C1 (_0400_) | A2=1 | record, state 1 of A1 for the rising output |
| _1207_ | sg13g2_nand2_1 | load | A (_0018_), B (_0015_) | none | every input switching |
| _1220_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1221_ | sg13g2_nand2_1 | load | A (_0417_), B (_0134_) | none | every input switching |
| _1222_ | sg13g2_nand2_1 | load | B (_0418_) | A=1 | record, state 1 of B for the rising output |
| _1229_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1230_ | sg13g2_inv_1 | load | A (_0426_) | none | every input switching |
| _1231_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0427_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1232_ | sg13g2_nand2_1 | load | A (_0419_), B (_0428_) | none | every input switching |
| _1233_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0405_), B2 (_0116_), C1 (_0429_) | A2=1 | record, state 1 of A1 for the rising output |
| _1237_ | sg13g2_xnor2_1 | load | A (_0007_), B (_0433_) | none | every input switching |
| _1247_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1248_ | sg13g2_nand2_1 | load | A (_0444_), B (_0134_) | none | every input switching |
| _1249_ | sg13g2_nand2_1 | load | B (_0445_) | A=1 | record, state 1 of B for the rising output |
| _1254_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1255_ | sg13g2_inv_1 | load | A (_0451_) | none | every input switching |
| _1256_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0452_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1257_ | sg13g2_nand2_1 | load | A (_0446_), B (_0453_) | none | every input switching |
| _1258_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0434_), B2 (_0116_), C1 (_0454_) | A2=1 | record, state 1 of A1 for the rising output |
| _1262_ | sg13g2_xnor2_1 | load | A (_0000_), B (_0458_) | none | every input switching |
| _1266_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1268_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1269_ | sg13g2_nand2_1 | load | A (_0463_), B (_0465_) | none | every input switching |
| _1270_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0459_), B2 (_0116_), C1 (_0466_) | A2=1 | record, state 1 of A1 for the rising output |
| _1280_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1281_ | sg13g2_nand2_1 | load | A (_0477_), B (_0134_) | none | every input switching |
| _1282_ | sg13g2_nand2_1 | load | B (_0478_) | A=1 | record, state 1 of B for the rising output |
| _1283_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1284_ | sg13g2_nand2_1 | load | A (_0479_), B (_0480_) | none | every input switching |
| _1285_ | sg13g2_inv_1 | load | A (_0481_) | none | every input switching |
| _1286_ | sg13g2_nand2_1 | load | A (_0467_), B (_0482_) | none | every input switching |
| _1290_ | sg13g2_xnor2_1 | load | A (_0755_), B (_0485_) | none | every input switching |
| _1300_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1301_ | sg13g2_nand2_1 | load | A (_0497_), B (_0134_) | none | every input switching |
| _1302_ | sg13g2_nand2_1 | load | B (_0498_) | A=1 | record, state 1 of B for the rising output |
| _1307_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1308_ | sg13g2_inv_1 | load | A (_0505_) | none | every input switching |
| _1309_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0506_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1310_ | sg13g2_nand2_1 | load | A (_0499_), B (_0507_) | none | every input switching |
| _1311_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0486_), B2 (_0116_), C1 (_0508_) | A2=1 | record, state 1 of A1 for the rising output |
| _1319_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _1320_ | sg13g2_inv_1 | load | A (_0518_) | none | every input switching |
| _1322_ | sg13g2_xnor2_1 | load | A (_0748_), B (_0520_) | none | every input switching |
| _1323_ | sg13g2_nand2_1 | load | A (_0522_), B (_0116_) | none | every input switching |
| _1330_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1331_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1332_ | sg13g2_nand2_1 | load | A (_0530_), B (_0531_) | none | every input switching |
| _1333_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0533_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1334_ | sg13g2_nand2_1 | load | A (_0523_), B (_0534_) | none | every input switching |
| _1335_ | sg13g2_a221oi_1 | load | A1 (_0135_), B2 (_0519_), C1 (_0535_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1337_ | sg13g2_xnor2_1 | load | A (_0692_), B (_0537_) | none | every input switching |
| _1344_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1345_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1346_ | sg13g2_nand2_1 | load | A (_0546_), B (_0547_) | none | every input switching |
| _1347_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0548_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1355_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1356_ | sg13g2_nand2_1 | load | A (_0549_), B (_0558_) | none | every input switching |
| _1357_ | sg13g2_a221oi_1 | load | A2 (_0519_), B1 (_0538_), B2 (_0116_), C1 (_0559_) | A1=1 | record, state 1 of A2 for the rising output |
| _1359_ | sg13g2_inv_1 | load | A (_0617_) | none | every input switching |
| _1368_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1375_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1376_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1377_ | sg13g2_nand2_1 | load | A (_0580_), B (_0581_) | none | every input switching |
| _1378_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0582_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1379_ | sg13g2_nand2_1 | load | A (_0572_), B (_0583_) | none | every input switching |
| _1442_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _1443_ | sg13g2_inv_1 | load | A (_0653_) | none | every input switching |
| _1444_ | sg13g2_nand2_1 | load | B (_0654_) | A=1 | record, state 1 of B for the rising output |
| _1449_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0145_), C1 (_0654_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1450_ | sg13g2_inv_1 | load | A (_0661_) | none | every input switching |
| _1451_ | sg13g2_a221oi_1 | load | A1 (_0656_), B1 (_0110_), C1 (_0662_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1452_ | sg13g2_nand2_1 | load | B (_0519_) | A=1 | record, state 1 of B for the rising output |
| _1453_ | sg13g2_nand2_1 | load | A (_0663_), B (_0664_) | none | every input switching |
| _1454_ | sg13g2_inv_1 | load | A (_0665_) | none | every input switching |
| _1463_ | sg13g2_a221oi_1 | load | C1 (_0134_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1464_ | sg13g2_inv_1 | load | A (_0676_) | none | every input switching |
| _1465_ | sg13g2_nand2_1 | load | A (_0666_), B (_0677_) | none | every input switching |
| _1466_ | sg13g2_nand2_1 | load | A (_0655_), B (_0678_) | none | every input switching |
| _1474_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1475_ | sg13g2_inv_1 | load | A (_0688_) | none | every input switching |
| _1476_ | sg13g2_nand2_1 | load | A (_0078_), B (_0075_) | none | every input switching |
| _1479_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1481_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1482_ | sg13g2_nand2_1 | load | A (_0694_), B (_0696_) | none | every input switching |
| _1483_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0135_), C1 (_0697_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1484_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1485_ | sg13g2_nand2_1 | load | A (_0698_), B (_0699_) | none | every input switching |
| _1487_ | sg13g2_nand2_1 | load | A (_0459_), B (_0116_) | none | every input switching |
| _1488_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1489_ | sg13g2_nand2_1 | load | B (_0107_) | A=1 | record, state 1 of B for the rising output |
| _1490_ | sg13g2_nand2_1 | load | A (_0704_), B (_0705_) | none | every input switching |
| _1491_ | sg13g2_inv_1 | load | A (_0465_) | none | every input switching |
| _1492_ | sg13g2_a221oi_1 | load | A1 (_0139_), B1 (_0120_), C1 (_0707_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1493_ | sg13g2_inv_1 | load | A (_0708_) | none | every input switching |
| _1494_ | sg13g2_a221oi_1 | load | A2 (_0519_), B1 (_0706_), C1 (_0709_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1495_ | sg13g2_nand2_1 | load | A (_0703_), B (_0710_) | none | every input switching |
| _1496_ | sg13g2_nand2_1 | load | A (_0560_), B (_0586_) | none | every input switching |
| _1497_ | sg13g2_inv_1 | load | A (_0712_) | none | every input switching |
| _1498_ | sg13g2_nand2_1 | load | A (_0536_), B (_0714_) | none | every input switching |
| _1499_ | sg13g2_inv_1 | load | A (_0715_) | none | every input switching |
| _1500_ | sg13g2_nand2_1 | load | A (_0716_), B (_0509_) | none | every input switching |
| _1501_ | sg13g2_a221oi_1 | load | A1 (_0678_), A2 (_0655_), B1 (_0711_), B2 (_0653_), C1 (_0717_) | none | every input switching |
| _1502_ | sg13g2_nand2_1 | load | A (_0718_), B (_0455_) | none | every input switching |
| _1503_ | sg13g2_inv_1 | load | A (_0719_) | none | every input switching |
| _1504_ | sg13g2_nand2_1 | load | A (_0720_), B (_0430_) | none | every input switching |
| _1505_ | sg13g2_inv_1 | load | A (_0721_) | none | every input switching |
| _1506_ | sg13g2_nand2_1 | load | A (_0722_), B (_0401_) | none | every input switching |
| _1507_ | sg13g2_inv_1 | load | A (_0723_) | none | every input switching |
| _1508_ | sg13g2_nand2_1 | load | A (_0725_), B (_0375_) | none | every input switching |
| _1509_ | sg13g2_inv_1 | load | A (_0726_) | none | every input switching |
| _1510_ | sg13g2_nand2_1 | load | A (_0347_), B (_0727_) | none | every input switching |
| _1511_ | sg13g2_inv_1 | load | A (_0728_) | none | every input switching |
| _1512_ | sg13g2_nand2_1 | load | A (_0319_), B (_0729_) | none | every input switching |
| _1513_ | sg13g2_inv_1 | load | A (_0730_) | none | every input switching |
| _1514_ | sg13g2_nand2_1 | load | A (_0279_), B (_0731_) | none | every input switching |
| _1515_ | sg13g2_inv_1 | load | A (_0732_) | none | every input switching |
| _1516_ | sg13g2_nand2_1 | load | A (_0239_), B (_0733_) | none | every input switching |
| _1517_ | sg13g2_inv_1 | load | A (_0734_) | none | every input switching |
| _1518_ | sg13g2_nand2_1 | load | A (_0174_), B (_0736_) | none | every input switching |
| _1519_ | sg13g2_inv_1 | load | A (_0737_) | none | every input switching |
| _1529_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_einvn_8 | load | A (_0560_) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_einvn_8 | load | A (_0586_) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_einvn_8 | load | A (_0401_) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_einvn_8 | load | A (_0174_) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_einvn_8 | load | A (_0239_) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_einvn_8 | load | A (_0279_) | TE_B=0 | record, state 1 of A for the rising output |
| _1537_ | sg13g2_einvn_8 | load | A (_0679_) | TE_B=0 | record, state 1 of A for the rising output |
| _1538_ | sg13g2_einvn_8 | load | A (_0319_) | TE_B=0 | record, state 1 of A for the rising output |
| _1539_ | sg13g2_einvn_8 | load | A (_0347_) | TE_B=0 | record, state 1 of A for the rising output |
| _1540_ | sg13g2_einvn_8 | load | A (_0375_) | TE_B=0 | record, state 1 of A for the rising output |
| _1541_ | sg13g2_einvn_8 | load | A (_0430_) | TE_B=0 | record, state 1 of A for the rising output |
| _1542_ | sg13g2_einvn_8 | load | A (_0455_) | TE_B=0 | record, state 1 of A for the rising output |
| _1543_ | sg13g2_einvn_8 | load | A (_0509_) | TE_B=0 | record, state 1 of A for the rising output |
| _1544_ | sg13g2_einvn_8 | load | A (_0536_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[1] v to bus[15] v, 1961.89 ps in OpenSTA and 1917.29 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0763_ | sg13g2_inv_1 | A to Y | v to ^ | _0500_ | 56.82 | 54.53 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0764_ | sg13g2_nand2_1 | A to Y | ^ to v | _0510_ | 37.41 | 37.90 | B=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0765_ | sg13g2_inv_1 | A to Y | v to ^ | _0521_ | 32.39 | 30.20 | none | record, combinational state 1 of 1 for the rising output |
| 4 | _0767_ | sg13g2_nand2_1 | A to Y | ^ to v | _0542_ | 248.04 | 239.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0768_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0553_ | 131.16 | 161.25 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0769_ | sg13g2_xnor2_1 | B to Y | ^ to v | _0563_ | 90.75 | 72.23 | A=0 | record, combinational state 1 of 2 for the falling output |
| 7 | _0775_ | sg13g2_nand2_1 | A to Y | v to ^ | _0628_ | 39.97 | 42.17 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0778_ | sg13g2_nand2_1 | A to Y | ^ to v | _0660_ | 43.82 | 41.99 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0782_ | sg13g2_nand2_1 | A to Y | v to ^ | _0702_ | 28.19 | 28.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0785_ | sg13g2_nand2_1 | A to Y | ^ to v | _0735_ | 42.39 | 37.49 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0789_ | sg13g2_nand2_1 | A to Y | v to ^ | _0749_ | 27.95 | 28.02 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0792_ | sg13g2_nand2_1 | A to Y | ^ to v | _0752_ | 42.39 | 37.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0796_ | sg13g2_nand2_1 | A to Y | v to ^ | _0756_ | 27.95 | 28.02 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0799_ | sg13g2_nand2_1 | A to Y | ^ to v | _0759_ | 42.39 | 37.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0803_ | sg13g2_nand2_1 | A to Y | v to ^ | _0001_ | 27.95 | 28.01 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0806_ | sg13g2_nand2_1 | A to Y | ^ to v | _0004_ | 42.39 | 37.47 | B=1 | record, combinational state 1 of 1 for the falling output |
| 17 | _0810_ | sg13g2_nand2_1 | A to Y | v to ^ | _0008_ | 27.95 | 28.04 | B=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _0813_ | sg13g2_nand2_1 | A to Y | ^ to v | _0011_ | 47.75 | 42.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 19 | _0818_ | sg13g2_nand2_1 | A to Y | v to ^ | _0016_ | 29.30 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 20 | _0821_ | sg13g2_nand2_1 | A to Y | ^ to v | _0019_ | 47.14 | 42.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 21 | _0825_ | sg13g2_nand2_1 | A to Y | v to ^ | _0023_ | 29.43 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 22 | _0828_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 47.10 | 42.28 | B=1 | record, combinational state 1 of 1 for the falling output |
| 23 | _0833_ | sg13g2_nand2_1 | A to Y | v to ^ | _0031_ | 29.23 | 29.16 | B=1 | record, combinational state 1 of 1 for the rising output |
| 24 | _0836_ | sg13g2_nand2_1 | A to Y | ^ to v | _0034_ | 47.14 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 25 | _0840_ | sg13g2_nand2_1 | A to Y | v to ^ | _0038_ | 29.43 | 29.14 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _0843_ | sg13g2_nand2_1 | A to Y | ^ to v | _0041_ | 47.10 | 42.29 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _0848_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 29.23 | 29.16 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _0851_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 47.14 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _0855_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 29.43 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _0858_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 47.10 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 31 | _0863_ | sg13g2_nand2_1 | A to Y | v to ^ | _0061_ | 29.23 | 29.15 | B=1 | record, combinational state 1 of 1 for the rising output |
| 32 | _0866_ | sg13g2_nand2_1 | A to Y | ^ to v | _0064_ | 47.14 | 42.30 | B=1 | record, combinational state 1 of 1 for the falling output |
| 33 | _0870_ | sg13g2_nand2_1 | A to Y | v to ^ | _0068_ | 29.43 | 29.17 | B=1 | record, combinational state 1 of 1 for the rising output |
| 34 | _0873_ | sg13g2_nand2_1 | A to Y | ^ to v | _0071_ | 47.10 | 43.80 | B=1 | record, combinational state 1 of 1 for the falling output |
| 35 | _1477_ | sg13g2_xnor2_1 | B to Y | v to v | _0691_ | 65.02 | 67.71 | A=1 | record, combinational state 2 of 2 for the falling output |
| 36 | _1486_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0701_ | 210.56 | 214.74 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 37 | _1533_ | sg13g2_einvn_8 | A to Z | ^ to v | bus[15] | 37.01 | 49.51 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0770_ | sg13g2_inv_1 | load | A (_0542_) | none | every input switching |
| _0776_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0780_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0787_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0794_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0801_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0808_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0815_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0823_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0830_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0838_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0845_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0853_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0860_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0868_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0875_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0878_ | sg13g2_nand2_1 | load | A (_0071_) | B=1 | record, state 1 of A for the rising output |
| _0909_ | sg13g2_nand2_1 | load | A (_0521_) | B=1 | record, state 1 of A for the rising output |
| _0917_ | sg13g2_xnor2_1 | load | B (_0064_) | A=0 | record, state 1 of B for the rising output |
| _0918_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _0922_ | sg13g2_nand2_1 | load | A (operation[1]) | B=1 | record, state 1 of A for the rising output |
| _0933_ | sg13g2_nand2_1 | load | B (operation[1]) | A=1 | record, state 1 of B for the rising output |
| _0939_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _1004_ | sg13g2_xnor2_1 | load | B (_0056_) | A=0 | record, state 1 of B for the rising output |
| _1055_ | sg13g2_xnor2_1 | load | B (_0049_) | A=0 | record, state 1 of B for the rising output |
| _1096_ | sg13g2_xnor2_1 | load | B (_0041_) | A=0 | record, state 1 of B for the rising output |
| _1131_ | sg13g2_xnor2_1 | load | B (_0034_) | A=0 | record, state 1 of B for the rising output |
| _1157_ | sg13g2_xnor2_1 | load | B (_0026_) | A=0 | record, state 1 of B for the rising output |
| _1187_ | sg13g2_xnor2_1 | load | B (_0019_) | A=0 | record, state 1 of B for the rising output |
| _1208_ | sg13g2_xnor2_1 | load | B (_0011_) | A=0 | record, state 1 of B for the rising output |
| _1236_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _1261_ | sg13g2_inv_1 | load | A (_0759_) | none | every input switching |
| _1289_ | sg13g2_inv_1 | load | A (_0752_) | none | every input switching |
| _1321_ | sg13g2_inv_1 | load | A (_0735_) | none | every input switching |
| _1336_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _1358_ | sg13g2_inv_1 | load | A (_0563_) | none | every input switching |
| _1360_ | sg13g2_a221oi_1 | load | A1 (_0542_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1380_ | sg13g2_a221oi_1 | load | B2 (_0628_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1445_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1520_ | sg13g2_nand2_1 | load | A (_0701_) | B=1 | record, state 1 of A for the rising output |
| _0772_ | sg13g2_nand2_1 | load | A (_0574_) | B=1 | record, state 1 of A for the rising output |
| _0774_ | sg13g2_nand2_1 | load | A (_0595_) | B=1 | record, state 1 of A for the rising output |
| _0777_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0781_ | sg13g2_xnor2_1 | load | B (_0681_) | A=0 | record, state 1 of B for the rising output |
| _0783_ | sg13g2_inv_1 | load | A (_0681_) | none | every input switching |
| _0784_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0788_ | sg13g2_xnor2_1 | load | B (_0747_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_inv_1 | load | A (_0747_) | none | every input switching |
| _0791_ | sg13g2_nand2_1 | load | A (_0750_) | B=1 | record, state 1 of A for the rising output |
| _0795_ | sg13g2_xnor2_1 | load | B (_0754_) | A=0 | record, state 1 of B for the rising output |
| _0797_ | sg13g2_inv_1 | load | A (_0754_) | none | every input switching |
| _0798_ | sg13g2_nand2_1 | load | A (_0757_) | B=1 | record, state 1 of A for the rising output |
| _0802_ | sg13g2_xnor2_1 | load | B (_0761_) | A=0 | record, state 1 of B for the rising output |
| _0804_ | sg13g2_inv_1 | load | A (_0761_) | none | every input switching |
| _0805_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0809_ | sg13g2_xnor2_1 | load | B (_0006_) | A=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_inv_1 | load | A (_0006_) | none | every input switching |
| _0812_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _0817_ | sg13g2_nand2_1 | load | A (_0013_) | B=1 | record, state 1 of A for the rising output |
| _0819_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0820_ | sg13g2_nand2_1 | load | A (_0017_) | B=1 | record, state 1 of A for the rising output |
| _0824_ | sg13g2_xnor2_1 | load | B (_0021_) | A=0 | record, state 1 of B for the rising output |
| _0826_ | sg13g2_inv_1 | load | A (_0021_) | none | every input switching |
| _0827_ | sg13g2_nand2_1 | load | A (_0024_) | B=1 | record, state 1 of A for the rising output |
| _0832_ | sg13g2_nand2_1 | load | A (_0028_) | B=1 | record, state 1 of A for the rising output |
| _0834_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0835_ | sg13g2_nand2_1 | load | A (_0032_) | B=1 | record, state 1 of A for the rising output |
| _0839_ | sg13g2_xnor2_1 | load | B (_0036_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_inv_1 | load | A (_0036_) | none | every input switching |
| _0842_ | sg13g2_nand2_1 | load | A (_0039_) | B=1 | record, state 1 of A for the rising output |
| _0847_ | sg13g2_nand2_1 | load | A (_0043_) | B=1 | record, state 1 of A for the rising output |
| _0849_ | sg13g2_inv_1 | load | A (_0043_) | none | every input switching |
| _0850_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0854_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0856_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0857_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0862_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _0864_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0865_ | sg13g2_nand2_1 | load | A (_0062_) | B=1 | record, state 1 of A for the rising output |
| _0869_ | sg13g2_xnor2_1 | load | B (_0066_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_inv_1 | load | A (_0066_) | none | every input switching |
| _0872_ | sg13g2_nand2_1 | load | A (_0069_) | B=1 | record, state 1 of A for the rising output |
| _0877_ | sg13g2_nand2_1 | load | A (_0073_) | B=1 | record, state 1 of A for the rising output |
| _0879_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _0880_ | sg13g2_nand2_1 | load | A (_0077_) | B=1 | record, state 1 of A for the rising output |
| _0881_ | sg13g2_nand2_1 | load | A (_0076_), B (_0078_) | none | every input switching |
| _0910_ | sg13g2_inv_1 | load | A (_0106_) | none | every input switching |
| _0912_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0913_ | sg13g2_inv_1 | load | A (_0109_) | none | every input switching |
| _0914_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _0915_ | sg13g2_inv_1 | load | A (_0111_) | none | every input switching |
| _0916_ | sg13g2_inv_1 | load | A (_0067_) | none | every input switching |
| _0919_ | sg13g2_inv_1 | load | A (_0115_) | none | every input switching |
| _0923_ | sg13g2_inv_1 | load | A (_0119_) | none | every input switching |
| _0924_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _0925_ | sg13g2_inv_1 | load | A (_0121_) | none | every input switching |
| _0934_ | sg13g2_inv_1 | load | A (_0130_) | none | every input switching |
| _0935_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0936_ | sg13g2_inv_1 | load | A (_0132_) | none | every input switching |
| _0937_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _0938_ | sg13g2_inv_1 | load | A (_0134_) | none | every input switching |
| _0940_ | sg13g2_inv_1 | load | A (_0136_) | none | every input switching |
| _0941_ | sg13g2_nand2_1 | load | A (_0137_) | B=1 | record, state 1 of A for the rising output |
| _0942_ | sg13g2_inv_1 | load | A (_0138_) | none | every input switching |
| _0946_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _0947_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0948_ | sg13g2_inv_1 | load | A (_0144_) | none | every input switching |
| _0950_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _0951_ | sg13g2_nand2_1 | load | A (_0143_), B (_0147_) | none | every input switching |
| _0952_ | sg13g2_a221oi_1 | load | A2 (_0122_), B2 (_0135_), C1 (_0148_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _0973_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0974_ | sg13g2_inv_1 | load | A (_0170_) | none | every input switching |
| _0975_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _0976_ | sg13g2_nand2_1 | load | A (_0149_), B (_0172_) | none | every input switching |
| _0977_ | sg13g2_a221oi_1 | load | A2 (_0112_), B1 (_0114_), B2 (_0116_), C1 (_0173_) | A1=1 | record, state 1 of A2 for the rising output |
| _1001_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1002_ | sg13g2_inv_1 | load | A (_0198_) | none | every input switching |
| _1003_ | sg13g2_nand2_1 | load | A (_0063_), B (_0060_) | none | every input switching |
| _1019_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1020_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1021_ | sg13g2_nand2_1 | load | A (_0216_), B (_0217_) | none | every input switching |
| _1022_ | sg13g2_a221oi_1 | load | A1 (_0139_), B2 (_0135_), C1 (_0218_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1040_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1041_ | sg13g2_nand2_1 | load | A (_0219_), B (_0237_) | none | every input switching |
| _1042_ | sg13g2_a221oi_1 | load | A2 (_0199_), B1 (_0201_), B2 (_0116_), C1 (_0238_) | A1=1 | record, state 1 of A2 for the rising output |
| _1052_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1053_ | sg13g2_inv_1 | load | A (_0249_) | none | every input switching |
| _1054_ | sg13g2_inv_1 | load | A (_0052_) | none | every input switching |
| _1068_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1069_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1070_ | sg13g2_nand2_1 | load | A (_0265_), B (_0266_) | none | every input switching |
| _1071_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0135_), C1 (_0267_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1080_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1081_ | sg13g2_nand2_1 | load | A (_0268_), B (_0277_) | none | every input switching |
| _1082_ | sg13g2_a221oi_1 | load | A2 (_0250_), B1 (_0252_), B2 (_0116_), C1 (_0278_) | A1=1 | record, state 1 of A2 for the rising output |
| _1093_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1094_ | sg13g2_inv_1 | load | A (_0290_) | none | every input switching |
| _1095_ | sg13g2_nand2_1 | load | A (_0048_), B (_0045_) | none | every input switching |
| _1107_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1108_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1109_ | sg13g2_nand2_1 | load | A (_0304_), B (_0305_) | none | every input switching |
| _1110_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0306_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1120_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1121_ | sg13g2_nand2_1 | load | A (_0307_), B (_0317_) | none | every input switching |
| _1122_ | sg13g2_a221oi_1 | load | A2 (_0291_), B1 (_0293_), B2 (_0116_), C1 (_0318_) | A1=1 | record, state 1 of A2 for the rising output |
| _1130_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _1136_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1145_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1146_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1147_ | sg13g2_nand2_1 | load | A (_0342_), B (_0343_) | none | every input switching |
| _1148_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0344_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1149_ | sg13g2_nand2_1 | load | A (_0333_), B (_0345_) | none | every input switching |
| _1150_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0328_), B2 (_0116_), C1 (_0346_) | A2=1 | record, state 1 of A1 for the rising output |
| _1154_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1155_ | sg13g2_inv_1 | load | A (_0351_) | none | every input switching |
| _1156_ | sg13g2_nand2_1 | load | A (_0033_), B (_0030_) | none | every input switching |
| _1165_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1166_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1167_ | sg13g2_nand2_1 | load | A (_0362_), B (_0363_) | none | every input switching |
| _1168_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0364_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1176_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1177_ | sg13g2_nand2_1 | load | A (_0365_), B (_0373_) | none | every input switching |
| _1178_ | sg13g2_a221oi_1 | load | A2 (_0352_), B1 (_0354_), B2 (_0116_), C1 (_0374_) | A1=1 | record, state 1 of A2 for the rising output |
| _1186_ | sg13g2_inv_1 | load | A (_0022_) | none | every input switching |
| _1193_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1196_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1197_ | sg13g2_nand2_1 | load | A (_0390_), B (_0393_) | none | every input switching |
| _1198_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0171_), C1 (_0394_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1202_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1203_ | sg13g2_nand2_1 | load | A (_0395_), B (_0399_) | none | every input switching |
| _1204_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0384_), B2 (_0116_), C1 (_0400_) | A2=1 | record, state 1 of A1 for the rising output |
| _1207_ | sg13g2_nand2_1 | load | A (_0018_), B (_0015_) | none | every input switching |
| _1220_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1221_ | sg13g2_nand2_1 | load | A (_0417_), B (_0134_) | none | every input switching |
| _1222_ | sg13g2_nand2_1 | load | B (_0418_) | A=1 | record, state 1 of B for the rising output |
| _1229_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1230_ | sg13g2_inv_1 | load | A (_0426_) | none | every input switching |
| _1231_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0427_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1232_ | sg13g2_nand2_1 | load | A (_0419_), B (_0428_) | none | every input switching |
| _1233_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0405_), B2 (_0116_), C1 (_0429_) | A2=1 | record, state 1 of A1 for the rising output |
| _1237_ | sg13g2_xnor2_1 | load | A (_0007_), B (_0433_) | none | every input switching |
| _1247_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1248_ | sg13g2_nand2_1 | load | A (_0444_), B (_0134_) | none | every input switching |
| _1249_ | sg13g2_nand2_1 | load | B (_0445_) | A=1 | record, state 1 of B for the rising output |
| _1254_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1255_ | sg13g2_inv_1 | load | A (_0451_) | none | every input switching |
| _1256_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0452_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1257_ | sg13g2_nand2_1 | load | A (_0446_), B (_0453_) | none | every input switching |
| _1258_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0434_), B2 (_0116_), C1 (_0454_) | A2=1 | record, state 1 of A1 for the rising output |
| _1262_ | sg13g2_xnor2_1 | load | A (_0000_), B (_0458_) | none | every input switching |
| _1266_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1268_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1269_ | sg13g2_nand2_1 | load | A (_0463_), B (_0465_) | none | every input switching |
| _1270_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0459_), B2 (_0116_), C1 (_0466_) | A2=1 | record, state 1 of A1 for the rising output |
| _1280_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1281_ | sg13g2_nand2_1 | load | A (_0477_), B (_0134_) | none | every input switching |
| _1282_ | sg13g2_nand2_1 | load | B (_0478_) | A=1 | record, state 1 of B for the rising output |
| _1283_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1284_ | sg13g2_nand2_1 | load | A (_0479_), B (_0480_) | none | every input switching |
| _1285_ | sg13g2_inv_1 | load | A (_0481_) | none | every input switching |
| _1286_ | sg13g2_nand2_1 | load | A (_0467_), B (_0482_) | none | every input switching |
| _1290_ | sg13g2_xnor2_1 | load | A (_0755_), B (_0485_) | none | every input switching |
| _1300_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1301_ | sg13g2_nand2_1 | load | A (_0497_), B (_0134_) | none | every input switching |
| _1302_ | sg13g2_nand2_1 | load | B (_0498_) | A=1 | record, state 1 of B for the rising output |
| _1307_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1308_ | sg13g2_inv_1 | load | A (_0505_) | none | every input switching |
| _1309_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0506_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1310_ | sg13g2_nand2_1 | load | A (_0499_), B (_0507_) | none | every input switching |
| _1311_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0486_), B2 (_0116_), C1 (_0508_) | A2=1 | record, state 1 of A1 for the rising output |
| _1319_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _1320_ | sg13g2_inv_1 | load | A (_0518_) | none | every input switching |
| _1322_ | sg13g2_xnor2_1 | load | A (_0748_), B (_0520_) | none | every input switching |
| _1323_ | sg13g2_nand2_1 | load | A (_0522_), B (_0116_) | none | every input switching |
| _1330_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1331_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1332_ | sg13g2_nand2_1 | load | A (_0530_), B (_0531_) | none | every input switching |
| _1333_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0533_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1334_ | sg13g2_nand2_1 | load | A (_0523_), B (_0534_) | none | every input switching |
| _1335_ | sg13g2_a221oi_1 | load | A1 (_0135_), B2 (_0519_), C1 (_0535_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1337_ | sg13g2_xnor2_1 | load | A (_0692_), B (_0537_) | none | every input switching |
| _1344_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1345_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1346_ | sg13g2_nand2_1 | load | A (_0546_), B (_0547_) | none | every input switching |
| _1347_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0548_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1355_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1356_ | sg13g2_nand2_1 | load | A (_0549_), B (_0558_) | none | every input switching |
| _1357_ | sg13g2_a221oi_1 | load | A2 (_0519_), B1 (_0538_), B2 (_0116_), C1 (_0559_) | A1=1 | record, state 1 of A2 for the rising output |
| _1359_ | sg13g2_inv_1 | load | A (_0617_) | none | every input switching |
| _1368_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1375_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1376_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1377_ | sg13g2_nand2_1 | load | A (_0580_), B (_0581_) | none | every input switching |
| _1378_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0582_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1379_ | sg13g2_nand2_1 | load | A (_0572_), B (_0583_) | none | every input switching |
| _1442_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _1443_ | sg13g2_inv_1 | load | A (_0653_) | none | every input switching |
| _1444_ | sg13g2_nand2_1 | load | B (_0654_) | A=1 | record, state 1 of B for the rising output |
| _1449_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0145_), C1 (_0654_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1450_ | sg13g2_inv_1 | load | A (_0661_) | none | every input switching |
| _1451_ | sg13g2_a221oi_1 | load | A1 (_0656_), B1 (_0110_), C1 (_0662_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1452_ | sg13g2_nand2_1 | load | B (_0519_) | A=1 | record, state 1 of B for the rising output |
| _1453_ | sg13g2_nand2_1 | load | A (_0663_), B (_0664_) | none | every input switching |
| _1454_ | sg13g2_inv_1 | load | A (_0665_) | none | every input switching |
| _1463_ | sg13g2_a221oi_1 | load | C1 (_0134_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1464_ | sg13g2_inv_1 | load | A (_0676_) | none | every input switching |
| _1465_ | sg13g2_nand2_1 | load | A (_0666_), B (_0677_) | none | every input switching |
| _1466_ | sg13g2_nand2_1 | load | A (_0655_), B (_0678_) | none | every input switching |
| _1474_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1475_ | sg13g2_inv_1 | load | A (_0688_) | none | every input switching |
| _1476_ | sg13g2_nand2_1 | load | A (_0078_), B (_0075_) | none | every input switching |
| _1479_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1481_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1482_ | sg13g2_nand2_1 | load | A (_0694_), B (_0696_) | none | every input switching |
| _1483_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0135_), C1 (_0697_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1484_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1485_ | sg13g2_nand2_1 | load | A (_0698_), B (_0699_) | none | every input switching |
| _1487_ | sg13g2_nand2_1 | load | A (_0459_), B (_0116_) | none | every input switching |
| _1488_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1489_ | sg13g2_nand2_1 | load | B (_0107_) | A=1 | record, state 1 of B for the rising output |
| _1490_ | sg13g2_nand2_1 | load | A (_0704_), B (_0705_) | none | every input switching |
| _1491_ | sg13g2_inv_1 | load | A (_0465_) | none | every input switching |
| _1492_ | sg13g2_a221oi_1 | load | A1 (_0139_), B1 (_0120_), C1 (_0707_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1493_ | sg13g2_inv_1 | load | A (_0708_) | none | every input switching |
| _1494_ | sg13g2_a221oi_1 | load | A2 (_0519_), B1 (_0706_), C1 (_0709_) | A1=1 B2=0 | record, state 1 of A2 for the rising output |
| _1495_ | sg13g2_nand2_1 | load | A (_0703_), B (_0710_) | none | every input switching |
| _1496_ | sg13g2_nand2_1 | load | A (_0560_), B (_0586_) | none | every input switching |
| _1497_ | sg13g2_inv_1 | load | A (_0712_) | none | every input switching |
| _1498_ | sg13g2_nand2_1 | load | A (_0536_), B (_0714_) | none | every input switching |
| _1499_ | sg13g2_inv_1 | load | A (_0715_) | none | every input switching |
| _1500_ | sg13g2_nand2_1 | load | A (_0716_), B (_0509_) | none | every input switching |
| _1501_ | sg13g2_a221oi_1 | load | A1 (_0678_), A2 (_0655_), B1 (_0711_), B2 (_0653_), C1 (_0717_) | none | every input switching |
| _1502_ | sg13g2_nand2_1 | load | A (_0718_), B (_0455_) | none | every input switching |
| _1503_ | sg13g2_inv_1 | load | A (_0719_) | none | every input switching |
| _1504_ | sg13g2_nand2_1 | load | A (_0720_), B (_0430_) | none | every input switching |
| _1505_ | sg13g2_inv_1 | load | A (_0721_) | none | every input switching |
| _1506_ | sg13g2_nand2_1 | load | A (_0722_), B (_0401_) | none | every input switching |
| _1507_ | sg13g2_inv_1 | load | A (_0723_) | none | every input switching |
| _1508_ | sg13g2_nand2_1 | load | A (_0725_), B (_0375_) | none | every input switching |
| _1509_ | sg13g2_inv_1 | load | A (_0726_) | none | every input switching |
| _1510_ | sg13g2_nand2_1 | load | A (_0347_), B (_0727_) | none | every input switching |
| _1511_ | sg13g2_inv_1 | load | A (_0728_) | none | every input switching |
| _1512_ | sg13g2_nand2_1 | load | A (_0319_), B (_0729_) | none | every input switching |
| _1513_ | sg13g2_inv_1 | load | A (_0730_) | none | every input switching |
| _1514_ | sg13g2_nand2_1 | load | A (_0279_), B (_0731_) | none | every input switching |
| _1515_ | sg13g2_inv_1 | load | A (_0732_) | none | every input switching |
| _1516_ | sg13g2_nand2_1 | load | A (_0239_), B (_0733_) | none | every input switching |
| _1517_ | sg13g2_inv_1 | load | A (_0734_) | none | every input switching |
| _1518_ | sg13g2_nand2_1 | load | A (_0174_), B (_0736_) | none | every input switching |
| _1519_ | sg13g2_inv_1 | load | A (_0737_) | none | every input switching |
| _1521_ | sg13g2_inv_1 | load | A (_0739_) | none | every input switching |
| _1529_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_einvn_8 | load | A (_0560_) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_einvn_8 | load | A (_0586_) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_einvn_8 | load | A (_0401_) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_einvn_8 | load | A (_0174_) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_einvn_8 | load | A (_0239_) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_einvn_8 | load | A (_0279_) | TE_B=0 | record, state 1 of A for the rising output |
| _1537_ | sg13g2_einvn_8 | load | A (_0679_) | TE_B=0 | record, state 1 of A for the rising output |
| _1538_ | sg13g2_einvn_8 | load | A (_0319_) | TE_B=0 | record, state 1 of A for the rising output |
| _1539_ | sg13g2_einvn_8 | load | A (_0347_) | TE_B=0 | record, state 1 of A for the rising output |
| _1540_ | sg13g2_einvn_8 | load | A (_0375_) | TE_B=0 | record, state 1 of A for the rising output |
| _1541_ | sg13g2_einvn_8 | load | A (_0430_) | TE_B=0 | record, state 1 of A for the rising output |
| _1542_ | sg13g2_einvn_8 | load | A (_0455_) | TE_B=0 | record, state 1 of A for the rising output |
| _1543_ | sg13g2_einvn_8 | load | A (_0509_) | TE_B=0 | record, state 1 of A for the rising output |
| _1544_ | sg13g2_einvn_8 | load | A (_0536_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib' NETLIST='build/map/release/typ_1p50V_25C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/typ_1p50V_25C/sta.log.
- ngspice, operation[1] v to zero ^: deck build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[1] v to bus[15] v: deck build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/typ_1p50V_25C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/typ_1p50V_25C.
