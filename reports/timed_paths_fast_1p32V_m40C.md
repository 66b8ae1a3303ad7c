<!-- Copied from build/reports/release/timed_paths_fast_1p32V_m40C.md of the corner run as make reports copies it, written by the last run of its make target with the binary of 9b1865d (make paths formats), 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4276 | 0.4193 | +1.97% | pass |
| fall | 0.6104 | 0.5974 | +2.17% | pass |
| long_rise | 1.0004 | 0.9824 | +1.84% | pass |
| long_fall | 1.0055 | 0.9874 | +1.83% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.4697 | 0.4636 | +1.32% | pass |
| wire_fall | 0.6697 | 0.6599 | +1.49% | pass |
| wire_long_rise | 1.1041 | 1.0913 | +1.17% | pass |
| wire_long_fall | 1.1093 | 1.0960 | +1.21% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/fast_1p32V_m40C/sta.log and build/paths/release/fast_1p32V_m40C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib CHAIN=build/paths/release/fast_1p32V_m40C/chain SPEF=build/paths/release/fast_1p32V_m40C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/fast_1p32V_m40C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
