<!-- Written by tools/benchmark at commit 34f9015, 2026-12-20. -->
# Characterisation cost at tt

Every figure below comes from one run of `tools/benchmark`, which characterises each release cell from an empty cache in a run folder of its own (build-bench/benchmark) and then runs the pin pairs of one mux4_1 input with the normal sessions and with one ngspice process per transient. Core-seconds are the user and system time of probearc and of every ngspice process that it ran, so they change little with the number of workers that share a run.

## Machine and command

| item | value |
|---|---|
| cores of the machine | 8 |
| cores the run was allowed | 4 (4-7) |
| ngspice workers | 4 |
| simulator | ngspice-45 |
| source | commit 34f9015 |
| command | `taskset -c 4-7 tools/benchmark -j 4 --build build-bench` |

## Release cells from an empty cache

A table entry is one (slew, load) point of a pin pair's final grid, which holds one value of each of the pair's tables. The transients of a cell are every output edge and capacitance point that it ran: function and arc proofs, the drive probe, the max_capacitance search, screening, refinement, the centre checks and pin capacitance. State edges are the ones kept for the tables of every picked side state.

| cell | written | pin pairs | table entries | state edges | transients | transients per entry | wall s | core-s | core-s per transient |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_xnor2_1 | yes | 2 | 224 | 2366 | 2426 | 10.8 | 81 | 222 | 0.091 |
| sg13g2_nor4_2 | yes | 4 | 418 | 3024 | 3060 | 7.3 | 100 | 310 | 0.101 |
| sg13g2_a221oi_1 | yes | 5 | 422 | 6533 | 6790 | 16.1 | 245 | 749 | 0.110 |
| sg13g2_mux4_1 | yes | 6 | 281 | 4734 | 5349 | 19.0 | 822 | 2205 | 0.412 |
| sg13g2_inv_1 | yes | 1 | 132 | 966 | 975 | 7.4 | 13 | 39 | 0.040 |
| sg13g2_nand2_1 | yes | 2 | 253 | 1848 | 1866 | 7.4 | 35 | 103 | 0.055 |
| sg13g2_ebufn_2 | yes | 3 | 339 | 2274 | 2301 | 6.8 | 135 | 408 | 0.177 |
| sg13g2_einvn_8 | yes | 3 | 559 | 3914 | 3942 | 7.1 | 142 | 450 | 0.114 |
| all 8 | | 26 | 2628 | 25659 | 26709 | 10.2 | 1574 | 4486 | 0.168 |

## Sessions against one process per transient (sg13g2_mux4_1 S1)

Each of 2 rounds characterises S1 to X combinational of sg13g2_mux4_1 with `--pair S1` twice, each time from an empty cache, once with sessions of 16 transients and once with one transient a session, and the order alternates from round to round. A run first proves the function and the arcs, probes the drive and searches max_capacitance, which the table needs, and then measures the table. The table's share is counted from the progress line that starts its screening to the end of the run. Pin capacitance is not run. The process count holds the DC sessions of the function proof, which are not transients.

| round | transients a session | ngspice processes | transients | wall s | core-s, whole run | core-s, table |
|---|---|---|---|---|---|---|
| 1 | 16 | 158 | 2287 | 246 | 753 | 682 |
| 1 | 1 | 2345 | 2281 | 318 | 1201 | 1054 |
| 2 | 1 | 2345 | 2281 | 303 | 1173 | 1015 |
| 2 | 16 | 158 | 2287 | 261 | 801 | 726 |

Over all rounds, one process per transient took 1.53 times the core-seconds of the sessions for the whole run and 1.47 times for the table (from 1.40 to 1.54 in single rounds). Each of the 4374 extra processes cost 0.188 core-s on average. Every run reached the same grid and measured the same state edges.

The transient counts differ by up to 6. The arc proof runs a side state once for each arc that holds it, so an identical transient can come twice. Alone in its session it is served by the cache the second time, while in a session of 16 it runs again.
