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

======================  =====================  ====  ======  ===================================
Family                  Unit                   L um  Unit    Sizing rule
                                                     current
======================  =====================  ====  ======  ===================================
NMOS unit               2 fingers of 5 um      1     5 uA    fewest fingers keeping 60 mV of
                                                             VDS - VDSAT at vrefn, every corner
PMOS unit               2 fingers of 8 um      0.5   5 uA    least width keeping 60 mV at
                                                             VDD - vrefp less the switch drop
Booster sink unit       1 finger of 5 um       2     2.5 uA  fixed
Input pairs             fingers of 5 um        0.13  --      1.35 uA/um at the tail current
NMOS cascodes           fingers of 5 um        1     --      2 uA/um at the stage-1 current
PMOS cascodes           fingers of 5 um        0.3   --      1 uA/um, body tied to source
Mode switches           fingers of 2 um        0.13  --      fewest fingers for a 6 mV drop
======================  =====================  ====  ======  ===================================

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
fixed loads, each side                 15 + 13 PMOS units           72 uA + 62 uA
CMFB load, each side                   11 PMOS units                56 uA, 51 uA in stage 2
input pair 1, each side                16 fingers of 5 um, 0.13 um  105 uA
input pair 2, each side                11 fingers of 5 um, 0.13 um  70 uA
NMOS cascodes, each side               20 fingers of 5 um, 1 um     190 uA, 123 uA in stage 2
PMOS cascodes, each side               39 fingers of 5 um, 0.3 um   190 uA, 123 uA in stage 2
mode switches (2 um fingers)           74, 37, 13 and 23 fingers    --
CMFB sense and refresh capacitors      50 fF and 12.5 fF            --
booster compensation (n and p)         225 fF and 235 fF            --
=====================================  ===========================  ======================

The stage-1 tail is 210 uA and the stage-2 tail 140 uA. With the boosters, the bias and
the CMFB load, the OTA draws 827 uA in stage-1 mode and 622 uA in stage-2 mode at ``tt``,
and at most 886 and 663 uA (``ff_hot_hi``). Stage 2 sets the permanent tail. Stage 1
alone would settle with about 10 extra units, but the boosters and the bias draw about
237 uA in both modes, so the current ratio binds and raises the extra branch to 14 units.
The ratio is 0.749 to 0.759 over the corners.

3. Predictions at the Corners
=============================

The targets of the sizing and the worst prediction over the 14 corners and both modes are
given in the following table. All 238 checks of ``python3 -m andlay.sizing.ota`` are met.

=========================================  ==========  ==============================
Target                                     Limit       Worst prediction
=========================================  ==========  ==============================
DC gain, balanced                          >= 78 dB    94.1 dB, ``ff_hot_lo``, stage 2
DC gain, outputs at VCMO +- 0.2 V          >= 78 dB    81.8 dB, ``ss_hot_lo``, stage 1
booster DC gain                            >= 50 dB    52.8 dB, ``ff_hot_lo``, stage 2
folding sink over tail                     >= 1.25     1.28, ``ss_cold_hi``, stage 2
VDS - VDSAT at the balanced point          >= 50 mV    51 mV, ``ss_hot_lo``, stage 1
clamp conductance share                    <= 10%      2.3%, ``ff_hot_lo``, stage 1
settling to 0.1%, stage 1                  <= 40.2 ns  36.4 ns, ``ff_hot_lo``
settling to 0.1%, stage 2                  <= 40.2 ns  38.8 ns, ``ff_hot_lo``
stage-2 over stage-1 supply current        <= 0.8      0.759, ``ss_cold_lo``
=========================================  ==========  ==============================

Stage 1 settles with 24% margin on the 45 ns window at its worst corner and stage 2 with
16%. Stage 1 therefore has more margin than the 10 to 15% of the plan, because of the
current ratio (section 2). Stage 2 has one point more than 15%, because the tail moves in
pairs of units and 26 units settle in 40.6 ns, past 40.2 ns.

The booster outputs sit at the cascode gate voltages of the table's ``gcn`` and ``gcp``
columns, with each clamp drawing at most 2.3% of the booster output conductance. The sizing
checks the clamp by that share, since a clamp that conducts lowers the booster gain.

The headroom at the output extremes is reported and not held: with both outputs at
VCMO - 0.2 V the NMOS cascodes go down to -76 mV (``ss_hot_lo``) and with both at
VCMO + 0.2 V the PMOS cascodes to -31 mV, so they sit in triode there at the hot corners, as
the plan expected. The gain there stays at 81.8 dB or more, and that gain is what the
targets hold. The table "Device margins" below gives each device's least margin at the three
points. The generated tables follow.

.. include:: sizing_corners.rst

4. Comparison With a Transistor-Level Probe
===========================================

``python3 -m andlay.sizing.probe`` runs the netlist ``cells/ota/ota.spice`` with the
committed sizes in ngspice at each corner, one thread a run. The bias, the boosters and the
CMFB capacitors are the transistors and capacitors of the netlist. An AC analysis gives the
open-loop gain, its unity-gain frequency and the booster gains, with the common-mode loop
closed by a stand-in of gain 20 on ``vcmfb``, and with the stage load on each output. A
transient of the stage in its capacitor network, with a proportional-integral stand-in on
``vcmfb``, gives the steepest slope of the differential output in the first 20 ns, halved
for each output, and the error of the 0.4 V single-ended step at 25, 30, 35, 40 and 45 ns.
The settling time is read where the error last crosses 0.1% between those instants. The
stand-ins, the summing-node capacitors and the load capacitors are ideal elements of the
probe and not of the block.

The following table puts the model (first figure) beside the probe (second figure) at
every corner. The booster column gives the lower of the two boosters. The model gives the
gain-bandwidth gm / (2 pi CL), the probe the frequency where the gain crosses 0 dB. The
slew column gives the slew rate of each output. The last column is the magnitude of the
probe's step error at 45 ns, and a settling time under 25 ns is shown as <25.

==========  ====  =============  =============  ===========  =============  =========  =========  ===========  =============
Corner      Mode  Gain dB        +-0.2 V dB     Boosters dB  GBW / UGF MHz  Supply uA  Slew V/us  Settle ns    Probe error %
==========  ====  =============  =============  ===========  =============  =========  =========  ===========  =============
tt          1     97.7 / 96.0    96.8 / 95.0    55.3 / 53.6  188 / 125      827 / 866  53 / 45    31.8 / 26.5  0.0000
tt          2     97.8 / 96.0    97.2 / 95.5    55.2 / 53.5  177 / 127      622 / 653  51 / 44    33.8 / 27.9  0.0009
tt_cold_lo  1     99.6 / 97.8    98.1 / 96.3    57.0 / 54.7  218 / 146      785 / 813  52 / 47    28.0 / <25   0.0005
tt_cold_lo  2     99.9 / 98.1    99.1 / 97.2    56.9 / 54.7  204 / 147      593 / 618  50 / 46    29.9 / 25.4  0.0003
tt_cold_hi  1     101.4 / 99.6   101.0 / 99.2   57.4 / 55.5  223 / 148      801 / 839  53 / 50    27.2 / <25   0.0003
tt_cold_hi  2     101.6 / 99.8   101.3 / 99.5   57.2 / 55.3  211 / 151      602 / 633  51 / 49    28.9 / <25   0.0001
tt_hot_lo   1     94.5 / 92.7    83.8 / 81.2    53.2 / 51.8  165 / 109      850 / 890  53 / 39    35.8 / 36.1  0.0302
tt_hot_lo   2     94.4 / 92.6    86.7 / 84.4    53.1 / 51.7  154 / 110      640 / 671  51 / 39    38.3 / 34.9  0.0157
tt_hot_hi   1     96.2 / 94.4    95.4 / 93.6    54.0 / 52.6  168 / 112      862 / 912  54 / 43    34.9 / 28.8  0.0038
tt_hot_hi   2     96.0 / 94.3    95.5 / 93.8    53.7 / 52.3  159 / 114      647 / 684  52 / 43    37.1 / 30.1  0.0040
ss_cold_lo  1     100.1 / 98.3   98.2 / 96.4    57.4 / 54.7  228 / 153      757 / 780  51 / 47    26.8 / <25   0.0003
ss_cold_lo  2     100.4 / 98.5   99.3 / 97.5    57.3 / 54.7  212 / 154      575 / 597  49 / 46    28.8 / <25   0.0002
ss_cold_hi  1     102.0 / 100.2  101.6 / 99.8   57.9 / 55.5  231 / 154      774 / 807  53 / 49    26.3 / <25   0.0002
ss_cold_hi  2     102.2 / 100.4  101.9 / 100.1  57.7 / 55.4  218 / 156      585 / 612  51 / 49    27.9 / <25   0.0001
ss_hot_lo   1     94.7 / 92.9    81.8 / 79.5    53.1 / 51.7  169 / 112      827 / 860  52 / 39    34.8 / 38.1  0.0451
ss_hot_lo   2     94.7 / 92.9    84.9 / 82.8    53.2 / 51.8  157 / 113      624 / 652  50 / 39    37.4 / 36.1  0.0222
ss_hot_hi   1     96.6 / 94.8    95.7 / 93.9    54.2 / 52.7  172 / 114      840 / 884  53 / 43    34.1 / 28.9  0.0031
ss_hot_hi   2     96.4 / 94.7    95.9 / 94.2    54.0 / 52.6  161 / 116      632 / 666  51 / 42    36.3 / 30.0  0.0032
ff_cold_lo  1     99.3 / 97.4    98.1 / 96.2    56.7 / 54.7  212 / 141      811 / 844  52 / 48    28.8 / <25   0.0005
ff_cold_lo  2     99.6 / 97.8    98.9 / 97.0    56.5 / 54.5  199 / 143      610 / 638  50 / 47    30.7 / 25.9  0.0004
ff_cold_hi  1     100.9 / 99.1   100.5 / 98.7   57.0 / 55.2  218 / 145      827 / 870  54 / 51    27.9 / <25   0.0001
ff_cold_hi  2     101.2 / 99.4   100.9 / 99.1   56.7 / 55.0  207 / 148      619 / 653  52 / 50    29.5 / <25   0.0001
ff_hot_lo   1     94.2 / 92.1    85.3 / 82.1    53.1 / 51.4  163 / 107      874 / 919  53 / 40    36.4 / 34.6  0.0201
ff_hot_lo   2     94.1 / 92.1    88.0 / 85.4    52.8 / 51.1  153 / 109      656 / 690  51 / 40    38.8 / 34.0  0.0120
ff_hot_hi   1     95.9 / 93.9    95.2 / 93.2    53.7 / 51.9  167 / 110      886 / 941  55 / 44    35.4 / 28.4  0.0031
ff_hot_hi   2     95.6 / 93.7    95.1 / 93.2    53.3 / 51.7  157 / 112      663 / 703  53 / 43    37.6 / 29.8  0.0036
ss_1v08     1     97.1 / 95.3    89.7 / 87.9    55.1 / 53.1  192 / 129      795 / 823  52 / 43    31.1 / 28.0  0.0004
ss_1v08     2     97.2 / 95.4    92.4 / 90.6    55.1 / 53.1  179 / 130      602 / 626  50 / 43    33.4 / 29.2  0.0018
==========  ====  =============  =============  ===========  =============  =========  =========  ===========  =============

The model reads the gain 1.7 to 2.1 dB higher than the probe, the gain at the output
extremes 1.7 to 3.1 dB higher and the boosters 1.4 to 2.7 dB higher. The booster devices
include narrow fingers (such as the 0.15 um clamps and the 2 um NMOS mirror cascode of the
PMOS-side booster), which the 5 um tables do not describe well. The probe draws 3% to 6%
more supply current. Every target still holds in the probe: the lowest gain at the
extremes is 79.5 dB (``ss_hot_lo``, stage 1) and the lowest booster gain 51.1 dB.

The unity-gain frequency is 107 to 156 MHz, about two thirds of the model's
gain-bandwidth. An AC run of the probe's open-loop deck at ``tt`` in stage 1, with the gain
printed at 1, 10, 50 and 100 MHz (not kept), showed the gain falling as gm / (2 pi 1.87 pF)
up to 50 MHz, or 184 MHz extrapolated against the model's 188 MHz, and a phase of -118
degrees at 100 MHz. Further poles near the fold nodes and the boosters therefore pull the
crossing down. The closed loops cross near beta times the gain-bandwidth, about 40 MHz,
below that region.

The probe settles between 21% faster and 10% slower than the model. It is slower only at
``ss_hot_lo`` and ``tt_hot_lo`` in stage 1 (38.1 and 36.1 ns against 34.8 and 35.8 ns),
where the error keeps a slow tail after 30 ns, and faster at every other corner. The
steepest output slope is 39 to 51 V/us, 4% to 26% below the model's half tail current over
Ceff. The probe does not show why; an input pair that is not fully steered would give such
a figure. The model therefore counts slewing on the short side, and the slow corners are held by the doublet
allowance. The worst probe settling is 38.1 ns in stage 1 and 36.1 ns in stage 2, both at
``ss_hot_lo``, and the largest error at 45 ns is 0.045%. The doublet allowance of 15% in the
design targets was set from an earlier probe run of these sizes, so that the model covers
the hot corners.

5. Extra Branch Halved
======================

The planted fault of the plan halves the reference device of the extra branch, so every
increment of the tail, sinks and loads halves. The model puts the stage-1 tail at 164 to
182 uA and the settling time at 30.1 to 42.2 ns (table "Extra branch halved" above), so
stage 1 still settles to 0.1% within the 45 ns window at every corner. The probe of the
same fault (``bias_xref`` of one 5 um finger, at ``tt``, ``tt_hot_lo``, ``ss_hot_lo``,
``ff_hot_lo``, ``ff_hot_hi`` and ``ss_1v08``) gave a worst settling time of 40.5 ns and an
error of 0.055% at 45 ns, both at ``ss_hot_lo``. The fault is therefore predicted not to
fail ``settling_stage1``, and that entry stays a listed miss (``signoff/pending``).

The halved branch also lowers the stage-1 supply current by about 100 uA while stage 2 keeps
its own, so the current ratio rises to 0.850 to 0.860 in the model and 0.846 to 0.858 in the
probe, above the 0.8 of ``current_ratio``. That row is predicted to catch the fault. The
design is not made weaker to catch it on settling: the extra current comes from the current
ratio, not from a margin chosen here.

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
table. They were printed by a one-off script making the same comparison at the commit of
this note, since the test asserts them without printing.

==============================  ==============  ==============  ==============
Device                          gm              gds             ID
==============================  ==============  ==============  ==============
``core_ncas``, 100 um / 1 um    +0.04%          +0.04%          +0.15%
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
- The doublet allowance is a fixed 15%, taken from the probe at the sizes of this release.
  A resized booster needs the probe again.
- The CMFB in the probe and in the AC benches is a stand-in. The switched-capacitor CMFB
  is simulated in the cmfb bench of a later issue.
- The comparator input of the load is an assumption (``doc/load_sizing.rst``).

8. Runs
=======

The model figures of sections 2, 3 and 5 come from ``python3 -m andlay.sizing.ota --jobs 3
--check cells/ota/sizes.spice --doc doc/sizing_corners.rst`` at the commit of this note. The
sizes were found by ``make sizing`` at commit aae136a, and the same search at the commit of
this note, on its tables, gave the same sizes. The probe figures of section 4 come from
``python3 -m andlay.sizing.probe --jobs 4 --corners`` with the 14 corners at the commit of
this note. Its figures other than the slope equal those of the same run at commit aae136a,
which had no slope. The faulted probe of section 5 ran at commit aae136a at six corners,
with ``--sizes`` on a copy of the sizes with ``bias_xref`` halved; its netlist and sizes are
those of this note.
