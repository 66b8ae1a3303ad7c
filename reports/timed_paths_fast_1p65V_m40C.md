<!-- Copied from build/reports/release/timed_paths_fast_1p65V_m40C.md of the corner run as make reports copies it, written by the last run of its make target with the binary of 9b1865d (make paths formats), 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.2741 | 0.2643 | +3.72% | pass |
| fall | 0.2916 | 0.2916 | -0.01% | pass |
| long_rise | 0.5258 | 0.5083 | +3.45% | pass |
| long_fall | 0.5551 | 0.5565 | -0.27% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.3053 | 0.2966 | +2.93% | pass |
| wire_fall | 0.3212 | 0.3233 | -0.65% | pass |
| wire_long_rise | 0.5893 | 0.5744 | +2.59% | pass |
| wire_long_fall | 0.6156 | 0.6215 | -0.96% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/fast_1p65V_m40C/sta.log and build/paths/release/fast_1p65V_m40C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/fast_1p65V_m40C/probearc_fast_1p65V_m40C.lib CHAIN=build/paths/release/fast_1p65V_m40C/chain SPEF=build/paths/release/fast_1p65V_m40C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/fast_1p65V_m40C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
