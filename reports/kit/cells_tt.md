<!-- Copied by make reports from build/reports/kit/cells_tt.md, written by the last run of its make target at commit a5f770a, 2026-12-22. -->
# Cells of the kit set at tt

Written by make cells-report from the results under build/cells/tt.

| cell | written | left out because |
|---|---|---|
| sg13g2_a21o_1 | yes | |
| sg13g2_a21o_2 | yes | |
| sg13g2_a21oi_1 | yes | |
| sg13g2_a21oi_2 | yes | |
| sg13g2_a221oi_1 | yes | |
| sg13g2_a22oi_1 | yes | |
| sg13g2_and2_1 | yes | |
| sg13g2_and2_2 | yes | |
| sg13g2_and3_1 | yes | |
| sg13g2_and3_2 | yes | |
| sg13g2_and4_1 | yes | |
| sg13g2_and4_2 | yes | |
| sg13g2_buf_1 | yes | |
| sg13g2_buf_16 | yes | |
| sg13g2_buf_2 | yes | |
| sg13g2_buf_4 | yes | |
| sg13g2_buf_8 | yes | |
| sg13g2_dlygate4sd1_1 | yes | |
| sg13g2_dlygate4sd2_1 | yes | |
| sg13g2_dlygate4sd3_1 | yes | |
| sg13g2_ebufn_2 | yes | |
| sg13g2_ebufn_4 | yes | |
| sg13g2_ebufn_8 | yes | |
| sg13g2_einvn_2 | yes | |
| sg13g2_einvn_4 | yes | |
| sg13g2_einvn_8 | yes | |
| sg13g2_inv_1 | yes | |
| sg13g2_inv_16 | yes | |
| sg13g2_inv_2 | yes | |
| sg13g2_inv_4 | yes | |
| sg13g2_inv_8 | yes | |
| sg13g2_mux2_1 | yes | |
| sg13g2_mux2_2 | yes | |
| sg13g2_mux4_1 | yes | |
| sg13g2_nand2_1 | yes | |
| sg13g2_nand2_2 | yes | |
| sg13g2_nand2b_1 | yes | |
| sg13g2_nand2b_2 | yes | |
| sg13g2_nand3_1 | yes | |
| sg13g2_nand3b_1 | yes | |
| sg13g2_nand4_1 | yes | |
| sg13g2_nor2_1 | yes | |
| sg13g2_nor2_2 | yes | |
| sg13g2_nor2b_1 | yes | |
| sg13g2_nor2b_2 | yes | |
| sg13g2_nor3_1 | yes | |
| sg13g2_nor3_2 | yes | |
| sg13g2_nor4_1 | yes | |
| sg13g2_nor4_2 | yes | |
| sg13g2_o21ai_1 | yes | |
| sg13g2_or2_1 | yes | |
| sg13g2_or2_2 | yes | |
| sg13g2_or3_1 | yes | |
| sg13g2_or3_2 | yes | |
| sg13g2_or4_1 | yes | |
| sg13g2_or4_2 | yes | |
| sg13g2_xnor2_1 | yes | |
| sg13g2_xor2_1 | yes | |
