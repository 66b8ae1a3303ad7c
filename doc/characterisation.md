# Characterisation method

probearc measures every table of a cell in ngspice with the kit's PSP models and the kit's own SPICE netlist, the same netlist that the signoff command simulates. This note gives the conventions that the measurements follow and the accuracy that they reach.

## Flow

For each cell, probearc:

1. reads the cell from the netlist and builds one conduction graph per channel-connected component;
2. evaluates every input vector by conduction, which gives each output's function, its Z set and, by the Boolean difference, the side states in which each input controls each output;
3. groups those side states by sense into disjoint when cubes, and adds one unconditional arc per input and output pair;
4. proves the function in ngspice: every input vector at DC, where a driven output must settle within 10% of its rail and a Z output must draw less than 10% of the smallest driven current when held at VDD/2;
5. proves every arc in ngspice in every side state: a combinational arc must take its output from one rail to within 10% of the other for both edges, an enable arc must drive its output from the other rail, and a disable arc must stop its output current (below 10% of its enabled value at VDD/2);
6. measures the tables and the input capacitances, and writes one Liberty file per cell, which make merges under the header.

A cell that fails the function proof is left out before any table is measured, and its JSON record names each vector that missed, the level and current measured there, and the three-state arcs that start or end at it.

## Conventions

The header of the shipped Liberty of the same corner gives the thresholds, the slew derate, the units and the index template. No table of the shipped Liberty is read, except by the comparison that reports our error against it.

| quantity | definition |
|---|---|
| input waveform | the driver waveform (below), scaled so that it spends the slew times the derate between the slew thresholds, from rail to rail |
| delay | input at its 50% threshold to output at its 50% threshold |
| transition | output between the 20% and 80% thresholds, divided by the derate (the derate is 1 at tt) |
| load | ideal capacitor to VSS of the index_2 value; for a three-state output, index_2 is the total load and the capacitor is index_2 less the pin's written capacitance of the table's edge (below) |
| side inputs | DC sources at VSS or VDD as the state says |
| pin capacitance | for the driver waveform at the second template slew, rise and fall apart, two charges over swing drawn from the pin's source, weighed four to one: up to the edge's delay threshold (output_threshold_pct, where the driving cell's delay ends), and over the whole edge until it has settled; averaged over every side state in which the pin controls an output, with the outputs at the smallest template load (below) |
| enable arc | the output starts at the rail opposite to its new level, held there by `.ic` during the operating point while the driver is off and released at the start of the transient; delay and transition as above |
| disable arc | the output is held at VDD/2 by an ideal source; delay from the input's 50% to the first fall of the pin current through 10% of its value at the operating point; transition from its first fall through 80% to its first fall through 20%, over the derate; cell_rise holds 0 to Z (the driver was pulling low) and cell_fall 1 to Z |
| three-state output capacitance | charge over swing of the whole settled edge for the same driver waveform, on the output pin with the driver disabled, averaged over every input vector that gives Z, written as the output's capacitance, rise_capacitance and fall_capacitance |
| max_capacitance | the load at which the slower output edge, driven by the fastest template slew, reaches the header's default_max_transition, over every side state of every combinational and enable arc to the output, within 0.5% and rounded down to four figures; a total load for a three-state output |
| area | the cell's footprint from the kit's LEF (SIZE), the one value not from our runs or the header |

A net of gate inputs is not a ramp. Its receivers draw their Miller charge while they switch, so the net slows past mid-swing, where the next stage switches, and spends longer between its slew thresholds than the lumped capacitance gives. The tables are therefore measured with the edge of such a net, the driver waveform. decks/driver_waveform.sp is its reference net: a chain of sg13g2_inv_1 at tt, each net driving the next stage and three copies of it, each copy loaded by one more inv_1, with the net after the fourth stage read. tools/driver_waveform runs it, takes each edge as shares of the swing against its own time between the slew thresholds, averages the rising and falling edge, and writes the result as 53 points to decks/driver_waveform.txt, which characterisation reads for every table and pin capacitance, and to signoff/driver_waveform.toml, the `[models] waveform` of every sign-off configuration. The edge is 1.745 rail-to-rail ramps long. It reaches 50% a quarter of a ramp after its 20% point and takes 0.35 ramps from 50% to 80%, where a straight ramp takes 0.3 for each. The library carries it as normalized_driver_waveform at each slew of the delay template, and the replay, the offset check and the path decks read it from there. One shape serves every corner, and a path deck drives its input port with the same edge at the port's set transition, because OpenSTA reads that transition as the library's.

An input's capacitance is a load to the timing tool, which adds it to the net and reads the driver's tables at that total, so it must stand for the charge that the pin draws before the driving net crosses its delay threshold. The rest of its charge (the Miller charge while the pin's own cell switches, and the channel charge near the rail) flows after that crossing and slows the net's tail, which the driver waveform of the next stage's tables carries. The deck drives the pin with the driver waveform at the second template slew and integrates its charge both up to the threshold and over the whole settled edge, and the written rise and fall capacitance weighs the first charge over its swing four to one against the second. The weight was chosen at tt with `probearc gate-loads` (below) on a library of inv_1, nand2_1 and nor4_2 built with the driver waveform, on the eight designs of sta/gate_loads that hold only those cells, and is not tuned per corner or per cell. Those runs came from the working tree before fd1a22d, whose path decks took the port's edge from decks/driver_waveform.txt and had no shunt resistors, and the first row from 44a8a74 on the library of 4a4d4e4's sources (reports/gate_loads_tt_4a4d4e4.md):

| input capacitance written | short paths into gate inputs (20 paths) | chains with copies that OpenSTA sees only by their input (12 paths) |
|---|---|---|
| straight-ramp tables with the mean of the two charges | 5 miss, +5.69% to +11.36% | 10 miss, -19.60% to -9.15% |
| the mean of the two charges | 20 miss, +10.78% to +16.43% | -9.68% to +2.31% |
| two to one | 10 miss, +6.97% to +12.54% | 6 miss, -14.26% to -1.80% |
| four to one (written) | +3.45% to +9.20% | 8 miss at 10%, -17.88% to -5.06% |

The written weight is the one that holds every short path. No single weight holds both kinds of net within 10%, because the short paths need the charge before the threshold alone, while the chains also depend on the receivers' later Miller charge, which a copy's load changes and OpenSTA does not see. The chains' class bound and the pairs that measure its reason are described with the check below. The test PinCapacitance.Nor4AInputAgreesWithAnIndependentDeckAndStandsForItsDelay compares nor4_2 A with a deck written apart (tests/cases/characterise/nor4_2_pin_charge.sp), which takes the same driver waveform from the file: 5.253 and 5.044 fF against 5.259 and 5.053 fF for rise and fall, within 0.5%. In the same deck inv_1 drives four nor4_2 A pins, and then a capacitor of four times the written value, and the two delays agree within 10% (+3.5% falling, +2.9% rising), where four times the whole edge's charge over swing is more than 13% slow. The signoff command compares a pin capacitance with the whole edge's charge over swing within a factor of 1.35.

Every output edge is its own transient, which starts from the DC operating point of its starting input vector. Internal nodes of a series stack keep the charge of an earlier edge for hundreds of nanoseconds, so an edge that follows the opposite one in the same transient is faster than an edge from the steady state (nor4_2 A to Y cell_rise at 285 ps and 3.65 fF: 179.4 ps from DC, 162.3 ps 2 ns after the opposite edge). NLDM tables assume an input that has been stable since long before the edge, and the kit's tables agree with the DC start. Both edges of a side state share an ngspice session as two transients.

The maximum time step is a twentieth of the shorter of the expected delay's size (at least 10 ps, plus 1 ps) and output transition, and never below 0.05 ps. A negative delay counts by its size, because the enable rise of ebufn_2 at 2.5 ns slew and 1 fF is -189 ps, and taking it as zero ran 4 ns transients at 0.05 ps. A delay under 10 ps counts as 10 ps, because the 2 ps floor of the bound rules there. The expected values come from the screening runs of the state. The plan's fiftieth was not kept, because on mux4_1 at 2.04 ns slew and 9 to 16 fF a fortieth and a tenth gave delays within 0.01% and transitions within 0.15% of each other, at a quarter of the run time. `stop when` ends each run once the input edge is over, a hundredth of a ramp past its last point (a stop time on that breakpoint left ngspice with a time step too small), and the output has passed its last slew threshold by half the distance to the rail, so the output is then within 10% of the rail. When the condition is met on the last step of a transient, the transient ends at its stop time and ngspice keeps the stop pending: `delete all` and `reset` do not clear it, and the next transient of the session stops at time zero. So each arc and replay point ends with a drain, a 2 ps transient after `delete all`, which takes such a stop, and the log check takes its interruption as planned only right after the drain's marker (tests/characterise_bench_test.cpp runs a session of inv_1 whose first point meets its stop on its last step). An edge whose output does not get there, or whose last crossing falls past the stop time, is run again with four times the window, twice at most. The step test (tests/characterise_step_test.cpp, in CI) runs the costliest pin pair of mux4_1 (S1 to X, both representative states) at 18.6 ps with 0.6241 pF and at 2.5074 ns with 1 fF, at the planned step and at a tenth of it. Delay and transition agree within 0.2% (or 0.08 ps, the step's share of the 2 ps floor) at every corner and edge, at 0.32 of that allowance at worst, and ten times the step misses it by 2 to 15 times. The grid's four corner points themselves come from the screening runs, whose step is planned before any point is known, and the test does not cover them.

## Three-state arcs

A three-state output holds its own capacitance, measured with the driver off (5.12 fF rising and 4.90 fF falling for ebufn_2, 18.45 fF and 17.72 fF for einvn_8 at tt). OpenSTA adds it to the net load before it looks up the output's tables, and the kit indexes its tables by that total. Ours are indexed the same way. index_2 is the total load, and each transient applies index_2 less the pin's written capacitance of the table's edge as its external capacitor (rise_capacitance for cell_rise and rise_transition, fall_capacitance for cell_fall and fall_transition). The output capacitance is therefore measured before any table, and the value subtracted is the one written, to seven digits. One grid serves both edges of a pin pair, so its load axis is the external load plus the smaller of the two capacitances. The rise tables start at the rise capacitance and the fall tables at the fall capacitance, where no external capacitor is applied, and their index_2 lists differ by the difference of the two. max_capacitance is the total load of the slower edge. The Liberty writer and the replay refuse a table whose smallest index lies below its edge's capacitance. The signoff command applies index_2 as an external capacitor, so it cannot judge these tables, and its arcs items on three-state outputs stand in signoff/pending.

An enable edge starts with the output at the other rail. A disabled output floats at a level that leakage sets (ebufn_2 at 0.63 V with A low and 1.08 V with A high), so the output node is held by `.ic` while the operating point is solved and is free from the first time step. An output that does not start within 2% of its rail fails the point, so a floating output is never read as a start level.

A disable arc holds its output at VDD/2 with an ideal source, so the table does not depend on the load and every load column holds the run at the smallest load. The delay ends where the driver lets go of the pin, which is where its current first falls through 10% of its enabled value. We take the first crossing because the last one jumps. On einvn_8 (1 to Z) at fast slews, the current falls through 10%, rises above it once more and falls again. That second rise stops reaching 10% at 39.3 ps of slew, so the last crossing moved by 3.4 ps between two slews 0.15 ps apart and no grid could interpolate it. A point still fails if the current has not settled below 10% at the end of its window. The sign of the enabled current must match the edge (a driver pulling low draws current from the source), which catches a swapped sense.

The disable transition tables hold the time that the pin current takes to fall from 80% to 20% of its enabled value, the same thresholds as a voltage transition. Once the driver is off the net keeps its charge, so no voltage transition follows a disable. A downstream gate sees no edge, and OpenSTA only carries the value on as the slew of a Z transition. We write a measured figure of the driver's turn-off that the replay can check, rather than a copy of the delay, which is what the kit's tables hold.

## Side states and tables

All side states of an input and output pair are first run at the four corners and the centre of the grid (a pair with one state runs the corners only). The corner runs are kept as table values, because the corners stay grid points. For each arc and output edge, the state with the largest summed delay is picked, and so is the state with the largest summed transition, because the two are often different states (a221oi_1 and mux4_1 showed transition misses of up to 18% at fresh points while only delay picked). Any other state that is slower than a pick by more than 0.5% or 0.2 ps at some screening point, in delay or in transition, is picked too. A when arc's table is the point-by-point largest value over its picked states. The unconditional arc's table is the point-by-point largest over its cubes, so its picks are the union of the cubes' picks. A pair with one cube screens its unconditional arc directly. Delay and transition each take their own largest value, because the transition of the slowest state jumps where another state becomes the slowest, and no grid can interpolate a jump. A state runs only the output edges that it was picked for.

A pair with one cube writes only its unconditional arc, because the when arc would hold the same tables.

## Grid

Each pair starts on every other slew of the shipped template and four loads from 1 fF (a three-state output's own capacitance) to max_capacitance. The grid is refined first on the two representative states (the slowest summed delay of each output edge over the whole pair), each on its own edge's delay and transition. After each pass the centre of every grid cell and the midpoints of its edges are simulated, and those tables are checked there against bilinear interpolation. A slew interval is halved, and a load interval is split at its geometric mean, which is also where refinement checks it (with the weights of linear interpolation at that load). An interval is split where a midpoint misses by more than 2.5% or 1 ps, whichever is larger. A cell whose centre misses and that no such split crosses then takes one split of its own. It may use only an axis whose own edge midpoints miss by at least half as much as those of the other axis, and the interval that the most such cells share is split first, so one split serves a whole row or column of missed centres. An axis already at 24 points is used last. Refinement stops when nothing splits. Splits fall only on points that were simulated, so refinement never reaches the points a third of the way across a cell.

Delay bends most at the smallest loads, which the geometric split serves. The enable rise of ebufn_2 at 2.5 ns slew runs -189 ps at 1 fF, -150 ps at 2 fF, -85 ps at 4 fF, 17 ps at 8 fF and 164 ps at 16 fF, because a slow TE_B turns the series pFET on before its 50% point. With halved load intervals and 12 points an axis, that arc missed the bound by 27 times, and with 16 points by 1.03 times. Split at the geometric mean, it converges at 15 slews by 16 loads. The enable delay of einvn_8 crosses zero along a diagonal from 1 ns and 1 fF to 2.3 ns and 26 fF, where the bound is 1 ps, and it needs 19 by 19 points. An axis may therefore take 24 points. A pair stops as soon as nothing splits, so the limit costs only the arcs that need it. The combinational pairs of the other six cells converge at 6 to 12 points an axis, and mux4_1 and inv_1 take fewer transients than with halved load intervals.

The rule that covers missed centres by shared splits replaced one that split, for every missed centre, the axis whose midpoints missed most over the whole row or column. With that rule inv_1 A to Y reached 11 by 12 points and still missed by 195% of the bound (cell_rise at 135 ps and 3.53 fF).

Every other picked state is then run at the grid points and cell centres, and every written table (the largest value over its picked states) is checked at each centre. A cell whose centre misses runs its edge midpoints as well and splits the axis whose midpoints miss more, and the check repeats. We check the other states at centres only because a pin pair of mux4_1 holds 16 side states, and midpoints for all of them would double its cost. An axis that would pass 24 points leaves the pair's arcs out of the library, and the cell is listed with its measured miss.

The final grid is checked at every point that a new split would use, so the replay gate runs at points that refinement never simulated: one per grid cell, a third of the way across it in both axes.

## Sessions

A cell's arc deck (decks/arc.sp) loads the models once per ngspice session and runs each output edge with `alterparam` and `reset`. The corner's section of cornerMOSlv.lib is copied beside the deck at run time and included instead of the whole file, which loads in a fifth of the time and gives the same results (a test compares a delay both ways). The edges of a pin pair are split into sessions of at most 16 transients, so that the workers (one run folder and one thread each) share them. Every transient is framed by markers, echoes its slew, load, VDD, side levels and the related pin's starting level from the simulator's own vectors, and fails on any error line between its markers. Results are cached under the SHA-256 of every byte a session reads.

## Checks of our own

The unseen-point replay (`probearc replay`) re-runs every table at one fresh point per grid cell, a third of the way across it in both axes. It has deck templates of its own (decks/replay.sp and decks/replay_point.ctl) and its own measurement code in src/checks, so a method error of characterisation cannot hide in both. Its input is a PWL source of the driver waveform, which it reads from the normalized_driver_waveform of the library under test (a straight ramp for a library without one), crossing times are measured with `when` and the delay is taken as their difference. The signoff command's direct runs take the same edge from signoff/driver_waveform.toml. Every edge starts from DC, as in characterisation. The same bench runs each output at its written max_capacitance and the fastest template slew, in every side state and for both edges, and the slower transition must lie within 2% of default_max_transition.

An enable edge of the replay starts with its output held at the other rail by `.ic`, as in characterisation. Disable tables are replayed by a bench of their own (decks/replay_disable.sp and decks/replay_disable_point.ctl), because the signoff command does not simulate them. It holds the pin at VDD/2 with an ideal source behind a 0 V ammeter, takes the enabled current as the mean over a stretch before an edge of the driver waveform, and finds the 10%, 80% and 20% crossings of the normalised current with `when`. A test compares the disable delay of ebufn_2 at 96.6 ps with a deck written by hand that holds the pin with a precharged 1 nF capacitor (within 3%, both edges).

The timed paths are generated from sta/chain.txt by `probearc chain`, which keeps the stages whose cell the library holds and writes the Verilog for OpenSTA and the ngspice deck of the same chain. Each input edge runs in its own transient from DC. The deck takes its model section, supply and temperature from the corner table, and its measure levels from the thresholds and slew_derate_from_library of the library's header, which must be at that corner. OpenSTA sets a 0.1 ns transition on the input port, and the deck's input is the driver waveform at that transition, scaled so that a rail-to-rail ramp is the transition times the derate over the span of the slew thresholds (166.67 ps at every Liberty corner of the kit).

In the chain every net carries one gate input beside its driver's own output capacitance, so a wrong input capacitance hides there. `make gate-loads` (`probearc gate-loads`) times the designs of sta/gate_loads, whose end net is an output port without a load of its own and so carries cell inputs alone. Each runs through `probearc design-path` (below) at input transitions of 0.05 and 0.5 ns, with both edges judged. The side inputs are tied by the designs' constants, and every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells tied.

- The short paths are inv_1 and nand2_1 into eight inv_1, two inv_1 into two einvn_8 A pins, into four nor4_2 A pins and into four and two nor4_2 D pins, inv_1 and nand2_1 into four nor4_2 D pins, and inv_1 and ebufn_2 into four einvn_8 A pins and into four mux4_1 S0 pins. Each is judged at the specification's 10%.
- The chains load every path net with copies of its next stage: the eight release cells in the order of sta/chain.txt, the six of the CI sample and the six without a three-state output, each with a fanout of four, nine inv_1 with a fanout of four whose copies each drive one more inv_1, nine inv_1 with a fanout of eight, and inv_1 then eight nor4_2 through their D pins with a fanout of six.

OpenSTA sees a copy only by its input pin, so the loads that a copy drives change the path in ngspice and not in OpenSTA. Each chain is therefore paired in sta/gate_loads/unseen_loads.txt with a twin (named with `_full`) in which every copy and end load is loaded as its path stage, by copies of the next stage tied as that stage, or by the end net's own loads after the end net. OpenSTA times the two alike, and the check refuses a pair that it does not. The span of the two ngspice figures is what the unseen loads alone move. It is the measured reason for the bound of the paired chains, 20%, twice the specification's and the most it allows for a class of arcs. A bias of the library is not excused by it, because OpenSTA must also lie within 10% of the nearer end of the span.

A design with a cell that the library lacks is named as left out, as the sample leaves out the designs that hold einvn_8 or mux4_1, and fast_1p32V_m40C and typ_1p50V_25C those that hold nor4_2. On the library of 45648d6's sources the check gave the figures of a separate run of the same six short paths, written apart from design-path, within 0.0001 ns (nand2_1 into eight inv_1, falling end at 0.05 ns: 0.1921 ns in OpenSTA against 0.1586 ns in ngspice). That run drove the port with a straight ramp, as design-path then did.

### Formats and mapping

The timed-path design carries a lumped wire capacitance on every stage output, stated once in sta/chain.txt (2 fF). `probearc chain` writes it into a SPEF (one *D_NET per net, its loads joined to the driver by 0 ohm, because OpenSTA drops the capacitance of a net that it finds partly annotated) and puts the same capacitors into the ngspice deck, and `make paths` judges every path with and without the wires. OpenSTA writes the SDF of the same design from our Liberty and reads it back on a fresh link, and `probearc formats` then has OpenSTA read the merged library, each cell file as a one-cell library, the SPEF and the SDF, and fails on any line of its output that it does not expect. The paths that the SDF gives are compared with OpenSTA's own timing to the rounding of the SDF's four decimals. They miss by up to 11.4 ps (release long_rise at slow_1p08V_125C) wherever a pin pair has when arcs, because OpenSTA 3.1.0 writes the unconditional IOPATH after the COND IOPATHs and read_sdf applies it over them (with the unconditional entries moved first, the four release paths of the straight-ramp library agreed within 0.26 ps). The misses are reported and listed in signoff/pending, and do not fail the check. OpenSTA also reads a Liberty attribute name that it does not know without a message, so a planted unknown attribute cannot fail the read check; the planted warning of its test is a timing_sense value that OpenSTA rejects.

`probearc map` has Yosys map sta/map_design.v (an XNOR, a four-input NOR, an AOI221, a NAND, an inverter, a 4-to-1 mux and two bus outputs behind active-low enables) with the written library, checks that the mapped netlist holds only our cells, and proves it equivalent to the design with Yosys's SAT solver on a miter. The cells' models for the proof come from Yosys's read_liberty of our own file. A tri-state output is modelled as x while disabled, so the proof covers enable and data together. ABC's default script crashes on a library without a buffer cell, so the flow runs it only where the library holds a buffer (the kit set) and uses the classic `map` command otherwise, and the report says which ran. With the release library the design maps to one of each of the eight cells, and with the sample library to 19 cells (the mux from NAND2 gates and inverters).

### A design of some size

sta/alu16.v is a 16-bit ALU (add and subtract, unsigned compare, barrel shifts left and right, bitwise operations, a select, and a bus behind two active-low byte enables). `make design-map` maps it with our library and with the kit's own Liberty of the corner by the same script, proves both mappings equivalent to the design, and compares their cell counts and areas. `make design-path` then has OpenSTA time our mapping with 0.0966 ns at every input and 10 fF on every output, and takes the worst path to a rising and to a falling endpoint. Each is written as an ngspice deck of the kit's cells. A side input of a path cell is held at the slowest state of its characterisation record that gives the path's edges, and every other cell input on a path net is present as a load, with its own other inputs tied. Each path runs from the DC operating point, and OpenSTA must agree within the specification's 10%.

A path that ngspice cannot hold is passed over and listed, and the next one is judged. That applies to a path through a three-state disable arc and to a path that reconverges, where a side input lies on a path net and so cannot be held at a DC level. The worst paths of the ALU end at its zero flag and reconverge there, so the listing reaches 400 paths per edge, at most 10 to one endpoint. A non_unate arc (mux4_1 S0 to X) has one table for both input edges, so OpenSTA gives both edges the same arrival. ngspice simulates every path of that arrival and judges the slowest, which is the state that the table holds. On the mapped sta/map_design.v, the other edge of S0 was 28% faster in ngspice than in OpenSTA, which is the pessimism of a non_unate table and not an error of it.

### Models that no tool reads

OpenSTA and Yosys read the function, the pin capacitances and the tables, but some of what the library claims has a meaning that neither tool checks. Each such model is played back in ngspice against the kit's transistor netlist:

| model | what no tool reads | playback |
|---|---|---|
| three_state_disable tables | the convention: the output held at VDD/2, delay to the first fall of the pin current through 10% | the disable replay, at one fresh point per grid cell of every disable table, from decks of its own (CI and release) |
| max_capacitance | that the slower edge reaches default_max_transition there | the replay bench at the written load and the fastest template slew, every side state of the combinational and enable arcs |
| three-state output capacitance | that it was measured with the driver off, and that the tables hold it in their load index | a test against a small-signal AC run at mid-rail with the driver off (einvn_8 and ebufn_2, within 25%); the offset check, which fails unless OpenSTA adds exactly the written capacitance of each edge, and times the tables at equal external load |

| device terms (beta, n, lambda) | that equation (2) with them gives the subthreshold current | Id 100 mV below Vt of every swept device and corner, at VDD and at 50 mV, against its own sweep (reports/devices.md, no pass mark) |

| probearc_vmin | that the output holds its levels at that VDD and fails 2 mV below | the repeat from another bracket, and transients of one arc per cell at both ends of the bracket (reports/vmin_PROCESS_25C.md) |

ngspice 45 sometimes reports a transient that our `stop when` ended as "Too many iterations without convergence" in place of "pause requested" (mux4_1 A1 to X at 70.4 ps and 2.71 fF, and 143 sessions of mux4_1 in the release run). Three such sessions, two of characterisation and one of the replay, run again without their stop lines gave the same 96 delays and transitions to six digits, so the log check takes a met stop condition followed by either message as the planned end of the run.

## Device terms and equation (1)

`probearc devices --corner C` sweeps sg13_lv_nmos and sg13_lv_pmos in one ngspice session per model and corner (decks/device_sweep.sp), at the reference geometry (W = 1 um, L = 0.13 um) and at every W, L and finger count of the release cells. Vgs runs from 0 to 1.2 V in 1 mV steps at |Vds| = 50 mV and 1.2 V, 25 C, at tt, ff, ss, fs and sf. The sweep prints the drain current at every step, and the extraction in src/device works on those numbers:

| term | extraction |
|---|---|
| Vt,lin, Vt,sat | Vgs where Id reaches 100 nA times W/L, interpolated in log10 Id, at 50 mV and 1.2 V |
| SS, n | the smallest dVgs/dlog10(Id) below Vt,lin, as a central difference over 10 mV; n = SS / 60 mV as the method prints it |
| lambda, H | (Vt,lin - Vt,sat) / (1.2 V - 50 mV); H = 1 + lambda |
| Ioff | the source current at Vgs = 0 and |Vds| = 1.2 V |
| beta | equation (4), with Vsat read as Vt,sat |

A sweep with a missing, negative or non-finite current, or one whose current falls as Vgs rises, stops the command. Each corner's reference thresholds are measured again by ngspice's own `meas ... when` in another deck with a 0.1 mV step, and the swing by a least-squares line of log10(Id) from Vt,lin - 250 mV to Vt,lin - 100 mV. The command fails when a threshold differs by more than 1 mV or the swing by more than 10%. At every corner the thresholds agree within 0.012 mV and the swings within 0.9%.

The spread of Vt,sat at 1.2 V comes from the kit's typical statistical sections. Global variation is drawn once per deck, so mos_tt_stat runs 200 decks with seeds 1 to 200, each holding one nFET and one pFET. Mismatch is drawn per instance, so mos_tt_mismatch runs one deck of 200 pairs. The seed is `.option seed=N` in the deck. sigma_glob and sigma_mm are the root-sum-square of the nFET's and pFET's 3 sigma, and the same two figures serve every corner, because the kit has no global statistical model for the others.

Equation (1) is evaluated for the reference pair at each corner and for every arc of the release cells. An arc's pull-up and pull-down networks are the conducting devices between a stage's output and the rail in each sensitising vector, for the cell's output and for every net that drives a gate and toggles with the related pin in one of the arc's side states. A network's beta is its conductance with every device taken as a conductance of its own beta, and its Vt,sat, n and H are those of the device with the highest Vt,sat. Every high network of a stage is paired with every low network of the same stage, and the arc keeps the highest value over its stages. n lies between 1.27 and 1.59 everywhere, so the C term, whose logarithm needs n above 2, is refused and reported as not evaluable as printed, and the figure given is equation (1) without C. Equation (1) is a comparison, never a pass mark, and Vmin by simulation is what it will be compared with.

| corner | nFET Vt,lin / Vt,sat (mV) | pFET Vt,lin / Vt,sat (mV) | n (nFET, pFET) | equation (1) without C, reference pair |
|---|---|---|---|---|
| tt | 453.2 / 379.2 | 450.7 / 383.4 | 1.405, 1.478 | 699.1 mV |
| ff | 392.5 / 318.6 | 379.5 / 311.9 | 1.449, 1.573 | 610.2 mV |
| ss | 514.3 / 446.3 | 526.4 / 459.7 | 1.272, 1.371 | 801.0 mV |
| fs | 422.9 / 348.9 | 488.8 / 421.8 | 1.427, 1.424 | 714.4 mV |
| sf | 484.0 / 413.0 | 415.3 / 347.8 | 1.338, 1.525 | 722.1 mV |

These figures, with sigma_glob = 125.9 mV and sigma_mm = 38.3 mV, come from `make devices` at the commit named in reports/devices.md. Equation (2) printed with the factor 1 - exp(Vds/phi_t) is negative for every positive Vds, so the playback uses 1 - exp(-Vds/phi_t) and reports the printed form's value beside it. With beta from equation (4), equation (2) gives 0.85 to 0.94 of the simulated current 100 mV below Vt at 1.2 V, and 0.48 to 0.66 at 50 mV. A corner costs two sessions and about 3 s, and the spread about 14 s with four workers.

## Vmin

The Vmin of an arc is the lowest VDD at which its output settles at DC within 10% of the rail that the function gives, in every side state that sensitises the arc and with the related pin at each rail. Near Vmin the leakage of the unselected branches decides, so no one side state is worst for both output levels. A disabled output is held at each rail in turn, and must draw less than 10% of the current that the enabled driver (the related pin flipped) gives into the opposite rail. The voltage of a floating node is never read.

`probearc vmin --corner C` builds one deck per cell and corner (decks/vmin.sp) with one copy of the cell. Every input is a B source tied to the supply node through a level source (`V = v(vdd) * v(l_A)`), so the inputs follow VDD. A three-state output reaches a hold source, whose level also follows VDD, through a resistor that each judgement switches between 1 mohm (held) and 1e15 ohm (free). One ngspice session in pipe mode loads the models once, and each judgement sets the levels, the resistor and VDD with `alter` and runs an operating point. A copy per input vector in one deck was tried first, but 64 copies of mux4_1 took 4.3 s to load and up to 4 s an operating point, against about 10 ms for one copy. Three copies of a three-state cell (free, held low, held high) were tried next, but in a Monte Carlo sample each copy draws its own mismatch, so the judged cell was a mix of three (a review measured 6 mV on ebufn_2 at ss). The judge stops an arc at the first vector that fails. Readings are cached by VDD, role and vector under the key of every byte that the session reads.

The search halves [50 mV, VDD] until the bracket is 2 mV wide or less, and the Vmin is its upper end. The upper end must pass and the lower end must fail, and the halving stops after 16 judged voltages. Eight evenly spaced voltages from the Vmin up to VDD must pass too, so that a result that is not monotonic shows up. The repeat starts from [50 mV, VDD less a third of the range], raises its upper end by a third of the range while it fails (twice at most, and never above VDD), and must agree within 5 mV. Equation (1) never sets a bracket.

One combinational arc per cell, the one with the highest Vmin, is run again as a transient in the side state that decided its lower end. The related pin ramps in 1 us, and the output is read at the end of each of three holds. The run with 10 ms holds is the verdict and must give the DC judge's pass or fail at both ends of the final bracket. A cell whose 10 ms run is missing or lacks a level is a miss. The same transient with 100 us holds, the length first planned, is reported beside the verdict as the settling figure and is not judged, because near Vmin the output is still moving after 100 us (mux4_1 A0 to X at tt reads 107.5 mV after 100 us and 108.9 mV after 10 ms, against 107.6 mV needed at 119.6 mV). Judged at 100 us, the upper end failed for mux4_1 at tt and fs and for every cell at ss (`make vmin` at 22db1dc). With 10 ms holds every cell agrees at every corner (`make vmin`, whose reports/vmin_PROCESS_25C.md name the commit). The worst disable arc of each three-state cell is judged again at both ends of its bracket by a batch deck of its own (decks/vmin_disable.sp), with an enabled copy held at the rail that it does not drive and two disabled copies held at ground and VDD by ideal sources. Its shares must agree with the session's within 1%. The verdicts are not compared, because at the bracket ends the share lies within a few parts in 1e4 of 10% (ebufn_2 at fs: 10.010% in the session and 9.997% in the check at 128.6 mV), closer than the simulator's relative tolerance of 1e-3.

| cell | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| sg13g2_xnor2_1 | 141.0 | 156.7 | 135.4 | 128.6 | 220.7 |
| sg13g2_nor4_2 | 106.2 | 99.4 | 93.8 | 181.4 | 173.5 |
| sg13g2_a221oi_1 | 135.4 | 152.2 | 129.7 | 161.2 | 218.5 |
| sg13g2_mux4_1 | 119.6 | 133.1 | 115.1 | 107.3 | 200.5 |
| sg13g2_inv_1 | 98.3 | 112.9 | 96.0 | 90.4 | 175.8 |
| sg13g2_nand2_1 | 142.1 | 157.8 | 135.4 | 84.8 | 220.7 |
| sg13g2_ebufn_2 | 136.5 | 153.3 | 133.1 | 129.7 | 222.9 |
| sg13g2_einvn_8 | 136.5 | 153.3 | 133.1 | 128.6 | 222.9 |

The table gives the highest Vmin in mV over each cell's arcs, from `make vmin` (reports/vmin_PROCESS_25C.md). Every arc has a Vmin at every corner, and every repeat agrees within 1.2 mV. The tri-state cells are limited by their disable arcs, whose leakage held at a rail reaches 10% of the enabled current first. The low output decides 28 of the 50 arcs at tt and 32 at sf, where the nFET is weak, and the high output decides 34 at fs, where the pFET is weak. A test compares the bisection of inv_1 at tt with a VDD sweep in 1 mV steps from a deck written by hand (tests/cases/vmin/inv_1_sweep.sp), within 2 mV and with the same failing level. A cold run at 829ec4c cost 0.6 s (inv_1) to 30 s (mux4_1, whose 14 arcs need about 1600 operating points) a cell and corner, transients included. The characterisation at tt writes each arc's Vmin into its timing group as the user attribute `probearc_vmin` in volts, declared with `define (probearc_vmin, timing, float)`. An arc gets none if it has no Vmin, if its repeat disagrees, or if it is the transient check's arc and the 10 ms run disagrees. OpenSTA and Yosys read it without a message and do not use it.

### Monte Carlo

`probearc monte-carlo` runs one deck per cell and sample (decks/vmin_sample.sp), each with `.option seed=N` and seeds 1 to 200, and bisects every arc of the sample from [50 mV, VDD] with the nominal plan and judge, changing VDD with `alter` so that the drawn devices stay the same. At tt the deck includes a section derived at run time from mos_tt_stat, whose include of the plain model file is replaced by the kit's two mismatch model files, so global variation and mismatch apply together. The kit has global statistical models for tt only, so ff, ss, fs and sf run their own mismatch section, the corner being the global shift. The worst sample is the one with the highest Vmin.

Each sample deck also holds two identical reference nFETs and pFETs, whose Vt,sat is measured in the same session. Mismatch is the only difference within a pair, so the variance of the difference must be twice the single-device mismatch variance, taken from one deck of 500 instances under the corner's mismatch section with a seed apart from the samples'. The variance of the pair mean must be the global variance (200 decks of mos_tt_stat, at tt only) plus half the mismatch variance. Each ratio must lie within the 99% chi-square bounds of the sample count, widened by those of the reference's count. A copy whose decks load the plain sections fails this test (the fault monte_carlo_mismatch_lost).

At the corners other than tt, the Monte Carlo's comparison takes equation (1) with sigma_glob = 0, because those samples carry no global variation. The figures below come from `make vmin-mc` with 200 samples (reports/vmin_mc.md names the commit). The table gives each cell's highest Vmin in mV over its arcs, nominal and as the Monte Carlo maximum.

| cell | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| sg13g2_xnor2_1 | 141.0 / 283.6 | 156.7 / 182.5 | 135.4 / 160.1 | 128.6 / 154.4 | 220.7 / 247.7 |
| sg13g2_nor4_2 | 106.2 / 237.5 | 99.4 / 124.1 | 93.8 / 110.6 | 181.4 / 198.2 | 173.5 / 199.4 |
| sg13g2_a221oi_1 | 135.4 / 284.7 | 152.2 / 178.0 | 129.7 / 153.3 | 161.2 / 183.6 | 218.5 / 244.3 |
| sg13g2_mux4_1 | 119.6 / 272.4 | 133.1 / 166.8 | 115.1 / 148.8 | 107.3 / 143.2 | 200.5 / 235.3 |
| sg13g2_inv_1 | 98.3 / 228.6 | 112.9 / 152.2 | 96.0 / 128.6 | 90.4 / 125.2 | 175.8 / 217.3 |
| sg13g2_nand2_1 | 142.1 / 275.7 | 157.8 / 189.3 | 135.4 / 166.8 | 84.8 / 123.0 | 220.7 / 253.3 |
| sg13g2_ebufn_2 | 136.5 / 274.6 | 153.3 / 171.3 | 133.1 / 153.3 | 129.7 / 155.6 | 222.9 / 242.0 |
| sg13g2_einvn_8 | 136.5 / 283.6 | 153.3 / 162.3 | 133.1 / 143.2 | 128.6 / 138.7 | 222.9 / 233.1 |

Every sample of every arc has a Vmin, and every pair test passes (ratios 0.86 to 1.24). At tt, where global variation applies, the sigma of an arc's Vmin is 27 to 38 mV, and one seed (80) sets the maximum of every arc. Mismatch alone gives 4 to 13 mV. Equation (1) without C lies above every simulated figure: by 401% to 689% of the nominal Vmin and 147% to 209% of the Monte Carlo maximum at tt, and by 155% to 541% of the maximum at the other corners. The histograms per corner are in the report.

The first cold run of the 8000 samples took 50 minutes with six workers. A sample costs 0.25 to 0.36 s of one worker for inv_1, 2.0 to 2.8 s for a221oi_1 and 8.3 to 12.7 s for mux4_1, whose arcs need about 700 operating points a sample. CI runs 50 samples of inv_1 and nand2_1 at tt and sf.

## Corners

Every step takes its corner from one table (src/common/corner.cpp), which `probearc corners` prints. A Liberty corner is a process section of cornerMOSlv.lib, a supply and a temperature, and takes its header from the kit's Liberty of the same name (tt from typ_1p20V_25C). A header whose nom_voltage or nom_temperature differs from the corner's is refused, so a library is never written under the header of another corner. The process corners ff, ss, fs and sf at 1.2 V and 25 C have no Liberty and serve device extraction, equation (1), Vmin and Monte Carlo.

Vmin and its Monte Carlo run at a process section and a temperature. The bracket starts at [50 mV, 1.2 V] whatever the library's supply, because Vmin does not depend on it, so slow_1p08V_125C and slow_1p35V_125C share one run at ss and 125 C, and the reports are named by both (vmin_ss_125C.md). The terms of equation (1) stay those extracted at 25 C. Two tests stand beside the tt ones. A delay of inv_1 at slow_1p08V_125C agrees with a deck written by hand (tests/cases/characterise/inv_1_slow_independent.sp) within 0.03% in delay and 0.1% in transition, at the second template slew and 1 fF. At that point the same deck at 25 C is 10.9% slower in rise and 9.5% in fall, and at 1.2 V 17% faster, so a temperature or supply that was not applied fails the test. At the second template load the temperature moves the fall delay by only 0.6%, because the ss devices at 1.08 V are near their temperature inversion. The bisection of inv_1 at ss and 125 C agrees with a VDD sweep in 1 mV steps from a deck of its own (tests/cases/vmin/inv_1_sweep_ss_125C.sp), 123.0 mV against 123 mV.

At slow_1p08V_125C a rising edge stops at 0.972 V, which is exactly 10% of VDD below the rail, and the double 1.08 - 0.972 lies a hair above 0.108. The settle test therefore left nor4_2 out in the first run. The test now allows the 1 uV of the echo's six printed digits (tests/characterise_settle_test.cpp).

## Measured accuracy

The figures below come from `make lib` at tt with the sources of fd1a22d and the checks of `make checks` on the eight release cells: the replay with those sources, except that it read the driver waveform from decks/driver_waveform.txt instead of the library (the same 53 points, which the library holds to seven digits), the kit comparison, timed paths, offset, formats and mappings with those of 2f3d5a4, and the gate-load paths and the ALU's worst paths with those of afbf60d. The reports are committed in reports/ (the first line of each names the commit of the copy), and the kit median comes from `signoff run signoff/stdcell_release.toml` on the same library. Device extraction, Vmin and Monte Carlo do not read the tables, and their reports are those of earlier runs.

| check | bound | worst or median |
|---|---|---|
| unseen points, combinational delay (5718 points) | 5% or 2 ps | -2.51% (-3.08 ps), 0.50 of the bound |
| unseen points, combinational transition (5718 points) | 5% or 2 ps | +2.44% (+5.23 ps), 0.49 of the bound |
| unseen points, three_state_enable delay (812 points) | 5% or 2 ps | -2.67% (-0.93 ps), 0.47 of the bound |
| unseen points, three_state_enable transition (812 points) | 5% or 2 ps | +1.03% (+0.48 ps), 0.21 of the bound |
| unseen points, three_state_disable delay (84 points) | 5% or 2 ps | -2.49% (-5.52 ps), 0.50 of the bound |
| unseen points, three_state_disable transition (84 points) | 5% or 2 ps | -2.04% (-2.19 ps), 0.41 of the bound |
| OpenSTA against ngspice on the three-state outputs at equal external load (48 rows) | 5% or 2 ps | -2.75 ps (ebufn_2 enable rise, 2.5074 ns, 50 fF); worst share 0.21 of the bound |
| max_capacitance, slower edge at the fastest slew | 2% of default_max_transition | -0.27% (ebufn_2) |
| kit median, signoff's reference check | 25% | 2.23% (signoff figure kit_median_error_tt_plain_pct, `signoff run signoff/stdcell_release.toml`, SIGNOFF OPEN with only the arcs items of the three-state outputs open, for the tool reason below) |
| kit median, our comparison, combinational (4578 points each) | none (report only) | delay 1.8% absolute (-0.5% signed), transition 1.2% (-0.5%) |
| kit median, our comparison, tri-state (147 points each) | none (report only) | enable delay 5.7%, enable transition 1.6%, disable delay 12.4%, disable transition 68.1% |
| timed paths, eight cells (rise, fall) | 10% | +2.16%, -2.27% |
| timed paths, sixteen cells (rise, fall) | 10% | -0.67%, -0.74% |
| timed paths with 2 fF wires, eight and sixteen cells (rise, fall) | 10% | +2.57%, -1.83%; -0.15%, -0.21% |
| paths into nets of gate inputs, short paths (`make gate-loads`, 40 paths) | 10% | -4.13% to +9.20% (nand2_1 into four nor4_2 D pins, 0.5 ns, falling end) |
| paths into nets of gate inputs, paired chains (40 paths) | 20%, and within 10% of the span of the pair | -17.88% (nor4_2 D chain with open copies, 0.05 ns, falling end) to +3.67%; beyond the span -8.88% to +0.45%; widest span 13.89% (nine inv_1 at a fanout of eight) |
| the ALU's worst path to a rising and to a falling endpoint | 10% | -2.84% (30 cells), -3.58% (30 cells) |

The disable transition differs from the kit's by design, because the kit's disable transition tables repeat its disable delays.

The second release indexed the three-state tables by the external load, the convention of the signoff command. OpenSTA adds each driver's own output capacitance (5.1 fF for ebufn_2, 18.4 fF for einvn_8) to the net load, so it read those tables at a load that the transistor run already held. At commit 8c73705 the offset was +10.5 to +19.3 ps at 0.0966 ns and 10 fF and +169.4 ps at the einvn_8 enable rise at 2.5074 ns and 1 fF, and the timed paths came to +9.37% and +7.55% (eight cells) and +8.35% and +8.30% (sixteen cells). With the tables indexed by the total load, the same offset points lie within 0.5 ps at 0.0966 ns and 10 fF and within 3.5 ps everywhere, and the timed paths of that run (sources of 3ddef4d) came within 1.8%. The signoff command applies index_2 as an external capacitor, so in the run above its arcs items on the two three-state outputs failed by 5.2% to 26.6% (einvn_8 A to Z rise at 37.86 fF, of which Z holds 18.45 fF: 85.08 ps in the table, 114.1 ps with a 37.86 fF capacitor). They stand in signoff/pending with that reason, and our replay, the offset check and the timed paths stand in for them.

### The further corners

The release cells were characterised at four of the kit's five further Liberty corners by `make lib CORNER=C` with the sources of fd1a22d, the cache holding none of their tables, two to three corners at a time with four to five workers each beside the checks and the kit set. Each corner was checked by `make checks CORNER=C` with the sources of afbf60d, whose path decks hold every node to ground through 1 Tohm, and of the later commits of this run, which changed only the Makefile's list of cells left out and signoff/pending. At slow_1p08V_125C the replay, the kit comparison and the timed paths ran with the sources of 2f3d5a4, which differ from afbf60d only in that deck. The reports are copied into reports/ with their corner in the name and their run in the first line. The kit medians come from `signoff run signoff/stdcell_1p2V_release.toml` and `signoff/stdcell_1p5V_release.toml` on the new libraries, which gave SIGNOFF OPEN, with only the arcs items of the three-state outputs open for the tool reason above, and the cells left out. Both pass every pin capacitance item, which the command holds within a factor of 1.35 of the whole edge's charge over swing. slow_1p35V_125C, typ_1p50V_25C and fast_1p65V_m40C were built and checked again with the sources of 81f86bb, whose point templates end with the drain above (`make lib CORNER=C` with four, two and four workers side by side and the cache holding none of their tables, then `make checks CORNER=C`, at fast_1p65V_m40C a second time with nor4_2 left out, and `signoff run signoff/stdcell_1p5V_release.toml`). The rows of slow_1p35V_125C and fast_1p65V_m40C come from that run; at typ_1p50V_25C it gave every figure of the row below again, and the command gave the same three-state tool rows at typ_1p50V_25C and slow_1p35V_125C.

| corner | cells written | kit median, signoff | replay worst share of the bound: combinational delay / transition, enable delay / transition, disable delay / transition | timed paths, eight cells (rise, fall) | with 2 fF wires | short paths into gate inputs (10%) | paired chains (20%), and beyond the span of the pair (10%) | widest span | the ALU's worst paths (rise, fall) | offset worst share |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 2.23% | 0.50 / 0.49 / 0.47 / 0.21 / 0.50 / 0.41 | +2.16%, -2.27% | +2.57%, -1.83% | 40 paths, -4.13% to +9.20% | 40 paths, -17.88% to +3.67%; -8.88% to +0.45% | 13.89% | -2.84%, -3.58% | 0.205 |
| slow_1p08V_125C | 8 | 2.42% | 0.49 / 0.48 / 0.49 / 0.24 / 0.48 / 0.41 | +2.24%, -2.20% | +2.99%, -1.55% | 40 paths, -4.65% to +8.94% | 40 paths, -17.65% to +3.72%; -9.37% to +0.63% | 13.52% | -2.89%, -3.35% | 0.150 |
| fast_1p32V_m40C | 7 (nor4_2 left out) | 2.34% | 0.57 / 0.47 / 0.50 / 0.19 / 0.47 / 0.38 | +1.07%, +0.40% | +1.37%, +0.53% | 16 paths, -3.19% to +8.90% | 16 paths, -13.76% to +1.88%; within the span | 14.20% | -0.04%, +1.98% | 0.194 |
| typ_1p50V_25C | 7 (nor4_2 left out) | 2.20% | 0.52 / 0.51 / 0.46 / 0.16 / 0.49 / 0.35 | +0.85%, +0.58% | +1.06%, +0.69% | 16 paths, -8.48% to +8.01% | 16 paths, -13.83% to +2.31%; within the span | 14.95% | +0.13%, +2.33% | 0.134 |
| slow_1p35V_125C | 8 | 2.15% | 0.50 / 0.56 / 0.45 / 0.19 / 0.47 / 0.45 | +1.69%, -2.05% | +1.96%, -1.76% | 32 paths, -7.76% to +8.98% | 48 paths, -17.59% to +2.76%; -8.37% to +0.00% | 14.64% | -3.40%, -3.29% | 0.367 |
| fast_1p65V_m40C | 7 (nor4_2 left out) | 2.83% | 0.50 / 0.42 / 0.47 / 0.14 / 0.47 / 0.33 | +1.07%, +0.50% | +0.96%, +0.20% | 16 paths, -6.02% to +7.92% | 16 paths, -12.95% to +2.99%; within the span | 15.20% | +0.64%, +2.84% | 0.127 |

With nor4_2 in, the short path inv_1, inv_1 into two nor4_2 D pins at 0.05 ns (rising end) came to +10.34% at fast_1p32V_m40C, +10.70% at typ_1p50V_25C and +12.87% at fast_1p65V_m40C, so the cell is left out there (LEFT_OUT_CORNER in the Makefile, signoff/pending), and the designs that hold it are named as left out by the check. At the slow corners and tt every short path holds, the closest being +9.20% at tt. The paired chains come closest to their class bound on the nor4_2 D chain with open copies (-17.88% at tt), whose fully loaded twin lies 5.59% from OpenSTA.

Every written cell's max_capacitance lies within 0.5% of default_max_transition at every corner checked (nand2_1 at -0.39% at fast_1p32V_m40C at worst), and functions and three_state equal the kit's Liberty of each corner. At fast_1p65V_m40C the enable tables of ebufn_2 and einvn_8 converge with the driver waveform, so both are written there; with straight-ramp edges they had missed their bound (189% and 193% of it at the slowest template slew, library of dd80221). At slow_1p35V_125C all eight cells are written. There the stop condition of one screening point of mux4_1 (deck sg13g2_mux4_1.S0.X.168, point p50f) is met on the last step of its transient, and its drain took the pending stop; it was the only drain of the corner's 24911 that found one.

The highest Vmin of each cell in mV, from `make checks` at each corner in the first run (reports/vmin_ss_125C.md and vmin_ff_m40C.md), beside tt at 25 C (reports/vmin_tt_25C.md, which the run of typ_1p50V_25C gave again). Each report is the last corner's run of its condition, and ff at -40 C was run again for fast_1p32V_m40C after fast_1p65V_m40C had judged only its six written cells, with the same values:

| Vmin at | xnor2_1 | nor4_2 | a221oi_1 | mux4_1 | inv_1 | nand2_1 | ebufn_2 | einvn_8 |
|---|---|---|---|---|---|---|---|---|
| ss_125C | 178.0 | 127.5 | 176.9 | 153.3 | 123.0 | 175.8 | 178.0 | 178.0 |
| ff_m40C | 135.4 | 88.2 | 132.0 | 116.3 | 98.3 | 135.4 | 135.4 | 134.2 |
| tt_25C | 141.0 | 106.2 | 135.4 | 119.6 | 98.3 | 142.1 | 136.5 | 136.5 |

The characterisation cost per corner, from `make lib CORNER=C` in the first run with six workers while the checks of the corners before it and CI runs held the machine's other cores (core-seconds are the user and system time of make and everything that it ran, Vmin included). The plan's estimate was 3000 to 4500 core-seconds a corner. The two slow corners came within it, and the two fast corners and typ_1p50V_25C took 6400 to 6900, with 42% to 51% more transients than slow_1p08V_125C:

| corner | cells written | transients | core-seconds | wall time (s) |
|---|---|---|---|---|
| slow_1p08V_125C | 8 of 8 | 22982 | 4158 | 1330 |
| fast_1p32V_m40C | 8 of 8 | 32709 | 6362 | 1976 |
| typ_1p50V_25C | 8 of 8 | 33809 | 6813 | 1991 |
| slow_1p35V_125C | 8 of 8 | 29578 | 4499 | 1302 |
| fast_1p65V_m40C | 6 of 8 | 34754 | 6900 | 2157 |

### The kit set

Discovery accepts 58 of the kit's 84 cells and refuses 26 (20 sequential cells, the antenna diode, four fill cells and two decap cells), and all 58 are written. The figures below come from `make lib SET=kit` at tt with the sources of fd1a22d, from `make checks SET=kit` with those of 6944f7e, whose reports are copied into reports/kit/ with the commit of the copy, and from `signoff run signoff/stdcell_kit.toml` on that library.

| check | bound | worst or median |
|---|---|---|
| unseen points, combinational delay (24634 points) | 5% or 2 ps | -2.80% (-3.49 ps), 0.56 of the bound (buf_8 A to X) |
| unseen points, combinational transition (24634 points) | 5% or 2 ps | -2.50% (-1.05 ps), 0.50 of the bound (mux2_1 A0 to X) |
| unseen points, three_state_enable delay (2492 points) | 5% or 2 ps | -2.65% (-0.95 ps), 0.47 of the bound (einvn_4) |
| unseen points, three_state_enable transition (2492 points) | 5% or 2 ps | +1.06% (+0.49 ps), 0.21 of the bound (ebufn_4) |
| unseen points, three_state_disable delay (258 points) | 5% or 2 ps | -2.49% (-5.53 ps), 0.50 of the bound (ebufn_8) |
| unseen points, three_state_disable transition (258 points) | 5% or 2 ps | -2.06% (-2.20 ps), 0.41 of the bound (ebufn_8) |
| max_capacitance, slower edge at the fastest slew | 2% of default_max_transition | -0.50% (inv_2) |
| OpenSTA against ngspice on the six three-state cells | 5% or 2 ps | worst share 0.33 of the bound (einvn_2) |
| kit median, signoff's reference check | 25% | 2.59% (SIGNOFF OPEN, with only the arcs items of the six three-state cells open for the tool reason above) |
| kit median, our comparison (17402 combinational points, 441 per tri-state class) | none (report only) | combinational delay 2.1% (-1.3% signed), transition 1.4%; enable delay 5.9%, enable transition 1.7%, disable delay 13.7%, disable transition 68.1% |
| the ALU mapped with our library and with the kit's | both proved equivalent | 483 cells and 4795.5 um2 with ours, 483 cells and 4807.7 um2 with the kit's, by ABC's default script |
| the ALU's worst path to a rising and to a falling endpoint | 10% | -2.25% (19 cells, 2.6695 ns against 2.7310 ns), -2.01% (20 cells, 2.6108 ns against 2.6644 ns) |
| paths into nets of gate inputs (`make gate-loads`, 80 paths) | 10% a short path, 20% a paired chain | the same cells and figures as the release |

Functions and three_state equal the kit's in every cell. Of 197 arcs that we write and 207 that the kit holds, 176 match by pin, type and when. The rest differ only in how a pin pair's side states are split into when arcs.

Before every edge started from DC, the same replay (its own deck, from DC) found 229 points past the bound in the library of the first release, all on stacked pull-up arcs of nor4_2 and a221oi_1. The worst were -12.31% in delay (a221oi_1 A1 to Y when A2&!B1&!C1 cell_rise at 31.6 ps and 2.09 fF) and +12.69% in transition. The timed-path fall error of that library was -4.39% against a reference whose edges start from DC, and -2.04% against the old reference, whose falling edge followed the rising one.

The 5% bound is spent as 2.5% for interpolation, 0.2% for the time step (measured by the step test), 0.5% for side-state screening and the rest for differences between our simulation and the signoff command's.

## Cost

Each transient runs one output edge. With the cache empty, `make lib` of the eight release cells at commit 8c73705 took 1044 s with six workers on cores that other jobs were also using, and the replay of all eight took 11518 transients more.

| cell | transients | grids (slews by loads, per pin pair) |
|---|---|---|
| sg13g2_xnor2_1 | 2426 | A 10x8, B 12x12 |
| sg13g2_nor4_2 | 3060 | A 11x9, B 11x9, C 11x9, D 11x11 |
| sg13g2_a221oi_1 | 6790 | A1 10x8, A2 9x8, B1 10x8, B2 10x8, C1 11x10 |
| sg13g2_mux4_1 | 5349 | A0 to A3 6x7, S0 7x7, S1 8x8 |
| sg13g2_inv_1 | 975 | A 11x12 |
| sg13g2_nand2_1 | 1866 | A 11x12, B 11x11 |
| sg13g2_ebufn_2 | 2301 | A 9x7, TE_B disable 9x4, TE_B enable 15x16 |
| sg13g2_einvn_8 | 3942 | A 11x14, TE_B disable 11x4, TE_B enable 19x19 |

Indexed by the total load (sources of 6c79866), ebufn_2 took 2953 transients on grids of A 9x7, TE_B disable 9x4 and TE_B enable 18x18, and einvn_8 3710 on A 11x13, TE_B disable 11x4 and TE_B enable 19x18.

A disable table runs its smallest load only, so its 9 by 4 grid costs 34 transients. An enable table costs most, because its delay bends at small loads and crosses zero at slow slews: about 1800 transients for ebufn_2 and 2700 for einvn_8. With load intervals halved, mux4_1 took 6343 transients and inv_1 1067. The corner's model section copied beside the deck cuts the model load from about 0.27 s to 0.054 s a session. reports/benchmark_tt.md, written by tools/benchmark at 34f9015 from a cold run of its own with 4 workers (two CI runs held the other four cores), gives 10.2 transients per table entry over the eight cells and 4486 core-seconds in all, Vmin at tt included (mux4_1 2205, inv_1 39). The run at 7e2f06c, before characterisation found the Vmin and on a machine with more cores free, gave the same transient counts in 2942 core-seconds. On mux4_1's S1 table, one ngspice process per transient took 1.47 times the core-seconds of sessions of 16 (1.40 and 1.54 in two rounds), at 0.188 core-s for each extra process.

The kit set was characterised in one `probearc characterise` run of its 58 cells with five workers, while CI and other runs held the machine's other cores. The cache already held the eight release cells and buf_1, nand3_1 and o21ai_1, and the other 47 cells took 8340 core-seconds (46 min 25 s). With the release cells' 4486 core-seconds from the benchmark, the set costs about 13000 core-seconds cold, against the plan's estimate of 24000. `make lib SET=kit` on a clean clone of 892da43 with four workers, the build of the binary included, took 1 h 24 min and 14546 core-seconds, and `make test TEST_SET=kit` on the same clone then took 34 min 42 s and 7008 core-seconds, with the same figures. Its checks (`make checks SET=kit`, replay of every table included) then took 12 min 42 s on seven workers and 2906 core-seconds.

CI characterises and checks a fixed sample of the release cells, every one but sg13g2_mux4_1 and sg13g2_einvn_8. The sample holds the cells of the planted faults (a221oi_1, xnor2_1 and ebufn_2) and nor4_2, whose stacked pull-up showed the error of a charged stack. mux4_1 and einvn_8 are checked by `make test TEST_SET=release` and `signoff run signoff/stdcell_release.toml` outside CI. `make test` also takes sg13g2_buf_1 through the route for a user's own cells, and CI signs off the configuration that the route writes.

Most of the CI time outside simulation went to compiling. The planted faults that patch C++ each built the whole binary in a fresh folder of the signoff command's copy, so the build now goes through ccache with its cache in build/ccache, which the copy carries. The cache hashes paths relative to the source tree and ignores the working folder, and only src/main.cpp carries the tree's own path, so a fault recompiles the file that its patch touches and main.cpp. The test sources are compiled at -O0 against the optimised modules, with GoogleTest and the JSON header precompiled once for every test binary, and the Makefile builds at -O2 without debug information. No test, check or fault was dropped. We timed .ci/run on clean clones, each pinned to two cores of this machine while other runs held its other six cores:

| stage | ffd8e90 | 34f9015 | ffd8e90 again | d776cc7 | ec87de5 | b8ba1e4 |
|---|---|---|---|---|---|---|
| unit tests (compile and ctest) | 611 s | 484 s | 590 s | 361 s | 384 s | 374 s |
| sample library | 987 s | 999 s | 1020 s | 1001 s | 930 s | 815 s |
| inv_1 at tt and slow_1p08V_125C (`make corners-ci`) | | | | | 28 s | 21 s |
| checks, with the route's sg13g2_buf_1 from 34f9015 | 571 s | 598 s | 591 s | 626 s | 619 s | 511 s |
| sign-off of the sample (planted faults) | 1110 s (1094 s) | 516 s (501 s) | 1084 s (1068 s) | 523 s (506 s) | 576 s | 499 s (486 s) |
| sign-off of inv_1 at tt and slow_1p08V_125C | | | | | 2 s | 2 s |
| sign-off of the route's cell | | 2 s | | 2 s | 2 s | 2 s |
| CI in all | 3279 s | 2599 s | 3285 s | 2513 s | 2541 s | 2224 s |

Each pair of columns ran side by side. The run of ec87de5 had the two cores to itself while the corner runs of the release cells held the other six, and so had the run of b8ba1e4, whose checks include `make gate-loads` (three designs of the sample, 12 paths), while the corner checks, the kit set and the signoff runs held the other six. The longest fault is now ebufn_2_pfet_length_doubled, which characterises ebufn_2 from its netlist copy with no result in the cache to reuse (about 6.5 minutes of the 506 s, next to the other faults). Every run caught 7 of 7 faults. The four earlier runs signed off with SIGNOFF PASS, and the run of ec87de5 with SIGNOFF OPEN, because since DR42 the command's arcs items on ebufn_2 stand in signoff/pending for the tool reason.


`.ci/run` on a clean clone of d24ba39, the first with the driver waveform and the gate-load twins, was not pinned: it took 2536 s on all eight cores while the corner runs and the kit set held most of them, with 103 min 49 s of user time and 4 min 27 s of system time (unit tests 429 s, sample library 1082 s, checks 455 s, sign-off of the sample 540 s). It caught 7 of 7 faults and ended with SIGNOFF OPEN for the sample and SIGNOFF PASS for the two others. It was not timed on two cores.