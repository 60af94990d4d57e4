..
   ==============================================================================
   switch_bench.rst  On-resistance bench of the transmission gate
   ==============================================================================

Switch On-Resistance Bench
==========================

1. Design
---------

The bench ``benches/switch.sp`` measures the on-resistance of
``tgate_lv_w70_r1p242_l0p13_fn7_fp9``, the stage-2 sampling gate and the
largest cell of the ``tgate`` grid. The cell holds a 70 um ``sg13_lv_nmos`` in
7 fingers of 10 um and an 86.94 um ``sg13_lv_pmos`` in 9 fingers of 9.66 um,
both at L = 0.13 um. Both devices are switched on, and ``a`` and ``b`` are held
1 mV apart around the signal voltage. A DC sweep moves the signal from 0.3 V to
0.9 V in 5 mV steps, and the on-resistance at each step is 1 mV divided by the
current into ``b``.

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

The figures were measured with ``signoff sim signoff/primitives.toml switch``
at commit ec84267, on the extracted netlist with wiring resistance
(``parasitics = "rc"``). The following table gives them at the 14 corners of
the locked specification.

==============  ===============  ==============  ===============  ===============  ===============
Corner          ``ron_max_ohm``  ``ron_peak_v``  ``ron_0v3_ohm``  ``ron_0v6_ohm``  ``ron_0v9_ohm``
==============  ===============  ==============  ===============  ===============  ===============
tt              80.50            0.695           24.07            65.78            47.94
tt_cold_lo      228.89           0.575           32.42            213.37           44.21
tt_cold_hi      63.49            0.770           19.80            42.96            48.53
tt_hot_lo       101.05           0.615           31.76            100.40           46.48
tt_hot_hi       51.22            0.835           21.59            35.06            48.84
ss_cold_lo      967.76           0.570           38.06            715.02           53.86
ss_cold_hi      108.20           0.735           20.75            59.94            60.04
ss_hot_lo       206.64           0.590           36.43            205.10           56.26
ss_hot_hi       73.59            0.790           22.64            46.39            61.18
ff_cold_lo      97.76            0.600           27.81            97.76            36.07
ff_cold_hi      42.80            0.815           19.02            31.35            39.00
ff_hot_lo       61.65            0.650           28.35            59.36            37.82
ff_hot_hi       37.86            0.885           20.97            27.74            37.77
ss_1v08         363.06           0.580           36.38            337.43           55.77
==============  ===============  ==============  ===============  ===============  ===============

The row is met at all 14 corners. The worst is 967.76 Ohm at ``ss_cold_lo``,
where the NMOS and the PMOS are both close to threshold near mid-rail and the
peak sits at 0.57 V. On the schematic
(``signoff sim signoff/primitives.toml switch --schematic``, same commit) the
peak at ``ss_cold_lo`` is 963.79 Ohm and the value at 0.3 V and ``tt`` is
15.37 Ohm, so the wiring adds 4.0 Ohm at the peak and 8.7 Ohm at 0.3 V. The gate
charges the 500 fF of the stage-2 capacitors on each side (Cs + Cf), which gives
967.76 Ohm x 500 fF = 0.48 ns at the worst corner, within the 0.5 ns that the
output-side switches are allowed.

4. Sizing
---------

4.1 Finger width
~~~~~~~~~~~~~~~~

The NMOS finger width matters at ``ss_cold_lo``. Sweeps of the devices of the
first 33/66 um estimate alone (without dummies or wiring), run in ngspice with
the ``mos_ss`` models at -40 C and 1.08 V, gave the peaks in the following
table.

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
6.6 um and 9.4 um fingers. The NMOS of an output-side gate is therefore split
into the fewest fingers of at most 10 um. The first estimate,
``tgate_lv_w33_r2_l0p13_fn4_fp8``, measured 1743.5 Ohm at ``ss_cold_lo`` after
extraction and stays in the grid as a signed-off cell.

4.2 Stage-2 sampling gate
~~~~~~~~~~~~~~~~~~~~~~~~~

Candidate gates were swept on their schematic netlists, which
``TransmissionGate.netlist()`` writes with the end dummies. Each deck held the
kit's ``mos_<process>`` library, the corner's temperature and supply, the
candidate's netlist and the body of ``benches/switch.sp``, and was run with
``ngspice -b`` on the library at commit 404f806. The script that wrote the decks
is not in the repository. Every candidate was run at ``ss_cold_lo``, and the
chosen gates also at the other 13 corners of the locked table and at ``sf`` and
``fs`` with 1.08 V at -40 C and 85 C. The capacitances come from
``gate_capacitance`` of section 6 at ``tt``, at commit ec84267.

The following table gives a selection of the candidates, all at L = 0.13 um.

=============  ===========  ===============  ===================  ==========  ==========
NMOS, PMOS     Fingers      Finger width     Peak at              On          Off
(um)                        (um)             ``ss_cold_lo``       (fF)        (fF)
=============  ===========  ===============  ===================  ==========  ==========
70, 70         7, 7         10, 10           1084.8 Ohm           314.3       110.8
60, 90         6, 9         10, 10           1017.3 Ohm           329.6       131.6
50, 117        5, 13        10, 9            973.2 Ohm            353.0       121.3
56.4, 112.8    6, 12        9.4, 9.4         957.7 Ohm            356.1       149.9
80, 80         8, 8         10, 10           949.2 Ohm            348.3       150.8
81.9, 81.9     9, 9         9.1, 9.1         965.8 Ohm            347.6       119.8
70, 86.94      7, 9         10, 9.66         963.8 Ohm            341.0       118.6
=============  ===========  ===============  ===================  ==========  ==========

At equal peak resistance the on capacitance varies by about 5 % over ratios
from 1 to 2.5, and an NMOS of 10 um fingers gives the most conductance for its
capacitance. The off capacitance depends on the finger counts. With an even
count both end dummies and both outer diffusions lie on ``a``, while an odd
count puts one of each on ``b``, which saves about 30 fF on the OTA side. The
70/86.94 um gate has odd counts on both devices and was chosen because it has
the least on capacitance of the candidates that stay below 965 Ohm on the
schematic. The margin of 36 Ohm covers the wiring (4.0 Ohm, section 3) and
leaves about 3 % of the limit. On the schematic its peaks at the skewed
processes were 213.4 Ohm (``sf``, -40 C), 93.5 Ohm (``sf``, 85 C), 238.2 Ohm
(``fs``, -40 C) and 100.9 Ohm (``fs``, 85 C), so ``ss_cold_lo`` stays the worst
corner. The extracted figures at these corners are in the corner report.

4.3 Stage-1 feedback gate
~~~~~~~~~~~~~~~~~~~~~~~~~

The feedback gate charges Cf1 (250 fF), so its on-resistance must stay below
2000 Ohm for 0.5 ns. Half of the sampling gate (35/43.5 um) needs 5 NMOS
fingers of 7 um and measured 2255 Ohm at ``ss_cold_lo`` on the schematic. The
gate ``tgate_lv_w30_r1p75_l0p13_fn3_fp7`` keeps 10 um NMOS fingers (3 of them)
and a 52.5 um PMOS in 7 fingers of 7.5 um, and measured 1879.4 Ohm on the
schematic. Its extracted peak, from a copy of this bench that instantiates the
feedback gate with ``parasitics = "rc"``, run with ``signoff sim`` at commit
ec84267 in a temporary configuration, is given in the following table at the
corners where it is highest.

==============  ===============  ==============  ===========
Corner          ``ron_max_ohm``  ``ron_peak_v``  R x 250 fF
==============  ===============  ==============  ===========
ss_cold_lo      1885.0           0.565           0.471 ns
ss_1v08         693.24           0.565           0.173 ns
fs_cold_lo      463.98           0.590           0.116 ns
tt_cold_lo      436.82           0.560           0.109 ns
sf_cold_lo      412.75           0.540           0.103 ns
==============  ===============  ==============  ===========

4.4 Stage-2 feedback gate
~~~~~~~~~~~~~~~~~~~~~~~~~

The stage-2 feedback gate charges Cf2 (125 fF), so its on-resistance may reach
4000 Ohm for 0.5 ns. The gate ``tgate_lv_w20_r1p75_l0p13_fn2_fp5`` has two
10 um NMOS fingers and a 35 um PMOS in five fingers of 7 um, and it is a cell of
``signoff/primitives.toml``. A copy of this bench that instantiates it, run with
``signoff sim`` at ``ss_cold_lo`` at commit aae136a in a temporary configuration
that gives the cell ``parasitics = "rc"``, gave the figures of the following
table. The copy and the configuration were not kept.

==============  ===============  ==============  ===========
Netlist         ``ron_max_ohm``  ``ron_peak_v``  R x 125 fF
==============  ===============  ==============  ===========
schematic       2818.9           0.565           0.352 ns
extracted       2825.9           0.565           0.353 ns
==============  ===============  ==============  ===========

5. Hand Check
-------------

The on-resistance at ``tt`` and 0.6 V is compared with the square law. For a
small drain voltage the triode current is
Id = k' W/L (Vgs - Vth - Vds/2) Vds, so k' W/L equals gm / Vds and the
conductance is k' W/L (Vgs - Vth). Vth and gm are taken from an ngspice
operating point of the two devices alone, 1 mV apart at 0.6 V. The deck below
was run as ``ngspice -b switch_op.sp`` with ``PDK_ROOT`` set, first with the
33/66 um devices shown and then with ``w=70u ng=7`` and ``w=86.94u ng=9``.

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

===================  ===============  ===============  ===============  ===============
Quantity             NMOS 33 um       PMOS 66 um       NMOS 70 um       PMOS 86.94 um
===================  ===============  ===============  ===============  ===============
\|Vgs\|              0.6005 V         0.6005 V         0.6005 V         0.6005 V
\|Vth\|              0.4780 V         0.5150 V         0.4723 V         0.5149 V
gm                   52.68 uS         34.23 uS         115.34 uS        45.00 uS
k' W/L               52.68 mA/V²      34.23 mA/V²      115.34 mA/V²     45.00 mA/V²
k'                   207.5 uA/V²      67.4 uA/V²       214.2 uA/V²      67.3 uA/V²
Square-law estimate  6.45 mS          2.93 mS          14.79 mS         3.85 mS
gds of the model     5.26 mS          3.45 mS          11.85 mS         4.54 mS
===================  ===============  ===============  ===============  ===============

For the 33/66 um gate the two estimates add up to 9.38 mS, or 106.6 Ohm,
against ``ron_0v6_ohm`` = 114.17 Ohm at ``tt`` on its schematic, so the estimate
is 6.6 % low. For the 70/86.94 um gate they add up to 18.64 mS, or 53.6 Ohm,
against 60.73 Ohm from ``signoff sim signoff/primitives.toml switch --corner tt
--schematic`` at commit ec84267, so the estimate is 11.7 % low. Every device is
within 25 % of the model's own gds, which is tight enough to catch a factor of
two in the bench or in the cell, such as a device that is not connected.
``tests/test_tgate.py`` repeats this arithmetic on the recorded numbers of the
33/66 um gate.

6. OTA-Side Capacitance
-----------------------

``andlay.sizing.switch_load.gate_capacitance(cell, state, corner)`` returns the
small-signal capacitance in fF that a gate puts on its OTA-side terminal
``a``. It reads the schematic netlist ``build/spice/<cell>.spice`` with its
dummies, takes the process, supply and temperature of the corner from the
locked limits file, and runs one AC point at 1 MHz in ngspice. Terminal ``a``
is held at VDD / 2 with 1 V of AC, and the capacitance is the imaginary part of
its current over 2 pi f. An on gate (``en`` at VDD, ``en_b`` at 0 V) leaves
``b`` held only through 1 TOhm, so ``b`` follows ``a`` and the figure holds the
whole gate, both diffusions and the channel. An off gate (``en`` at 0 V,
``en_b`` at VDD) has ``b`` held at VDD / 2, as the capacitor side is held
during the other phase. A missing cell file, a failed run or an output that is
not one positive capacitance raises ``SwitchLoadError``.

The figures below were made with
``python3 -m andlay.sizing.switch_load tgate_lv_w70_r1p242_l0p13_fn7_fp9
tgate_lv_w30_r1p75_l0p13_fn3_fp7`` at commit ec84267. The following table
gives them in fF.

==========================  ==============  ======  =======
Gate                        Corner          On      Off
==========================  ==============  ======  =======
stage-2 sampling, 70/86.94  tt              340.98  118.58
stage-2 sampling, 70/86.94  ss_cold_lo      285.51  121.12
stage-2 sampling, 70/86.94  ff_hot_hi       356.95  116.07
stage-1 feedback, 30/52.5   tt              206.86  76.17
stage-1 feedback, 30/52.5   ss_cold_lo      177.52  77.85
stage-1 feedback, 30/52.5   ff_hot_hi       214.59  74.48
==========================  ==============  ======  =======

Both gates are on while stage 1 amplifies and off while stage 2 amplifies, so
at ``tt`` they add 547.8 fF to the stage-1 load and 194.8 fF to the stage-2
load. The first estimate of Cother,1 was 450 fF for all of its parts.

The schematic counts each end dummy with diffusions of its own, while in the
layout a dummy shares its inner diffusion with the outer finger, and it holds
no wiring. The extracted netlists (``signoff extract signoff/primitives.toml``
for both cells, then the command above with ``--corners tt --spice
build/extracted``) gave 293.28 fF on and 137.40 fF off for the sampling gate
and 193.93 fF on and 94.51 fF off for the feedback gate at ``tt``.

``tests/test_switch_load.py`` compares the off figure of the feedback gate at
``tt`` with the sum of the junction (``cjd``, ``cjs``) and overlap (``cgdol``,
``cgsol``) capacitances that ngspice reports at the operating point for every
device terminal on ``a``. The two agree within 1 %, and the off channel terms
are below 1e-26 F.
