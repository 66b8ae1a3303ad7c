<!-- Copied by make reports from build/reports/release/gate_loads_fast_1p32V_m40C.md, written by the last run of its make target at commit 09e3015, 2026-12-21. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives three more copies of its next stage. `probearc design-path` timed each with the library build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib at fast_1p32V_m40C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and every load cell is in the deck with its other inputs tied and its outputs open. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.6068 | 0.6114 | -0.76% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.6164 | 0.6504 | -5.24% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 0.6968 | 0.6879 | +1.30% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 0.7044 | 0.7297 | -3.46% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.2382 | 0.2317 | +2.78% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.1987 | 0.1859 | +6.84% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.2952 | 0.2866 | +2.99% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.2647 | 0.2496 | +6.07% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1224 | 0.1244 | -1.61% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1118 | 0.1095 | +2.12% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.1790 | 0.1791 | -0.04% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.1775 | 0.1729 | +2.66% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.0849 | 0.0784 | +8.35% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.0799 | 0.0744 | +7.33% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.1563 | 0.1444 | +8.24% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.1437 | 0.1336 | +7.61% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1233 | 0.1153 | +6.97% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1108 | 0.1019 | +8.70% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.1948 | 0.1815 | +7.36% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.1748 | 0.1613 | +8.33% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.0926 | 0.0855 | +8.33% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1273 | 0.1177 | +8.12% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.1640 | 0.1516 | +8.20% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.1872 | 0.1725 | +8.54% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 1.1026 | 1.1989 | -8.03% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 0.6686 | 0.7057 | -5.25% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 1.1972 | 1.2789 | -6.39% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 0.7572 | 0.7814 | -3.10% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 0.5545 | 0.5784 | -4.12% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 0.5341 | 0.5688 | -6.10% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 0.6431 | 0.6541 | -1.68% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 0.6287 | 0.6488 | -3.11% | pass |

All 32 paths pass. The largest error is +8.70%, inv_two_einvn8 at 0.05 ns, fall.
