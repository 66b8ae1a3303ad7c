<!-- Copied by make reports from build/reports/release/timed_paths_fast_1p65V_m40C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.2680 | 0.2643 | +1.40% | pass |
| fall | 0.2854 | 0.2916 | -2.11% | pass |
| long_rise | 0.5130 | 0.5083 | +0.92% | pass |
| long_fall | 0.5422 | 0.5565 | -2.58% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.2992 | 0.2966 | +0.90% | pass |
| wire_fall | 0.3151 | 0.3233 | -2.54% | pass |
| wire_long_rise | 0.5765 | 0.5744 | +0.36% | pass |
| wire_long_fall | 0.6027 | 0.6215 | -3.03% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/fast_1p65V_m40C/sta.log and build/paths/release/fast_1p65V_m40C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib CHAIN=build/paths/release/fast_1p65V_m40C/chain SPEF=build/paths/release/fast_1p65V_m40C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/fast_1p65V_m40C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
