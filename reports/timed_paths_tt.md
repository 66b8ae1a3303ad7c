<!-- Copied by make reports from build/reports/release/timed_paths_tt.md after make test at commit 8c73705, 2026-12-20. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Each path delay must lie within 10% of the ngspice value.

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.6833 | 0.6247 | +9.37% | pass |
| fall | 0.9666 | 0.8988 | +7.55% | pass |
| long_rise | 1.6073 | 1.4835 | +8.35% | pass |
| long_fall | 1.6118 | 1.4883 | +8.30% | pass |

All 4 paths pass.

## Runs

The numbers were read from build/paths/release/tt/sta.log and build/paths/release/tt/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/tt/probearc_tt.lib CHAIN=build/paths/release/tt/chain sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/tt/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
