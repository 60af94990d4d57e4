..
   ============================================================================
   ci_budget.rst  Measured time of the CI run
   ============================================================================

=========
CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. A whole run of ``.ci/run`` is timed on
2 cores whenever a bench or fault is added, and the figure is kept here with the run that made
it.

1. Whole runs
=============

Each run below was a fresh clone of main with an empty HOME, started as ``taskset -c 0,1 bash
.ci/run`` on the session's machine. The run of 70857a8 had a copy of the shared folder beside the
clone, as CI has, and the run of ab80489 had none, so its lock check had nothing to compare. The
times are listed in the following table.

==========  ==============================================  ===========  ==========  =========
Commit      Contents                                        Cells        Wall time   CPU time
==========  ==============================================  ===========  ==========  =========
ab80489     mos row, rings, pair, mirror, gate, arrays      22           2 min 37 s  3 min 43 s
70857a8     the same, with the bench arithmetic tests       22           2 min 43 s  3 min 44 s
==========  ==============================================  ===========  ==========  =========

2. Parts of the last run
========================

The check times that ``signoff run signoff/primitives.toml`` printed in the run of 70857a8 are
listed in the following table. The checks overlap, so they do not add up to the wall time.

=======================================  ==========
Step                                     Time
=======================================  ==========
unit tests (294)                         59 s
drc                                      28 s
lvs and pex                              15 s
spec (four benches, 30-sample runs)      61 s
faults (three, each rebuilt)             13 s
=======================================  ==========

The OTA and MDAC pair benches, the Monte Carlo run and the block faults are not built yet, and
the plan gives them about 75 of its 95 CPU minutes.
