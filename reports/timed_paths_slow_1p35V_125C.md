<!-- Copied by make reports from build/reports/release/timed_paths_slow_1p35V_125C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4633 | 0.4531 | +2.24% | pass |
| fall | 0.7238 | 0.7392 | -2.08% | pass |
| long_rise | 1.1415 | 1.1486 | -0.62% | pass |
| long_fall | 1.1485 | 1.1572 | -0.76% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.5271 | 0.5137 | +2.60% | pass |
| wire_fall | 0.8128 | 0.8279 | -1.82% | pass |
| wire_long_rise | 1.2989 | 1.3010 | -0.16% | pass |
| wire_long_fall | 1.3052 | 1.3096 | -0.34% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/slow_1p35V_125C/sta.log and build/paths/release/slow_1p35V_125C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib CHAIN=build/paths/release/slow_1p35V_125C/chain SPEF=build/paths/release/slow_1p35V_125C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/slow_1p35V_125C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
