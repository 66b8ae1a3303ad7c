<!-- Copied by make reports from build/reports/kit/gate_loads_tt.md, written by the last run of its make target at commit a5f770a, 2026-12-22. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/tt/kit/probearc_tt.lib at tt in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths, or within 20% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.9120 | 0.9228 | -1.16% | 20% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.9374 | 0.9817 | -4.52% | 20% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 1.0243 | 1.0196 | +0.46% | 20% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 1.0520 | 1.0820 | -2.77% | 20% | pass |
| combinational_chain_fanout4_full | 0.05 | rise | 6 | 0.9120 | 0.8911 | +2.35% | 20% | pass |
| combinational_chain_fanout4_full | 0.05 | fall | 6 | 0.9374 | 0.9531 | -1.65% | 20% | pass |
| combinational_chain_fanout4_full | 0.5 | rise | 6 | 1.0243 | 0.9880 | +3.68% | 20% | pass |
| combinational_chain_fanout4_full | 0.5 | fall | 6 | 1.0520 | 1.0533 | -0.13% | 20% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.3260 | 0.3401 | -4.13% | 10% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.2579 | 0.2548 | +1.22% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.4007 | 0.4125 | -2.88% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.3385 | 0.3319 | +1.97% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1789 | 0.1847 | -3.11% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1569 | 0.1551 | +1.22% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.2533 | 0.2569 | -1.39% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.2374 | 0.2321 | +2.28% | 10% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.6311 | 0.6726 | -6.18% | 20% | pass |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.6212 | 0.6622 | -6.18% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 0.7722 | 0.8172 | -5.51% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 0.7660 | 0.8068 | -5.06% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | rise | 9 | 0.6311 | 0.6288 | +0.36% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | fall | 9 | 0.6212 | 0.6182 | +0.49% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | rise | 9 | 0.7722 | 0.7657 | +0.84% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | fall | 9 | 0.7660 | 0.7555 | +1.39% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | rise | 9 | 1.1176 | 1.1211 | -0.31% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | fall | 9 | 1.0976 | 1.1006 | -0.27% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | rise | 9 | 1.3137 | 1.3051 | +0.66% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | fall | 9 | 1.2976 | 1.2832 | +1.12% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 1.1176 | 1.2975 | -13.87% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 1.0976 | 1.2782 | -14.13% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 1.3137 | 1.4985 | -12.33% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 1.2976 | 1.4793 | -12.28% | 20% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.1196 | 0.1132 | +5.65% | 10% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.1116 | 0.1062 | +5.03% | 10% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.2096 | 0.1923 | +8.98% | 10% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.1968 | 0.1823 | +7.94% | 10% | pass |
| inv_four_nor4_d | 0.05 | rise | 2 | 0.1172 | 0.1099 | +6.57% | 10% | pass |
| inv_four_nor4_d | 0.05 | fall | 2 | 0.1114 | 0.1052 | +5.94% | 10% | pass |
| inv_four_nor4_d | 0.5 | rise | 2 | 0.2069 | 0.1896 | +9.14% | 10% | pass |
| inv_four_nor4_d | 0.5 | fall | 2 | 0.1966 | 0.1812 | +8.52% | 10% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1677 | 0.1658 | +1.17% | 10% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1495 | 0.1439 | +3.83% | 10% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.2604 | 0.2449 | +6.31% | 10% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.2390 | 0.2204 | +8.43% | 10% | pass |
| inv_two_nor4_d | 0.05 | rise | 2 | 0.0889 | 0.0816 | +9.03% | 10% | pass |
| inv_two_nor4_d | 0.05 | fall | 2 | 0.0885 | 0.0837 | +5.80% | 10% | pass |
| inv_two_nor4_d | 0.5 | rise | 2 | 0.1733 | 0.1615 | +7.28% | 10% | pass |
| inv_two_nor4_d | 0.5 | fall | 2 | 0.1672 | 0.1586 | +5.43% | 10% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.1291 | 0.1232 | +4.77% | 10% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1687 | 0.1631 | +3.45% | 10% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.2200 | 0.2023 | +8.77% | 10% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.2528 | 0.2347 | +7.71% | 10% | pass |
| nand2_four_nor4_d | 0.05 | rise | 2 | 0.1198 | 0.1129 | +6.04% | 10% | pass |
| nand2_four_nor4_d | 0.05 | fall | 2 | 0.1570 | 0.1488 | +5.51% | 10% | pass |
| nand2_four_nor4_d | 0.5 | rise | 2 | 0.2098 | 0.1924 | +9.02% | 10% | pass |
| nand2_four_nor4_d | 0.5 | fall | 2 | 0.2406 | 0.2203 | +9.20% | 10% | pass |
| nor4_d_chain_fanout6 | 0.05 | rise | 9 | 1.7706 | 2.1228 | -16.59% | 20% | pass |
| nor4_d_chain_fanout6 | 0.05 | fall | 9 | 1.8090 | 2.2030 | -17.88% | 20% | pass |
| nor4_d_chain_fanout6 | 0.5 | rise | 9 | 1.9713 | 2.3388 | -15.72% | 20% | pass |
| nor4_d_chain_fanout6 | 0.5 | fall | 9 | 2.0132 | 2.4043 | -16.27% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.05 | rise | 9 | 1.7706 | 1.8656 | -5.09% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.05 | fall | 9 | 1.8090 | 1.9161 | -5.59% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.5 | rise | 9 | 1.9713 | 2.0676 | -4.66% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.5 | fall | 9 | 2.0132 | 2.1000 | -4.13% | 20% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 1.5857 | 1.8157 | -12.66% | 20% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 1.0053 | 1.0545 | -4.66% | 20% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 1.7023 | 1.9165 | -11.18% | 20% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 1.1150 | 1.1507 | -3.11% | 20% | pass |
| release_chain_fanout4_full | 0.05 | rise | 8 | 1.5857 | 1.7402 | -8.88% | 20% | pass |
| release_chain_fanout4_full | 0.05 | fall | 8 | 1.0053 | 1.0082 | -0.29% | 20% | pass |
| release_chain_fanout4_full | 0.5 | rise | 8 | 1.7023 | 1.8411 | -7.54% | 20% | pass |
| release_chain_fanout4_full | 0.5 | fall | 8 | 1.1150 | 1.1045 | +0.95% | 20% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 0.8272 | 0.8732 | -5.27% | 20% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 0.8010 | 0.8464 | -5.35% | 20% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 0.9366 | 0.9695 | -3.38% | 20% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 0.9177 | 0.9472 | -3.12% | 20% | pass |
| sample_chain_fanout4_full | 0.05 | rise | 6 | 0.8272 | 0.8184 | +1.07% | 20% | pass |
| sample_chain_fanout4_full | 0.05 | fall | 6 | 0.8010 | 0.8096 | -1.06% | 20% | pass |
| sample_chain_fanout4_full | 0.5 | rise | 6 | 0.9366 | 0.9147 | +2.40% | 20% | pass |
| sample_chain_fanout4_full | 0.5 | fall | 6 | 0.9177 | 0.9105 | +0.79% | 20% | pass |

## Loads that OpenSTA does not see

Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone move. It is the measured reason for the class's bound of 20%. OpenSTA must still lie within the specification's 10% of the nearer end of the span, so that a bias of the library is not excused.

| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | ngspice, loaded (ns) | span | beyond the span | result |
|---|---|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.05 | rise | 0.9120 | 0.9228 | 0.8911 | +3.43% | +0.00% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.05 | fall | 0.9374 | 0.9817 | 0.9531 | +2.92% | -1.65% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.5 | rise | 1.0243 | 1.0196 | 0.9880 | +3.10% | +0.46% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.5 | fall | 1.0520 | 1.0820 | 1.0533 | +2.65% | -0.13% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | rise | 0.6311 | 0.6726 | 0.6288 | +6.52% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | fall | 0.6212 | 0.6622 | 0.6182 | +6.64% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | rise | 0.7722 | 0.8172 | 0.7657 | +6.29% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | fall | 0.7660 | 0.8068 | 0.7555 | +6.36% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | rise | 1.1176 | 1.2975 | 1.1211 | +13.59% | -0.31% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | fall | 1.0976 | 1.2782 | 1.1006 | +13.89% | -0.27% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | rise | 1.3137 | 1.4985 | 1.3051 | +12.90% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | fall | 1.2976 | 1.4793 | 1.2832 | +13.26% | +0.00% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.05 | rise | 1.7706 | 2.1228 | 1.8656 | +12.11% | -5.09% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.05 | fall | 1.8090 | 2.2030 | 1.9161 | +13.02% | -5.59% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.5 | rise | 1.9713 | 2.3388 | 2.0676 | +11.60% | -4.66% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.5 | fall | 2.0132 | 2.4043 | 2.1000 | +12.66% | -4.13% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.05 | rise | 1.5857 | 1.8157 | 1.7402 | +4.16% | -8.88% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.05 | fall | 1.0053 | 1.0545 | 1.0082 | +4.38% | -0.29% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.5 | rise | 1.7023 | 1.9165 | 1.8411 | +3.94% | -7.54% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.5 | fall | 1.1150 | 1.1507 | 1.1045 | +4.01% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.05 | rise | 0.8272 | 0.8732 | 0.8184 | +6.28% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.05 | fall | 0.8010 | 0.8464 | 0.8096 | +4.34% | -1.06% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.5 | rise | 0.9366 | 0.9695 | 0.9147 | +5.65% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.5 | fall | 0.9177 | 0.9472 | 0.9105 | +3.88% | +0.00% | pass |

The widest span is +13.89%, and every pair lies within the bound of its span.

All 80 paths pass. The largest error is -17.88%, nor4_d_chain_fanout6 at 0.05 ns, fall.
