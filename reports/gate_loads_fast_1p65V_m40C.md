<!-- Copied by make reports from build/reports/release/gate_loads_fast_1p65V_m40C.md, written by the last run of its make target at commit 09e3015, 2026-12-21. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives three more copies of its next stage. `probearc design-path` timed each with the library build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib at fast_1p65V_m40C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and every load cell is in the deck with its other inputs tied and its outputs open. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.4244 | 0.4255 | -0.26% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.4371 | 0.4528 | -3.46% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 0.4791 | 0.4718 | +1.54% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 0.4983 | 0.5087 | -2.05% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.0639 | 0.0584 | +9.31% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.0616 | 0.0576 | +6.94% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.1075 | 0.0984 | +9.25% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.1078 | 0.1010 | +6.72% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.0700 | 0.0652 | +7.35% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.0940 | 0.0873 | +7.68% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.1135 | 0.1053 | +7.81% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.1380 | 0.1284 | +7.44% | pass |

All 12 paths pass. The largest error is +9.31%, inv_four_nor4 at 0.05 ns, rise.

Left out, because the library lacks a cell of the design:

- ebufn_four_einvn8: sg13g2_ebufn_2, sg13g2_einvn_8
- ebufn_four_mux4_select: sg13g2_ebufn_2
- inv_two_einvn8: sg13g2_einvn_8
- release_chain_fanout4: sg13g2_ebufn_2, sg13g2_einvn_8
- sample_chain_fanout4: sg13g2_ebufn_2
