<!-- Copied from the run of `probearc gate-loads` built from 44a8a74 (the cases of issue 38, before the driver waveform) on the tt library of 4a4d4e4's sources, build/lib/tt/probearc_tt.lib of a main checkout, 2026-12-21. The designs ran without pairs. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/tt/probearc_tt.lib at tt in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.9101 | 0.9178 | -0.83% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.9185 | 0.9742 | -5.72% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 1.0315 | 1.0278 | +0.36% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 1.0434 | 1.0902 | -4.29% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.3441 | 0.3357 | +2.50% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.2704 | 0.2511 | +7.67% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.4340 | 0.4203 | +3.25% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.3649 | 0.3408 | +7.06% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1757 | 0.1803 | -2.55% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1544 | 0.1514 | +2.00% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.2648 | 0.2646 | +0.07% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.2483 | 0.2409 | +3.07% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.5779 | 0.6633 | -12.87% | miss |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.5696 | 0.6528 | -12.74% | miss |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 0.7441 | 0.8193 | -9.18% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 0.7366 | 0.8108 | -9.15% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 1.0366 | 1.2876 | -19.50% | miss |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 1.0195 | 1.2680 | -19.60% | miss |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 1.2400 | 1.4749 | -15.93% | miss |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 1.2231 | 1.4614 | -16.30% | miss |
| inv_four_nor4 | 0.05 | rise | 2 | 0.1177 | 0.1091 | +7.92% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.1075 | 0.1012 | +6.27% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.2171 | 0.2012 | +7.86% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.2037 | 0.1904 | +7.01% | pass |
| inv_four_nor4_d | 0.05 | rise | 2 | 0.1178 | 0.1057 | +11.36% | miss |
| inv_four_nor4_d | 0.05 | fall | 2 | 0.1083 | 0.1001 | +8.22% | pass |
| inv_four_nor4_d | 0.5 | rise | 2 | 0.2171 | 0.1986 | +9.35% | pass |
| inv_four_nor4_d | 0.5 | fall | 2 | 0.2045 | 0.1892 | +8.09% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1727 | 0.1616 | +6.87% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1506 | 0.1389 | +8.46% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.2724 | 0.2539 | +7.28% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.2470 | 0.2285 | +8.12% | pass |
| inv_two_nor4_d | 0.05 | rise | 2 | 0.0860 | 0.0774 | +11.12% | miss |
| inv_two_nor4_d | 0.05 | fall | 2 | 0.0832 | 0.0788 | +5.69% | pass |
| inv_two_nor4_d | 0.5 | rise | 2 | 0.1851 | 0.1705 | +8.59% | pass |
| inv_two_nor4_d | 0.5 | fall | 2 | 0.1785 | 0.1665 | +7.20% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.1293 | 0.1191 | +8.59% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1725 | 0.1586 | +8.72% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.2286 | 0.2112 | +8.26% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.2638 | 0.2424 | +8.84% | pass |
| nand2_four_nor4_d | 0.05 | rise | 2 | 0.1205 | 0.1088 | +10.75% | miss |
| nand2_four_nor4_d | 0.05 | fall | 2 | 0.1603 | 0.1443 | +11.05% | miss |
| nand2_four_nor4_d | 0.5 | rise | 2 | 0.2197 | 0.2013 | +9.13% | pass |
| nand2_four_nor4_d | 0.5 | fall | 2 | 0.2516 | 0.2280 | +10.35% | miss |
| nor4_d_chain_fanout6 | 0.05 | rise | 9 | 1.8623 | 2.1129 | -11.86% | miss |
| nor4_d_chain_fanout6 | 0.05 | fall | 9 | 1.9139 | 2.1929 | -12.72% | miss |
| nor4_d_chain_fanout6 | 0.5 | rise | 9 | 2.0661 | 2.3036 | -10.31% | miss |
| nor4_d_chain_fanout6 | 0.5 | fall | 9 | 2.1122 | 2.3823 | -11.34% | miss |
| release_chain_fanout4 | 0.05 | rise | 8 | 1.6440 | 1.8083 | -9.09% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 0.9924 | 1.0495 | -5.44% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 1.7766 | 1.9249 | -7.70% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 1.1156 | 1.1589 | -3.74% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 0.8305 | 0.8682 | -4.34% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 0.7807 | 0.8390 | -6.95% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 0.9537 | 0.9776 | -2.45% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 0.9133 | 0.9555 | -4.41% | pass |

15 of 56 paths miss the bound, so the check fails. The largest error is -19.60%, inv_chain_fanout8_open at 0.05 ns, fall.
