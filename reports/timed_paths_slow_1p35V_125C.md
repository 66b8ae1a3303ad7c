<!-- Copied by make reports from build/reports/release/timed_paths_slow_1p35V_125C.md, written by the last run of its make target at commit 2a18e51, 2026-12-23. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.6448 | 0.6342 | +1.69% | pass |
| fall | 0.8782 | 0.8966 | -2.05% | pass |
| long_rise | 1.4772 | 1.4870 | -0.67% | pass |
| long_fall | 1.4845 | 1.4955 | -0.73% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.7197 | 0.7058 | +1.96% | pass |
| wire_fall | 0.9783 | 0.9959 | -1.76% | pass |
| wire_long_rise | 1.6567 | 1.6611 | -0.27% | pass |
| wire_long_fall | 1.6632 | 1.6696 | -0.39% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/release/slow_1p35V_125C/sta.log and build/paths/release/slow_1p35V_125C/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/slow_1p35V_125C/probearc_slow_1p35V_125C.lib CHAIN=build/paths/release/slow_1p35V_125C/chain SPEF=build/paths/release/slow_1p35V_125C/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/release/slow_1p35V_125C/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
