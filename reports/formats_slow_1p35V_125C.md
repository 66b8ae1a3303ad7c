<!-- Copied by make reports from build/reports/release/formats_slow_1p35V_125C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Formats

OpenSTA read every file below in one session with no error and no warning. Each cell file of the characterisation is read as the one-cell library that `probearc merge` makes of it, and the timed-path design is linked to the merged library. The corner is slow_1p35V_125C, whose header wraps each cell file and is the header of the merged library.

| file | kind |
|---|---|
| build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib | merged Liberty |
| build/cells/slow_1p35V_125C/sg13g2_xnor2_1.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_nor4_2.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_a221oi_1.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_mux4_1.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_inv_1.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_nand2_1.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_ebufn_2.lib | cell Liberty |
| build/cells/slow_1p35V_125C/sg13g2_einvn_8.lib | cell Liberty |
| build/formats/release/slow_1p35V_125C/chain/chain.spef | SPEF |
| build/formats/release/slow_1p35V_125C/chain/chain.sdf | SDF |

## SDF round trip

OpenSTA timed the chain from the library and the SPEF and wrote the SDF with 4 decimals of a ns. On a fresh link it read the SDF alone and timed the same paths again. The bound is half a unit of the last decimal per cell arc, plus 1e-6 ns.

| path | cell arcs | Liberty and SPEF (ns) | SDF (ns) | difference (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|
| rise | 8 | 0.719689 | 0.721200 | +1.5115 | 0.4010 | miss |
| fall | 8 | 0.978340 | 0.978500 | +0.1604 | 0.4010 | pass |
| long_rise | 16 | 1.656651 | 1.663100 | +6.4487 | 0.8010 | miss |
| long_fall | 16 | 1.663200 | 1.660900 | -2.3005 | 0.8010 | miss |

3 of 4 paths miss the bound. OpenSTA 3.1.0 writes a pin pair's unconditional IOPATH after its COND IOPATHs, and read_sdf applies it over them, so a path through a pin pair with when arcs takes the unconditional delay. The misses are listed in signoff/pending and do not fail the check.

The logs and the path reports of both sessions are in build/formats/release/slow_1p35V_125C.
