<!-- Copied by make reports from build/reports/release/timed_paths_typ_1p50V_25C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.4597 | 0.4558 | +0.85% | pass |
| fall | 0.4097 | 0.4073 | +0.58% | pass |
| long_rise | 0.8895 | 0.8859 | +0.41% | pass |
| long_fall | 0.7835 | 0.7811 | +0.30% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.5140 | 0.5086 | +1.06% | pass |
| wire_fall | 0.4525 | 0.4494 | +0.69% | pass |
| wire_long_rise | 1.0005 | 0.9931 | +0.74% | pass |
| wire_long_fall | 0.8709 | 0.8671 | +0.43% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/typ_1p50V_25C/sta.log and build/paths/release/typ_1p50V_25C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/typ_1p50V_25C/probearc_typ_1p50V_25C.lib CHAIN=build/paths/release/typ_1p50V_25C/chain SPEF=build/paths/release/typ_1p50V_25C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/typ_1p50V_25C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
