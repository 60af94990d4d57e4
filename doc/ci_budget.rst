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
runs of abe0261, 0df2565, dc51672 and 1ce1066 also had the copy. The times are listed in the following table.

==========  ==============================================  ===========  ==========  =========
Commit      Contents                                        Cells        Wall time   CPU time
==========  ==============================================  ===========  ==========  =========
ab80489     mos row, rings, pair, mirror, gate, arrays      22           2 min 37 s  3 min 43 s
70857a8     the same, with the bench arithmetic tests       22           2 min 43 s  3 min 44 s
abe0261     the same with three more gates, gm/ID tables,   25           25 min 40 s 48 min 23 s
            OTA sizing check
0df2565     the same with the OTA configuration (openloop   25 and ota   24 min 58 s 46 min 44 s
            and start-up benches on the schematic)
dc51672     the same with the loop and stand-in benches     25 and ota   30 min 50 s 58 min 9 s
            and the resized CMFB
1ce1066     the same with the sizing tests of the CMFB      25 and ota   28 min 9 s  52 min 54 s
            keys and the review's documents
==========  ==============================================  ===========  ==========  =========

2. Parts of the runs
====================

The parts of the run of abe0261 are listed in the following table. The first three come from
the times of the files that each step wrote, and the check times from what ``signoff run
signoff/primitives.toml`` printed. The checks overlap, so they do not add up to their wall
time.

=======================================  ==========
Step                                     Time
=======================================  ==========
install and build of the 25 cells        35 s
gm/ID tables (108 ngspice runs)          21 min 14 s
sizing check at 14 corners               1 min 16 s
unit tests (436)                         74 s
drc                                      28 s
lvs and pex                              25 s
spec (four benches, 30-sample runs)      62 s
faults (three, each rebuilt)             19 s
=======================================  ==========

The run of 0df2565 took 2 min 37 s for the spec check of ``signoff/ota.toml`` (the openloop
bench at 14 corners with its reader, and the start-up bench at two corners) and 75 s for 484
unit tests. It ended 42 s sooner than the run of abe0261 although it did more. Both runs
shared the machine with other jobs on the remaining cores, so their wall times are not
comparable to within a minute. Its largest process held 4.6 GB (``/usr/bin/time -v``).

The run of dc51672 took 5 min 13 s for the spec check of ``signoff/ota.toml`` (openloop and
loop benches at 14 corners, start-up at two, stand-in at one) and 93 s for the 484 unit tests.
The machine carried more work beside it than in the earlier runs: the primitives spec check
took 84 s against 55 s, on the same benches. Its largest process held 4.9 GB.

The run of 1ce1066 took 5 min 6 s for the OTA spec check and 89 s for 490 unit tests, and
its largest process held 4.6 GB.

The tables take most of the run. The largest process held 4.9 GB, against the 24 GiB of a
CI machine. The loop, settle, modes, cmfb, noise and mc benches, the Monte Carlo run and the block faults
are not built yet, and the plan gives them about 75 CPU minutes, so on 2 cores the whole run would
reach about 63 minutes with the tables as they are. The tables or the benches must therefore
be made cheaper before the OTA benches land, for example by building only the lengths and
corners that the sizing reads.
