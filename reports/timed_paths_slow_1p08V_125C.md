<!-- Copied from build/reports/release/timed_paths_slow_1p08V_125C.md of the corner run as make reports copies it, written by the last run of its make target with the binary of 9b1865d (make paths formats), 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.9958 | 0.9818 | +1.43% | pass |
| fall | 1.4167 | 1.3938 | +1.64% | pass |
| long_rise | 2.3664 | 2.3323 | +1.46% | pass |
| long_fall | 2.3699 | 2.3367 | +1.42% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 1.1092 | 1.0944 | +1.35% | pass |
| wire_fall | 1.5755 | 1.5554 | +1.29% | pass |
| wire_long_rise | 2.6432 | 2.6122 | +1.19% | pass |
| wire_long_fall | 2.6478 | 2.6175 | +1.16% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/slow_1p08V_125C/sta.log and build/paths/release/slow_1p08V_125C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib CHAIN=build/paths/release/slow_1p08V_125C/chain SPEF=build/paths/release/slow_1p08V_125C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/slow_1p08V_125C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
