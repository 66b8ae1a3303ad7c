<!-- Copied by make reports from build/reports/release/timed_paths_tt.md after make test at commit 096670f, 2026-12-20. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.6833 | 0.6247 | +9.37% | pass |
| fall | 0.9666 | 0.8988 | +7.55% | pass |
| long_rise | 1.6073 | 1.4835 | +8.35% | pass |
| long_fall | 1.6118 | 1.4883 | +8.30% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.7503 | 0.6939 | +8.13% | pass |
| wire_fall | 1.0608 | 0.9974 | +6.35% | pass |
| wire_long_rise | 1.7714 | 1.6546 | +7.06% | pass |
| wire_long_fall | 1.7767 | 1.6600 | +7.03% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/tt/sta.log and build/paths/release/tt/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/tt/probearc_tt.lib CHAIN=build/paths/release/tt/chain SPEF=build/paths/release/tt/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/tt/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
