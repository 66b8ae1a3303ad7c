<!-- Copied by make reports from build/reports/release/design_path_fast_1p65V_m40C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Worst design paths

OpenSTA timed the mapped netlist build/map/release/fast_1p65V_m40C/alu16/mapped.v (module alu16, 779 cells) with the library build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib. ngspice then simulated its worst path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value.

- Every input has a transition of 0.0966 ns, and every output a load of 10 fF.
- OpenSTA listed up to 400 paths to each endpoint edge (report_checks -unconstrained -rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several paths share that arrival, as both input edges of a non_unate arc do, ngspice simulates each and the slowest of them is judged.
- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side input of a path cell is held at DC in the first state that the cell's characterisation record lists for the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state driver of a path net is disabled, and each output port on a path net carries its load.
- The path input follows the library's driver waveform (build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib, normalized_driver_waveform) at 161.00 ps per rail-to-rail ramp, so that the set transition lies between the slew thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the endpoint's 50% crossing of the reported edge.

## Verdict

| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|
| rise | operation[1] v to zero ^ | 38 | 1.4628 | 1.4534 | +0.64% | pass |
| fall | operation[1] v to bus[15] v | 37 | 1.4099 | 1.3710 | +2.84% | pass |

Both paths pass.

## Path to a rising endpoint

operation[1] v to zero ^, 1462.76 ps in OpenSTA and 1453.44 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0759_ | sg13g2_inv_1 | A to Y | v to ^ | _0500_ | 42.04 | 40.27 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0760_ | sg13g2_nand2_1 | A to Y | ^ to v | _0510_ | 27.35 | 27.55 | B=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0761_ | sg13g2_inv_1 | A to Y | v to ^ | _0521_ | 22.86 | 20.95 | none | record, combinational state 1 of 1 for the rising output |
| 4 | _0763_ | sg13g2_nand2_1 | A to Y | ^ to v | _0542_ | 192.56 | 183.08 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0764_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0553_ | 91.10 | 114.47 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0765_ | sg13g2_xnor2_1 | B to Y | ^ to v | _0563_ | 62.48 | 48.55 | A=0 | record, combinational state 1 of 2 for the falling output |
| 7 | _0771_ | sg13g2_nand2_1 | A to Y | v to ^ | _0628_ | 28.11 | 29.35 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0774_ | sg13g2_nand2_1 | A to Y | ^ to v | _0660_ | 32.13 | 30.49 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0778_ | sg13g2_nand2_1 | A to Y | v to ^ | _0702_ | 18.96 | 19.39 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0781_ | sg13g2_nand2_1 | A to Y | ^ to v | _0735_ | 31.27 | 27.43 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0785_ | sg13g2_nand2_1 | A to Y | v to ^ | _0745_ | 18.84 | 19.28 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0788_ | sg13g2_nand2_1 | A to Y | ^ to v | _0748_ | 31.27 | 27.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0792_ | sg13g2_nand2_1 | A to Y | v to ^ | _0752_ | 18.84 | 19.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0795_ | sg13g2_nand2_1 | A to Y | ^ to v | _0755_ | 31.27 | 27.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0799_ | sg13g2_nand2_1 | A to Y | v to ^ | _0001_ | 18.84 | 19.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0802_ | sg13g2_nand2_1 | A to Y | ^ to v | _0004_ | 31.27 | 27.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 17 | _0806_ | sg13g2_nand2_1 | A to Y | v to ^ | _0008_ | 18.84 | 19.29 | B=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _0809_ | sg13g2_nand2_1 | A to Y | ^ to v | _0011_ | 35.42 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 19 | _0814_ | sg13g2_nand2_1 | A to Y | v to ^ | _0016_ | 19.74 | 19.91 | B=1 | record, combinational state 1 of 1 for the rising output |
| 20 | _0817_ | sg13g2_nand2_1 | A to Y | ^ to v | _0019_ | 34.89 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 21 | _0821_ | sg13g2_nand2_1 | A to Y | v to ^ | _0023_ | 19.93 | 19.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 22 | _0824_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 35.07 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 23 | _0829_ | sg13g2_nand2_1 | A to Y | v to ^ | _0031_ | 19.74 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 24 | _0832_ | sg13g2_nand2_1 | A to Y | ^ to v | _0034_ | 34.89 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 25 | _0836_ | sg13g2_nand2_1 | A to Y | v to ^ | _0038_ | 19.93 | 19.91 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _0839_ | sg13g2_nand2_1 | A to Y | ^ to v | _0041_ | 35.07 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _0844_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 19.74 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _0847_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 34.89 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _0851_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 19.93 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _0854_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 35.07 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 31 | _0859_ | sg13g2_nand2_1 | A to Y | v to ^ | _0061_ | 19.74 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 32 | _0862_ | sg13g2_nand2_1 | A to Y | ^ to v | _0064_ | 34.89 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 33 | _0866_ | sg13g2_nand2_1 | A to Y | v to ^ | _0068_ | 19.93 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 34 | _0869_ | sg13g2_nand2_1 | A to Y | ^ to v | _0071_ | 35.07 | 32.39 | B=1 | record, combinational state 1 of 1 for the falling output |
| 35 | _1473_ | sg13g2_xnor2_1 | B to Y | v to v | _0691_ | 45.54 | 47.73 | A=1 | record, combinational state 2 of 2 for the falling output |
| 36 | _1482_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0701_ | 146.85 | 152.95 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 37 | _1512_ | sg13g2_nand2_1 | A to Y | ^ to v | _0734_ | 45.69 | 76.68 | B=1 | record, combinational state 1 of 1 for the falling output |
| 38 | _1513_ | sg13g2_inv_1 | A to Y | v to ^ | zero | 32.76 | 34.54 | none | record, combinational state 1 of 1 for the rising output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0766_ | sg13g2_inv_1 | load | A (_0542_) | none | every input switching |
| _0772_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0776_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0783_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0797_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0804_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0819_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0826_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0834_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0849_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0856_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0864_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0874_ | sg13g2_nand2_1 | load | A (_0071_) | B=1 | record, state 1 of A for the rising output |
| _0905_ | sg13g2_nand2_1 | load | A (_0521_) | B=1 | record, state 1 of A for the rising output |
| _0913_ | sg13g2_xnor2_1 | load | B (_0064_) | A=0 | record, state 1 of B for the rising output |
| _0914_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _0918_ | sg13g2_nand2_1 | load | A (operation[1]) | B=1 | record, state 1 of A for the rising output |
| _0929_ | sg13g2_nand2_1 | load | B (operation[1]) | A=1 | record, state 1 of B for the rising output |
| _0935_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _1000_ | sg13g2_xnor2_1 | load | B (_0056_) | A=0 | record, state 1 of B for the rising output |
| _1051_ | sg13g2_xnor2_1 | load | B (_0049_) | A=0 | record, state 1 of B for the rising output |
| _1092_ | sg13g2_xnor2_1 | load | B (_0041_) | A=0 | record, state 1 of B for the rising output |
| _1127_ | sg13g2_xnor2_1 | load | B (_0034_) | A=0 | record, state 1 of B for the rising output |
| _1153_ | sg13g2_xnor2_1 | load | B (_0026_) | A=0 | record, state 1 of B for the rising output |
| _1183_ | sg13g2_xnor2_1 | load | B (_0019_) | A=0 | record, state 1 of B for the rising output |
| _1204_ | sg13g2_xnor2_1 | load | B (_0011_) | A=0 | record, state 1 of B for the rising output |
| _1232_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _1257_ | sg13g2_inv_1 | load | A (_0755_) | none | every input switching |
| _1285_ | sg13g2_inv_1 | load | A (_0748_) | none | every input switching |
| _1317_ | sg13g2_inv_1 | load | A (_0735_) | none | every input switching |
| _1332_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _1354_ | sg13g2_inv_1 | load | A (_0563_) | none | every input switching |
| _1356_ | sg13g2_a221oi_1 | load | A1 (_0542_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1376_ | sg13g2_a221oi_1 | load | B2 (_0628_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1441_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1525_ | sg13g2_einvn_8 | load | A (_0701_) | TE_B=0 | record, state 1 of A for the rising output |
| _0768_ | sg13g2_nand2_1 | load | A (_0574_) | B=1 | record, state 1 of A for the rising output |
| _0770_ | sg13g2_nand2_1 | load | A (_0595_) | B=1 | record, state 1 of A for the rising output |
| _0773_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0777_ | sg13g2_xnor2_1 | load | B (_0681_) | A=0 | record, state 1 of B for the rising output |
| _0779_ | sg13g2_inv_1 | load | A (_0681_) | none | every input switching |
| _0780_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0784_ | sg13g2_xnor2_1 | load | B (_0743_) | A=0 | record, state 1 of B for the rising output |
| _0786_ | sg13g2_inv_1 | load | A (_0743_) | none | every input switching |
| _0787_ | sg13g2_nand2_1 | load | A (_0746_) | B=1 | record, state 1 of A for the rising output |
| _0791_ | sg13g2_xnor2_1 | load | B (_0750_) | A=0 | record, state 1 of B for the rising output |
| _0793_ | sg13g2_inv_1 | load | A (_0750_) | none | every input switching |
| _0794_ | sg13g2_nand2_1 | load | A (_0753_) | B=1 | record, state 1 of A for the rising output |
| _0798_ | sg13g2_xnor2_1 | load | B (_0757_) | A=0 | record, state 1 of B for the rising output |
| _0800_ | sg13g2_inv_1 | load | A (_0757_) | none | every input switching |
| _0801_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0805_ | sg13g2_xnor2_1 | load | B (_0006_) | A=0 | record, state 1 of B for the rising output |
| _0807_ | sg13g2_inv_1 | load | A (_0006_) | none | every input switching |
| _0808_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _0813_ | sg13g2_nand2_1 | load | A (_0013_) | B=1 | record, state 1 of A for the rising output |
| _0815_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0816_ | sg13g2_nand2_1 | load | A (_0017_) | B=1 | record, state 1 of A for the rising output |
| _0820_ | sg13g2_xnor2_1 | load | B (_0021_) | A=0 | record, state 1 of B for the rising output |
| _0822_ | sg13g2_inv_1 | load | A (_0021_) | none | every input switching |
| _0823_ | sg13g2_nand2_1 | load | A (_0024_) | B=1 | record, state 1 of A for the rising output |
| _0828_ | sg13g2_nand2_1 | load | A (_0028_) | B=1 | record, state 1 of A for the rising output |
| _0830_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0831_ | sg13g2_nand2_1 | load | A (_0032_) | B=1 | record, state 1 of A for the rising output |
| _0835_ | sg13g2_xnor2_1 | load | B (_0036_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_inv_1 | load | A (_0036_) | none | every input switching |
| _0838_ | sg13g2_nand2_1 | load | A (_0039_) | B=1 | record, state 1 of A for the rising output |
| _0843_ | sg13g2_nand2_1 | load | A (_0043_) | B=1 | record, state 1 of A for the rising output |
| _0845_ | sg13g2_inv_1 | load | A (_0043_) | none | every input switching |
| _0846_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0850_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0852_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0853_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0858_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _0860_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0861_ | sg13g2_nand2_1 | load | A (_0062_) | B=1 | record, state 1 of A for the rising output |
| _0865_ | sg13g2_xnor2_1 | load | B (_0066_) | A=0 | record, state 1 of B for the rising output |
| _0867_ | sg13g2_inv_1 | load | A (_0066_) | none | every input switching |
| _0868_ | sg13g2_nand2_1 | load | A (_0069_) | B=1 | record, state 1 of A for the rising output |
| _0873_ | sg13g2_nand2_1 | load | A (_0073_) | B=1 | record, state 1 of A for the rising output |
| _0875_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _0876_ | sg13g2_nand2_1 | load | A (_0077_) | B=1 | record, state 1 of A for the rising output |
| _0877_ | sg13g2_nand2_1 | load | A (_0076_), B (_0078_) | none | every input switching |
| _0906_ | sg13g2_inv_1 | load | A (_0106_) | none | every input switching |
| _0908_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0909_ | sg13g2_inv_1 | load | A (_0109_) | none | every input switching |
| _0910_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _0911_ | sg13g2_inv_1 | load | A (_0111_) | none | every input switching |
| _0912_ | sg13g2_inv_1 | load | A (_0067_) | none | every input switching |
| _0915_ | sg13g2_inv_1 | load | A (_0115_) | none | every input switching |
| _0919_ | sg13g2_inv_1 | load | A (_0119_) | none | every input switching |
| _0920_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _0921_ | sg13g2_inv_1 | load | A (_0121_) | none | every input switching |
| _0930_ | sg13g2_inv_1 | load | A (_0130_) | none | every input switching |
| _0931_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0932_ | sg13g2_inv_1 | load | A (_0132_) | none | every input switching |
| _0933_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _0934_ | sg13g2_inv_1 | load | A (_0134_) | none | every input switching |
| _0936_ | sg13g2_inv_1 | load | A (_0136_) | none | every input switching |
| _0937_ | sg13g2_nand2_1 | load | A (_0137_) | B=1 | record, state 1 of A for the rising output |
| _0938_ | sg13g2_inv_1 | load | A (_0138_) | none | every input switching |
| _0942_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _0943_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0944_ | sg13g2_inv_1 | load | A (_0144_) | none | every input switching |
| _0946_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _0947_ | sg13g2_nand2_1 | load | A (_0143_), B (_0147_) | none | every input switching |
| _0948_ | sg13g2_a221oi_1 | load | A2 (_0122_), B2 (_0135_), C1 (_0148_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _0969_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0970_ | sg13g2_inv_1 | load | A (_0170_) | none | every input switching |
| _0971_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _0972_ | sg13g2_nand2_1 | load | A (_0149_), B (_0172_) | none | every input switching |
| _0973_ | sg13g2_a221oi_1 | load | A2 (_0112_), B1 (_0114_), B2 (_0116_), C1 (_0173_) | A1=1 | record, state 1 of A2 for the rising output |
| _0997_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _0998_ | sg13g2_inv_1 | load | A (_0198_) | none | every input switching |
| _0999_ | sg13g2_nand2_1 | load | A (_0063_), B (_0060_) | none | every input switching |
| _1015_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1016_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1017_ | sg13g2_nand2_1 | load | A (_0216_), B (_0217_) | none | every input switching |
| _1018_ | sg13g2_a221oi_1 | load | A1 (_0139_), B2 (_0135_), C1 (_0218_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1036_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1037_ | sg13g2_nand2_1 | load | A (_0219_), B (_0237_) | none | every input switching |
| _1038_ | sg13g2_a221oi_1 | load | A2 (_0199_), B1 (_0201_), B2 (_0116_), C1 (_0238_) | A1=1 | record, state 1 of A2 for the rising output |
| _1048_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1049_ | sg13g2_inv_1 | load | A (_0249_) | none | every input switching |
| _1050_ | sg13g2_inv_1 | load | A (_0052_) | none | every input switching |
| _1064_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1065_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1066_ | sg13g2_nand2_1 | load | A (_0265_), B (_0266_) | none | every input switching |
| _1067_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0135_), C1 (_0267_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1076_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1077_ | sg13g2_nand2_1 | load | A (_0268_), B (_0277_) | none | every input switching |
| _1078_ | sg13g2_a221oi_1 | load | A2 (_0250_), B1 (_0252_), B2 (_0116_), C1 (_0278_) | A1=1 | record, state 1 of A2 for the rising output |
| _1089_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1090_ | sg13g2_inv_1 | load | A (_0290_) | none | every input switching |
| _1091_ | sg13g2_nand2_1 | load | A (_0048_), B (_0045_) | none | every input switching |
| _1103_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1104_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1105_ | sg13g2_nand2_1 | load | A (_0304_), B (_0305_) | none | every input switching |
| _1106_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0306_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1116_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1117_ | sg13g2_nand2_1 | load | A (_0307_), B (_0317_) | none | every input switching |
| _1118_ | sg13g2_a221oi_1 | load | A2 (_0291_), B1 (_0293_), B2 (_0116_), C1 (_0318_) | A1=1 | record, state 1 of A2 for the rising output |
| _1126_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _1132_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1141_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1142_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1143_ | sg13g2_nand2_1 | load | A (_0342_), B (_0343_) | none | every input switching |
| _1144_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0344_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1145_ | sg13g2_nand2_1 | load | A (_0333_), B (_0345_) | none | every input switching |
| _1146_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0328_), B2 (_0116_), C1 (_0346_) | A2=1 | record, state 1 of A1 for the rising output |
| _1150_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1151_ | sg13g2_inv_1 | load | A (_0351_) | none | every input switching |
| _1152_ | sg13g2_nand2_1 | load | A (_0033_), B (_0030_) | none | every input switching |
| _1161_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1162_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1163_ | sg13g2_nand2_1 | load | A (_0362_), B (_0363_) | none | every input switching |
| _1164_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0364_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1172_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1173_ | sg13g2_nand2_1 | load | A (_0365_), B (_0373_) | none | every input switching |
| _1174_ | sg13g2_a221oi_1 | load | A2 (_0352_), B1 (_0354_), B2 (_0116_), C1 (_0374_) | A1=1 | record, state 1 of A2 for the rising output |
| _1182_ | sg13g2_inv_1 | load | A (_0022_) | none | every input switching |
| _1189_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1192_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1193_ | sg13g2_nand2_1 | load | A (_0390_), B (_0393_) | none | every input switching |
| _1194_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0171_), C1 (_0394_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1198_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1199_ | sg13g2_nand2_1 | load | A (_0395_), B (_0399_) | none | every input switching |
| _1200_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0384_), B2 (_0116_), C1 (_0400_) | A2=1 | record, state 1 of A1 for the rising output |
| _1203_ | sg13g2_nand2_1 | load | A (_0018_), B (_0015_) | none | every input switching |
| _1216_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1217_ | sg13g2_nand2_1 | load | A (_0417_), B (_0134_) | none | every input switching |
| _1218_ | sg13g2_nand2_1 | load | B (_0418_) | A=1 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1226_ | sg13g2_inv_1 | load | A (_0426_) | none | every input switching |
| _1227_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0427_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1228_ | sg13g2_nand2_1 | load | A (_0419_), B (_0428_) | none | every input switching |
| _1229_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0405_), B2 (_0116_), C1 (_0429_) | A2=1 | record, state 1 of A1 for the rising output |
| _1233_ | sg13g2_xnor2_1 | load | A (_0007_), B (_0433_) | none | every input switching |
| _1243_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1244_ | sg13g2_nand2_1 | load | A (_0444_), B (_0134_) | none | every input switching |
| _1245_ | sg13g2_nand2_1 | load | B (_0445_) | A=1 | record, state 1 of B for the rising output |
| _1250_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1251_ | sg13g2_inv_1 | load | A (_0451_) | none | every input switching |
| _1252_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0452_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1253_ | sg13g2_nand2_1 | load | A (_0446_), B (_0453_) | none | every input switching |
| _1254_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0434_), B2 (_0116_), C1 (_0454_) | A2=1 | record, state 1 of A1 for the rising output |
| _1258_ | sg13g2_xnor2_1 | load | A (_0000_), B (_0458_) | none | every input switching |
| _1262_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1264_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1265_ | sg13g2_nand2_1 | load | A (_0463_), B (_0465_) | none | every input switching |
| _1266_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0459_), B2 (_0116_), C1 (_0466_) | A2=1 | record, state 1 of A1 for the rising output |
| _1276_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1277_ | sg13g2_nand2_1 | load | A (_0477_), B (_0134_) | none | every input switching |
| _1278_ | sg13g2_nand2_1 | load | B (_0478_) | A=1 | record, state 1 of B for the rising output |
| _1279_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1280_ | sg13g2_nand2_1 | load | A (_0479_), B (_0480_) | none | every input switching |
| _1281_ | sg13g2_inv_1 | load | A (_0481_) | none | every input switching |
| _1282_ | sg13g2_nand2_1 | load | A (_0467_), B (_0482_) | none | every input switching |
| _1286_ | sg13g2_xnor2_1 | load | A (_0751_), B (_0485_) | none | every input switching |
| _1296_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1297_ | sg13g2_nand2_1 | load | A (_0497_), B (_0134_) | none | every input switching |
| _1298_ | sg13g2_nand2_1 | load | B (_0498_) | A=1 | record, state 1 of B for the rising output |
| _1303_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1304_ | sg13g2_inv_1 | load | A (_0505_) | none | every input switching |
| _1305_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0506_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1306_ | sg13g2_nand2_1 | load | A (_0499_), B (_0507_) | none | every input switching |
| _1307_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0486_), B2 (_0116_), C1 (_0508_) | A2=1 | record, state 1 of A1 for the rising output |
| _1315_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _1316_ | sg13g2_inv_1 | load | A (_0518_) | none | every input switching |
| _1318_ | sg13g2_xnor2_1 | load | A (_0744_), B (_0520_) | none | every input switching |
| _1319_ | sg13g2_nand2_1 | load | A (_0522_), B (_0116_) | none | every input switching |
| _1326_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1327_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1328_ | sg13g2_nand2_1 | load | A (_0530_), B (_0531_) | none | every input switching |
| _1329_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0533_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1330_ | sg13g2_nand2_1 | load | A (_0523_), B (_0534_) | none | every input switching |
| _1331_ | sg13g2_a221oi_1 | load | A1 (_0135_), B2 (_0519_), C1 (_0535_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1333_ | sg13g2_xnor2_1 | load | A (_0692_), B (_0537_) | none | every input switching |
| _1340_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1341_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1342_ | sg13g2_nand2_1 | load | A (_0546_), B (_0547_) | none | every input switching |
| _1343_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0548_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1351_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1352_ | sg13g2_nand2_1 | load | A (_0549_), B (_0558_) | none | every input switching |
| _1353_ | sg13g2_a221oi_1 | load | A2 (_0519_), B1 (_0538_), B2 (_0116_), C1 (_0559_) | A1=1 | record, state 1 of A2 for the rising output |
| _1355_ | sg13g2_inv_1 | load | A (_0617_) | none | every input switching |
| _1364_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1371_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1372_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1373_ | sg13g2_nand2_1 | load | A (_0580_), B (_0581_) | none | every input switching |
| _1374_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0582_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1375_ | sg13g2_nand2_1 | load | A (_0572_), B (_0583_) | none | every input switching |
| _1438_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _1439_ | sg13g2_inv_1 | load | A (_0653_) | none | every input switching |
| _1440_ | sg13g2_nand2_1 | load | B (_0654_) | A=1 | record, state 1 of B for the rising output |
| _1445_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0145_), C1 (_0654_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1446_ | sg13g2_inv_1 | load | A (_0661_) | none | every input switching |
| _1447_ | sg13g2_a221oi_1 | load | A1 (_0656_), B1 (_0110_), C1 (_0662_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1448_ | sg13g2_nand2_1 | load | B (_0519_) | A=1 | record, state 1 of B for the rising output |
| _1449_ | sg13g2_nand2_1 | load | A (_0663_), B (_0664_) | none | every input switching |
| _1450_ | sg13g2_inv_1 | load | A (_0665_) | none | every input switching |
| _1459_ | sg13g2_a221oi_1 | load | C1 (_0134_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1460_ | sg13g2_inv_1 | load | A (_0676_) | none | every input switching |
| _1461_ | sg13g2_nand2_1 | load | A (_0666_), B (_0677_) | none | every input switching |
| _1462_ | sg13g2_nand2_1 | load | A (_0655_), B (_0678_) | none | every input switching |
| _1470_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1471_ | sg13g2_inv_1 | load | A (_0688_) | none | every input switching |
| _1472_ | sg13g2_nand2_1 | load | A (_0078_), B (_0075_) | none | every input switching |
| _1475_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1477_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1478_ | sg13g2_nand2_1 | load | A (_0694_), B (_0696_) | none | every input switching |
| _1479_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0135_), C1 (_0697_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1480_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1481_ | sg13g2_nand2_1 | load | A (_0698_), B (_0699_) | none | every input switching |
| _1483_ | sg13g2_inv_1 | load | A (_0466_) | none | every input switching |
| _1484_ | sg13g2_nand2_1 | load | A (_0480_), B (_0703_) | none | every input switching |
| _1485_ | sg13g2_a221oi_1 | load | A2 (_0478_), B1 (_0459_), B2 (_0116_), C1 (_0704_) | A1=1 | record, state 1 of A2 for the rising output |
| _1486_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _1487_ | sg13g2_nand2_1 | load | A (_0705_), B (_0706_) | none | every input switching |
| _1488_ | sg13g2_nand2_1 | load | A (_0560_), B (_0586_) | none | every input switching |
| _1489_ | sg13g2_inv_1 | load | A (_0708_) | none | every input switching |
| _1490_ | sg13g2_nand2_1 | load | A (_0536_), B (_0709_) | none | every input switching |
| _1491_ | sg13g2_inv_1 | load | A (_0710_) | none | every input switching |
| _1492_ | sg13g2_nand2_1 | load | A (_0711_), B (_0509_) | none | every input switching |
| _1493_ | sg13g2_a221oi_1 | load | A1 (_0678_), A2 (_0655_), B1 (_0707_), B2 (_0653_), C1 (_0712_) | none | every input switching |
| _1494_ | sg13g2_nand2_1 | load | A (_0714_), B (_0455_) | none | every input switching |
| _1495_ | sg13g2_inv_1 | load | A (_0715_) | none | every input switching |
| _1496_ | sg13g2_nand2_1 | load | A (_0716_), B (_0430_) | none | every input switching |
| _1497_ | sg13g2_inv_1 | load | A (_0717_) | none | every input switching |
| _1498_ | sg13g2_nand2_1 | load | A (_0718_), B (_0401_) | none | every input switching |
| _1499_ | sg13g2_inv_1 | load | A (_0719_) | none | every input switching |
| _1500_ | sg13g2_nand2_1 | load | A (_0720_), B (_0375_) | none | every input switching |
| _1501_ | sg13g2_inv_1 | load | A (_0721_) | none | every input switching |
| _1502_ | sg13g2_nand2_1 | load | A (_0722_), B (_0347_) | none | every input switching |
| _1503_ | sg13g2_inv_1 | load | A (_0723_) | none | every input switching |
| _1504_ | sg13g2_nand2_1 | load | A (_0725_), B (_0319_) | none | every input switching |
| _1505_ | sg13g2_inv_1 | load | A (_0726_) | none | every input switching |
| _1506_ | sg13g2_nand2_1 | load | A (_0727_), B (_0279_) | none | every input switching |
| _1507_ | sg13g2_inv_1 | load | A (_0728_) | none | every input switching |
| _1508_ | sg13g2_nand2_1 | load | A (_0239_), B (_0729_) | none | every input switching |
| _1509_ | sg13g2_inv_1 | load | A (_0730_) | none | every input switching |
| _1510_ | sg13g2_nand2_1 | load | A (_0174_), B (_0731_) | none | every input switching |
| _1511_ | sg13g2_inv_1 | load | A (_0732_) | none | every input switching |
| _1521_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1522_ | sg13g2_einvn_8 | load | A (_0560_) | TE_B=0 | record, state 1 of A for the rising output |
| _1523_ | sg13g2_einvn_8 | load | A (_0586_) | TE_B=0 | record, state 1 of A for the rising output |
| _1524_ | sg13g2_einvn_8 | load | A (_0401_) | TE_B=0 | record, state 1 of A for the rising output |
| _1526_ | sg13g2_einvn_8 | load | A (_0174_) | TE_B=0 | record, state 1 of A for the rising output |
| _1527_ | sg13g2_einvn_8 | load | A (_0239_) | TE_B=0 | record, state 1 of A for the rising output |
| _1528_ | sg13g2_einvn_8 | load | A (_0279_) | TE_B=0 | record, state 1 of A for the rising output |
| _1529_ | sg13g2_einvn_8 | load | A (_0679_) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_einvn_8 | load | A (_0319_) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_einvn_8 | load | A (_0347_) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_einvn_8 | load | A (_0375_) | TE_B=0 | record, state 1 of A for the rising output |
| _1533_ | sg13g2_einvn_8 | load | A (_0430_) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_einvn_8 | load | A (_0455_) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_einvn_8 | load | A (_0509_) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_einvn_8 | load | A (_0536_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: zero (1 output port).

## Path to a falling endpoint

operation[1] v to bus[15] v, 1409.93 ps in OpenSTA and 1370.96 ps in ngspice. The ngspice stage delay runs between the 50% crossings of the stage's input and output nets in the same transient.

| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _0759_ | sg13g2_inv_1 | A to Y | v to ^ | _0500_ | 42.04 | 40.27 | none | record, combinational state 1 of 1 for the rising output |
| 2 | _0760_ | sg13g2_nand2_1 | A to Y | ^ to v | _0510_ | 27.35 | 27.55 | B=1 | record, combinational state 1 of 1 for the falling output |
| 3 | _0761_ | sg13g2_inv_1 | A to Y | v to ^ | _0521_ | 22.86 | 20.95 | none | record, combinational state 1 of 1 for the rising output |
| 4 | _0763_ | sg13g2_nand2_1 | A to Y | ^ to v | _0542_ | 192.56 | 183.08 | B=1 | record, combinational state 1 of 1 for the falling output |
| 5 | _0764_ | sg13g2_xnor2_1 | B to Y | v to ^ | _0553_ | 91.10 | 114.47 | A=0 | record, combinational state 1 of 2 for the rising output |
| 6 | _0765_ | sg13g2_xnor2_1 | B to Y | ^ to v | _0563_ | 62.48 | 48.55 | A=0 | record, combinational state 1 of 2 for the falling output |
| 7 | _0771_ | sg13g2_nand2_1 | A to Y | v to ^ | _0628_ | 28.11 | 29.35 | B=1 | record, combinational state 1 of 1 for the rising output |
| 8 | _0774_ | sg13g2_nand2_1 | A to Y | ^ to v | _0660_ | 32.13 | 30.49 | B=1 | record, combinational state 1 of 1 for the falling output |
| 9 | _0778_ | sg13g2_nand2_1 | A to Y | v to ^ | _0702_ | 18.96 | 19.39 | B=1 | record, combinational state 1 of 1 for the rising output |
| 10 | _0781_ | sg13g2_nand2_1 | A to Y | ^ to v | _0735_ | 31.27 | 27.43 | B=1 | record, combinational state 1 of 1 for the falling output |
| 11 | _0785_ | sg13g2_nand2_1 | A to Y | v to ^ | _0745_ | 18.84 | 19.28 | B=1 | record, combinational state 1 of 1 for the rising output |
| 12 | _0788_ | sg13g2_nand2_1 | A to Y | ^ to v | _0748_ | 31.27 | 27.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 13 | _0792_ | sg13g2_nand2_1 | A to Y | v to ^ | _0752_ | 18.84 | 19.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 14 | _0795_ | sg13g2_nand2_1 | A to Y | ^ to v | _0755_ | 31.27 | 27.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 15 | _0799_ | sg13g2_nand2_1 | A to Y | v to ^ | _0001_ | 18.84 | 19.27 | B=1 | record, combinational state 1 of 1 for the rising output |
| 16 | _0802_ | sg13g2_nand2_1 | A to Y | ^ to v | _0004_ | 31.27 | 27.42 | B=1 | record, combinational state 1 of 1 for the falling output |
| 17 | _0806_ | sg13g2_nand2_1 | A to Y | v to ^ | _0008_ | 18.84 | 19.29 | B=1 | record, combinational state 1 of 1 for the rising output |
| 18 | _0809_ | sg13g2_nand2_1 | A to Y | ^ to v | _0011_ | 35.42 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 19 | _0814_ | sg13g2_nand2_1 | A to Y | v to ^ | _0016_ | 19.74 | 19.91 | B=1 | record, combinational state 1 of 1 for the rising output |
| 20 | _0817_ | sg13g2_nand2_1 | A to Y | ^ to v | _0019_ | 34.89 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 21 | _0821_ | sg13g2_nand2_1 | A to Y | v to ^ | _0023_ | 19.93 | 19.90 | B=1 | record, combinational state 1 of 1 for the rising output |
| 22 | _0824_ | sg13g2_nand2_1 | A to Y | ^ to v | _0026_ | 35.07 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 23 | _0829_ | sg13g2_nand2_1 | A to Y | v to ^ | _0031_ | 19.74 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 24 | _0832_ | sg13g2_nand2_1 | A to Y | ^ to v | _0034_ | 34.89 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 25 | _0836_ | sg13g2_nand2_1 | A to Y | v to ^ | _0038_ | 19.93 | 19.91 | B=1 | record, combinational state 1 of 1 for the rising output |
| 26 | _0839_ | sg13g2_nand2_1 | A to Y | ^ to v | _0041_ | 35.07 | 31.11 | B=1 | record, combinational state 1 of 1 for the falling output |
| 27 | _0844_ | sg13g2_nand2_1 | A to Y | v to ^ | _0046_ | 19.74 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 28 | _0847_ | sg13g2_nand2_1 | A to Y | ^ to v | _0049_ | 34.89 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 29 | _0851_ | sg13g2_nand2_1 | A to Y | v to ^ | _0053_ | 19.93 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 30 | _0854_ | sg13g2_nand2_1 | A to Y | ^ to v | _0056_ | 35.07 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 31 | _0859_ | sg13g2_nand2_1 | A to Y | v to ^ | _0061_ | 19.74 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 32 | _0862_ | sg13g2_nand2_1 | A to Y | ^ to v | _0064_ | 34.89 | 31.12 | B=1 | record, combinational state 1 of 1 for the falling output |
| 33 | _0866_ | sg13g2_nand2_1 | A to Y | v to ^ | _0068_ | 19.93 | 19.92 | B=1 | record, combinational state 1 of 1 for the rising output |
| 34 | _0869_ | sg13g2_nand2_1 | A to Y | ^ to v | _0071_ | 35.07 | 32.39 | B=1 | record, combinational state 1 of 1 for the falling output |
| 35 | _1473_ | sg13g2_xnor2_1 | B to Y | v to v | _0691_ | 45.54 | 47.73 | A=1 | record, combinational state 2 of 2 for the falling output |
| 36 | _1482_ | sg13g2_a221oi_1 | B1 to Y | v to ^ | _0701_ | 146.85 | 147.89 | A1=1 A2=0 B2=1 C1=0 | record, combinational state 1 of 2 for the rising output |
| 37 | _1525_ | sg13g2_einvn_8 | A to Z | ^ to v | bus[15] | 25.62 | 33.80 | TE_B=0 | record, combinational state 1 of 1 for the falling output |

Other cells on the path's nets and the cells that their outputs drive, down their fan-out:

| instance | cell | role | switching pins | tied inputs | held from |
|---|---|---|---|---|---|
| _0766_ | sg13g2_inv_1 | load | A (_0542_) | none | every input switching |
| _0772_ | sg13g2_inv_1 | load | A (_0553_) | none | every input switching |
| _0776_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0783_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0790_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0797_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0804_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0811_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0819_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0826_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0834_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0841_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0849_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0856_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0864_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0871_ | sg13g2_xnor2_1 | load | B (_0542_) | A=0 | record, state 1 of B for the rising output |
| _0874_ | sg13g2_nand2_1 | load | A (_0071_) | B=1 | record, state 1 of A for the rising output |
| _0905_ | sg13g2_nand2_1 | load | A (_0521_) | B=1 | record, state 1 of A for the rising output |
| _0913_ | sg13g2_xnor2_1 | load | B (_0064_) | A=0 | record, state 1 of B for the rising output |
| _0914_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _0918_ | sg13g2_nand2_1 | load | A (operation[1]) | B=1 | record, state 1 of A for the rising output |
| _0929_ | sg13g2_nand2_1 | load | B (operation[1]) | A=1 | record, state 1 of B for the rising output |
| _0935_ | sg13g2_nand2_1 | load | A (_0500_) | B=1 | record, state 1 of A for the rising output |
| _1000_ | sg13g2_xnor2_1 | load | B (_0056_) | A=0 | record, state 1 of B for the rising output |
| _1051_ | sg13g2_xnor2_1 | load | B (_0049_) | A=0 | record, state 1 of B for the rising output |
| _1092_ | sg13g2_xnor2_1 | load | B (_0041_) | A=0 | record, state 1 of B for the rising output |
| _1127_ | sg13g2_xnor2_1 | load | B (_0034_) | A=0 | record, state 1 of B for the rising output |
| _1153_ | sg13g2_xnor2_1 | load | B (_0026_) | A=0 | record, state 1 of B for the rising output |
| _1183_ | sg13g2_xnor2_1 | load | B (_0019_) | A=0 | record, state 1 of B for the rising output |
| _1204_ | sg13g2_xnor2_1 | load | B (_0011_) | A=0 | record, state 1 of B for the rising output |
| _1232_ | sg13g2_inv_1 | load | A (_0004_) | none | every input switching |
| _1257_ | sg13g2_inv_1 | load | A (_0755_) | none | every input switching |
| _1285_ | sg13g2_inv_1 | load | A (_0748_) | none | every input switching |
| _1317_ | sg13g2_inv_1 | load | A (_0735_) | none | every input switching |
| _1332_ | sg13g2_inv_1 | load | A (_0660_) | none | every input switching |
| _1354_ | sg13g2_inv_1 | load | A (_0563_) | none | every input switching |
| _1356_ | sg13g2_a221oi_1 | load | A1 (_0542_) | A2=1 B1=1 B2=0 C1=0 | record, state 1 of A1 for the rising output |
| _1376_ | sg13g2_a221oi_1 | load | B2 (_0628_) | A1=1 A2=0 B1=1 C1=0 | record, state 1 of B2 for the rising output |
| _1441_ | sg13g2_nand2_1 | load | A (_0542_) | B=1 | record, state 1 of A for the rising output |
| _1512_ | sg13g2_nand2_1 | load | A (_0701_) | B=1 | record, state 1 of A for the rising output |
| _0768_ | sg13g2_nand2_1 | load | A (_0574_) | B=1 | record, state 1 of A for the rising output |
| _0770_ | sg13g2_nand2_1 | load | A (_0595_) | B=1 | record, state 1 of A for the rising output |
| _0773_ | sg13g2_nand2_1 | load | A (_0639_) | B=1 | record, state 1 of A for the rising output |
| _0777_ | sg13g2_xnor2_1 | load | B (_0681_) | A=0 | record, state 1 of B for the rising output |
| _0779_ | sg13g2_inv_1 | load | A (_0681_) | none | every input switching |
| _0780_ | sg13g2_nand2_1 | load | A (_0713_) | B=1 | record, state 1 of A for the rising output |
| _0784_ | sg13g2_xnor2_1 | load | B (_0743_) | A=0 | record, state 1 of B for the rising output |
| _0786_ | sg13g2_inv_1 | load | A (_0743_) | none | every input switching |
| _0787_ | sg13g2_nand2_1 | load | A (_0746_) | B=1 | record, state 1 of A for the rising output |
| _0791_ | sg13g2_xnor2_1 | load | B (_0750_) | A=0 | record, state 1 of B for the rising output |
| _0793_ | sg13g2_inv_1 | load | A (_0750_) | none | every input switching |
| _0794_ | sg13g2_nand2_1 | load | A (_0753_) | B=1 | record, state 1 of A for the rising output |
| _0798_ | sg13g2_xnor2_1 | load | B (_0757_) | A=0 | record, state 1 of B for the rising output |
| _0800_ | sg13g2_inv_1 | load | A (_0757_) | none | every input switching |
| _0801_ | sg13g2_nand2_1 | load | A (_0002_) | B=1 | record, state 1 of A for the rising output |
| _0805_ | sg13g2_xnor2_1 | load | B (_0006_) | A=0 | record, state 1 of B for the rising output |
| _0807_ | sg13g2_inv_1 | load | A (_0006_) | none | every input switching |
| _0808_ | sg13g2_nand2_1 | load | A (_0009_) | B=1 | record, state 1 of A for the rising output |
| _0813_ | sg13g2_nand2_1 | load | A (_0013_) | B=1 | record, state 1 of A for the rising output |
| _0815_ | sg13g2_inv_1 | load | A (_0013_) | none | every input switching |
| _0816_ | sg13g2_nand2_1 | load | A (_0017_) | B=1 | record, state 1 of A for the rising output |
| _0820_ | sg13g2_xnor2_1 | load | B (_0021_) | A=0 | record, state 1 of B for the rising output |
| _0822_ | sg13g2_inv_1 | load | A (_0021_) | none | every input switching |
| _0823_ | sg13g2_nand2_1 | load | A (_0024_) | B=1 | record, state 1 of A for the rising output |
| _0828_ | sg13g2_nand2_1 | load | A (_0028_) | B=1 | record, state 1 of A for the rising output |
| _0830_ | sg13g2_inv_1 | load | A (_0028_) | none | every input switching |
| _0831_ | sg13g2_nand2_1 | load | A (_0032_) | B=1 | record, state 1 of A for the rising output |
| _0835_ | sg13g2_xnor2_1 | load | B (_0036_) | A=0 | record, state 1 of B for the rising output |
| _0837_ | sg13g2_inv_1 | load | A (_0036_) | none | every input switching |
| _0838_ | sg13g2_nand2_1 | load | A (_0039_) | B=1 | record, state 1 of A for the rising output |
| _0843_ | sg13g2_nand2_1 | load | A (_0043_) | B=1 | record, state 1 of A for the rising output |
| _0845_ | sg13g2_inv_1 | load | A (_0043_) | none | every input switching |
| _0846_ | sg13g2_nand2_1 | load | A (_0047_) | B=1 | record, state 1 of A for the rising output |
| _0850_ | sg13g2_xnor2_1 | load | B (_0051_) | A=0 | record, state 1 of B for the rising output |
| _0852_ | sg13g2_inv_1 | load | A (_0051_) | none | every input switching |
| _0853_ | sg13g2_nand2_1 | load | A (_0054_) | B=1 | record, state 1 of A for the rising output |
| _0858_ | sg13g2_nand2_1 | load | A (_0058_) | B=1 | record, state 1 of A for the rising output |
| _0860_ | sg13g2_inv_1 | load | A (_0058_) | none | every input switching |
| _0861_ | sg13g2_nand2_1 | load | A (_0062_) | B=1 | record, state 1 of A for the rising output |
| _0865_ | sg13g2_xnor2_1 | load | B (_0066_) | A=0 | record, state 1 of B for the rising output |
| _0867_ | sg13g2_inv_1 | load | A (_0066_) | none | every input switching |
| _0868_ | sg13g2_nand2_1 | load | A (_0069_) | B=1 | record, state 1 of A for the rising output |
| _0873_ | sg13g2_nand2_1 | load | A (_0073_) | B=1 | record, state 1 of A for the rising output |
| _0875_ | sg13g2_inv_1 | load | A (_0073_) | none | every input switching |
| _0876_ | sg13g2_nand2_1 | load | A (_0077_) | B=1 | record, state 1 of A for the rising output |
| _0877_ | sg13g2_nand2_1 | load | A (_0076_), B (_0078_) | none | every input switching |
| _0906_ | sg13g2_inv_1 | load | A (_0106_) | none | every input switching |
| _0908_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0909_ | sg13g2_inv_1 | load | A (_0109_) | none | every input switching |
| _0910_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _0911_ | sg13g2_inv_1 | load | A (_0111_) | none | every input switching |
| _0912_ | sg13g2_inv_1 | load | A (_0067_) | none | every input switching |
| _0915_ | sg13g2_inv_1 | load | A (_0115_) | none | every input switching |
| _0919_ | sg13g2_inv_1 | load | A (_0119_) | none | every input switching |
| _0920_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _0921_ | sg13g2_inv_1 | load | A (_0121_) | none | every input switching |
| _0930_ | sg13g2_inv_1 | load | A (_0130_) | none | every input switching |
| _0931_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0932_ | sg13g2_inv_1 | load | A (_0132_) | none | every input switching |
| _0933_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _0934_ | sg13g2_inv_1 | load | A (_0134_) | none | every input switching |
| _0936_ | sg13g2_inv_1 | load | A (_0136_) | none | every input switching |
| _0937_ | sg13g2_nand2_1 | load | A (_0137_) | B=1 | record, state 1 of A for the rising output |
| _0938_ | sg13g2_inv_1 | load | A (_0138_) | none | every input switching |
| _0942_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _0943_ | sg13g2_nand2_1 | load | A (_0131_) | B=1 | record, state 1 of A for the rising output |
| _0944_ | sg13g2_inv_1 | load | A (_0144_) | none | every input switching |
| _0946_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _0947_ | sg13g2_nand2_1 | load | A (_0143_), B (_0147_) | none | every input switching |
| _0948_ | sg13g2_a221oi_1 | load | A2 (_0122_), B2 (_0135_), C1 (_0148_) | A1=1 B1=1 | record, state 1 of A2 for the rising output |
| _0969_ | sg13g2_nand2_1 | load | A (_0107_) | B=1 | record, state 1 of A for the rising output |
| _0970_ | sg13g2_inv_1 | load | A (_0170_) | none | every input switching |
| _0971_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _0972_ | sg13g2_nand2_1 | load | A (_0149_), B (_0172_) | none | every input switching |
| _0973_ | sg13g2_a221oi_1 | load | A2 (_0112_), B1 (_0114_), B2 (_0116_), C1 (_0173_) | A1=1 | record, state 1 of A2 for the rising output |
| _0997_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _0998_ | sg13g2_inv_1 | load | A (_0198_) | none | every input switching |
| _0999_ | sg13g2_nand2_1 | load | A (_0063_), B (_0060_) | none | every input switching |
| _1015_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1016_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1017_ | sg13g2_nand2_1 | load | A (_0216_), B (_0217_) | none | every input switching |
| _1018_ | sg13g2_a221oi_1 | load | A1 (_0139_), B2 (_0135_), C1 (_0218_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1036_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1037_ | sg13g2_nand2_1 | load | A (_0219_), B (_0237_) | none | every input switching |
| _1038_ | sg13g2_a221oi_1 | load | A2 (_0199_), B1 (_0201_), B2 (_0116_), C1 (_0238_) | A1=1 | record, state 1 of A2 for the rising output |
| _1048_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1049_ | sg13g2_inv_1 | load | A (_0249_) | none | every input switching |
| _1050_ | sg13g2_inv_1 | load | A (_0052_) | none | every input switching |
| _1064_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1065_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1066_ | sg13g2_nand2_1 | load | A (_0265_), B (_0266_) | none | every input switching |
| _1067_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0135_), C1 (_0267_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1076_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1077_ | sg13g2_nand2_1 | load | A (_0268_), B (_0277_) | none | every input switching |
| _1078_ | sg13g2_a221oi_1 | load | A2 (_0250_), B1 (_0252_), B2 (_0116_), C1 (_0278_) | A1=1 | record, state 1 of A2 for the rising output |
| _1089_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1090_ | sg13g2_inv_1 | load | A (_0290_) | none | every input switching |
| _1091_ | sg13g2_nand2_1 | load | A (_0048_), B (_0045_) | none | every input switching |
| _1103_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1104_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1105_ | sg13g2_nand2_1 | load | A (_0304_), B (_0305_) | none | every input switching |
| _1106_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0306_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1116_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1117_ | sg13g2_nand2_1 | load | A (_0307_), B (_0317_) | none | every input switching |
| _1118_ | sg13g2_a221oi_1 | load | A2 (_0291_), B1 (_0293_), B2 (_0116_), C1 (_0318_) | A1=1 | record, state 1 of A2 for the rising output |
| _1126_ | sg13g2_inv_1 | load | A (_0037_) | none | every input switching |
| _1132_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1141_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1142_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1143_ | sg13g2_nand2_1 | load | A (_0342_), B (_0343_) | none | every input switching |
| _1144_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0344_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1145_ | sg13g2_nand2_1 | load | A (_0333_), B (_0345_) | none | every input switching |
| _1146_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0328_), B2 (_0116_), C1 (_0346_) | A2=1 | record, state 1 of A1 for the rising output |
| _1150_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1151_ | sg13g2_inv_1 | load | A (_0351_) | none | every input switching |
| _1152_ | sg13g2_nand2_1 | load | A (_0033_), B (_0030_) | none | every input switching |
| _1161_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1162_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1163_ | sg13g2_nand2_1 | load | A (_0362_), B (_0363_) | none | every input switching |
| _1164_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0171_), C1 (_0364_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1172_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1173_ | sg13g2_nand2_1 | load | A (_0365_), B (_0373_) | none | every input switching |
| _1174_ | sg13g2_a221oi_1 | load | A2 (_0352_), B1 (_0354_), B2 (_0116_), C1 (_0374_) | A1=1 | record, state 1 of A2 for the rising output |
| _1182_ | sg13g2_inv_1 | load | A (_0022_) | none | every input switching |
| _1189_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1192_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1193_ | sg13g2_nand2_1 | load | A (_0390_), B (_0393_) | none | every input switching |
| _1194_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0171_), C1 (_0394_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1198_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1199_ | sg13g2_nand2_1 | load | A (_0395_), B (_0399_) | none | every input switching |
| _1200_ | sg13g2_a221oi_1 | load | A1 (_0135_), B1 (_0384_), B2 (_0116_), C1 (_0400_) | A2=1 | record, state 1 of A1 for the rising output |
| _1203_ | sg13g2_nand2_1 | load | A (_0018_), B (_0015_) | none | every input switching |
| _1216_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1217_ | sg13g2_nand2_1 | load | A (_0417_), B (_0134_) | none | every input switching |
| _1218_ | sg13g2_nand2_1 | load | B (_0418_) | A=1 | record, state 1 of B for the rising output |
| _1225_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1226_ | sg13g2_inv_1 | load | A (_0426_) | none | every input switching |
| _1227_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0427_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1228_ | sg13g2_nand2_1 | load | A (_0419_), B (_0428_) | none | every input switching |
| _1229_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0405_), B2 (_0116_), C1 (_0429_) | A2=1 | record, state 1 of A1 for the rising output |
| _1233_ | sg13g2_xnor2_1 | load | A (_0007_), B (_0433_) | none | every input switching |
| _1243_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1244_ | sg13g2_nand2_1 | load | A (_0444_), B (_0134_) | none | every input switching |
| _1245_ | sg13g2_nand2_1 | load | B (_0445_) | A=1 | record, state 1 of B for the rising output |
| _1250_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1251_ | sg13g2_inv_1 | load | A (_0451_) | none | every input switching |
| _1252_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0452_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1253_ | sg13g2_nand2_1 | load | A (_0446_), B (_0453_) | none | every input switching |
| _1254_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0434_), B2 (_0116_), C1 (_0454_) | A2=1 | record, state 1 of A1 for the rising output |
| _1258_ | sg13g2_xnor2_1 | load | A (_0000_), B (_0458_) | none | every input switching |
| _1262_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1264_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1265_ | sg13g2_nand2_1 | load | A (_0463_), B (_0465_) | none | every input switching |
| _1266_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0459_), B2 (_0116_), C1 (_0466_) | A2=1 | record, state 1 of A1 for the rising output |
| _1276_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1277_ | sg13g2_nand2_1 | load | A (_0477_), B (_0134_) | none | every input switching |
| _1278_ | sg13g2_nand2_1 | load | B (_0478_) | A=1 | record, state 1 of B for the rising output |
| _1279_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1280_ | sg13g2_nand2_1 | load | A (_0479_), B (_0480_) | none | every input switching |
| _1281_ | sg13g2_inv_1 | load | A (_0481_) | none | every input switching |
| _1282_ | sg13g2_nand2_1 | load | A (_0467_), B (_0482_) | none | every input switching |
| _1286_ | sg13g2_xnor2_1 | load | A (_0751_), B (_0485_) | none | every input switching |
| _1296_ | sg13g2_nand2_1 | load | B (_0133_) | A=1 | record, state 1 of B for the rising output |
| _1297_ | sg13g2_nand2_1 | load | A (_0497_), B (_0134_) | none | every input switching |
| _1298_ | sg13g2_nand2_1 | load | B (_0498_) | A=1 | record, state 1 of B for the rising output |
| _1303_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1304_ | sg13g2_inv_1 | load | A (_0505_) | none | every input switching |
| _1305_ | sg13g2_a221oi_1 | load | A1 (_0122_), B2 (_0110_), C1 (_0506_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1306_ | sg13g2_nand2_1 | load | A (_0499_), B (_0507_) | none | every input switching |
| _1307_ | sg13g2_a221oi_1 | load | A1 (_0145_), B1 (_0486_), B2 (_0116_), C1 (_0508_) | A2=1 | record, state 1 of A1 for the rising output |
| _1315_ | sg13g2_nand2_1 | load | A (_0133_) | B=1 | record, state 1 of A for the rising output |
| _1316_ | sg13g2_inv_1 | load | A (_0518_) | none | every input switching |
| _1318_ | sg13g2_xnor2_1 | load | A (_0744_), B (_0520_) | none | every input switching |
| _1319_ | sg13g2_nand2_1 | load | A (_0522_), B (_0116_) | none | every input switching |
| _1326_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1327_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1328_ | sg13g2_nand2_1 | load | A (_0530_), B (_0531_) | none | every input switching |
| _1329_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0533_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1330_ | sg13g2_nand2_1 | load | A (_0523_), B (_0534_) | none | every input switching |
| _1331_ | sg13g2_a221oi_1 | load | A1 (_0135_), B2 (_0519_), C1 (_0535_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1333_ | sg13g2_xnor2_1 | load | A (_0692_), B (_0537_) | none | every input switching |
| _1340_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1341_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1342_ | sg13g2_nand2_1 | load | A (_0546_), B (_0547_) | none | every input switching |
| _1343_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0548_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1351_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1352_ | sg13g2_nand2_1 | load | A (_0549_), B (_0558_) | none | every input switching |
| _1353_ | sg13g2_a221oi_1 | load | A2 (_0519_), B1 (_0538_), B2 (_0116_), C1 (_0559_) | A1=1 | record, state 1 of A2 for the rising output |
| _1355_ | sg13g2_inv_1 | load | A (_0617_) | none | every input switching |
| _1364_ | sg13g2_nand2_1 | load | B (_0135_) | A=1 | record, state 1 of B for the rising output |
| _1371_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1372_ | sg13g2_nand2_1 | load | A (_0122_) | B=1 | record, state 1 of A for the rising output |
| _1373_ | sg13g2_nand2_1 | load | A (_0580_), B (_0581_) | none | every input switching |
| _1374_ | sg13g2_a221oi_1 | load | A1 (_0145_), B2 (_0110_), C1 (_0582_) | A2=1 B1=1 | record, state 1 of A1 for the rising output |
| _1375_ | sg13g2_nand2_1 | load | A (_0572_), B (_0583_) | none | every input switching |
| _1438_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _1439_ | sg13g2_inv_1 | load | A (_0653_) | none | every input switching |
| _1440_ | sg13g2_nand2_1 | load | B (_0654_) | A=1 | record, state 1 of B for the rising output |
| _1445_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0145_), C1 (_0654_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1446_ | sg13g2_inv_1 | load | A (_0661_) | none | every input switching |
| _1447_ | sg13g2_a221oi_1 | load | A1 (_0656_), B1 (_0110_), C1 (_0662_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1448_ | sg13g2_nand2_1 | load | B (_0519_) | A=1 | record, state 1 of B for the rising output |
| _1449_ | sg13g2_nand2_1 | load | A (_0663_), B (_0664_) | none | every input switching |
| _1450_ | sg13g2_inv_1 | load | A (_0665_) | none | every input switching |
| _1459_ | sg13g2_a221oi_1 | load | C1 (_0134_) | A1=1 A2=0 B1=1 B2=0 | record, state 1 of C1 for the rising output |
| _1460_ | sg13g2_inv_1 | load | A (_0676_) | none | every input switching |
| _1461_ | sg13g2_nand2_1 | load | A (_0666_), B (_0677_) | none | every input switching |
| _1462_ | sg13g2_nand2_1 | load | A (_0655_), B (_0678_) | none | every input switching |
| _1470_ | sg13g2_nand2_1 | load | B (_0110_) | A=1 | record, state 1 of B for the rising output |
| _1471_ | sg13g2_inv_1 | load | A (_0688_) | none | every input switching |
| _1472_ | sg13g2_nand2_1 | load | A (_0078_), B (_0075_) | none | every input switching |
| _1475_ | sg13g2_nand2_1 | load | A (_0139_) | B=1 | record, state 1 of A for the rising output |
| _1477_ | sg13g2_nand2_1 | load | A (_0145_) | B=1 | record, state 1 of A for the rising output |
| _1478_ | sg13g2_nand2_1 | load | A (_0694_), B (_0696_) | none | every input switching |
| _1479_ | sg13g2_a221oi_1 | load | A1 (_0122_), B1 (_0135_), C1 (_0697_) | A2=1 B2=0 | record, state 1 of A1 for the rising output |
| _1480_ | sg13g2_nand2_1 | load | B (_0171_) | A=1 | record, state 1 of B for the rising output |
| _1481_ | sg13g2_nand2_1 | load | A (_0698_), B (_0699_) | none | every input switching |
| _1483_ | sg13g2_inv_1 | load | A (_0466_) | none | every input switching |
| _1484_ | sg13g2_nand2_1 | load | A (_0480_), B (_0703_) | none | every input switching |
| _1485_ | sg13g2_a221oi_1 | load | A2 (_0478_), B1 (_0459_), B2 (_0116_), C1 (_0704_) | A1=1 | record, state 1 of A2 for the rising output |
| _1486_ | sg13g2_nand2_1 | load | A (_0120_) | B=1 | record, state 1 of A for the rising output |
| _1487_ | sg13g2_nand2_1 | load | A (_0705_), B (_0706_) | none | every input switching |
| _1488_ | sg13g2_nand2_1 | load | A (_0560_), B (_0586_) | none | every input switching |
| _1489_ | sg13g2_inv_1 | load | A (_0708_) | none | every input switching |
| _1490_ | sg13g2_nand2_1 | load | A (_0536_), B (_0709_) | none | every input switching |
| _1491_ | sg13g2_inv_1 | load | A (_0710_) | none | every input switching |
| _1492_ | sg13g2_nand2_1 | load | A (_0711_), B (_0509_) | none | every input switching |
| _1493_ | sg13g2_a221oi_1 | load | A1 (_0678_), A2 (_0655_), B1 (_0707_), B2 (_0653_), C1 (_0712_) | none | every input switching |
| _1494_ | sg13g2_nand2_1 | load | A (_0714_), B (_0455_) | none | every input switching |
| _1495_ | sg13g2_inv_1 | load | A (_0715_) | none | every input switching |
| _1496_ | sg13g2_nand2_1 | load | A (_0716_), B (_0430_) | none | every input switching |
| _1497_ | sg13g2_inv_1 | load | A (_0717_) | none | every input switching |
| _1498_ | sg13g2_nand2_1 | load | A (_0718_), B (_0401_) | none | every input switching |
| _1499_ | sg13g2_inv_1 | load | A (_0719_) | none | every input switching |
| _1500_ | sg13g2_nand2_1 | load | A (_0720_), B (_0375_) | none | every input switching |
| _1501_ | sg13g2_inv_1 | load | A (_0721_) | none | every input switching |
| _1502_ | sg13g2_nand2_1 | load | A (_0722_), B (_0347_) | none | every input switching |
| _1503_ | sg13g2_inv_1 | load | A (_0723_) | none | every input switching |
| _1504_ | sg13g2_nand2_1 | load | A (_0725_), B (_0319_) | none | every input switching |
| _1505_ | sg13g2_inv_1 | load | A (_0726_) | none | every input switching |
| _1506_ | sg13g2_nand2_1 | load | A (_0727_), B (_0279_) | none | every input switching |
| _1507_ | sg13g2_inv_1 | load | A (_0728_) | none | every input switching |
| _1508_ | sg13g2_nand2_1 | load | A (_0239_), B (_0729_) | none | every input switching |
| _1509_ | sg13g2_inv_1 | load | A (_0730_) | none | every input switching |
| _1510_ | sg13g2_nand2_1 | load | A (_0174_), B (_0731_) | none | every input switching |
| _1511_ | sg13g2_inv_1 | load | A (_0732_) | none | every input switching |
| _1513_ | sg13g2_inv_1 | load | A (_0734_) | none | every input switching |
| _1521_ | sg13g2_ebufn_2 | load | A (result[5]) | TE_B=0 | record, state 1 of A for the rising output |
| _1522_ | sg13g2_einvn_8 | load | A (_0560_) | TE_B=0 | record, state 1 of A for the rising output |
| _1523_ | sg13g2_einvn_8 | load | A (_0586_) | TE_B=0 | record, state 1 of A for the rising output |
| _1524_ | sg13g2_einvn_8 | load | A (_0401_) | TE_B=0 | record, state 1 of A for the rising output |
| _1526_ | sg13g2_einvn_8 | load | A (_0174_) | TE_B=0 | record, state 1 of A for the rising output |
| _1527_ | sg13g2_einvn_8 | load | A (_0239_) | TE_B=0 | record, state 1 of A for the rising output |
| _1528_ | sg13g2_einvn_8 | load | A (_0279_) | TE_B=0 | record, state 1 of A for the rising output |
| _1529_ | sg13g2_einvn_8 | load | A (_0679_) | TE_B=0 | record, state 1 of A for the rising output |
| _1530_ | sg13g2_einvn_8 | load | A (_0319_) | TE_B=0 | record, state 1 of A for the rising output |
| _1531_ | sg13g2_einvn_8 | load | A (_0347_) | TE_B=0 | record, state 1 of A for the rising output |
| _1532_ | sg13g2_einvn_8 | load | A (_0375_) | TE_B=0 | record, state 1 of A for the rising output |
| _1533_ | sg13g2_einvn_8 | load | A (_0430_) | TE_B=0 | record, state 1 of A for the rising output |
| _1534_ | sg13g2_einvn_8 | load | A (_0455_) | TE_B=0 | record, state 1 of A for the rising output |
| _1535_ | sg13g2_einvn_8 | load | A (_0509_) | TE_B=0 | record, state 1 of A for the rising output |
| _1536_ | sg13g2_einvn_8 | load | A (_0536_) | TE_B=0 | record, state 1 of A for the rising output |

Output ports on the path's nets, 10 fF each: bus[15] (1 output port).

## Runs

- OpenSTA: `env LIBRARY='build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib' NETLIST='build/map/release/fast_1p65V_m40C/alu16/mapped.v' TOP='alu16' SLEW='0.0966' LOAD='0.01' PATHS='400' ENDPOINT_PATHS='10' timeout 600 'sta' -no_init -no_splash -exit 'sta/design_path.tcl'`, output in build/design_path/release/fast_1p65V_m40C/sta.log.
- ngspice, operation[1] v to zero ^: deck build/design_path/release/fast_1p65V_m40C/spice/worker0/design_path_rise_1.sp, log build/design_path/release/fast_1p65V_m40C/spice/worker0/design_path_rise_1.log (`ngspice -b -o design_path_rise_1.log design_path_rise_1.sp` in its folder, with PDK=ihp-sg13g2).
- ngspice, operation[1] v to bus[15] v: deck build/design_path/release/fast_1p65V_m40C/spice/worker0/design_path_fall_1.sp, log build/design_path/release/fast_1p65V_m40C/spice/worker0/design_path_fall_1.log (`ngspice -b -o design_path_fall_1.log design_path_fall_1.sp` in its folder, with PDK=ihp-sg13g2).
- Side states: the characterisation records in build/cells/fast_1p65V_m40C.
