<!-- Copied by make reports from build/reports/release/gate_loads_typ_1p50V_25C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib at typ_1p50V_25C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths, or within 20% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|---|
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.2361 | 0.2580 | -8.48% | 10% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.1802 | 0.1761 | +2.33% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.2819 | 0.3048 | -7.51% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.2242 | 0.2201 | +1.83% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.1256 | 0.1293 | -2.88% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.1084 | 0.1065 | +1.83% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.1712 | 0.1760 | -2.69% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.1522 | 0.1504 | +1.22% | 10% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.4399 | 0.4612 | -4.62% | 20% | pass |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.4321 | 0.4530 | -4.62% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 0.5271 | 0.5555 | -5.12% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 0.5169 | 0.5415 | -4.56% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | rise | 9 | 0.4399 | 0.4304 | +2.21% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | fall | 9 | 0.4321 | 0.4224 | +2.31% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | rise | 9 | 0.5271 | 0.5189 | +1.58% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | fall | 9 | 0.5169 | 0.5055 | +2.24% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | rise | 9 | 0.7761 | 0.7667 | +1.22% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | fall | 9 | 0.7622 | 0.7524 | +1.31% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | rise | 9 | 0.9013 | 0.8894 | +1.34% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | fall | 9 | 0.8822 | 0.8670 | +1.75% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 0.7761 | 0.9000 | -13.77% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 0.7622 | 0.8846 | -13.83% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 0.9013 | 1.0376 | -13.13% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 0.8822 | 1.0141 | -13.01% | 20% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.1233 | 0.1241 | -0.64% | 10% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.1095 | 0.1050 | +4.32% | 10% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.1782 | 0.1701 | +4.77% | 10% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.1673 | 0.1552 | +7.76% | 10% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.0933 | 0.0897 | +4.04% | 10% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.1183 | 0.1144 | +3.38% | 10% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.1462 | 0.1354 | +8.01% | 10% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.1727 | 0.1617 | +6.76% | 10% | pass |

## Loads that OpenSTA does not see

Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone move. It is the measured reason for the class's bound of 20%. OpenSTA must still lie within the specification's 10% of the nearer end of the span, so that a bias of the library is not excused.

| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | ngspice, loaded (ns) | span | beyond the span | result |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | rise | 0.4399 | 0.4612 | 0.4304 | +6.68% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | fall | 0.4321 | 0.4530 | 0.4224 | +6.77% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | rise | 0.5271 | 0.5555 | 0.5189 | +6.59% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | fall | 0.5169 | 0.5415 | 0.5055 | +6.65% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | rise | 0.7761 | 0.9000 | 0.7667 | +14.81% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | fall | 0.7622 | 0.8846 | 0.7524 | +14.95% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | rise | 0.9013 | 1.0376 | 0.8894 | +14.28% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | fall | 0.8822 | 1.0141 | 0.8670 | +14.50% | +0.00% | pass |

The widest span is +14.95%, and every pair lies within the bound of its span.

All 32 paths pass. The largest error is -13.83%, inv_chain_fanout8_open at 0.05 ns, fall.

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
