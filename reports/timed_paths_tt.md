<!-- Copied by make reports from build/reports/timed_paths_tt.md after make test at commit e83d1f4, 2026-12-19. -->
# Timed paths

OpenSTA times the chain of sta/chain.v with the library under test, and ngspice simulates the same chain at transistor level (sta/chain.sp). Each path delay must lie within 10% of the ngspice value.

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.5021 | 0.4988 | +0.65% | pass |
| fall | 0.5479 | 0.5593 | -2.04% | pass |
| long_rise | 0.9688 | 0.9626 | +0.65% | pass |
| long_fall | 1.0579 | 1.0792 | -1.97% | pass |

All 4 paths pass.

## Runs

The numbers were read from build/paths/tt/sta.log and build/paths/tt/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/tt/probearc_tt.lib sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/tt/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
