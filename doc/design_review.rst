Design review
=============

Findings DR1 to DR12 come from the design review of the plan, held before any
design work on the specification and the plan alone. Cases C1 to C4 come from
a second reading of the plan. DR13 to DR20 come from measurements on the first
release and from the review of the changed plan. DR21 and DR22 come from
building the tri-state cells, and DR23 to DR26 from a review of that change by
a reviewer who had no part in it and got only the specification, the plan and
the change. DR27 to DR34 come from such a review of the device, Vmin and Monte
Carlo change. DR35 to DR42 come from measurements on the second release and a
review of the changed plan after it. Of those, DR36, DR38 and DR42 are added here,
with their repairs. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. A row
marked *not built* names a test that does not exist yet, and the part that it
covers stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A time step tied to the input ramp made mux4_1 at 18.6 ps and 300 fF take
       4.9 s an edge at 1 ps against 0.48 s at 10 ps, for a 0.06% change.
     - high
     - The maximum step is a twentieth of the shorter of the expected delay
       (its size, at least 10 ps, plus 1 ps) and output transition, never
       below 0.05 ps (``step_limit`` in src/characterise). The PWL corners are
       breakpoints, and ``stop when`` ends each run once the output has passed
       its last slew threshold.
     - tests/characterise_plan_test.cpp (the rule);
       tests/characterise_step_test.cpp (the two most expensive mux4_1
       corners at the planned step and at a tenth of it, within 0.2%, run in
       CI).
   * - DR2
     - Monte Carlo samples shared one cache key because the seed lives in
       .spiceinit, so 200 samples returned sample 1.
     - high
     - The key is the SHA-256 of every byte the session reads: deck,
       .spiceinit, included netlist, model files, OSDI files and the ngspice
       version.
     - tests/spice_cache_test.cpp: two seeds give two keys and two values; an
       edited netlist copy misses the cache. tests/vmin_monte_carlo_test.cpp:
       two Monte Carlo seeds give two samples and keys, and a sample does not
       depend on the number of workers.
   * - DR3
     - A misspelt ``alterparam`` keeps the old stimulus while ngspice prints a
       clean number and exits 0.
     - high
     - Start and end markers per point, the stimulus echoed from the
       simulator's own vectors and compared, and any error line between the
       markers fails the point.
     - tests/spice_log_test.cpp: a failed alterparam with a clean number, an
       echoed load that differs, garbled and missing lines.
   * - DR4
     - ebufn_2 disabled floats at 0.63 V or 1.10 V, so DC levels of a
       disabled driver are set by leakage.
     - high
     - Enabled state by the 10% rule, disabled state and disable arcs by the
       output current, and no floating node is read. An enable edge starts
       with its output held at the other rail by ``.ic`` during the operating
       point, and any edge whose output does not start within 2% of its rail
       fails.
     - tests/characterise_tristate_test.cpp (enable from the other rail in
       both cells and states, a floating output never read, the 11% and 9%
       current floors, a swapped sense); tests/checks_disable_replay_test.cpp;
       the disable replay in CI. Vmin: *not built*.
   * - DR5
     - Refining at half the bound on axis midpoints alone leaves 4.8% at a
       cell centre.
     - high
     - Centres and edge midpoints are simulated; an interval splits at 2.5% or
       1 ps; the off-grid replay uses points a third of the way across each
       final cell, which halving never reaches.
     - tests/characterise_grid_test.cpp; ``make replay`` in CI, worst error
       per arc class in its report.
   * - DR6
     - A full grid for any state slower at any point gave 64 grids for mux4_1
       instead of 12.
     - high
     - The slowest state is picked per output edge; another state gets a grid
       only when it is slower by more than 0.5% or 0.2 ps at a screening
       point.
     - tests/characterise_grid_test.cpp (screening cases); signoff arcs check
       on the slowest side state. Transient counts per cell are in each
       cell's JSON record and in reports/benchmark_tt.md (tools/benchmark).
   * - DR7
     - The CI budget left out the cold cache, the replay and the planted
       faults, whose copies rebuild with CMake's absolute paths.
     - high
     - CI runs cold and prints its stage times; a source fault configures a
       fresh build folder in the copy and re-characterises only its cell
       (``make redo``).
     - .ci/run stage times; the [[fault]] entries of signoff/stdcell.toml.
   * - DR8
     - Locked limits naming tt, ss and ff while CI built tt only failed eight
       items on every landing.
     - high
     - The lock holds tt only; each further corner comes with its own
       configuration and locked limits.
     - ``signoff run signoff/stdcell.toml`` in CI.
   * - DR9
     - Dropping a series nFET from a graph that fed only Vmin changed no
       judged figure, and a short aborted the build.
     - medium
     - One conduction graph feeds function, arcs and (later) Vmin, and the
       fault removes the device as an open. The function proof runs every
       input vector at DC in ngspice before any table, so the vectors that the
       faulty graph calls Z are found driven low and the cell is left out, with
       a record that names the vectors, the level and current, and the
       three-state arcs of A1 and A2.
     - [[fault]] a221oi_open_series_nfet (cell absent, and
       tests/faults/function_record.py on the record);
       tests/characterise_proof_test.cpp.
   * - DR10
     - OpenSTA adds the tri-state pin's own 4.5 to 7.4 fF to the load that the
       transistor simulation already holds.
     - medium
     - Keep the signoff command's load convention and report the OpenSTA
       offset per tri-state cell and edge. DR42 replaced this fix: the tables
       are indexed by the total load, and the offset is a gate.
     - ``probearc offset`` writes reports/tristate_offset_tt.md (OpenSTA
       against ngspice at 1, 10 and 50 fF); ebufn_2 and einvn_8 are stages of
       sta/chain.txt, so the 10% path bound judges the effect where the cells
       are written.
   * - DR11
     - Eight fixed halvings give 6.25 mV, and a repeat shifted by 2.5 mV can
       never fail.
     - medium
     - Stop at a 2 mV bracket and repeat from a different bracket
       ([50 mV, VDD less a third of the range]); the repeat must agree within
       5 mV, and eight voltages from the Vmin up to VDD must pass too.
     - tests/vmin_search_test.cpp (a planted non-monotonic judge is reported,
       4.9 mV agrees and 5.1 mV does not); ``make vmin-tt`` in CI fails when
       a repeat of its sample misses.
   * - DR12
     - n = SS/60 lies between 1.0 and 1.7, so the C term of equation (1) takes
       the logarithm of a negative number, and n = 2 passes an n < 2 guard.
     - medium
     - ``isfinite`` on every term, C refused for n at or below 2, "not
       evaluable as printed" with n.
     - tests/device_equation_test.cpp (n at 1.99, 2.00 and 2.01, a NaN in
       every input, and no NaN in any result); the report prints "not
       evaluable as printed" at every corner (reports/devices.md).
   * - C1
     - Vmin judged in the slowest side state by delay: near Vmin leakage
       through unselected gates decides, and no one side state is worst for
       both output levels of mux4_1.
     - high
     - Vmin must hold in every side state that sensitises the arc, both DC
       levels, and Monte Carlo uses the same rule.
     - tests/vmin_search_test.cpp (two side states whose high and low levels
       fail first in opposite order give the highest edge, in both orders);
       the Monte Carlo bisects every sample with the same plan and judge.
   * - C2
     - The Monte Carlo deck did not say whether global variation and mismatch
       are applied together, so either alone passes every check.
     - high
     - One Monte Carlo deck applies global variation and mismatch together
       through a section derived from mos_tt_stat (DR15). The variance ratio
       of the plan was replaced by the pair test of DR18.
     - The pair test in ``make vmin-mc-ci`` (CI) and in reports/vmin_mc.md;
       the fault monte_carlo_mismatch_lost.
   * - C3
     - The CI budget counted the final grid only, not the centres and
       midpoints of the last refinement pass.
     - medium
     - One grid per pin pair, refined for every picked state's table at
       once, so each cube no longer has its own refinement. Measured costs
       replace the planned 0.5 s a transient (about 0.1 s measured here).
     - CI stage times printed by .ci/run; transients per cell in each cell's
       JSON record.
   * - C4
     - The six-cell library has no inverter or two-input NAND or NOR, so Yosys
       cannot map even y = !(a & b).
     - medium
     - Add sg13g2_inv_1 and sg13g2_nand2_1 to the characterised cells.
     - ``make map`` in CI: Yosys maps sta/map_design.v with the sample
       library, and the mapped netlist is proved equivalent to it.
   * - DR13
     - The second edge of a two-edge transient started from a stack still
       charged by the first: nor4_2 A to Y cell_rise at 285 ps and 3.65 fF
       was 158.0 ps in our table against 179.4 ps from DC. The replay shared
       the characterisation deck, so it could not see this.
     - high
     - Every edge runs in its own transient from the DC operating point of its
       starting input vector. The replay has deck templates and measurement
       code of its own, also from DC.
     - tests/characterise_bench_test.cpp (the nor4_2 point against a deck
       written by hand); the replay test that feeds the old nor4_2 tables and
       must fail; ``make replay`` in CI.
   * - DR14
     - The plan put the Monte Carlo seed in .spiceinit, and three runs with
       the same .spiceinit seed gave three samples, so a sample never repeats
       and a cached result no longer matches a run.
     - high
     - ``.option seed=N`` in the deck (decks/device_spread.sp).
     - tests/device_spread_test.cpp: two seeds give two samples and two cache
       keys, one seed on two runs with the cache off gives one sample, for
       the global and the mismatch section.
   * - DR15
     - Loading mos_tt_stat and mos_tt_mismatch side by side redefines the
       device subcircuits, and the line order decides which variation
       applies, with only warnings.
     - high
     - A section derived at run time from mos_tt_stat, whose include of the
       plain model file is replaced by the kit's two mismatch model files
       (``derive_global_and_mismatch`` in src/vmin). It is written into the
       run folder on every run and never committed, and no deck loads two
       model sections.
     - tests/vmin_monte_carlo_test.cpp (the derived text, and a section
       without the plain include or with it twice fails); the pair test.
   * - DR16
     - The budget counted the 49 points of a final grid; screening, the last
       refinement pass and the replay make about 200 transients a table, and
       one edge per transient doubles the count.
     - high
     - Budget on measured counts per table. A state runs only the output edges
       that it was picked for, the screening corners are kept as grid values,
       one model section is copied beside the deck, and CI characterises a
       fixed sample of cells that fits 45 minutes on two cores of the slower
       machines.
     - Stage times printed by .ci/run; transients per cell in each cell's
       JSON record and in doc/characterisation.md.
   * - DR17
     - Monte Carlo only at tt, but every corner has a mismatch section: inv_1
       at sf is 175.8 mV nominal and 197.7 mV at the worst of 50 mismatch
       samples, so the corners' Vmin is under-reported.
     - high
     - Global variation and mismatch at tt, the corner's own mismatch section
       at ff, ss, fs and sf; the report says which variation each corner
       carries.
     - reports/vmin_mc.md, every corner; ``make vmin-mc-ci`` runs tt and sf
       in CI.
   * - DR18
     - A variance ratio of both variations to the sum of each alone at 10%
       cannot see mismatch dropped from the nFET (ratio 0.932 against 0.975),
       because the nFET's global sigma of 39 mV hides a mismatch of 10.6 mV.
     - medium
     - Two identical nFETs and pFETs in every sample deck. The variance of the
       difference within a pair must be twice the single-device mismatch
       variance (one deck of 500 instances of the corner's mismatch section),
       and the variance of the pair mean the global variance plus half the
       mismatch variance, each within the 99% chi-square bounds of the sample
       count and of the reference's count.
     - tests/vmin_monte_carlo_test.cpp (synthetic samples with mismatch lost,
       global lost and mismatch doubled); the fault
       monte_carlo_mismatch_lost, whose decks load the plain sections.
   * - DR19
     - A bracket around equation (1) (706 mV without C) has a passing lower
       end for every arc (98 to 205 mV), and a repeat bracket with its lower
       end moved up by a third starts at 433 mV, so neither can run.
     - medium
     - Every search starts from [50 mV, corner VDD]; the repeat moves the
       upper end down by a third and raises it again, twice at most, if it
       fails. Equation (1) never sets a bracket.
     - tests/vmin_search_test.cpp (edges just inside and just past the lower
       end, a judge that fails at the upper end, the repeat's raises).
   * - DR20
     - The plan printed "not evaluable as printed" instead of a histogram, and
       n is below 2 at every corner, so no corner would ever get the error
       histogram that the specification asks for.
     - medium
     - The histogram of equation (1) without C, labelled as such, next to the
       note with n, at every corner, against the nominal bisection and
       against the Monte Carlo maximum; never a pass mark.
     - reports/vmin_mc.md; tests/vmin_monte_carlo_test.cpp (a NaN, an
       infinity and a value on a bin edge).
   * - DR21
     - The enable rise of ebufn_2 at 2.5 ns slew runs from -189 ps at 1 fF to
       17 ps at 8 fF and 164 ps at 16 fF, because a slow TE_B turns the series
       pFET on before its 50% point. With load intervals halved and 12 points
       an axis, refinement missed the bound by 27 times and the cell was left
       out; with 16 points, by 1.03 times. einvn_8's enable delay crosses zero
       along a diagonal from 1 ns and 1 fF to 2.3 ns and 26 fF, where the bound
       is 1 ps, and missed at 16 slews even with the split below.
     - high
     - Load intervals split at their geometric mean, checked there with the
       weights of linear interpolation; an axis may take 24 points, so the
       cost grows only for arcs that need it. The time step counts a negative
       expected delay by its size and a delay under 10 ps as 10 ps (it ran
       4 ns transients at 0.05 ps).
     - tests/characterise_grid_test.cpp (a load-linear table passes at the
       geometric points, a square-root bend converges and holds at the third
       points); tests/characterise_plan_test.cpp (the step); the replay at
       points a third of the way across each final cell.
   * - DR22
     - A disable delay that ends at the last fall of the pin current through
       10% jumped by 3.4 ps between 39.2 and 39.4 ps of slew on einvn_8 (1 to
       Z), where a later rise of the current stopped reaching 10%, so no grid
       could interpolate it.
     - medium
     - The delay and the 80% and 20% points of the disable transition are the
       first falls after the edge, in characterisation and in the replay. A
       point whose current has not settled below 10% at the end of its window
       still fails.
     - tests/characterise_tristate_test.cpp (hand deck within 3%, current
       floors); tests/checks_disable_replay_test.cpp.
   * - DR23
     - OpenSTA looks a three-state output's table up at the external load plus
       the pin's own capacitance. At ebufn_2's enable rise, 2.5 ns slew and
       1 fF, where the delay is -188.5 ps and its slope about 35 ps/fF, it
       reported -32.1 ps from a table that ngspice confirms (-28.5 ps at the
       6.07 fF it looked up).
     - high
     - None to the convention, because the signoff command's arcs check
       applies index_2 as the external capacitor. The offset is measured for
       every tri-state cell, arc and edge at 0.0966 and 2.5074 ns and 1, 10 and
       50 fF, and its worst stands in signoff/pending.
     - ``probearc offset`` (reports/tristate_offset_tt.md); the timed paths
       through ebufn_2 and einvn_8 (A to Z) in sta/chain.txt.
   * - DR24
     - The step rule still fell to 0.05 ps where the expected delay crosses
       zero (ebufn_2 enable rise, 2.5 ns, 7.2 fF: 15.9 s a run, against 1.3 s
       at 0.9 ps for the same delay within 0.001 ps).
     - medium
     - A delay under 10 ps counts as 10 ps in the step rule.
     - tests/characterise_plan_test.cpp (StepLimit.DelayNearZeroCountsAsTenPicoseconds).
   * - DR25
     - A final grid of S by L points costs at least (2S-1)(2L-1) transients,
       so ebufn_2's 15 by 16 enable table costs about 1100, against about 200
       a table in the budget.
     - medium
     - The cost is measured per cell and printed (doc/characterisation.md,
       each cell's JSON record), and ebufn_2 joins the CI sample on its
       measured stage times. Stopping an arc whose worst miss stops falling
       was not adopted, because the limit of 24 points already bounds a pair.
     - CI stage times printed by .ci/run.
   * - DR26
     - The disable delay is not monotonic in slew (einvn_8 1 to Z: 24.3 ps at
       18.6 ps, 32.0 ps at 37.3 ps, 23.5 ps at 82.4 ps), because the pin
       current lingers between 9% and 11% of its enabled value for up to 10 ps.
     - low
     - No change. The reviewer's emulation of refinement found the bend with
       8 slews, and the replay at thirds passed at 0.30 of the bound. The
       weakness is real, though: in a netlist copy whose output pull-up XP3 is
       twice as long, ebufn_2's 1 to Z disable table did not converge at 24
       slews (236% of the bound at 0.105 ns), so a cell with a weaker pull-up
       could be left out on this criterion alone.
     - The disable replay in CI.
   * - DR27
     - A Monte Carlo sample of a three-state cell was judged on three copies
       (free, held low, held high), each with its own mismatch draw, so the
       judged cell was a mix of three: ebufn_2 at ss, seed 1, gave 121.9 mV
       against about 127.5 mV for one copy judged whole.
     - high
     - One copy of the cell; its three-state output reaches a hold source
       through a resistor that each judgement switches between 1 mohm and
       1e15 ohm. The nominal Vmin did not move (ebufn_2 and einvn_8 at tt,
       same values to four digits).
     - tests/vmin_judge_test.cpp (one instance, the switched hold, the
       queries); the Monte Carlo of ebufn_2 and einvn_8 run again.
   * - DR28
     - Stored readings were keyed by VDD, role and vector, so a cell with two
       outputs gave one output's Vmin from the other's readings (161.2 mV for
       an inverter stage whose own Vmin is 98.3 mV), with exit code 0.
     - medium
     - The output enters the key where the plan reads more than one output.
     - tests/vmin_outputs_test.cpp with tests/cases/vmin/two_outputs.spice
       (fails with the output left out of the key).
   * - DR29
     - The committed reports of 829ec4c held no error histogram of
       equation (1), and the Vmin reports described a deck with a copy of the
       cell per input vector, which the code no longer builds.
     - medium
     - reports/vmin_mc.md holds the histograms at every corner; the Vmin
       reports describe the single copy.
     - The reports of this change.
   * - DR30
     - Equation (1) per arc used the output stage only, so every arc of
       mux4_1, ebufn_2 and einvn_8 got the inverter's value.
     - medium
     - Every stage on the sensitised path enters: the output and each net
       that drives a gate and toggles with the related pin in a side state.
     - tests/device_equation_test.cpp (ArcEstimates.InnerStagesOfABufferEnter).
   * - DR31
     - The disable-criterion Vmin of ebufn_2 and einvn_8, the highest of both
       cells, has no second simulation, and a Vmin whose transient check
       disagreed was still written to the Liberty.
     - medium
     - The Vmin of the transient check's arc is withheld when the settled
       (10 ms) run disagrees. The worst disable arc of each three-state cell
       is judged again at both ends of its bracket by a batch deck of its own
       (decks/vmin_disable.sp), with separate copies held by ideal sources.
     - ``make vmin-tt`` in CI (ebufn_2) and ``make vmin``: the check's shares
       must agree with the session's within 1% at both ends, or the cell's
       report lists a miss.
   * - DR32
     - Equation (1) was compared at ff, ss, fs and sf with a global sigma of
       125.9 mV that those samples do not carry.
     - low
     - The Monte Carlo comparison takes sigma_glob = 0 where the samples carry
       no global variation, and says so. The device report's equation (1) per
       corner keeps the typical sigmas, as a figure of the corner itself.
     - reports/vmin_mc.md.
   * - DR33
     - ``probearc monte-carlo`` accepted 3 samples, whose pair-test bounds
       (0 to 6.3) cannot fail.
     - low
     - The command takes 50 to 200 samples, the specification's range.
     - ``make vmin-mc-ci`` (50) and ``make vmin-mc`` (200).
   * - DR34
     - The repeat reuses the readings of the first search, so for a
       deterministic judge it can only catch a result that is not monotonic,
       not an error of the operating point itself.
     - low
     - No change. The repeat is a different sequence of voltages over the same
       judge, as planned; the hand sweep of inv_1 (a DC sweep on a deck of its
       own) is the check of the judge.
     - tests/vmin_sweep_test.cpp.
   * - DR36
     - The planned transient check with 100 us holds judged an output that was
       still moving. mux4_1 A0 to X at tt read 107.5 mV after 100 us and
       108.9 mV after 10 ms, against 107.6 mV needed, so ten cases (mux4_1 at
       tt and fs, every release cell at ss) disagreed with the DC judge at the
       upper bracket end while every 10 ms run agreed.
     - medium
     - Holds of 10 ms, and only that run is judged. A result without a
       complete 10 ms run is a miss. The 100 us run is kept and reported beside
       the verdict as the settling figure, and its row left signoff/pending.
     - The transient check at both bracket ends in CI (``make vmin-tt`` on
       sg13g2_a221oi_1 and sg13g2_ebufn_2) and ``make vmin`` at the five
       corners; tests/vmin_transient_test.cpp (a 100 us run that disagrees is
       no miss, a 10 ms run that disagrees at either end is one, a missing or
       short 10 ms run is one, and a record keeps both runs and refuses one
       without the verdict).
   * - DR38
     - .ci/run signs off one configuration, and the signoff command judges
       every listed cell at every corner of it, so adding the slow corners to
       signoff/stdcell.toml would build the whole sample there, 2060 to
       3090 s more and 66 to 83 minutes in all. A configuration that includes
       only a family's limits file gets no lock, because those limits are its
       own.
     - high
     - signoff/stdcell_corners.toml lists sg13g2_inv_1 only and includes the
       locked tt limits and the limits file of slow_1p08V_125C, the slow
       corner of the 1.2 V family (the reduced-supply family adds its own).
       ``make corners-ci`` builds inv_1 at tt and at that corner and runs its
       kit comparison and replay there, and .ci/run runs both configurations
       and fails when either fails. The limits files of the further corners
       are copies of the shared ones, the project's own until they enter the
       shared lock. The release cells at every corner are signed off by
       signoff/stdcell_1p2V_release.toml and signoff/stdcell_1p5V_release.toml
       outside CI.
     - CI stage times per configuration. A clean clone of ec87de5 on two
       pinned cores took 28 s for ``make corners-ci`` and 2 s for the sign-off
       of signoff/stdcell_corners.toml (SIGNOFF PASS), against 576 s for
       signoff/stdcell.toml with its planted faults, and 2541 s in all.
   * - DR42
     - Following the signoff command's load convention on three-state outputs
       (index_2 as the external capacitor) made the library wrong for its
       real reader. OpenSTA adds the pin's own capacitance to the net load, so
       it was pessimistic by 10.5 to 19.3 ps at 0.0966 ns and 10 fF and by
       169.4 ps at the slow enable rise of einvn_8, and the timed path through
       ebufn_2 and einvn_8 reached +9.37% of the 10% bound at tt. The design
       had been weakened to suit the command.
     - high
     - index_2 of every table of a three-state output is the total load, as
       OpenSTA and the kit take it. The transient applies index_2 less the
       pin's written capacitance of the table's edge, so each table starts at
       that capacitance and max_capacitance is a total load too. The replay,
       the disable replay and the kit comparison read the tables so, and the
       Liberty writer and the replay refuse an index below the capacitance.
       The signoff command applies index_2 as an external capacitor, so its
       arcs items on those outputs stand in signoff/pending with a reason
       that starts with 'tool:'.
     - tests/characterise_tristate_test.cpp (one enable delay of ebufn_2 at
       a total of 10 fF against a deck written apart with 10 fF less Z's fall
       capacitance, within 1%; each edge's index holds its own capacitance);
       tests/liberty_load_test.cpp and tests/liberty_write_test.cpp (an index
       just below the capacitance is refused with a message);
       tests/checks_disable_replay_test.cpp and tests/checks_kit_test.cpp;
       the offset check, now a gate at 5% or 2 ps in ``make test`` and CI
       (tests/checks_offset_test.cpp). In the release run with the sources
       of 3ddef4d, the offset is within 3.5 ps and 0.20 of its bound, against
       +169.4 ps before, and the timed paths are +1.67% and +1.76% (eight
       cells) against +9.37% and +7.55%. The pFET-length fault on ebufn_2 is
       caught by the offset check.

   * - DR43
     - Straight-ramp tables: OpenSTA 11% slow into nor4_2 D pins, 20% fast
       on chains.
     - high
     - Driver-waveform tables; inputs weigh charge to threshold four to one;
       chains paired with loaded twins at 20%.
     - ``make gate-loads`` at tt: short paths -4.13% to +9.20%.

   * - DR44
     - A stop met on a transient's last step stopped the next point at time
       zero; mux4_1 lost at slow_1p35V_125C.
     - high
     - Each point ends with a drain transient that takes a pending stop.
     - ArcBench.StopMetOnTheLastStepLeavesTheNextPointWhole; ``make
       last-step-case``.
