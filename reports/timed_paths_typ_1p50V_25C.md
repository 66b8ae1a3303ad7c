<!-- Copied by make reports from build/reports/release/timed_paths_typ_1p50V_25C.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4156 | 0.4177 | -0.49% | pass |
| fall | 0.5926 | 0.6025 | -1.64% | pass |
| long_rise | 0.9710 | 0.9867 | -1.60% | pass |
| long_fall | 0.9780 | 0.9938 | -1.59% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.4599 | 0.4637 | -0.81% | pass |
| wire_fall | 0.6537 | 0.6661 | -1.86% | pass |
| wire_long_rise | 1.0785 | 1.0981 | -1.79% | pass |
| wire_long_fall | 1.0858 | 1.1050 | -1.74% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/typ_1p50V_25C/sta.log and build/paths/release/typ_1p50V_25C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib CHAIN=build/paths/release/typ_1p50V_25C/chain SPEF=build/paths/release/typ_1p50V_25C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/typ_1p50V_25C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
