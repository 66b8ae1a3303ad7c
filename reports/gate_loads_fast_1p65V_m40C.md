<!-- Copied by make reports from build/reports/release/gate_loads_fast_1p65V_m40C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib at fast_1p65V_m40C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths, or within 20% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|---|
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.1697 | 0.1806 | -6.02% | 10% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.1380 | 0.1347 | +2.42% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.2026 | 0.2155 | -5.99% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.1695 | 0.1681 | +0.87% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.0899 | 0.0911 | -1.31% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.0811 | 0.0788 | +2.81% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.1226 | 0.1259 | -2.59% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.1125 | 0.1121 | +0.32% | 10% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.3130 | 0.3262 | -4.06% | 20% | pass |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.3085 | 0.3217 | -4.09% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 0.3782 | 0.3975 | -4.84% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 0.3723 | 0.3903 | -4.62% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | rise | 9 | 0.3130 | 0.3039 | +2.98% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | fall | 9 | 0.3085 | 0.2996 | +2.99% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | rise | 9 | 0.3782 | 0.3705 | +2.09% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | fall | 9 | 0.3723 | 0.3636 | +2.39% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | rise | 9 | 0.5560 | 0.5416 | +2.65% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | fall | 9 | 0.5481 | 0.5340 | +2.64% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | rise | 9 | 0.6481 | 0.6340 | +2.23% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | fall | 9 | 0.6388 | 0.6223 | +2.66% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 0.5560 | 0.6383 | -12.90% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 0.5481 | 0.6297 | -12.95% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 0.6481 | 0.7429 | -12.76% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 0.6388 | 0.7301 | -12.50% | 20% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.0902 | 0.0892 | +1.11% | 10% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.0816 | 0.0777 | +5.09% | 10% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.1331 | 0.1257 | +5.90% | 10% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.1256 | 0.1164 | +7.92% | 10% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.0681 | 0.0648 | +5.16% | 10% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.0899 | 0.0870 | +3.40% | 10% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.1083 | 0.1005 | +7.70% | 10% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.1313 | 0.1233 | +6.48% | 10% | pass |

## Loads that OpenSTA does not see

Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone move. It is the measured reason for the class's bound of 20%. OpenSTA must still lie within the specification's 10% of the nearer end of the span, so that a bias of the library is not excused.

| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | ngspice, loaded (ns) | span | beyond the span | result |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | rise | 0.3130 | 0.3262 | 0.3039 | +6.83% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | fall | 0.3085 | 0.3217 | 0.2996 | +6.88% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | rise | 0.3782 | 0.3975 | 0.3705 | +6.79% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | fall | 0.3723 | 0.3903 | 0.3636 | +6.84% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | rise | 0.5560 | 0.6383 | 0.5416 | +15.15% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | fall | 0.5481 | 0.6297 | 0.5340 | +15.20% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | rise | 0.6481 | 0.7429 | 0.6340 | +14.66% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | fall | 0.6388 | 0.7301 | 0.6223 | +14.77% | +0.00% | pass |

The widest span is +15.20%, and every pair lies within the bound of its span.

All 32 paths pass. The largest error is -12.95%, inv_chain_fanout8_open at 0.05 ns, fall.

Left out, because the library lacks a cell of the design:

- combinational_chain_fanout4: sg13g2_nor4_2
- combinational_chain_fanout4_full: sg13g2_nor4_2
- inv_four_nor4: sg13g2_nor4_2
- inv_four_nor4_d: sg13g2_nor4_2
- inv_two_nor4_d: sg13g2_nor4_2
- nand2_four_nor4_d: sg13g2_nor4_2
- nor4_d_chain_fanout6: sg13g2_nor4_2
- nor4_d_chain_fanout6_full: sg13g2_nor4_2
- release_chain_fanout4: sg13g2_nor4_2
- release_chain_fanout4_full: sg13g2_nor4_2
- sample_chain_fanout4: sg13g2_nor4_2
- sample_chain_fanout4_full: sg13g2_nor4_2
