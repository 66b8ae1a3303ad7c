<!-- Copied by make reports from build/reports/kit/timed_paths_tt.md, written by the last run of its make target at commit a5f770a, 2026-12-22. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.6427 | 0.6291 | +2.16% | pass |
| fall | 0.8847 | 0.9053 | -2.27% | pass |
| long_rise | 1.4778 | 1.4878 | -0.67% | pass |
| long_fall | 1.4838 | 1.4948 | -0.74% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.7166 | 0.6986 | +2.57% | pass |
| wire_fall | 0.9858 | 1.0041 | -1.83% | pass |
| wire_long_rise | 1.6568 | 1.6593 | -0.15% | pass |
| wire_long_fall | 1.6632 | 1.6667 | -0.21% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/kit/tt/sta.log and build/paths/kit/tt/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/tt/kit/probearc_tt.lib CHAIN=build/paths/kit/tt/chain SPEF=build/paths/kit/tt/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/kit/tt/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
