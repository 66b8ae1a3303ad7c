<!-- Copied by make reports from build/reports/release/timed_paths_slow_1p08V_125C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.9607 | 0.9818 | -2.15% | pass |
| fall | 1.3503 | 1.3938 | -3.12% | pass |
| long_rise | 2.2621 | 2.3323 | -3.01% | pass |
| long_fall | 2.2652 | 2.3367 | -3.06% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 1.0742 | 1.0944 | -1.85% | pass |
| wire_fall | 1.5088 | 1.5554 | -3.00% | pass |
| wire_long_rise | 2.5387 | 2.6122 | -2.81% | pass |
| wire_long_fall | 2.5428 | 2.6175 | -2.85% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/slow_1p08V_125C/sta.log and build/paths/release/slow_1p08V_125C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib CHAIN=build/paths/release/slow_1p08V_125C/chain SPEF=build/paths/release/slow_1p08V_125C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/slow_1p08V_125C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
