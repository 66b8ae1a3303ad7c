<!-- Copied by make reports from build/reports/release/timed_paths_fast_1p32V_m40C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4147 | 0.4193 | -1.09% | pass |
| fall | 0.5861 | 0.5974 | -1.89% | pass |
| long_rise | 0.9622 | 0.9824 | -2.05% | pass |
| long_fall | 0.9672 | 0.9874 | -2.05% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.4572 | 0.4636 | -1.39% | pass |
| wire_fall | 0.6458 | 0.6599 | -2.14% | pass |
| wire_long_rise | 1.0665 | 1.0913 | -2.27% | pass |
| wire_long_fall | 1.0716 | 1.0960 | -2.23% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/fast_1p32V_m40C/sta.log and build/paths/release/fast_1p32V_m40C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib CHAIN=build/paths/release/fast_1p32V_m40C/chain SPEF=build/paths/release/fast_1p32V_m40C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/fast_1p32V_m40C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
