<!-- Copied by make reports from build/reports/release/formats_typ_1p50V_25C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Formats

OpenSTA read every file below in one session with no error and no warning. Each cell file of the characterisation is read as the one-cell library that `probearc merge` makes of it, and the timed-path design is linked to the merged library. The corner is typ_1p50V_25C, whose header wraps each cell file and is the header of the merged library.

| file | kind |
|---|---|
| build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib | merged Liberty |
| build/cells/typ_1p50V_25C/sg13g2_xnor2_1.lib | cell Liberty |
| build/cells/typ_1p50V_25C/sg13g2_a221oi_1.lib | cell Liberty |
| build/cells/typ_1p50V_25C/sg13g2_mux4_1.lib | cell Liberty |
| build/cells/typ_1p50V_25C/sg13g2_inv_1.lib | cell Liberty |
| build/cells/typ_1p50V_25C/sg13g2_nand2_1.lib | cell Liberty |
| build/cells/typ_1p50V_25C/sg13g2_ebufn_2.lib | cell Liberty |
| build/cells/typ_1p50V_25C/sg13g2_einvn_8.lib | cell Liberty |
| build/formats/release/typ_1p50V_25C/chain/chain.spef | SPEF |
| build/formats/release/typ_1p50V_25C/chain/chain.sdf | SDF |

## SDF round trip

OpenSTA timed the chain from the library and the SPEF and wrote the SDF with 4 decimals of a ns. On a fresh link it read the SDF alone and timed the same paths again. The bound is half a unit of the last decimal per cell arc, plus 1e-6 ns.

| path | cell arcs | Liberty and SPEF (ns) | SDF (ns) | difference (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|
| rise | 7 | 0.513993 | 0.514200 | +0.2068 | 0.3510 | pass |
| fall | 7 | 0.452461 | 0.453200 | +0.7392 | 0.3510 | miss |
| long_rise | 14 | 1.000502 | 0.998600 | -1.9025 | 0.7010 | miss |
| long_fall | 14 | 0.870865 | 0.875300 | +4.4353 | 0.7010 | miss |

3 of 4 paths miss the bound. OpenSTA 3.1.0 writes a pin pair's unconditional IOPATH after its COND IOPATHs, and read_sdf applies it over them, so a path through a pin pair with when arcs takes the unconditional delay. The misses are listed in signoff/pending and do not fail the check.

The logs and the path reports of both sessions are in build/formats/release/typ_1p50V_25C.
