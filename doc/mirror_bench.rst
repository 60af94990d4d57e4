..
   ==============================================================================
   mirror_bench.rst  Cascode mirror cell and its characterisation bench
   ==============================================================================

Cascode Mirror and Bench
========================

1. Design
---------

``CascodeMirror(kind, w, l, cascode_l, ratio, fingers)`` is a 1:N current
mirror in which the reference and the output device each sit under a cascode.
The mirror gate is tied to ``iref``, which is the drain of the reference cascode
(a low-voltage cascode), and ``vcas`` biases both cascodes. The reference has
``fingers`` fingers of width ``w`` and length ``l``, and the output has
``ratio`` times as many. The cascodes have the same finger width and count with
length ``cascode_l``.

The ports are listed in the following table.

========  =========================================================
Port      Function
========  =========================================================
``iref``  reference current input, mirror gate, reference cascode drain
``out``   output, drain of the output cascode
``vcas``  gate of both cascodes
``vss``   sources and body of an NMOS mirror (``vdd`` for PMOS)
========  =========================================================

The devices are placed in units of two fingers with the sources outside. The
mirror row holds the units in a palindromic order with the reference units
spread evenly, such as ``oorooooroo`` for two reference and eight output units,
so both devices share one centroid. The cascode row above it keeps the same
order. Neighbouring units of different devices have different cascode sources,
so a dummy gate on the rail is placed between them. Each row ends in one dummy
gate on the rail at each side, and one ring (ptap for NMOS, ntap for PMOS)
encloses both rows.

The intermediate nodes (``ref_mid`` and ``out_mid``) have Metal2 tracks under
each row and are joined by two Metal3 jumpers across the mirror row. The
mirror gate track and the ``iref`` track of the cascode row are adjacent and
are merged into one Metal2 strap. The mirror sources run straight down to the
ring in Metal1. The mirror row dummies cannot reach the ring past the cascode
row, so each is tied to its outer diffusion, which is on the rail. Every dummy
is a device of the schematic, so LVS also proves how it is tied.

The parameters are limited as listed in the following table. A parameter
outside its range raises ``ParameterError`` with the parameter's name.

=============  =========================================================
Parameter      Allowed
=============  =========================================================
``kind``       ``n`` (``sg13_lv_nmos``) or ``p`` (``sg13_lv_pmos``)
``w``          0.15 to 10 um a finger, a multiple of 0.01 um below 0.3 um
``l``          0.13 to 10 um
``cascode_l``  0.13 to 10 um
``ratio``      integer N from 1 to 16
``fingers``    even, at most 64 / (1 + N), a multiple of 4 when N is odd
=============  =========================================================

An odd count of reference units together with an odd count of output units has
no common centroid in one row, which is why ``fingers`` must be a multiple of 4
at an odd ratio.

2. Grid
-------

The grid ``tests/cases/mirror.toml`` holds the cells in the following table.

====================================  =========================================
Cell                                  Use
====================================  =========================================
``mirror_n_w5_l1_lc1_r4_f4``          OTA folding sink, 55 uA in, 220 uA out
``mirror_p_w4_l0p5_lc0p5_r2_f4``      PMOS load mirror
``mirror_n_w0p5_l0p13_lc0p13_r1_f4``  smallest 1:1 mirror
====================================  =========================================

All three pass drc and lvs in ``signoff run`` and the structure check.

3. Bench
--------

The bench ``benches/mirror.sp`` characterises ``mirror_n_w5_l1_lc1_r4_f4`` at
the planned sink current. The reference is an ideal 55 uA source. Before the
measurement the bench steps ``vcas`` until the folding node (``out_mid``, the
drain of the output mirror device) sits at 0.20 V, which is where the NMOS
booster holds it in the OTA. The output is held at VDD / 2, the output common
mode. The ratio error is read from one operating point and the output
resistance from an AC run at 1 Hz at the same point.

The bias is listed in the following table.

================  ===================  ==============================
Quantity          Node or source       Value
================  ===================  ==============================
Supply            ``vdd``              corner supply
Reference         ``iin`` into iref    55 uA
Cascode gate      ``vcas``             searched, ``out_mid`` = 0.20 V
Output            ``vout``             VDD / 2, AC 1 V
================  ===================  ==============================

The bench prints the figures in the following table.

=================  ====  ===================================================
Figure             Unit  Meaning
=================  ====  ===================================================
``ratio_err_pct``  %     output current over 4 times the reference, minus 1
``rout_mohm``      MOhm  small-signal resistance at ``out``
``iout_ua``        uA    output current
``vcas_v``         V     cascode gate found by the search
``fold_v``         V     ``out_mid`` after the search
``ref_mid_v``      V     drain of the reference mirror device
``iref_v``         V     mirror gate
=================  ====  ===================================================

The stretch rows ``mirror_ratio_error`` (at most 1 %) and
``mirror_output_resistance`` (at least 1 MOhm) judge the first two.

4. Results
----------

The figures were measured with ``signoff sim CONFIG mirror``, where CONFIG
included the locked specification and listed the three mirror cells, this
bench and ``parasitics = "rc"`` for the measured cell. The following table
gives them for the extracted netlist at the 14 corners of the locked
specification, with the ratio error and output resistance of the default
extraction without wiring resistance (``c``) for comparison.

==============  ==============  ==============  ===========  ===========  ==========  =============  ==========
Corner          Ratio error,    Ratio error,    Rout, rc     Rout, c      ``vcas_v``  ``ref_mid_v``  ``iref_v``
                rc (%)          c (%)           (MOhm)       (MOhm)       (V)         (V)            (V)
==============  ==============  ==============  ===========  ===========  ==========  =============  ==========
tt              0.499           0.637           0.202        0.205        0.578       0.190          0.362
tt_cold_lo      0.246           0.386           0.200        0.201        0.603       0.194          0.386
tt_cold_hi      0.502           0.641           0.227        0.228        0.599       0.190          0.386
tt_hot_lo       0.715           0.870           0.156        0.162        0.559       0.188          0.340
tt_hot_hi       1.046           1.196           0.178        0.185        0.554       0.184          0.340
ss_cold_lo      0.127           0.267           0.197        0.198        0.649       0.195          0.431
ss_cold_hi      0.385           0.525           0.224        0.225        0.645       0.192          0.432
ss_hot_lo       0.374           0.536           0.153        0.159        0.605       0.192          0.387
ss_hot_hi       0.721           0.879           0.174        0.181        0.600       0.188          0.387
ff_cold_lo      0.370           0.508           0.203        0.204        0.560       0.192          0.342
ff_cold_hi      0.620           0.758           0.231        0.232        0.555       0.188          0.342
ff_hot_lo       1.444           1.580           0.160        0.166        0.515       0.180          0.296
ff_hot_hi       1.745           1.877           0.183        0.190        0.510       0.177          0.297
ss_1v08         0.209           0.349           0.186        0.189        0.626       0.194          0.408
==============  ==============  ==============  ===========  ===========  ==========  =============  ==========

The ratio error row is met at 11 corners and missed at ``tt_hot_hi``,
``ff_hot_lo`` and ``ff_hot_hi``. The output resistance row is missed at every
corner, with 0.153 MOhm at ``ss_hot_lo`` as the lowest value. On the schematic
at ``tt`` the bench gives 0.637 % and 0.205 MOhm, the same as the extraction
without wiring resistance. The wiring lowers the ratio error by 0.13 to 0.16
points.

5. Why Both Rows Are Missed
---------------------------

A plain cascode gives about (gm/gds)\ :sub:`cas` (gm/gds)\ :sub:`mirror` / gm.
At ``tt`` the operating point of section 6 gives gm/gds = 25 for the cascode
and 19 for the mirror device, with gm = 2.8 mS at 220 uA, so the estimate is
0.17 MOhm, close to the bench. In the OTA the NMOS booster multiplies it by its
own gain of at least 40 dB. Schematic sweeps with longer devices (L up to 4 um)
and finger widths up to 10 um gave no more than 0.37 MOhm at ``tt`` with the
folding node at 0.20 V, because the longer devices leave the mirror device
close to the edge of saturation.

The ratio error has two parts. The output is about 0.24 V above ``iref`` at
``tt``, and with 0.2 MOhm at 220 uA that alone gives about 0.5 %. At the fast
hot corners the mirror gate falls to 0.30 V, which leaves the reference cascode
only about 0.12 V between ``iref`` and ``ref_mid``, and it leaves saturation.
Its source then falls below the folding node (0.177 V against 0.20 V at
``ff_hot_hi``), which adds about 1 % more output current. Narrower or longer
mirror devices raise the gate voltage but take margin from the mirror device
at 0.20 V. Eight sizings were tried in schematic sweeps over the 14 corners
(finger width 3 to 6 um, L 1 to 2 um, cascode L 0.5 to 2 um), and none brought
the worst ratio error below 1.5 %.

6. Hand Check
-------------

The output resistance at ``tt`` is compared with gm\ :sub:`cas` r\ :sub:`o,cas`
r\ :sub:`o,mirror` from an ngspice operating point of the schematic, taken at
the bias that the bench found (``vcas`` = 0.57742 V). The deck below was run as
``ngspice -b mirror_op.sp`` from the project root after ``make build``, with
``PDK_ROOT`` set.

.. code-block:: text

   mirror_op  hand check of the folding sink output resistance at tt
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .include build/spice/mirror_n_w5_l1_lc1_r4_f4.spice
   iin   0     iref  55u
   vcas  vcas  0     0.57742
   vout  out   0     dc 0.6 ac 1
   xdut  iref out vcas 0  mirror_n_w5_l1_lc1_r4_f4
   .control
   pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
   set num_threads=1
   op
   print v(xdut.out_mid)
   print @n.xdut.xout_cas.nsg13_lv_nmos[gm] @n.xdut.xout_cas.nsg13_lv_nmos[gmb] @n.xdut.xout_cas.nsg13_lv_nmos[gds]
   print @n.xdut.xout.nsg13_lv_nmos[gm] @n.xdut.xout.nsg13_lv_nmos[gds]
   .endc
   .end

The folding node came out at 0.2000 V. The operating point and the two
estimates are given in the following table.

=============================================  ======================
Quantity                                       Value
=============================================  ======================
gm of the output cascode                       2.8456 mS
gmb of the output cascode                      0.3280 mS
gds of the output cascode                      111.86 uS (8.940 kOhm)
gm of the output mirror device                 2.8214 mS
gds of the output mirror device                149.51 uS (6.689 kOhm)
gm r\ :sub:`o,cas` r\ :sub:`o,mirror`          0.1702 MOhm
With gmb, gds and r\ :sub:`o,mirror` added      0.2031 MOhm
Bench, schematic at ``tt``                     0.2054 MOhm
=============================================  ======================

The second estimate is (gm + gmb + gds) r\ :sub:`o,cas` r\ :sub:`o,mirror` +
r\ :sub:`o,mirror`. The simple product is 17 % below the bench, and the second
estimate is 1.1 % below. Either is tight enough to catch a factor of two, such
as a cascode that is shorted or a mirror device that is in triode. ``tests/test_mirror.py`` repeats this arithmetic on
the recorded numbers.
