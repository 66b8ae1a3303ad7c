<!-- Copied by make reports from build/reports/release/gate_loads_fast_1p32V_m40C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib at fast_1p32V_m40C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths, or within 20% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|---|
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.2253 | 0.2328 | -3.19% | 10% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.1886 | 0.1868 | +0.95% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.2731 | 0.2810 | -2.78% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.2444 | 0.2423 | +0.87% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1227 | 0.1254 | -2.21% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1121 | 0.1103 | +1.65% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.1703 | 0.1734 | -1.82% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.1678 | 0.1657 | +1.27% | 10% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.4324 | 0.4565 | -5.29% | 20% | pass |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.4278 | 0.4516 | -5.28% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 0.5289 | 0.5587 | -5.33% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 0.5313 | 0.5582 | -4.81% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | rise | 9 | 0.4324 | 0.4260 | +1.50% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | fall | 9 | 0.4278 | 0.4210 | +1.60% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | rise | 9 | 0.5289 | 0.5219 | +1.34% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | fall | 9 | 0.5313 | 0.5215 | +1.88% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | rise | 9 | 0.7615 | 0.7582 | +0.43% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | fall | 9 | 0.7523 | 0.7484 | +0.51% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | rise | 9 | 0.9014 | 0.8925 | +1.00% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | fall | 9 | 0.8970 | 0.8852 | +1.33% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 0.7615 | 0.8817 | -13.64% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 0.7523 | 0.8723 | -13.76% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 0.9014 | 1.0318 | -12.63% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 0.8970 | 1.0253 | -12.52% | 20% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1190 | 0.1165 | +2.20% | 10% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1080 | 0.1035 | +4.30% | 10% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.1867 | 0.1740 | +7.33% | 10% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.1689 | 0.1551 | +8.90% | 10% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.0912 | 0.0867 | +5.22% | 10% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1227 | 0.1190 | +3.14% | 10% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.1565 | 0.1440 | +8.67% | 10% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.1792 | 0.1668 | +7.47% | 10% | pass |

## Loads that OpenSTA does not see

Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone move. It is the measured reason for the class's bound of 20%. OpenSTA must still lie within the specification's 10% of the nearer end of the span, so that a bias of the library is not excused.

| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | ngspice, loaded (ns) | span | beyond the span | result |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | rise | 0.4324 | 0.4565 | 0.4260 | +6.68% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | fall | 0.4278 | 0.4516 | 0.4210 | +6.78% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | rise | 0.5289 | 0.5587 | 0.5219 | +6.58% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | fall | 0.5313 | 0.5582 | 0.5215 | +6.56% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | rise | 0.7615 | 0.8817 | 0.7582 | +14.01% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | fall | 0.7523 | 0.8723 | 0.7484 | +14.20% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | rise | 0.9014 | 1.0318 | 0.8925 | +13.50% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | fall | 0.8970 | 1.0253 | 0.8852 | +13.66% | +0.00% | pass |

The widest span is +14.20%, and every pair lies within the bound of its span.

All 32 paths pass. The largest error is -13.76%, inv_chain_fanout8_open at 0.05 ns, fall.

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
