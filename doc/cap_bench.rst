..
   ==============================================================================
   cap_bench.rst  Ratio and unit mismatch bench of the MDAC capacitor arrays
   ==============================================================================

Capacitor Array Bench
=====================

1. Design
---------

The bench ``benches/cap.sp`` measures the two capacitor arrays of the MDACs.
Every bottom plate is driven alone with 1 V of AC at 1 MHz while all other nodes
are held by sources. The capacitance of a group is the imaginary part of the
current into its own side's top-plate source, divided by 2 pi f. This is the
charge that the group moves onto its summing node, so the wiring between the
group and that top plate is counted and the wiring to vss and to other bottom
plates is not. The top plates sit at half the supply, although the kit's
``cap_cmim`` has no voltage coefficient.

The arrays are grid points of ``tests/cases/caparray.toml`` and are listed in
the following table.

==========================================  ==========================  ====  =======  =========
Cell                                        Units a side                Live  Dummies  Area
==========================================  ==========================  ====  =======  =========
``caparray_u125_cfx2_cs1x2_cs2x2_cs3x2``    cf 2, cs1 2, cs2 2, cs3 2   16    20       11043 um2
``caparray_u125_cfx1_cs1x1_cs2x1_cs3x1``    cf 1, cs1 1, cs2 1, cs3 1   8     16       7400 um2
==========================================  ==========================  ====  =======  =========

2. Arrays
---------

A unit is the kit's ``cmim`` PCell, a 9.075 um square of 124.99 fF by the
model's area and perimeter terms. ``CapArray(unit, groups)`` takes the unit in
fF and the units of each group a side, and draws the same groups on side p and
side n. The unit may be 2.15 fF to 8000 fF, where 2.15 fF is a 1.145 um
square. The PCell's Wmin of 1.14 um gives 1.2996 um2, below the 1.3 um2 of
MIM.f. Up to eight groups are allowed, each of one unit or of an even number up
to 16 units a side. The ports are listed below.

========================  =========  ============================================
Port                      Layer      Function
========================  =========  ============================================
``cfp`` to ``cs3p``       Metal2     bottom plates of the side p groups
``cfn`` to ``cs3n``       Metal2     bottom plates of the side n groups
``topp``, ``topn``        TopMetal1  top plates of side p and side n
``vss``                   Metal1     ptap ring, shield and every dummy unit
========================  =========  ============================================

Units are placed in pairs that are mirrored through the centre of the array. A
group of an even count fills whole pairs on its own side, so its centroid is the
centre. A group of one unit pairs its p unit with its n unit. The stage-1 map is
given below, top row first, with ``d`` for a dummy.

====  ====  ====  ====  ====  ====
d     d     d     d     d     d
d     cs1n  cs1p  cfn   cfp   d
d     cs3n  cs3p  cs2n  cs2p  d
d     cs2p  cs2n  cs3p  cs3n  d
d     cfp   cfn   cs1p  cs1n  d
d     d     d     d     d     d
====  ====  ====  ====  ====  ====

Between each two rows, a Metal5 floor on vss carries one ``topp`` and one
``topn`` track on TopMetal1. The Metal3 tracks of the bottom plates run under the
floor, with a vss guard track at each edge of the bundle. A p unit reaches up to
its top-plate track and down to its group's track, and an n unit has the same
wiring turned by 180 degrees. The dummy units tie both plates outward onto the
Metal5 frame, which is stacked down to the ptap ring.

3. Figures
----------

The bench prints the following figures.

=================  ====  =========================================================
Figure             Unit  Meaning
=================  ====  =========================================================
``ratio_err_ppm``  ppm   stage 1, larger magnitude of Cs / (3 Cf) - 1 of the two sides
``ratio_p_ppm``    ppm   stage 1, Cs / (3 Cf) - 1 of side p, signed
``ratio_n_ppm``    ppm   stage 1, Cs / (3 Cf) - 1 of side n, signed
``unit_err_pct``   %     stage 2, ``cfp`` over the mean of its eight live units, minus one
``cf_ff``          fF    stage 1, Cf of side p
``cs_ff``          fF    stage 1, the three Cs of side p together
``unit_ff``        fF    stage 2, the ``cfp`` unit
``mean_ff``        fF    stage 2, mean of the eight live units
=================  ====  =========================================================

The stage-2 array is used for the unit figure because each of its groups is one
unit, so a single unit can be measured from its ports. The binding row
``cap_ratio_error`` limits ``ratio_err_ppm`` to 500 ppm at every corner, and the
stretch row ``cap_unit_sigma`` limits the sigma of ``unit_err_pct`` over 30 mismatch samples
at ``tt`` to 0.1 %.

4. Results
----------

The figures below were measured with ``signoff sim CONFIG cap``, where CONFIG was a
copy of ``signoff/primitives.toml`` that listed only the two array cells, on the
extracted netlists unless noted otherwise. The whole ``signoff run
signoff/primitives.toml`` that followed gave the same worst ratio error (13.2 ppm at
ff_cold_lo) and unit sigma (0.114 %). Under mismatch the ratio
column gives the sigma of each side.

============================  =======  =======================  ================  ==============
Run                           Samples  ``ratio_err_ppm``        ``unit_err_pct``  ``cf_ff``
============================  =======  =======================  ================  ==============
``tt``                        0        11.9 (p 0.13, n -11.9)   -0.017            251.68
All 14 corners                0        10.8 to 13.2             -0.015 to -0.019  226.9 to 276.4
``tt``                        30       sigma p 842, n 965       sigma 0.114       251.2 to 252.0
``tt``                        300      sigma p 915, n 956       sigma 0.0996      251.1 to 252.1
``tt``, schematic netlist     0        0                        0                 249.97
``tt``, schematic netlist     30       sigma p 903, n 948       sigma 0.080       249.6 to 250.4
``tt``, schematic netlist     300      sigma p 852, n 877       sigma 0.099       249.5 to 250.5
============================  =======  =======================  ================  ==============

The wiring adds 0.85 fF to every p unit and 0.89 fF to every n unit between its
bottom plate and its own top plate, within 0.005 fF from unit to unit of a side.
The difference between the sides does not enter the ratio of a side. With an
earlier layout that had no guard tracks, the outermost track of each bundle
took 0.02 fF a unit more from the top-plate track above it, and the extracted
netlist gave -160 ppm on side p.

The bench first kept each capacitance as a string variable, which rounds it to six
digits and moved the ratio by up to about 4 ppm. It now keeps them as vectors. The
tt row above was taken again after that change with ``signoff sim
signoff/primitives.toml cap --corner tt --samples 0``, which moved side p from 0 to
0.13 ppm. The other rows are from the earlier version.

5. Mismatch Estimate
--------------------

The kit's ``capacitors_mod_mismatch.lib`` scales each ``cap_cmim`` instance by
1 + (g - 1) / sqrt(w l), with g = agauss(1, 0.01, 1) and w, l in um. The
estimates that follow from it are listed below.

==================================================  ===================  ================
Quantity                                            Expression           Sigma
==================================================  ===================  ================
One 82.36 um2 unit                                  1 % / 9.075          0.110 %
One unit against the mean of eight (stage 2)        0.110 % x sqrt(7/8)  0.103 %
Cs / (3 Cf), Cf of 2 units and Cs of 6 (stage 1)    0.110 % x sqrt(2/3)  0.090 %
==================================================  ===================  ================

The 300-sample ratio sigmas of 915 ppm (side p) and 956 ppm (side n) agree
with the last line. The row ``cap_unit_sigma`` asks for 0.1 %, which is about
the kit's own figure for a 125 fF unit, so a run of 30 samples can fall on
either side. The expected sigma reaches 0.1 % with a side of 9.36 um (133 fF).
