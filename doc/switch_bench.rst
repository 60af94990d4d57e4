..
   ==============================================================================
   switch_bench.rst  On-resistance bench of the transmission gate
   ==============================================================================

Switch On-Resistance Bench
==========================

1. Design
---------

The bench ``benches/switch.sp`` measures the on-resistance of
``tgate_lv_w33_r2_l0p13_fn4_fp8``, the stage-2 sampling gate and the largest
cell of the ``tgate`` grid. The cell holds a 33 um ``sg13_lv_nmos`` in 4 fingers
and a 66 um ``sg13_lv_pmos`` in 8 fingers, both at L = 0.13 um with 8.25 um
fingers. Both devices are switched on, and ``a`` and ``b`` are held 1 mV apart
around the signal voltage. A DC sweep moves the signal from 0.3 V to 0.9 V in
5 mV steps, and the on-resistance at each step is 1 mV divided by the current
into ``b``.

The bias is listed in the following table.

=====================  ====================  ==========================
Quantity               Node or source        Value
=====================  ====================  ==========================
Supply and PMOS body   ``vdd``               corner supply
NMOS gate              ``en``                corner supply
PMOS gate              ``en_b``              0 V
NMOS body              ``vss``               0 V
Signal                 ``vsig`` at ``mid``   0.3 V to 0.9 V, 5 mV steps
Terminal a             ``va``                signal + 0.5 mV
Terminal b             ``vb``                signal - 0.5 mV
=====================  ====================  ==========================

2. Figures
----------

The bench prints the following figures.

================  ====  ==============================================
Figure            Unit  Meaning
================  ====  ==============================================
``ron_max_ohm``   Ohm   largest on-resistance over the sweep
``ron_peak_v``    V     signal voltage of the largest, to the 5 mV step
``ron_0v3_ohm``   Ohm   on-resistance at 0.3 V
``ron_0v6_ohm``   Ohm   on-resistance at 0.6 V
``ron_0v9_ohm``   Ohm   on-resistance at 0.9 V
================  ====  ==============================================

The stretch row ``switch_resistance`` limits ``ron_max_ohm`` to 1000 Ohm at
every corner.

3. Results
----------

The figures were measured with ``signoff sim CONFIG switch``, where CONFIG was
a copy of ``signoff/primitives.toml`` that lists the three ``tgate`` cells, this
bench and ``parasitics = "rc"`` for the measured cell. The following table gives
them for the extracted netlist with wiring resistance at the 14 corners of the
locked specification.

==============  =================  ==============  ===============  ===============  ===============
Corner          ``ron_max_ohm``    ``ron_peak_v``  ``ron_0v3_ohm``  ``ron_0v6_ohm``  ``ron_0v9_ohm``
==============  =================  ==============  ===============  ===============  ===============
tt              124.06             0.640           45.72            119.82           60.93
tt_cold_lo      390.74             0.555           64.38            306.31           56.02
tt_cold_hi      96.28              0.705           36.45            83.85            61.79
tt_hot_lo       159.39             0.570           62.51            154.94           59.01
tt_hot_hi       73.13              0.760           40.17            65.01            63.22
ss_cold_lo      1743.5             0.560           77.06            995.02           68.71
ss_cold_hi      173.07             0.695           38.57            124.47           76.85
ss_hot_lo       341.13             0.565           72.95            308.53           71.86
ss_hot_hi       109.62             0.730           42.50            90.37            78.75
ff_cold_lo      158.02             0.555           54.05            146.96           45.32
ff_cold_hi      62.06              0.720           34.70            57.99            49.53
ff_hot_lo       93.77              0.580           54.88            93.25            47.62
ff_hot_hi       52.44              0.790           38.76            49.46            49.57
ss_1v08         622.41             0.560           73.07            489.60           71.21
==============  =================  ==============  ===============  ===============  ===============

The row is met at 13 corners and missed at ``ss_cold_lo``, where the peak is
1743.5 Ohm at 0.56 V. At that corner the NMOS and the PMOS are both close to
threshold near mid-rail, so the peak is narrow and well above the 0.6 V value.
Without wiring resistance (the default ``parasitics = "c"``) the peak is
1738.5 Ohm at ``ss_cold_lo`` and 119.45 Ohm at ``tt``. The wiring adds 12.4 Ohm
at 0.3 V and ``tt``.

4. Finger Width and Size
------------------------

The NMOS finger width matters at ``ss_cold_lo``. Sweeps of the two devices
alone (without dummies or wiring), run in ngspice with the ``mos_ss`` models at
-40 C and 1.08 V, gave the peaks in the following table.

===========  ===========  ================  ==========
NMOS, PMOS   Fingers      Finger width      Peak
===========  ===========  ================  ==========
33, 66 um    10, 10       3.3, 6.6 um       2522 Ohm
33, 66 um    4, 8         8.25, 8.25 um     1739 Ohm
50, 100 um   5, 10        10, 10 um         1052 Ohm
60, 120 um   6, 12        10, 10 um         877 Ohm
===========  ===========  ================  ==========

At 0.55 V the 33 um NMOS alone measured 5097 Ohm with 3.3 um fingers and
2448 Ohm with 8.25 um fingers, while the PMOS changed by less than 0.2 % between
6.6 um and 9.4 um fingers. The grid cell therefore splits the 33 um NMOS into
the fewest fingers of at most 10 um, four of 8.25 um. Meeting 1000 Ohm at
``ss_cold_lo`` needs a gate of about 53 um and 106 um with 10 um fingers, which
is interpolated between the last two rows and has not been drawn.

5. Hand Check
-------------

The on-resistance at ``tt`` and 0.6 V is compared with the square law. For a
small drain voltage the triode current is
Id = k' W/L (Vgs - Vth - Vds/2) Vds, so k' W/L equals gm / Vds and the
conductance is k' W/L (Vgs - Vth). Vth and gm are taken from an ngspice
operating point of the two devices alone, 1 mV apart at 0.6 V. The deck below
was run as ``ngspice -b switch_op.sp`` with ``PDK_ROOT`` set.

.. code-block:: text

   switch_op  square-law inputs of the stage-2 sampling gate at tt and 0.6 V
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   vdd  vdd  0  1.2
   va   a    0  0.6005
   vb   b    0  0.5995
   xn   a vdd b 0    sg13_lv_nmos w=33u l=0.13u ng=4
   xp   a 0   b vdd  sg13_lv_pmos w=66u l=0.13u ng=8
   .control
   pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
   set num_threads=1
   op
   print @n.xn.nsg13_lv_nmos[vth] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds]
   print @n.xp.nsg13_lv_pmos[vth] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
   print 1m/i(vb)
   .endc
   .end

The following table gives the operating point and the estimate of each device.

===================  ===============  ===============
Quantity             NMOS             PMOS
===================  ===============  ===============
\|Vgs\|              0.6005 V         0.6005 V
\|Vth\|              0.4780 V         0.5150 V
gm                   52.68 uS         34.23 uS
k' W/L               52.68 mA/V²      34.23 mA/V²
k'                   207.5 uA/V²      67.4 uA/V²
Square-law estimate  6.45 mS          2.93 mS
gds of the model     5.26 mS          3.45 mS
===================  ===============  ===============

The two estimates add up to 9.38 mS, or 106.6 Ohm. The bench gives
``ron_0v6_ohm`` = 114.17 Ohm at ``tt`` on the schematic
(``signoff sim CONFIG switch --corner tt --schematic``), so the estimate is
6.6 % low. Each device is within 25 % of the model's own gds, which is tight
enough to catch a factor of two in the bench or in the cell, such as a device
that is not connected. ``tests/test_tgate.py`` repeats this arithmetic on the
recorded numbers.
