<!-- Copied from build/reports/release/timed_paths_typ_1p50V_25C.md of the corner run as make reports copies it, written by the last run of its make target with the binary of 9b1865d (make paths formats), 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4284 | 0.4177 | +2.56% | pass |
| fall | 0.6150 | 0.6025 | +2.07% | pass |
| long_rise | 1.0072 | 0.9867 | +2.07% | pass |
| long_fall | 1.0143 | 0.9938 | +2.06% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.4723 | 0.4637 | +1.86% | pass |
| wire_fall | 0.6757 | 0.6661 | +1.45% | pass |
| wire_long_rise | 1.1140 | 1.0981 | +1.44% | pass |
| wire_long_fall | 1.1215 | 1.1050 | +1.49% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/typ_1p50V_25C/sta.log and build/paths/release/typ_1p50V_25C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib CHAIN=build/paths/release/typ_1p50V_25C/chain SPEF=build/paths/release/typ_1p50V_25C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/typ_1p50V_25C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
