<!-- Copied by make reports from build/reports/kit/formats_tt.md, written by the last run of its make target at commit a5f770a, 2026-12-22. -->
# Formats

OpenSTA read every file below in one session with no error and no warning. Each cell file of the characterisation is read as the one-cell library that `probearc merge` makes of it, and the timed-path design is linked to the merged library. The corner is tt, whose header wraps each cell file and is the header of the merged library.

| file | kind |
|---|---|
| build/lib/tt/kit/probearc_tt.lib | merged Liberty |
| build/cells/tt/sg13g2_a21o_1.lib | cell Liberty |
| build/cells/tt/sg13g2_a21o_2.lib | cell Liberty |
| build/cells/tt/sg13g2_a21oi_1.lib | cell Liberty |
| build/cells/tt/sg13g2_a21oi_2.lib | cell Liberty |
| build/cells/tt/sg13g2_a221oi_1.lib | cell Liberty |
| build/cells/tt/sg13g2_a22oi_1.lib | cell Liberty |
| build/cells/tt/sg13g2_and2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_and2_2.lib | cell Liberty |
| build/cells/tt/sg13g2_and3_1.lib | cell Liberty |
| build/cells/tt/sg13g2_and3_2.lib | cell Liberty |
| build/cells/tt/sg13g2_and4_1.lib | cell Liberty |
| build/cells/tt/sg13g2_and4_2.lib | cell Liberty |
| build/cells/tt/sg13g2_buf_1.lib | cell Liberty |
| build/cells/tt/sg13g2_buf_16.lib | cell Liberty |
| build/cells/tt/sg13g2_buf_2.lib | cell Liberty |
| build/cells/tt/sg13g2_buf_4.lib | cell Liberty |
| build/cells/tt/sg13g2_buf_8.lib | cell Liberty |
| build/cells/tt/sg13g2_dlygate4sd1_1.lib | cell Liberty |
| build/cells/tt/sg13g2_dlygate4sd2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_dlygate4sd3_1.lib | cell Liberty |
| build/cells/tt/sg13g2_ebufn_2.lib | cell Liberty |
| build/cells/tt/sg13g2_ebufn_4.lib | cell Liberty |
| build/cells/tt/sg13g2_ebufn_8.lib | cell Liberty |
| build/cells/tt/sg13g2_einvn_2.lib | cell Liberty |
| build/cells/tt/sg13g2_einvn_4.lib | cell Liberty |
| build/cells/tt/sg13g2_einvn_8.lib | cell Liberty |
| build/cells/tt/sg13g2_inv_1.lib | cell Liberty |
| build/cells/tt/sg13g2_inv_16.lib | cell Liberty |
| build/cells/tt/sg13g2_inv_2.lib | cell Liberty |
| build/cells/tt/sg13g2_inv_4.lib | cell Liberty |
| build/cells/tt/sg13g2_inv_8.lib | cell Liberty |
| build/cells/tt/sg13g2_mux2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_mux2_2.lib | cell Liberty |
| build/cells/tt/sg13g2_mux4_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nand2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nand2_2.lib | cell Liberty |
| build/cells/tt/sg13g2_nand2b_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nand2b_2.lib | cell Liberty |
| build/cells/tt/sg13g2_nand3_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nand3b_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nand4_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nor2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nor2_2.lib | cell Liberty |
| build/cells/tt/sg13g2_nor2b_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nor2b_2.lib | cell Liberty |
| build/cells/tt/sg13g2_nor3_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nor3_2.lib | cell Liberty |
| build/cells/tt/sg13g2_nor4_1.lib | cell Liberty |
| build/cells/tt/sg13g2_nor4_2.lib | cell Liberty |
| build/cells/tt/sg13g2_o21ai_1.lib | cell Liberty |
| build/cells/tt/sg13g2_or2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_or2_2.lib | cell Liberty |
| build/cells/tt/sg13g2_or3_1.lib | cell Liberty |
| build/cells/tt/sg13g2_or3_2.lib | cell Liberty |
| build/cells/tt/sg13g2_or4_1.lib | cell Liberty |
| build/cells/tt/sg13g2_or4_2.lib | cell Liberty |
| build/cells/tt/sg13g2_xnor2_1.lib | cell Liberty |
| build/cells/tt/sg13g2_xor2_1.lib | cell Liberty |
| build/formats/kit/tt/chain/chain.spef | SPEF |
| build/formats/kit/tt/chain/chain.sdf | SDF |

## SDF round trip

OpenSTA timed the chain from the library and the SPEF and wrote the SDF with 4 decimals of a ns. On a fresh link it read the SDF alone and timed the same paths again. The bound is half a unit of the last decimal per cell arc, plus 1e-6 ns.

| path | cell arcs | Liberty and SPEF (ns) | SDF (ns) | difference (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|
| rise | 8 | 0.716556 | 0.718400 | +1.8440 | 0.4010 | miss |
| fall | 8 | 0.985771 | 0.985900 | +0.1287 | 0.4010 | pass |
| long_rise | 16 | 1.656835 | 1.664500 | +7.6645 | 0.8010 | miss |
| long_fall | 16 | 1.663247 | 1.660400 | -2.8466 | 0.8010 | miss |

3 of 4 paths miss the bound. OpenSTA 3.1.0 writes a pin pair's unconditional IOPATH after its COND IOPATHs, and read_sdf applies it over them, so a path through a pin pair with when arcs takes the unconditional delay. The misses are listed in signoff/pending and do not fail the check.

The logs and the path reports of both sessions are in build/formats/kit/tt.
