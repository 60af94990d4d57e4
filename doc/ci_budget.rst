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
runs of abe0261, 0df2565, dc51672, 1ce1066, b75848b, e880ad3 and 853cbc0 also had the copy. The times are listed in the
following table.

==========  ==============================================  ===========  ===========  ===========
Commit      Contents                                        Cells        Wall time    CPU time
==========  ==============================================  ===========  ===========  ===========
ab80489     mos row, rings, pair, mirror, gate, arrays      22           2 min 37 s   3 min 43 s
70857a8     the same, with the bench arithmetic tests       22           2 min 43 s   3 min 44 s
abe0261     the same with three more gates, gm/ID tables,   25           25 min 40 s  48 min 23 s
            OTA sizing check
0df2565     the same with the OTA configuration (openloop   25 and ota   24 min 58 s  46 min 44 s
            and start-up benches on the schematic)
dc51672     the same with the loop and stand-in benches     25 and ota   30 min 50 s  58 min 9 s
            and the resized CMFB
1ce1066     the same with the sizing tests of the CMFB      25 and ota   28 min 9 s   52 min 54 s
            keys and the review's documents
b75848b     the same with the control logic, the MDAC       25, ota and  23 min 28 s  43 min 22 s
            pair, the settle and modes benches and the      mdac_pair
            phase-swap and extra-branch faults
e880ad3     the same with the cmfb, noise and mc benches    25, ota and  26 min 37 s  49 min 53 s
            (40 samples) and the gm/ID tables of the        mdac_pair
            corners and lengths that the sizing reads
853cbc0     the same with the start-up and stand-in         25, ota and  31 min 13 s  58 min 22 s
            readers, the sink-share and common-mode rows    mdac_pair
            and the window checks of the settle and mc
            readers
==========  ==============================================  ===========  ===========  ===========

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

The run of b75848b is the first with the MDAC pair under the control logic. Its parts are
listed in the following table, from the times of the files that each step wrote and from
what ``signoff run`` printed. The machine carried three other simulation jobs on its other
cores during the run.

=========================================================  ==========
Step                                                       Time
=========================================================  ==========
install, Verilator model and build of the 25 cells         33 s
gm/ID tables (108 ngspice runs)                            9 min 32 s
sizing check at 14 corners                                 38 s
unit tests (637)                                           49 s
primitives sign-off                                        about 50 s
OTA spec check (openloop, loop, settle and modes at 14     5 min 18 s
corners, start-up at two, stand-in at one)
OTA faults (phase swap, extra branch halved twice)         5 min 46 s
=========================================================  ==========

In that run the settle deck took 16.3 to 18.8 s of wall time a corner, two at a time on the
2 cores, and 243 s for the 14 corners. The modes deck took 91 s for the 14 corners. The
tables took 9 min 32 s against 21 min 14 s in the run of abe0261 with the same code, so
most of that earlier time was the load of other jobs. The largest process held 4.9 GB.

The run of e880ad3 holds every bench of the specification table. The gm/ID tables (72
ngspice runs) took about 5 min 6 s, the 837 unit tests 42 s, the OTA spec check 13 min 22 s
and the OTA faults 5 min 37 s. Other simulation jobs ran on the other six cores
beside it, among them ``make mc`` with five processes for its first eight minutes. The largest process
held 3.5 GB. The cmfb bench takes about 32 s of CPU time a corner and the mc bench 10 to
16 s a sample (``doc/cmfb_bench.rst``, ``doc/mc_bench.rst``).

The run of 853cbc0 took 15 min 12 s for the OTA spec check, which now holds the start-up
and stand-in readers and the three new own rows, and 7 min for the OTA faults. It ran on
cores 2 and 3 while a CI run of f162e5d held cores 0 and 1 for its first 15 minutes, and
that run took 30 min 42 s. The whole run stays inside the 60 minutes with about 29 minutes
to spare.
