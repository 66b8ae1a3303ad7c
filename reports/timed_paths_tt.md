<!-- Copied by make reports from build/reports/release/timed_paths_tt.md after make test at commit a0b1b9b, 2026-12-20. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Each path delay must lie within 10% of the ngspice value.

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.5894 | 0.5716 | +3.13% | pass |
| fall | 0.6213 | 0.6272 | -0.94% | pass |
| long_rise | 1.1413 | 1.1079 | +3.02% | pass |
| long_fall | 1.2007 | 1.2145 | -1.14% | pass |

All 4 paths pass.

## Runs

The numbers were read from build/paths/release/tt/sta.log and build/paths/release/tt/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/tt/probearc_tt.lib CHAIN=build/paths/release/tt/chain sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/tt/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
