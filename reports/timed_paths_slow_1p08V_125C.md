<!-- Copied by make reports from build/reports/release/timed_paths_slow_1p08V_125C.md, written by the last run of its make target at commit a8c8097, 2026-12-22. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 1.0140 | 0.9919 | +2.24% | pass |
| fall | 1.3767 | 1.4077 | -2.20% | pass |
| long_rise | 2.3323 | 2.3423 | -0.43% | pass |
| long_fall | 2.3383 | 2.3506 | -0.52% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 1.1378 | 1.1047 | +2.99% | pass |
| wire_fall | 1.5450 | 1.5693 | -1.55% | pass |
| wire_long_rise | 2.6315 | 2.6224 | +0.35% | pass |
| wire_long_fall | 2.6385 | 2.6314 | +0.27% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/slow_1p08V_125C/sta.log and build/paths/release/slow_1p08V_125C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib CHAIN=build/paths/release/slow_1p08V_125C/chain SPEF=build/paths/release/slow_1p08V_125C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/slow_1p08V_125C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
