# probearc

probearc characterises SG13G2 standard cells from their transistor netlists. It reads a cell from the kit's SPICE or CDL netlist, finds its logic and timing arcs by switch-level analysis, proves the function and every arc in ngspice, measures NLDM tables on a grid that it refines until bilinear interpolation holds, and writes Liberty that OpenSTA and Yosys read.

## Commands

On a fresh machine, from the project root:

```
make lib     # the release cells at tt: build/lib/tt/probearc_tt.lib
make test    # unit tests, then discovery, kit comparison, replay, timed paths, paths into nets of gate inputs, formats, mapping, device extraction and Vmin on the CI sample, and inv_1 at the slow corner
```

Both install the Debian packages that they need (`tools/install-deps`, run as root) and build with CMake. `make lib JOBS=N` sets the number of ngspice workers, one thread each. `probearc --help` lists the subcommands, and `probearc COMMAND --help` gives a command's arguments, defaults and the folders that it writes. probearc can be run from any folder, because it reads its deck templates and its OpenSTA and Yosys scripts from the decks/ and sta/ folders of the source tree that it was built from, or from `--decks DIR` and `--scripts DIR`.

The release cells at tt are sg13g2_xnor2_1, sg13g2_nor4_2, sg13g2_a221oi_1, sg13g2_mux4_1, sg13g2_inv_1, sg13g2_nand2_1 and the tri-state drivers sg13g2_ebufn_2 and sg13g2_einvn_8. A cell whose tables miss their bound is left out of the library with its measured error (a `.missed` file beside the cell's JSON record, and a row in signoff/pending).

Characterising a cell also finds the Vmin of every arc at the corner's process and temperature (the bisection, its repeat and the transient check at both ends of the bracket), and the library carries it as `probearc_vmin` in each timing group. A run writes under build/: cells/CORNER (each cell's Liberty and JSON record), vmin/PROCESS_TEMPERATURE (vmin/tt_25C at tt), cache (every simulation result, keyed by a hash of all that its session reads) and runs (one folder per ngspice worker). A cell's cost from a cold cache, Vmin included, is in reports/benchmark_tt.md, which tools/benchmark wrote at 34f9015 with 4 workers while two CI runs held the machine's other four cores. There inv_1 took 13 s (39 core-seconds), a221oi_1 245 s (749), mux4_1 822 s (2205), and the eight release cells 1574 s (4486).

`make test` characterises and checks a fixed sample of the release cells (SAMPLE in the Makefile: every release cell but sg13g2_mux4_1 and sg13g2_einvn_8), which holds the cells of the planted faults and fits the CI budget, and takes sg13g2_buf_1 through the route for a user's own cells below. `make test TEST_SET=release` runs the same checks on every release cell. CI runs `.ci/run`, which calls `make test` and then the sign-off of the sample, of sg13g2_inv_1 at tt and slow_1p08V_125C, and of sg13g2_buf_1.

## Corners

Every step takes its corner from one table in the code, which `probearc corners` prints. Besides tt, the library is built at the kit's five other Liberty corners, each under the header of the kit's Liberty of that corner:

| corner | process | VDD | temperature | Vmin at |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | tt_25C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C | ss_125C |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C | ff_m40C |
| typ_1p50V_25C | mos_tt | 1.50 V | 25 C | tt_25C |
| slow_1p35V_125C | mos_ss | 1.35 V | 125 C | ss_125C |
| fast_1p65V_m40C | mos_ff | 1.65 V | -40 C | ff_m40C |

```
make lib CORNER=slow_1p08V_125C        # build/lib/slow_1p08V_125C/probearc_slow_1p08V_125C.lib
make checks CORNER=slow_1p08V_125C     # reports in build/reports/release, named by corner
signoff run signoff/stdcell_1p2V_release.toml    # tt, slow_1p08V_125C and fast_1p32V_m40C
signoff run signoff/stdcell_1p5V_release.toml    # typ_1p50V_25C, slow_1p35V_125C and fast_1p65V_m40C
```

SET and CELLS work at every corner as at tt. At a corner other than tt, `make checks` runs discovery, the kit comparison against that corner's shipped tables, the replay and the disable replay, the timed paths, the paths into nets of gate inputs (`make gate-loads`), the offset, the formats check, both mappings, the ALU's worst paths and the Vmin of every written cell at the corner's process and temperature (build/reports/SET/vmin_ss_125C.md). Vmin does not depend on the library's supply, so each library's `probearc_vmin` comes from Vmin at its process and temperature, and slow_1p08V_125C and slow_1p35V_125C share one Vmin run. The process corners ff, ss, fs and sf at 1.2 V and 25 C serve device extraction, equation (1), Vmin and Monte Carlo, and have no Liberty. The limits of each further corner are the project's copies of the shared limits files (signoff/stdcell_CORNER.limits.toml). CI builds sg13g2_inv_1 at tt and at slow_1p08V_125C (`make corners-ci`, SET=corners), replays it there and signs it off with signoff/stdcell_corners.toml.

In the corner runs whose reports are in reports/ (doc/characterisation.md, "The further corners"), the tables at tt and the kit's five further corners were measured with the driver waveform: tt, slow_1p08V_125C and fast_1p32V_m40C with the sources of fd1a22d to 0756404, and slow_1p35V_125C, typ_1p50V_25C and fast_1p65V_m40C built and checked again with the sources of 81f86bb. nor4_2 was left out at fast_1p32V_m40C, typ_1p50V_25C and fast_1p65V_m40C, because inv_1 into two of its D pins came to +10.34%, +10.70% and +12.87% of ngspice there. At the six corners every replayed point met its bound, the timed paths came within 3.0% of ngspice, the ALU's worst paths within 3.6%, the short paths into nets of gate inputs within 9.2% and the paired chains within 17.9%, and both family configurations gave SIGNOFF OPEN, with kit medians of 2.15% to 2.83% and only the tool rows of the three-state cells and the left-out cells open.

## Your own cells

Kit cells outside the release set can be characterised by name into a library of their own:

```
make lib CELLS="sg13g2_nand3_1 sg13g2_o21ai_1"      # build/lib/tt/cells/probearc_tt.lib
make checks CELLS="sg13g2_nand3_1 sg13g2_o21ai_1"   # its checks, and build/lib/tt/cells/stdcell_cells.toml
signoff run build/lib/tt/cells/stdcell_cells.toml
```

Every name is checked against the netlist before anything is simulated, and an unknown name fails with the nearest cell names. A sequential cell, or a fill or decap cell without an output, stops with its reason, because only combinational and three-state cells are characterised so far. The library is merged again whenever the list changes, while each cell's own results under build/cells/CORNER serve every set. On such a list `make checks` runs discovery and the kit comparison, the replay at unseen points with max_capacitance and the disable replay, the OpenSTA offset where a cell has a three-state output, and Vmin at tt. It then writes the sign-off configuration, which includes the locked tt limits and lists every cell of CELLS. The timed paths, the paths into nets of gate inputs, the formats check and the mapping are built on the release cells, so they do not run on a CELLS list. `make test CELLS="..."` runs the unit tests first.

At fff69d7, sg13g2_nand3_1 and sg13g2_o21ai_1 took 169 s to characterise and 48 s of checks on 4 workers. The signoff command gave SIGNOFF PASS with a kit median error of 4.3%, and the worst replayed point used 0.49 of the bound.

## The kit set

The kit set holds every cell of the kit's netlist that discovery accepts, which are its combinational and three-state cells. It is run by hand and not in CI.

```
make lib SET=kit                       # build/lib/tt/kit/probearc_tt.lib
make checks SET=kit                    # reports in build/reports/kit
make test TEST_SET=kit                 # unit tests, the kit set's checks and the CELLS route
signoff run signoff/stdcell_kit.toml
```

`probearc discover --list FILE` runs discovery on every cell of the netlist, writes the accepted names to FILE and prints each refused cell with its reason. Discovery refuses a sequential cell, a cell that holds a device other than a transistor (the antenna diode) and a cell without an output (the fill and decap cells). make keeps the list in build/lib/tt/kit/discovered.txt and takes the set's cells from it, so the Makefile names none of them. On this set `make checks` runs discovery and the kit comparison, the replay, the timed paths, the paths into nets of gate inputs, the offset, the formats check, the Vmin of every written cell at tt (build/reports/kit/vmin_tt_25C.md) and the design checks below. The device terms and Monte Carlo stay with the release and sample sets. As for a CELLS list, each cell's own results under build/cells/tt serve every set.

In the runs whose reports are in reports/kit (doc/characterisation.md, "The kit set"), with the driver waveform, all 58 cells were written, every replayed point met its bound, the ALU's worst paths came within 2.3% of ngspice, and `signoff run signoff/stdcell_kit.toml` gave SIGNOFF OPEN with only the tool rows of the three-state cells open (doc/characterisation.md, "The kit set").

The sign-off configuration signoff/stdcell_kit.toml is written from the list by `make kit-config` and committed. `make checks SET=kit` fails when it differs from what discovery gives, and so does the unit test Cli.MakeKitSetTakesItsCellsFromDiscovery, so a change of discovery that adds or drops a cell must write the file again.

## Tools it needs

| tool | use |
|---|---|
| CMake, g++ (C++17), Eigen, GoogleTest, nlohmann-json, OpenSSL | build and unit tests (Debian packages) |
| ccache | a compiler cache in build/ccache, so that the copy of the project in which a planted fault is built recompiles only what the fault's patch touches (Debian package) |
| ngspice 45 with the kit's PSP 103.6 OSDI models | every simulation |
| OpenSTA (`sta`) | reading and timing the written Liberty, SPEF and SDF |
| Yosys with ABC | mapping a small design with the written Liberty and proving the result equivalent |
| `signoff` | the project's sign-off, configured in signoff/stdcell.toml (the sample), signoff/stdcell_corners.toml (inv_1 at tt and slow_1p08V_125C), signoff/stdcell_release.toml (every release cell at tt), signoff/stdcell_1p2V_release.toml and signoff/stdcell_1p5V_release.toml (every release cell at the corners of each family) and signoff/stdcell_kit.toml (the kit set) |
| the ihp-sg13g2 PDK under `$PDK_ROOT` | netlists, models, the shipped Liberty header and LEF |
| python3 | the planted-fault scripts in tests/faults |

`signoff run signoff/stdcell.toml` re-simulates the written library and judges it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. The sample and the release give `SIGNOFF OPEN` for now, because the command applies index_2 of a three-state output's tables as an external capacitor while our tables, like OpenSTA and the kit, take it as the total load. Its arcs items on ebufn_2 and einvn_8 stand in signoff/pending with a reason that starts with "tool:", and our replay, the offset check and the timed paths judge those tables.

## What the library holds

Every table, capacitance and max_capacitance in the written Liberty comes from our own ngspice runs. The values below do not:

| value | source |
|---|---|
| units (time, voltage, current, resistance, leakage power, capacitive load) | the shipped Liberty header of the same corner |
| input and output thresholds, slew thresholds, slew_derate_from_library | the shipped header, so that our tables are measured as the kit defines them |
| nom_process, nom_voltage, nom_temperature and the operating conditions | the shipped header |
| lu_table_template declarations and their index axes | the shipped header; our tables carry their own index_1 and index_2 from refinement, and the template's slew axis and smallest load seed the starting grid. A three-state output's tables are indexed by the total load, its own capacitance of each edge included, as OpenSTA and the kit take it, so they start at that capacitance |
| default_max_transition and every input pin's max_transition | the shipped header's default_max_transition |
| area | the cell's footprint from the kit's LEF (SIZE), because the netlist holds no geometry |

Every table's input edge is the driver waveform of decks/driver_waveform.txt, the edge of a net in a chain of inv_1 with a fanout of four, which `tools/driver_waveform` writes from the reference net decks/driver_waveform.sp together with signoff/driver_waveform.toml, the same edge for the signoff command. The library carries it as normalized_driver_waveform. No table or cell of the shipped Liberty is read for characterisation. They are read only by the comparison that reports our error against them.

## Checks and reports

`make test` runs the unit tests and then the project's own checks, each of which fails the run when missed:

| check | bound | report |
|---|---|---|
| discovered function and three_state against the shipped Liberty | equal truth tables | build/reports/SET/kit_arcs_CORNER.md |
| every table replayed at fresh points in ngspice, from deck templates of its own | 5% or 2 ps, the larger | build/reports/SET/replay_tt.md |
| max_capacitance: the slower output edge at the fastest slew, in every side state | within 2% of default_max_transition | build/reports/SET/replay_tt.md |
| every disable table replayed at fresh points, the output held at VDD/2, from deck templates of its own | 5% or 2 ps, the larger | build/reports/SET/replay_tt.md |
| a chain of the written cells (sta/chain.txt) in OpenSTA against ngspice, each edge from DC | 10% a path | build/reports/SET/timed_paths_tt.md |
| the same chain with a lumped wire capacitance per net, from a SPEF that we write and the same capacitors in ngspice | 10% a path | build/reports/SET/timed_paths_tt.md |
| short paths into nets that carry cell inputs alone, and chains whose every net drives four to eight copies of its next stage (sta/gate_loads), in OpenSTA against ngspice at 0.05 and 0.5 ns, both edges | 10% a short path; 20% a chain, which is paired with a twin whose copies are loaded as their path stage, and OpenSTA within 10% of the span of the two | build/reports/SET/gate_loads_tt.md |
| OpenSTA reads every Liberty file written, the SPEF and the SDF | no error, no warning, no line that the check does not expect | build/reports/SET/formats_tt.md |
| Yosys maps sta/map_design.v with the library | only our cells, proved equivalent to the design | build/reports/SET/map_tt.md |
| Yosys maps the 16-bit ALU sta/alu16.v with the library and with the kit's own Liberty, and compares cell count and area | both mappings proved equivalent to the design | build/reports/SET/design_map_tt.md |
| the ALU's worst rise and fall paths in OpenSTA against ngspice, side inputs held and every fan-out present (release and kit sets) | 10% a path | build/reports/SET/design_path_tt.md |
| OpenSTA against ngspice on the tri-state outputs at equal external load, at 0.0966 and 2.5074 ns and 1, 10 and 50 fF, on every combinational and enable edge | 5% or 2 ps, the larger | build/reports/SET/tristate_offset_tt.md |
| the paths that OpenSTA's own SDF gives against its timing from the Liberty | report only (misses listed in signoff/pending) | build/reports/SET/formats_tt.md |
| Vmin of every arc of a fixed sample (sg13g2_a221oi_1, sg13g2_ebufn_2) at tt: bisection to a 2 mV bracket, its repeat from another bracket, and transients with 10 ms holds at both ends of one arc per cell | repeat within 5 mV; the 10 ms transient gives the DC verdict | build/reports/SET/vmin_sample_tt_25C.md |
| Vmin Monte Carlo of a fixed sample (sg13g2_inv_1, sg13g2_nand2_1) at tt and sf, 50 seeds: every sample's bisection, and the reference pairs of each deck against the mismatch and global references | every sample has a Vmin; 99% chi-square bounds | build/reports/SET/vmin_mc_sample.md |
| device terms at tt: Vt,lin and Vt,sat of the reference nFET and pFET against ngspice's own `meas` on another deck, and SS against a line fit | 1 mV, 10% | build/reports/SET/devices_tt.md |

The mapping runs ABC's default script on a library that has a buffer cell and the classic map command on one that has none, because the default script crashes without a buffer. `probearc map --compare-with KITLIB LIB DESIGN` also maps the design with a second library, such as the kit's Liberty of the same corner, proves that mapping too, and compares the cell counts and areas of the two. sta/alu16.v, a 16-bit ALU with an adder and subtractor, an unsigned comparator, barrel shifters and a three-state bus, is the design for that comparison.

The error histogram against the shipped tables (build/reports/SET/kit_tables_tt.md) is a report; the median bound of 25% is the signoff command's reference check. `make reports SET=release` copies the reports of the last checks of that set into reports/, with the commit that made them. `make devices` extracts the device terms at tt, ff, ss, fs and sf, draws the spread of Vt,sat and evaluates equation (1) of the Vmin estimation method for every release arc (build/reports/release/devices.md, copied to reports/devices.md). `make vmin-mc` runs the Monte Carlo of every release cell at the five corners with 200 seeds (build/reports/release/vmin_mc.md, copied to reports/vmin_mc.md). `make vmin` finds the Vmin of every release arc at the five process corners at 25 C (build/reports/release/vmin_PROCESS_25C.md), and `make lib` writes the value of its corner's process and temperature into each timing group as `probearc_vmin`. `tools/benchmark` (not part of the tests) characterises the release cells cold, times one table with one ngspice process per point against the normal sessions, and writes reports/benchmark_tt.md.

The method, conventions and measured accuracy are in doc/characterisation.md, and the review of the plan is in doc/design_review.rst.
