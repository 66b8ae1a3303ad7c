<!-- Copied by make reports from build/reports/release/gate_loads_slow_1p08V_125C.md, written by the last run of its make target at commit 09e3015, 2026-12-21. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives three more copies of its next stage. `probearc design-path` timed each with the library build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib at slow_1p08V_125C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and every load cell is in the deck with its other inputs tied and its outputs open. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 1.4232 | 1.4348 | -0.81% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 1.4322 | 1.5209 | -5.83% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 1.5768 | 1.5819 | -0.32% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 1.5911 | 1.6746 | -4.98% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.4991 | 0.4878 | +2.33% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.4048 | 0.3772 | +7.32% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.6286 | 0.6085 | +3.30% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.5369 | 0.5015 | +7.06% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.2571 | 0.2660 | -3.36% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.2286 | 0.2253 | +1.48% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.3861 | 0.3864 | -0.07% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.3600 | 0.3492 | +3.10% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.1662 | 0.1557 | +6.73% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.1545 | 0.1467 | +5.34% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.3031 | 0.2829 | +7.16% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.2902 | 0.2722 | +6.63% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.2445 | 0.2303 | +6.17% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.2208 | 0.2049 | +7.77% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.3819 | 0.3579 | +6.70% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.3569 | 0.3312 | +7.75% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.1837 | 0.1702 | +7.92% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.2574 | 0.2368 | +8.71% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.3207 | 0.2975 | +7.79% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.3871 | 0.3559 | +8.77% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 2.5248 | 2.7834 | -9.29% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 1.5546 | 1.6411 | -5.27% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 2.6929 | 2.9375 | -8.33% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 1.7113 | 1.7875 | -4.27% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 1.2780 | 1.3386 | -4.53% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 1.2070 | 1.3013 | -7.24% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 1.4347 | 1.4850 | -3.39% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 1.3750 | 1.4554 | -5.52% | pass |

All 32 paths pass. The largest error is -9.29%, release_chain_fanout4 at 0.05 ns, rise.
