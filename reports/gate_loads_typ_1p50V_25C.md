<!-- Copied by make reports from build/reports/release/gate_loads_typ_1p50V_25C.md, written by the last run of its make target at commit 09e3015, 2026-12-21. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives three more copies of its next stage. `probearc design-path` timed each with the library build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib at typ_1p50V_25C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and every load cell is in the deck with its other inputs tied and its outputs open. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.6081 | 0.6108 | -0.44% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.6208 | 0.6473 | -4.09% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 0.6786 | 0.6723 | +0.93% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 0.7040 | 0.7236 | -2.70% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.2502 | 0.2574 | -2.78% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.1903 | 0.1758 | +8.22% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.3052 | 0.3108 | -1.79% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.2422 | 0.2257 | +7.32% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1262 | 0.1287 | -1.93% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1087 | 0.1062 | +2.33% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.1810 | 0.1821 | -0.57% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.1604 | 0.1560 | +2.82% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.0870 | 0.0798 | +9.01% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.0816 | 0.0762 | +7.08% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.1439 | 0.1319 | +9.06% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.1434 | 0.1341 | +6.93% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1288 | 0.1236 | +4.24% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1131 | 0.1037 | +9.09% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.1858 | 0.1760 | +5.56% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.1752 | 0.1619 | +8.22% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.0959 | 0.0891 | +7.55% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1228 | 0.1135 | +8.23% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.1527 | 0.1412 | +8.09% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.1817 | 0.1680 | +8.13% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 1.1114 | 1.2019 | -7.53% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 0.6759 | 0.7077 | -4.48% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 1.2023 | 1.2788 | -5.98% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 0.7460 | 0.7684 | -2.92% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 0.5632 | 0.5831 | -3.40% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 0.5339 | 0.5624 | -5.07% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 0.6333 | 0.6438 | -1.63% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 0.6249 | 0.6393 | -2.26% | pass |

All 32 paths pass. The largest error is +9.09%, inv_two_einvn8 at 0.05 ns, fall.
