<!-- Copied by make reports from build/reports/release/gate_loads_slow_1p08V_125C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Timed paths into nets of gate inputs

Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives copies of its next stage. `probearc design-path` timed each with the library build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib at slow_1p08V_125C in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path delay must lie within the specification's 10% of the ngspice value over whole timed paths, or within 20% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied. Each run's own report, with its stages, is design_path.md in the run folder DESIGN_TRANSITION.

| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |
|---|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | 0.05 | rise | 6 | 1.4349 | 1.4419 | -0.49% | 20% | pass |
| combinational_chain_fanout4 | 0.05 | fall | 6 | 1.4663 | 1.5309 | -4.22% | 20% | pass |
| combinational_chain_fanout4 | 0.5 | rise | 6 | 1.5884 | 1.5784 | +0.63% | 20% | pass |
| combinational_chain_fanout4 | 0.5 | fall | 6 | 1.6246 | 1.6706 | -2.76% | 20% | pass |
| combinational_chain_fanout4_full | 0.05 | rise | 6 | 1.4349 | 1.3949 | +2.86% | 20% | pass |
| combinational_chain_fanout4_full | 0.05 | fall | 6 | 1.4663 | 1.4890 | -1.53% | 20% | pass |
| combinational_chain_fanout4_full | 0.5 | rise | 6 | 1.5884 | 1.5314 | +3.72% | 20% | pass |
| combinational_chain_fanout4_full | 0.5 | fall | 6 | 1.6246 | 1.6288 | -0.26% | 20% | pass |
| ebufn_four_einvn8 | 0.05 | rise | 2 | 0.4728 | 0.4959 | -4.65% | 10% | pass |
| ebufn_four_einvn8 | 0.05 | fall | 2 | 0.3859 | 0.3849 | +0.28% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | rise | 2 | 0.5834 | 0.5998 | -2.74% | 10% | pass |
| ebufn_four_einvn8 | 0.5 | fall | 2 | 0.5011 | 0.4920 | +1.83% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | rise | 2 | 0.2649 | 0.2741 | -3.35% | 10% | pass |
| ebufn_four_mux4_select | 0.05 | fall | 2 | 0.2349 | 0.2329 | +0.88% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | rise | 2 | 0.3753 | 0.3777 | -0.63% | 10% | pass |
| ebufn_four_mux4_select | 0.5 | fall | 2 | 0.3499 | 0.3399 | +2.95% | 10% | pass |
| inv_chain_fanout4_loaded | 0.05 | rise | 9 | 0.9609 | 1.0298 | -6.69% | 20% | pass |
| inv_chain_fanout4_loaded | 0.05 | fall | 9 | 0.9488 | 1.0160 | -6.62% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | rise | 9 | 1.1613 | 1.2219 | -4.95% | 20% | pass |
| inv_chain_fanout4_loaded | 0.5 | fall | 9 | 1.1495 | 1.2076 | -4.81% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | rise | 9 | 0.9609 | 0.9643 | -0.35% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.05 | fall | 9 | 0.9488 | 0.9504 | -0.17% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | rise | 9 | 1.1613 | 1.1486 | +1.11% | 20% | pass |
| inv_chain_fanout4_loaded_full | 0.5 | fall | 9 | 1.1495 | 1.1336 | +1.40% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | rise | 9 | 1.7097 | 1.7226 | -0.75% | 20% | pass |
| inv_chain_fanout8_full | 0.05 | fall | 9 | 1.6860 | 1.6957 | -0.57% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | rise | 9 | 1.9735 | 1.9559 | +0.90% | 20% | pass |
| inv_chain_fanout8_full | 0.5 | fall | 9 | 1.9492 | 1.9280 | +1.10% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | rise | 9 | 1.7097 | 1.9852 | -13.88% | 20% | pass |
| inv_chain_fanout8_open | 0.05 | fall | 9 | 1.6860 | 1.9609 | -14.02% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | rise | 9 | 1.9735 | 2.2337 | -11.65% | 20% | pass |
| inv_chain_fanout8_open | 0.5 | fall | 9 | 1.9492 | 2.2111 | -11.84% | 20% | pass |
| inv_four_nor4 | 0.05 | rise | 2 | 0.1720 | 0.1638 | +5.00% | 10% | pass |
| inv_four_nor4 | 0.05 | fall | 2 | 0.1620 | 0.1553 | +4.30% | 10% | pass |
| inv_four_nor4 | 0.5 | rise | 2 | 0.2981 | 0.2736 | +8.94% | 10% | pass |
| inv_four_nor4 | 0.5 | fall | 2 | 0.2848 | 0.2636 | +8.07% | 10% | pass |
| inv_four_nor4_d | 0.05 | rise | 2 | 0.1672 | 0.1587 | +5.32% | 10% | pass |
| inv_four_nor4_d | 0.05 | fall | 2 | 0.1621 | 0.1543 | +5.03% | 10% | pass |
| inv_four_nor4_d | 0.5 | rise | 2 | 0.2927 | 0.2692 | +8.75% | 10% | pass |
| inv_four_nor4_d | 0.5 | fall | 2 | 0.2850 | 0.2626 | +8.52% | 10% | pass |
| inv_two_einvn8 | 0.05 | rise | 2 | 0.2387 | 0.2384 | +0.10% | 10% | pass |
| inv_two_einvn8 | 0.05 | fall | 2 | 0.2191 | 0.2136 | +2.57% | 10% | pass |
| inv_two_einvn8 | 0.5 | rise | 2 | 0.3664 | 0.3486 | +5.11% | 10% | pass |
| inv_two_einvn8 | 0.5 | fall | 2 | 0.3458 | 0.3225 | +7.22% | 10% | pass |
| inv_two_nor4_d | 0.05 | rise | 2 | 0.1266 | 0.1175 | +7.68% | 10% | pass |
| inv_two_nor4_d | 0.05 | fall | 2 | 0.1272 | 0.1209 | +5.18% | 10% | pass |
| inv_two_nor4_d | 0.5 | rise | 2 | 0.2458 | 0.2281 | +7.76% | 10% | pass |
| inv_two_nor4_d | 0.5 | fall | 2 | 0.2421 | 0.2280 | +6.18% | 10% | pass |
| nand2_eight_inv | 0.05 | rise | 2 | 0.1856 | 0.1783 | +4.08% | 10% | pass |
| nand2_eight_inv | 0.05 | fall | 2 | 0.2517 | 0.2448 | +2.82% | 10% | pass |
| nand2_eight_inv | 0.5 | rise | 2 | 0.3120 | 0.2883 | +8.20% | 10% | pass |
| nand2_eight_inv | 0.5 | fall | 2 | 0.3702 | 0.3472 | +6.64% | 10% | pass |
| nand2_four_nor4_d | 0.05 | rise | 2 | 0.1713 | 0.1635 | +4.77% | 10% | pass |
| nand2_four_nor4_d | 0.05 | fall | 2 | 0.2339 | 0.2238 | +4.53% | 10% | pass |
| nand2_four_nor4_d | 0.5 | rise | 2 | 0.2967 | 0.2738 | +8.36% | 10% | pass |
| nand2_four_nor4_d | 0.5 | fall | 2 | 0.3522 | 0.3260 | +8.02% | 10% | pass |
| nor4_d_chain_fanout6 | 0.05 | rise | 9 | 2.6875 | 3.2105 | -16.29% | 20% | pass |
| nor4_d_chain_fanout6 | 0.05 | fall | 9 | 2.7592 | 3.3507 | -17.65% | 20% | pass |
| nor4_d_chain_fanout6 | 0.5 | rise | 9 | 2.9471 | 3.4715 | -15.11% | 20% | pass |
| nor4_d_chain_fanout6 | 0.5 | fall | 9 | 3.0175 | 3.5972 | -16.11% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.05 | rise | 9 | 2.6875 | 2.8413 | -5.41% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.05 | fall | 9 | 2.7592 | 2.9305 | -5.85% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.5 | rise | 9 | 2.9471 | 3.0914 | -4.67% | 20% | pass |
| nor4_d_chain_fanout6_full | 0.5 | fall | 9 | 3.0175 | 3.1620 | -4.57% | 20% | pass |
| release_chain_fanout4 | 0.05 | rise | 8 | 2.4298 | 2.7933 | -13.02% | 20% | pass |
| release_chain_fanout4 | 0.05 | fall | 8 | 1.5812 | 1.6481 | -4.06% | 20% | pass |
| release_chain_fanout4 | 0.5 | rise | 8 | 2.5919 | 2.9337 | -11.65% | 20% | pass |
| release_chain_fanout4 | 0.5 | fall | 8 | 1.7314 | 1.7838 | -2.94% | 20% | pass |
| release_chain_fanout4_full | 0.05 | rise | 8 | 2.4298 | 2.6810 | -9.37% | 20% | pass |
| release_chain_fanout4_full | 0.05 | fall | 8 | 1.5812 | 1.5799 | +0.08% | 20% | pass |
| release_chain_fanout4_full | 0.5 | rise | 8 | 2.5919 | 2.8213 | -8.13% | 20% | pass |
| release_chain_fanout4_full | 0.5 | fall | 8 | 1.7314 | 1.7156 | +0.92% | 20% | pass |
| sample_chain_fanout4 | 0.05 | rise | 6 | 1.2866 | 1.3456 | -4.39% | 20% | pass |
| sample_chain_fanout4 | 0.05 | fall | 6 | 1.2401 | 1.3112 | -5.42% | 20% | pass |
| sample_chain_fanout4 | 0.5 | rise | 6 | 1.4367 | 1.4813 | -3.01% | 20% | pass |
| sample_chain_fanout4 | 0.5 | fall | 6 | 1.4023 | 1.4516 | -3.39% | 20% | pass |
| sample_chain_fanout4_full | 0.05 | rise | 6 | 1.2866 | 1.2648 | +1.72% | 20% | pass |
| sample_chain_fanout4_full | 0.05 | fall | 6 | 1.2401 | 1.2571 | -1.35% | 20% | pass |
| sample_chain_fanout4_full | 0.5 | rise | 6 | 1.4367 | 1.4004 | +2.59% | 20% | pass |
| sample_chain_fanout4_full | 0.5 | fall | 6 | 1.4023 | 1.3975 | +0.34% | 20% | pass |

## Loads that OpenSTA does not see

Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone move. It is the measured reason for the class's bound of 20%. OpenSTA must still lie within the specification's 10% of the nearer end of the span, so that a bias of the library is not excused.

| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | ngspice, loaded (ns) | span | beyond the span | result |
|---|---|---|---|---|---|---|---|---|---|
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.05 | rise | 1.4349 | 1.4419 | 1.3949 | +3.26% | +0.00% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.05 | fall | 1.4663 | 1.5309 | 1.4890 | +2.73% | -1.53% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.5 | rise | 1.5884 | 1.5784 | 1.5314 | +2.98% | +0.63% | pass |
| combinational_chain_fanout4 | combinational_chain_fanout4_full | 0.5 | fall | 1.6246 | 1.6706 | 1.6288 | +2.51% | -0.26% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | rise | 0.9609 | 1.0298 | 0.9643 | +6.36% | -0.35% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.05 | fall | 0.9488 | 1.0160 | 0.9504 | +6.46% | -0.17% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | rise | 1.1613 | 1.2219 | 1.1486 | +6.00% | +0.00% | pass |
| inv_chain_fanout4_loaded | inv_chain_fanout4_loaded_full | 0.5 | fall | 1.1495 | 1.2076 | 1.1336 | +6.12% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | rise | 1.7097 | 1.9852 | 1.7226 | +13.23% | -0.75% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.05 | fall | 1.6860 | 1.9609 | 1.6957 | +13.52% | -0.57% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | rise | 1.9735 | 2.2337 | 1.9559 | +12.43% | +0.00% | pass |
| inv_chain_fanout8_open | inv_chain_fanout8_full | 0.5 | fall | 1.9492 | 2.2111 | 1.9280 | +12.80% | +0.00% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.05 | rise | 2.6875 | 3.2105 | 2.8413 | +11.50% | -5.41% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.05 | fall | 2.7592 | 3.3507 | 2.9305 | +12.54% | -5.85% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.5 | rise | 2.9471 | 3.4715 | 3.0914 | +10.95% | -4.67% | pass |
| nor4_d_chain_fanout6 | nor4_d_chain_fanout6_full | 0.5 | fall | 3.0175 | 3.5972 | 3.1620 | +12.10% | -4.57% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.05 | rise | 2.4298 | 2.7933 | 2.6810 | +4.02% | -9.37% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.05 | fall | 1.5812 | 1.6481 | 1.5799 | +4.14% | +0.00% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.5 | rise | 2.5919 | 2.9337 | 2.8213 | +3.83% | -8.13% | pass |
| release_chain_fanout4 | release_chain_fanout4_full | 0.5 | fall | 1.7314 | 1.7838 | 1.7156 | +3.82% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.05 | rise | 1.2866 | 1.3456 | 1.2648 | +6.01% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.05 | fall | 1.2401 | 1.3112 | 1.2571 | +4.13% | -1.35% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.5 | rise | 1.4367 | 1.4813 | 1.4004 | +5.46% | +0.00% | pass |
| sample_chain_fanout4 | sample_chain_fanout4_full | 0.5 | fall | 1.4023 | 1.4516 | 1.3975 | +3.73% | +0.00% | pass |

The widest span is +13.52%, and every pair lies within the bound of its span.

All 80 paths pass. The largest error is -17.65%, nor4_d_chain_fanout6 at 0.05 ns, fall.
