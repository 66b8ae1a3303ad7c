<!-- Copied by make reports from build/reports/release/gate_loads_slow_1p35V_125C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib at slow_1p35V_125C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths, or within 20% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 0.9015 | 0.9187 | -1.87% | 20% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 0.9335 | 0.9750 | -4.25% | 20% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 0.9883 | 0.9939 | -0.56% | 20% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 1.0305 | 1.0620 | -2.97% | 20% | pass |
| combinational_chain_fanout4_full | 0.05 | rise | 6 | 0.9015 | 0.8867 | +1.67% | 20% | pass |
| combinational_chain_fanout4_full | 0.05 | fall | 6 | 0.9335 | 0.9460 | -1.32% | 20% | pass |
| combinational_chain_fanout4_full | 0.5 | rise | 6 | 0.9883 | 0.9618 | +2.76% | 20% | pass |
| combinational_chain_fanout4_full | 0.5 | fall | 6 | 1.0305 | 1.0330 | -0.24% | 20% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.3289 | 0.3566 | -7.76% | 10% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.2611 | 0.2582 | +1.16% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.3928 | 0.4192 | -6.30% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.3244 | 0.3192 | +1.63% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1792 | 0.1855 | -3.42% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1570 | 0.1553 | +1.08% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.2430 | 0.2480 | -2.03% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.2201 | 0.2162 | +1.80% | 10% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.6428 | 0.6781 | -5.21% | 20% | pass |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.6346 | 0.6690 | -5.14% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 0.7622 | 0.8028 | -5.06% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 0.7513 | 0.7882 | -4.67% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | rise | 9 | 0.6428 | 0.6338 | +1.42% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | fall | 9 | 0.6346 | 0.6248 | +1.57% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | rise | 9 | 0.7622 | 0.7516 | +1.41% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | fall | 9 | 0.7513 | 0.7374 | +1.89% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | rise | 9 | 1.1371 | 1.1301 | +0.63% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | fall | 9 | 1.1215 | 1.1132 | +0.75% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | rise | 9 | 1.3051 | 1.2903 | +1.15% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | fall | 9 | 1.2864 | 1.2660 | +1.61% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 1.1371 | 1.3214 | -13.94% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 1.1215 | 1.3041 | -14.00% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 1.3051 | 1.4980 | -12.87% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 1.2864 | 1.4742 | -12.74% | 20% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.1201 | 0.1136 | +5.69% | 10% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.1155 | 0.1107 | +4.32% | 10% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.1923 | 0.1765 | +8.98% | 10% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.1891 | 0.1769 | +6.94% | 10% | pass |
| inv_four_nor4_d | 0.05 | rise | 2 | 0.1181 | 0.1121 | +5.30% | 10% | pass |
| inv_four_nor4_d | 0.05 | fall | 2 | 0.1145 | 0.1085 | +5.59% | 10% | pass |
| inv_four_nor4_d | 0.5 | rise | 2 | 0.1901 | 0.1756 | +8.27% | 10% | pass |
| inv_four_nor4_d | 0.5 | fall | 2 | 0.1880 | 0.1744 | +7.81% | 10% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1704 | 0.1722 | -1.03% | 10% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1574 | 0.1527 | +3.12% | 10% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.2453 | 0.2352 | +4.28% | 10% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.2346 | 0.2190 | +7.15% | 10% | pass |
| inv_two_nor4_d | 0.05 | rise | 2 | 0.0886 | 0.0813 | +8.93% | 10% | pass |
| inv_two_nor4_d | 0.05 | fall | 2 | 0.0889 | 0.0843 | +5.46% | 10% | pass |
| inv_two_nor4_d | 0.5 | rise | 2 | 0.1555 | 0.1451 | +7.17% | 10% | pass |
| inv_two_nor4_d | 0.5 | fall | 2 | 0.1566 | 0.1493 | +4.89% | 10% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.1308 | 0.1262 | +3.67% | 10% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1708 | 0.1664 | +2.69% | 10% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.2040 | 0.1890 | +7.90% | 10% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.2435 | 0.2286 | +6.49% | 10% | pass |
| nand2_four_nor4_d | 0.05 | rise | 2 | 0.1210 | 0.1155 | +4.77% | 10% | pass |
| nand2_four_nor4_d | 0.05 | fall | 2 | 0.1575 | 0.1496 | +5.33% | 10% | pass |
| nand2_four_nor4_d | 0.5 | rise | 2 | 0.1933 | 0.1787 | +8.19% | 10% | pass |
| nand2_four_nor4_d | 0.5 | fall | 2 | 0.2297 | 0.2117 | +8.50% | 10% | pass |
| nor4_d_chain_fanout6 | 0.05 | rise | 9 | 1.7342 | 2.0890 | -16.98% | 20% | pass |
| nor4_d_chain_fanout6 | 0.05 | fall | 9 | 1.7676 | 2.1448 | -17.59% | 20% | pass |
| nor4_d_chain_fanout6 | 0.5 | rise | 9 | 1.9069 | 2.2800 | -16.36% | 20% | pass |
| nor4_d_chain_fanout6 | 0.5 | fall | 9 | 1.9388 | 2.3158 | -16.28% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.05 | rise | 9 | 1.7342 | 1.8195 | -4.69% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.05 | fall | 9 | 1.7676 | 1.8610 | -5.02% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.5 | rise | 9 | 1.9069 | 1.9964 | -4.48% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.5 | fall | 9 | 1.9388 | 2.0157 | -3.81% | 20% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 1.5626 | 1.7743 | -11.93% | 20% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 1.0123 | 1.0657 | -5.01% | 20% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 1.6631 | 1.8620 | -10.68% | 20% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 1.0968 | 1.1402 | -3.81% | 20% | pass |
| release_chain_fanout4_full | 0.05 | rise | 8 | 1.5626 | 1.7053 | -8.37% | 20% | pass |
| release_chain_fanout4_full | 0.05 | fall | 8 | 1.0123 | 1.0192 | -0.67% | 20% | pass |
| release_chain_fanout4_full | 0.5 | rise | 8 | 1.6631 | 1.7930 | -7.25% | 20% | pass |
| release_chain_fanout4_full | 0.5 | fall | 8 | 1.0968 | 1.0937 | +0.28% | 20% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 0.8151 | 0.8661 | -5.90% | 20% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 0.7950 | 0.8405 | -5.41% | 20% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 0.8994 | 0.9406 | -4.39% | 20% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 0.8955 | 0.9282 | -3.52% | 20% | pass |
| sample_chain_fanout4_full | 0.05 | rise | 6 | 0.8151 | 0.8115 | +0.44% | 20% | pass |
| sample_chain_fanout4_full | 0.05 | fall | 6 | 0.7950 | 0.8035 | -1.05% | 20% | pass |
| sample_chain_fanout4_full | 0.5 | rise | 6 | 0.8994 | 0.8860 | +1.50% | 20% | pass |
| sample_chain_fanout4_full | 0.5 | fall | 6 | 0.8955 | 0.8912 | +0.48% | 20% | pass |

## Loads that OpenSTA does not see

Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone move. It is the measured reason for the class's bound of 20%. OpenSTA must still lie within the specification's 10% of the nearer end of the span, so that a bias of the library is not excused.

| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | ngspice, loaded (ns) | span | beyond the span | result |
|---|---|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.05 | rise | 0.9015 | 0.9187 | 0.8867 | +3.49% | +0.00% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.05 | fall | 0.9335 | 0.9750 | 0.9460 | +2.98% | -1.32% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.5 | rise | 0.9883 | 0.9939 | 0.9618 | +3.23% | +0.00% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.5 | fall | 1.0305 | 1.0620 | 1.0330 | +2.73% | -0.24% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | rise | 0.6428 | 0.6781 | 0.6338 | +6.54% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | fall | 0.6346 | 0.6690 | 0.6248 | +6.60% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | rise | 0.7622 | 0.8028 | 0.7516 | +6.38% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | fall | 0.7513 | 0.7882 | 0.7374 | +6.44% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | rise | 1.1371 | 1.3214 | 1.1301 | +14.48% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | fall | 1.1215 | 1.3041 | 1.1132 | +14.64% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | rise | 1.3051 | 1.4980 | 1.2903 | +13.87% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | fall | 1.2864 | 1.4742 | 1.2660 | +14.12% | +0.00% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.05 | rise | 1.7342 | 2.0890 | 1.8195 | +12.90% | -4.69% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.05 | fall | 1.7676 | 2.1448 | 1.8610 | +13.23% | -5.02% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.5 | rise | 1.9069 | 2.2800 | 1.9964 | +12.44% | -4.48% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.5 | fall | 1.9388 | 2.3158 | 2.0157 | +12.96% | -3.81% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.05 | rise | 1.5626 | 1.7743 | 1.7053 | +3.89% | -8.37% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.05 | fall | 1.0123 | 1.0657 | 1.0192 | +4.37% | -0.67% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.5 | rise | 1.6631 | 1.8620 | 1.7930 | +3.70% | -7.25% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.5 | fall | 1.0968 | 1.1402 | 1.0937 | +4.08% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.05 | rise | 0.8151 | 0.8661 | 0.8115 | +6.31% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.05 | fall | 0.7950 | 0.8405 | 0.8035 | +4.40% | -1.05% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.5 | rise | 0.8994 | 0.9406 | 0.8860 | +5.81% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.5 | fall | 0.8955 | 0.9282 | 0.8912 | +3.98% | +0.00% | pass |

The widest span is +14.64%, and every pair lies within the bound of its span.

All 80 paths pass. The largest error is -17.59%, nor4_d_chain_fanout6 at 0.05 ns, fall.
