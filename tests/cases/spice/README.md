# ngspice driver cases

The logs named `inv_1_*.txt` are real ngspice 45 output. make_logs.sh renders inv_1.sp with the kit's stdcell SPICE and loads of 5 fF and 20 fF, runs each variant below with the kit's `.spiceinit` and copies the log here. They end in `.txt` because the repository ignores `*.log`.

| log | deck change | expected verdict |
|---|---|---|
| inv_1_clean.txt | none | both points pass |
| inv_1_bad_measure.txt | a measure with an unreachable trigger in p2 | p2 fails |
| inv_1_bad_alterparam.txt | `alterparam cll=` in p2 | p2 fails, although it prints clean numbers at the old 5 fF load |
| inv_1_bad_section.txt | `mos_xx` instead of `mos_tt` | ngspice stops, every point fails |

The garbled variants (a value that is not a number, a missing marker or result line, a missing done line) are made by the tests from the clean log. echo_zero.txt is written by hand for the absolute floor that applies to a request of 0. random.sp prints one `sunif(0)` value, so two seeds in the `.spiceinit` must give two values and two cache keys.

mux4_stop_misreported.txt is a real ngspice 45 log of a replay session of mux4_1 S0 to X, copied from its run folder. In point e491 the transient ended by our own `stop when` is reported as "Too many iterations without convergence" instead of "pause requested"; the same edge without the stop gives the same delay to six digits.

inv_1_last_step_pending.txt and inv_1_last_step_drained.txt are real ngspice 45 logs of one session of two inv_1 arc points at tt (A rising, Y falling into 50 fF at 18.6 ps, 1 ps steps), copied from the run folder of ArcBench.StopMetOnTheLastStepLeavesTheNextPointWhole. The first point's window of 219.6 ps puts its stop condition on the last step of its transient. The pending log was made with the point template of a56f82e: ngspice kept the stop pending and stopped the second point's transient at time zero. The drained log was made with the drain at the end of each point, which takes that stop in the first point.
