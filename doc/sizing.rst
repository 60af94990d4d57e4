..
   ============================================================================
   sizing.rst  Sizes of the shared OTA and their corner predictions
   ============================================================================

=================
Sizing of the OTA
=================

1. Design
=========

Every device of the shared OTA takes its size from the gm/ID tables of
``doc/gmid_tables.rst``. The netlist is ``cells/ota/ota.spice``. It reads its widths,
lengths and finger counts from ``cells/ota/sizes.spice``, which
``python3 -m andlay.sizing.ota`` writes from the design choices of
``cells/ota/design.toml`` and the stage loads of ``doc/load_sizing.rst``. The layout of a
later release reads the same file.

The bias currents are built from two unit devices. Every NMOS sink, master and generator
is a whole number of NMOS units, and every PMOS tail, load and source a whole number of
PMOS units, so that each ratio of the OTA is a ratio of unit counts. The units and the
fixed lengths are listed in the following table.

======================  =====================  ====  =======  ===================================
Family                  Unit                   L um  Unit     Sizing rule
                                                     current
======================  =====================  ====  =======  ===================================
NMOS unit               2 fingers of 5 um      1     5 uA     fewest fingers keeping 60 mV of
                                                              VDS - VDSAT at vrefn, every corner
PMOS unit               2 fingers of 8 um      0.5   5 uA     least width keeping 60 mV at
                                                              VDD - vrefp less the switch drop
Booster sink unit       1 finger of 5 um       2     2.5 uA   fixed
Input pairs             fingers of 5 um        0.13  --       1.35 uA/um at the tail current
NMOS cascodes           fingers of 5 um        1     --       2 uA/um at the stage-1 current
PMOS cascodes           fingers of 5 um        0.3   --       1 uA/um, body tied to source
Mode switches           fingers of 2 um        0.13  --       fewest fingers for a 6 mV drop
======================  =====================  ====  =======  ===================================

The unit guard of 60 mV is the 50 mV margin of the targets with 10 mV added for the
mirror's own VDS error. The input pairs are short because the feedback factor binds: a
pair of L = 0.13 um holds Cin near 100 fF in stage 1, while L = 0.3 um of the same width
would add about 100 fF, lower beta from 0.222 to 0.203 and lower gm by 21% at ``tt``.

1.1 The model
-------------

``andlay.sizing.ota`` solves the bias, the reference generators, the four boosters and the
core at each corner from the tables, by fixed-point iteration of each node voltage, with
every device at its own VGS, VDS and VSB. The core is solved at the balanced point (both
outputs at VDD / 2) and with both outputs at VDD / 2 + 0.2 V and at VDD / 2 - 0.2 V.
The output resistance is that of the boosted cascodes over the folding nodes, and the gain
at the extremes takes the smaller resistance of the two sides, because in a differential
swing one output is high while the other is low.

The closed loop of each stage is a two-pole loop. Beta is Cf / (Cf + Cs + Cp + Cin) with
the input-pair capacitance Cin, the effective load is CL + C(OTA) + Cf (1 - beta), and the
second pole is that of the NMOS folding node. The number of time constants for 0.1% comes
from the step response of that loop. The model adds 15% to the linear settling time for the
booster doublets (``doublet_allowance``), a figure taken from the transistor-level probe of
section 4. Each output slews at half the tail current over Ceff until the rest of its
0.4 V step is below the slew rate times the time constant, and settles linearly from there.

1.2 The search
--------------

The search takes the units first and then the currents. The permanent tail is the fewest
pairs of PMOS units that settle stage 2 within 45 ns / 1.12 = 40.2 ns at the worst of the
14 corners. The extra branch is the fewest pairs that settle stage 1 within the same time.
The two are searched again until neither moves, because the cascodes are sized from the
stage-1 current. The stage-2 over stage-1 supply current must then stay at or below 0.77,
which leaves 0.03 of the specification's 0.8 for the mode switches and mismatch. Where it
does not, the extra branch grows one pair of units at a time. Last, each mode switch is
given the fewest 2 um fingers whose on-state drop stays within 6 mV at every corner.

2. Sized Values
===============

The search gave the values in the following table (``build/sizing/report.json``), with
the currents of stage-1 mode at ``tt`` unless stated. The table "Sized devices" below lists
every device.

=====================================  ===========================  ======================
Quantity                               Value                        Current at ``tt``
=====================================  ===========================  ======================
permanent tail                         28 PMOS units, 448 um        140 uA
extra-branch tail                      14 PMOS units, 224 um        70 uA
folding sinks, each side               40 + 20 NMOS units           193 uA + 102 uA
fixed loads, each side                 15 + 14 PMOS units           72 uA + 67 uA
CMFB load, each side                   11 PMOS units, 0.2 um        51 uA in both modes
input pair 1, each side                16 fingers of 5 um, 0.13 um  105 uA
input pair 2, each side                11 fingers of 5 um, 0.13 um  70 uA
NMOS cascodes, each side               20 fingers of 5 um, 1 um     190 uA, 123 uA in stage 2
PMOS cascodes, each side               39 fingers of 5 um, 0.3 um   190 uA, 123 uA in stage 2
mode switches (2 um fingers)           74, 37, 13 and 24 fingers    --
CMFB sense and refresh capacitors      75 fF and 18.75 fF           --
booster compensation (n and p)         225 fF and 235 fF            --
=====================================  ===========================  ======================

The vcmfb devices (``core_cmfb``) and the vcm diode (``bias_cmdiode``) that replicates
them are 0.2 um long instead of the unit's 0.5 um, because the gate capacitance on vcmfb
works against the sense capacitors and the shorter devices carry the same current on less
gate (``doc/ota.rst``, section 7, design review case 32). The reference and mirror lines of
the extra branch (``bias_xref``, ``bias_xref_cas``, ``bias_xdiode``, ``bias_xmirror`` and
``bias_xndiode``) are four units instead of one, so that vbpx and vbnx recover faster from
the kick of the switched gates they drive at each mode change (same section and case). The
extra load has one unit more than the balance of the extra increments (``loadx_trim``),
because the extra sinks run above their diode and the CMFB device would otherwise take up
the difference at each mode change.

The stage-1 tail is 211 uA and the stage-2 tail 140 uA at ``tt``. With the boosters, the
bias and the CMFB load, the OTA draws 858 uA in stage-1 mode and 653 uA in stage-2 mode at
``tt``, and at most 917 and 694 uA (``ff_hot_hi``). Stage 2 sets the permanent tail. Stage 1
alone would settle with 10 extra units (39.9 ns at ``ff_hot_lo`` in the search), but the
boosters and the bias draw 268 uA in both modes at ``tt``, so the current ratio binds. It
reads 0.825 with 10 extra units and 0.796 with 12, both at ``ss_cold_lo``, and the extra
branch rises to 14 units. The ratio is 0.757 to 0.768 over the corners.

3. Predictions at the Corners
=============================

The targets of the sizing and the worst prediction over the 14 corners and both modes are
given in the following table. All 238 checks of ``python3 -m andlay.sizing.ota`` are met.

=========================================  ==========  ==============================
Target                                     Limit       Worst prediction
=========================================  ==========  ==============================
DC gain, balanced                          >= 78 dB    93.9 dB, ``ff_hot_lo``, stage 2
DC gain, outputs at VCMO +- 0.2 V          >= 78 dB    81.6 dB, ``ss_hot_lo``, stage 1
booster DC gain                            >= 50 dB    52.8 dB, ``ff_hot_lo``, stage 2
folding sink over tail                     >= 1.25     1.28, ``ss_cold_hi``, stage 2
VDS - VDSAT at the balanced point          >= 50 mV    51 mV, ``ss_hot_lo``, stage 1
clamp conductance share                    <= 10%      2.3%, ``ff_hot_lo``, stage 1
settling to 0.1%, stage 1                  <= 40.2 ns  37.0 ns, ``ff_hot_lo``
settling to 0.1%, stage 2                  <= 40.2 ns  39.8 ns, ``ff_hot_lo``
stage-2 over stage-1 supply current        <= 0.8      0.768, ``ss_cold_lo``
=========================================  ==========  ==============================

Stage 1 settles with 22% margin on the 45 ns window at its worst corner and stage 2 with
13%. Stage 1 therefore has more margin than the 10 to 15% of the plan, because of the
current ratio (section 2). Stage 2 lies inside that range. The tail moves in pairs of units,
and 26 units settled stage 2 in 41.7 ns with 10 extra units in the search, past 40.2 ns.

The booster outputs sit at the cascode gate voltages of the table's ``gcn`` and ``gcp``
columns, with each clamp drawing at most 2.3% of the booster output conductance. The sizing
checks the clamp by that share, since a clamp that conducts lowers the booster gain.

The headroom at the output extremes is reported and not held: with both outputs at
VCMO - 0.2 V the NMOS cascodes go down to -76 mV (``ss_hot_lo``) and with both at
VCMO + 0.2 V the PMOS cascodes to -31 mV, so they sit in triode there at the hot corners, as
the plan expected. The gain there stays at 81.6 dB or more, and that gain is what the
targets hold. The table "Device margins" below gives each device's least margin at the three
points. The generated tables follow.

.. include:: sizing_corners.rst

4. Comparison With a Transistor-Level Probe
===========================================

``python3 -m andlay.sizing.probe`` runs the netlist ``cells/ota/ota.spice`` with the
committed sizes in ngspice at each corner, one thread a run. The bias, the boosters and
the CMFB capacitors are the transistors and capacitors of the netlist. An AC analysis
gives the open-loop gain, its unity-gain frequency and the booster gains, with the
common-mode loop closed by a stand-in of gain 20 on ``vcmfb``, and with the stage load on
each output. A transient of the stage in its capacitor network, with a
proportional-integral stand-in on ``vcmfb``, gives the steepest slope of the differential
output in the first 20 ns, halved for each output, and the error of the 0.4 V single-ended
step at 25, 30, 35, 40 and 45 ns. The settling time is read where the error first falls to
0.1%, interpolated exponentially between those instants. The stand-ins, the summing-node
capacitors and the load capacitors are ideal elements of the probe and not of the block.

The following table puts the model (first figure) beside the probe (second figure) at
every corner. The booster column gives the lower of the two boosters. The model gives the
gain-bandwidth gm / (2 pi CL), the probe the frequency where the gain crosses 0 dB. The
slew column gives the slew rate of each output. The last column is the magnitude of the
probe's step error at 45 ns, and a settling time under 25 ns is shown as <25.

==========  ====  =============  =============  ===========  =============  =========  =========  ===========  =============
Corner      Mode  Gain dB        +-0.2 V dB     Boosters dB  GBW / UGF MHz  Supply uA  Slew V/us  Settle ns    Probe error %
==========  ====  =============  =============  ===========  =============  =========  =========  ===========  =============
tt          1     97.6 / 95.8    96.6 / 94.8    55.3 / 53.6  184 / 123      858 / 898  52 / 44    32.3 / 27.1  0.0007
tt          2     97.6 / 95.8    97.0 / 95.2    55.2 / 53.5  172 / 124      653 / 686  50 / 44    34.7 / 28.7  0.0014
tt_cold_lo  1     99.5 / 97.7    97.9 / 96.1    57.0 / 54.7  214 / 144      815 / 844  51 / 46    28.5 / <25   0.0003
tt_cold_lo  2     99.7 / 97.9    98.8 / 97.0    56.9 / 54.7  199 / 145      624 / 649  48 / 45    30.7 / 26.3  0.0004
tt_cold_hi  1     101.3 / 99.5   100.8 / 99.0   57.4 / 55.5  219 / 146      832 / 871  53 / 49    27.7 / <25   0.0001
tt_cold_hi  2     101.5 / 99.7   101.1 / 99.3   57.2 / 55.3  206 / 148      634 / 665  50 / 48    29.6 / <25   0.0002
tt_hot_lo   1     94.3 / 92.5    83.6 / 81.1    53.2 / 51.8  162 / 108      881 / 922  52 / 39    36.4 / 36.9  0.0297
tt_hot_lo   2     94.2 / 92.5    86.4 / 84.2    53.1 / 51.7  151 / 109      671 / 703  50 / 38    39.2 / 36.1  0.0196
tt_hot_hi   1     96.0 / 94.3    95.2 / 93.5    54.0 / 52.6  166 / 110      893 / 945  53 / 43    35.5 / 29.5  0.0037
tt_hot_hi   2     95.8 / 94.1    95.3 / 93.6    53.7 / 52.3  155 / 112      678 / 717  51 / 42    38.0 / 30.9  0.0044
ss_cold_lo  1     100.0 / 98.1   98.0 / 96.2    57.4 / 54.7  224 / 151      788 / 811  50 / 46    27.3 / <25   0.0003
ss_cold_lo  2     100.2 / 98.3   99.1 / 97.2    57.3 / 54.7  207 / 151      606 / 627  48 / 45    29.6 / 26.1  0.0003
ss_cold_hi  1     101.9 / 100.1  101.5 / 99.6   57.9 / 55.5  227 / 152      805 / 839  52 / 49    26.7 / <25   0.0001
ss_cold_hi  2     102.1 / 100.2  101.7 / 99.9   57.7 / 55.4  213 / 153      616 / 644  50 / 48    28.6 / <25   0.0001
ss_hot_lo   1     94.5 / 92.8    81.6 / 79.5    53.1 / 51.7  166 / 111      857 / 892  52 / 38    35.4 / 38.9  0.0467
ss_hot_lo   2     94.5 / 92.7    84.7 / 82.6    53.2 / 51.8  153 / 111      655 / 684  49 / 38    38.3 / 37.5  0.0287
ss_hot_hi   1     96.4 / 94.7    95.5 / 93.8    54.2 / 52.7  169 / 112      870 / 916  53 / 42    34.7 / 29.5  0.0025
ss_hot_hi   2     96.2 / 94.5    95.6 / 94.0    54.0 / 52.6  157 / 113      663 / 698  50 / 41    37.3 / 30.8  0.0033
ff_cold_lo  1     99.2 / 97.3    97.9 / 96.0    56.7 / 54.7  208 / 139      842 / 876  51 / 47    29.3 / <25   0.0002
ff_cold_lo  2     99.4 / 97.6    98.7 / 96.8    56.5 / 54.5  195 / 141      641 / 670  49 / 46    31.5 / 26.6  0.0005
ff_cold_hi  1     100.8 / 99.0   100.4 / 98.6   57.0 / 55.2  214 / 143      858 / 902  53 / 50    28.4 / <25   0.0000
ff_cold_hi  2     101.1 / 99.3   100.7 / 98.9   56.7 / 55.0  202 / 146      651 / 686  51 / 49    30.2 / <25   0.0002
ff_hot_lo   1     94.0 / 91.9    85.1 / 82.0    53.1 / 51.4  160 / 106      905 / 952  53 / 39    37.0 / 35.4  0.0192
ff_hot_lo   2     93.9 / 91.9    87.6 / 85.2    52.8 / 51.1  149 / 107      687 / 723  50 / 39    39.8 / 35.0  0.0147
ff_hot_hi   1     95.7 / 93.8    95.0 / 93.0    53.7 / 51.9  164 / 109      917 / 974  54 / 43    36.0 / 29.2  0.0036
ff_hot_hi   2     95.4 / 93.6    94.9 / 93.1    53.3 / 51.7  154 / 111      694 / 736  52 / 42    38.5 / 30.7  0.0045
ss_1v08     1     97.0 / 95.2    89.6 / 87.8    55.1 / 53.1  189 / 127      825 / 854  51 / 43    31.6 / 28.8  0.0013
ss_1v08     2     97.0 / 95.2    92.1 / 90.3    55.1 / 53.1  174 / 127      632 / 658  49 / 42    34.2 / 30.3  0.0028
==========  ====  =============  =============  ===========  =============  =========  =========  ===========  =============

The model reads the gain 1.7 to 2.1 dB higher than the probe, the gain at the output
extremes 1.6 to 3.0 dB higher and the boosters 1.4 to 2.7 dB higher. The booster devices
include narrow fingers (such as the 0.15 um clamps and the 2 um NMOS mirror cascode of the
PMOS-side booster), which the 5 um tables do not describe well. The probe draws 3% to 6%
more supply current. Every target still holds in the probe: the lowest gain at the
extremes is 79.5 dB (``ss_hot_lo``, stage 1) and the lowest booster gain 51.1 dB
(``ff_hot_lo``, stage 2).

The probe's current ratio is 0.756 to 0.774. It reads 0.7736 at ``ss_cold_lo`` and 0.7701
at ``ss_1v08``, above the design value of 0.77 that the search holds in the model, though
below the 0.8 limit of ``current_ratio``. The model reads 0.768 at ``ss_cold_lo``.

The unity-gain frequency is 106 to 153 MHz, 0.66 to 0.73 of the model's gain-bandwidth.
An AC run of the probe's open-loop deck at ``tt`` in stage 1, at the sizes before the CMFB
resizing, with the gain printed at 1, 10, 50 and 100 MHz (not kept), showed the gain falling
as gm / (2 pi 1.87 pF) up to 50 MHz, or 184 MHz extrapolated against the 188 MHz that the
model gave for those sizes, and a phase of -118 degrees at 100 MHz. That run was not
repeated at the present sizes. The openloop bench traced the lower crossing to the boosters'
own response above their unity-gain frequency: with the booster outputs frozen for the ac
analysis it read 171 MHz instead of 125 MHz (``doc/ota.rst``, section 5). The closed loops cross near beta times the gain-bandwidth, about
41 MHz at ``tt`` in stage 1, below that region.

Where the probe settles after 25 ns, it settles between 20% faster and 10% slower than the
model, and where it settles before 25 ns it is at least 6% faster. It is slower only at
``ss_hot_lo`` and ``tt_hot_lo`` in stage 1 (38.9 and 36.9 ns against 35.4 and 36.4 ns),
where the error keeps a slow tail after 30 ns, and faster at every other corner. The
steepest output slope is 38 to 50 V/us, 4% to 26% below the model's half tail current over
Ceff. The probe does not show why; an input pair that is not fully steered would give such
a figure. The model therefore counts slewing on the short side, and the slow corners are
held by the doublet allowance. The worst probe settling is 38.9 ns in stage 1 and 37.5 ns
in stage 2, both at ``ss_hot_lo``, within the 40.2 ns target, and the largest error at
45 ns is 0.047%. The doublet allowance of 15% in the design targets was set from a probe
run of the sizes before the CMFB resizing and was kept. The model is 3.5 ns optimistic at
``ss_hot_lo`` and 0.5 ns at ``tt_hot_lo``, both in stage 1, and covers every other corner.

5. Extra Branch Halved
======================

The planted fault of the plan halves the reference device of the extra branch, so every
increment of the tail, sinks and loads halves. The model puts the stage-1 tail at 164 to
182 uA and the settling time at 30.7 to 43.0 ns (table "Extra branch halved" above), so
stage 1 still settles to 0.1% within the 45 ns window at every corner. The probe of the
same fault (``bias_xref`` of four 5 um fingers, at ``tt``, ``tt_hot_lo``, ``ss_hot_lo``,
``ff_hot_lo``, ``ff_hot_hi`` and ``ss_1v08``) gave a worst settling time of 41.5 ns and an
error of 0.062% at 45 ns, both at ``ss_hot_lo``, so stage 1 also settles in the probe. The
fault is therefore predicted not to fail ``settling_stage1``, and that entry stays a
listed miss (``signoff/pending``).

The halved branch also lowers the stage-1 supply current by 110 to 128 uA in the model.
Stage 2 loses 20 to 21 uA, because the four-unit reference and mirror lines of the extra
branch draw in both modes and halve with the fault. The current ratio rises to 0.853 to
0.863 in the model and 0.849 to 0.861 in the probe, above the 0.8 of ``current_ratio``.
That row is predicted to catch the fault. The design is not made weaker to catch it on
settling: the extra current comes from the current ratio, not from a margin chosen here.

6. Tests
========

``tests/test_sizing.py`` holds the sizing's own tests. They give a case just past each
limit (a 49 mV margin, a sink of 1.24 times its tail, settling 0.01 ns past 40.2 ns, a
gain of 77.99 dB, a booster of 49.99 dB, a ratio of 0.801, a clamp share of 0.101), the
worst row and the worst corner with unequal values in both orders, a table point outside
the grid, and missing or garbled design, load and sizes files, which fail with an error.
The interpolation of the sizing is compared with pygmid's ``Lookup`` on the committed
fixture table, and missing or garbled tables are tested in ``tests/test_gmid.py``. The committed sizes and
corner tables are compared with what the generator gives for them.

The sizing's prediction of two sized devices is compared with an ngspice operating point
of the same device at ``tt``, at the bias of the balanced point in stage 1
(``test_sized_device_matches_ngspice``, limit 5%). The errors are given in the following
table. They were printed by a one-off script making the same comparison on the tree of
commit dc51672, since the test asserts them without printing.

==============================  ==============  ==============  ==============
Device                          gm              gds             ID
==============================  ==============  ==============  ==============
``core_ncas``, 100 um / 1 um    +0.02%          +0.02%          +0.09%
``core_load``, 240 um / 0.5 um  +1.98%          +1.92%          +2.27%
==============================  ==============  ==============  ==============

7. Limitations
==============

- The tables are of one finger of 5 um. A PMOS finger of 8 um reads about 2% high in gm
  and ID, and narrow fingers of either type differ more (``doc/gmid_tables.rst``). The
  NMOS devices of other finger widths (the 2 um mirror cascode of the PMOS-side booster,
  the 2 um sink switch, the 0.15 um clamp and the 0.5 um CMFB switch) are checked only by
  the probe.
- The drain capacitance of a table finger counts the junction of a lone finger, which
  overstates the drain capacitance of a shared-diffusion layout. The source junction of
  the NMOS cascode on the folding node is not counted, so the second pole reads high.
- The doublet allowance is a fixed 15%, taken from the probe at the sizes before the CMFB
  resizing. A resized booster needs the probe again.
- The CMFB in the probe and in the AC benches is a stand-in. The switched-capacitor CMFB
  runs in the start-up and stand-in benches (``doc/ota.rst``, section 7), and the cmfb
  bench is not written yet.
- The comparator input of the load is an assumption (``doc/load_sizing.rst``).

8. Runs
=======

The model figures of sections 2, 3 and 5 come from ``build/sizing/report.json`` and the
corner tables of ``python3 -m andlay.sizing.ota --jobs 6 --write cells/ota/sizes.spice --doc
doc/sizing_corners.rst`` at commit ec38bfb, which wrote the committed sizes. The figures of
the search in sections 2 and 3 (10 extra units, 26 tail units and the current ratio with 10
and 12 extra units) come from the log of ``python3 -m andlay.sizing.ota --jobs 3`` on the
tree of commit dc51672, whose design, loads and code are those of ec38bfb. That run gave
the same sizes, corner tables and report.

The probe figures of section 4 come from ``python3 -m andlay.sizing.probe --sizes
cells/ota/sizes.spice --corners`` with the 14 corners and ``--jobs 2``, on the tree of
commit ec38bfb. The faulted probe of section 5 is ``python3 -m andlay.sizing.probe --jobs 2
--corners tt,tt_hot_lo,ss_hot_lo,ff_hot_lo,ff_hot_hi,ss_1v08`` with ``--sizes`` on a copy of
the committed sizes with ``bias_xref`` at four fingers (20 um), on the tree of commit
dc51672, whose netlist and sizes are those of ec38bfb. The AC run at 1 to 100 MHz of
section 4 ran before the CMFB resizing, on the sizes of commit aae136a.
