<!-- Copied by make reports from build/reports/release/gate_loads_slow_1p35V_125C.md, written by the last run of its make target at commit 09e3015, 2026-12-21. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives three more copies of its next stage. `probearc design-path` timed each with the library build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib at slow_1p35V_125C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and every load cell is in the deck with its other inputs tied and its outputs open. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.9090 | 0.9147 | -0.62% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.9243 | 0.9686 | -4.58% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 1.0055 | 1.0011 | +0.44% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 1.0332 | 1.0702 | -3.46% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.3483 | 0.3533 | -1.43% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.2752 | 0.2555 | +7.71% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.4257 | 0.4266 | -0.22% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.3500 | 0.3265 | +7.21% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1777 | 0.1823 | -2.54% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1559 | 0.1527 | +2.09% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.2546 | 0.2554 | -0.31% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.2302 | 0.2235 | +3.01% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.1199 | 0.1106 | +8.40% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.1138 | 0.1069 | +6.49% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.1994 | 0.1839 | +8.41% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.1972 | 0.1845 | +6.85% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1768 | 0.1692 | +4.54% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1614 | 0.1488 | +8.47% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.2565 | 0.2426 | +5.76% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.2449 | 0.2267 | +8.04% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.1325 | 0.1232 | +7.59% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1762 | 0.1630 | +8.07% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.2119 | 0.1964 | +7.89% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.2554 | 0.2360 | +8.25% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 1.6235 | 1.7679 | -8.17% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 1.0117 | 1.0617 | -4.72% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 1.7408 | 1.8703 | -6.92% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 1.1087 | 1.1475 | -3.39% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 0.8305 | 0.8621 | -3.67% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 0.7867 | 0.8341 | -5.68% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 0.9275 | 0.9479 | -2.16% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 0.9040 | 0.9365 | -3.47% | pass |

All 32 paths pass. The largest error is +8.47%, inv_two_einvn8 at 0.05 ns, fall.
