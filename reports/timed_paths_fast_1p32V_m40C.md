<!-- Copied by make reports from build/reports/release/timed_paths_fast_1p32V_m40C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4629 | 0.4580 | +1.07% | pass |
| fall | 0.4115 | 0.4098 | +0.40% | pass |
| long_rise | 0.8920 | 0.8867 | +0.60% | pass |
| long_fall | 0.7851 | 0.7849 | +0.02% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.5162 | 0.5092 | +1.37% | pass |
| wire_fall | 0.4537 | 0.4513 | +0.53% | pass |
| wire_long_rise | 1.0006 | 0.9911 | +0.95% | pass |
| wire_long_fall | 0.8715 | 0.8700 | +0.17% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/fast_1p32V_m40C/sta.log and build/paths/release/fast_1p32V_m40C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/fast_1p32V_m40C/probearc_fast_1p32V_m40C.lib CHAIN=build/paths/release/fast_1p32V_m40C/chain SPEF=build/paths/release/fast_1p32V_m40C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/fast_1p32V_m40C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
