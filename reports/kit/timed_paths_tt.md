<!-- Copied by make reports from build/reports/kit/timed_paths_tt.md, written by the last run of its make target at commit b8ba1e4, 2026-12-21. -->
# Timed paths

OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, without wires and with 2 fF on every stage output net (chain.spef in OpenSTA and the same capacitors in the deck). Each path delay must lie within 10% of the ngspice value.

## Without wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| rise | 0.6142 | 0.6247 | -1.68% | pass |
| fall | 0.8746 | 0.8988 | -2.69% | pass |
| long_rise | 1.4445 | 1.4835 | -2.62% | pass |
| long_fall | 1.4487 | 1.4883 | -2.66% | pass |

## With 2 fF wires

| path | OpenSTA (ns) | ngspice (ns) | error | result |
|---|---|---|---|---|
| wire_rise | 0.6818 | 0.6939 | -1.74% | pass |
| wire_fall | 0.9699 | 0.9974 | -2.76% | pass |
| wire_long_rise | 1.6104 | 1.6546 | -2.67% | pass |
| wire_long_fall | 1.6153 | 1.6600 | -2.69% | pass |

All 8 paths pass.

## Runs

The numbers were read from build/paths/kit/tt/sta.log and build/paths/kit/tt/spice/chain.log by `probearc paths`, and the logs were made by:

- `LIBRARY=build/lib/tt/kit/probearc_tt.lib CHAIN=build/paths/kit/tt/chain SPEF=build/paths/kit/tt/chain/chain.spef sta -no_init -exit sta/timed_path.tcl`
- `cd build/paths/kit/tt/spice && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp`
