<!-- Copied by make reports from build/reports/release/timed_paths_fast_1p65V_m40C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.3196 | 0.3162 | +1.07% | pass |
| fall | 0.2881 | 0.2867 | +0.50% | pass |
| long_rise | 0.6180 | 0.6145 | +0.56% | pass |
| long_fall | 0.5496 | 0.5489 | +0.13% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.3547 | 0.3513 | +0.96% | pass |
| wire_fall | 0.3162 | 0.3155 | +0.20% | pass |
| wire_long_rise | 0.6887 | 0.6858 | +0.42% | pass |
| wire_long_fall | 0.6066 | 0.6076 | -0.17% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/fast_1p65V_m40C/sta.log and build/paths/release/fast_1p65V_m40C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib CHAIN=build/paths/release/fast_1p65V_m40C/chain SPEF=build/paths/release/fast_1p65V_m40C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/fast_1p65V_m40C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
