..
   ==============================================================================
   corners.rst  Primitive benches at corners outside the locked table
   ==============================================================================

Corners Outside the Locked Table
================================

1. Corners
----------

The locked corner table pairs slow transistors with slow passives (``wcs``) and
fast transistors with fast passives (``bcs``), and it has no skewed process.
The crossings it leaves out were run once, outside CI, with the switch bench and
the mirror bench of the primitive library (sections 3 to 5), and with the
openloop and loop benches of the OTA (section 6).

The eight corners are listed in the following table. The supply and
temperature of each were taken from the worst corners of the locked table. The
switch is worst at 1.08 V and -40 C, the mirror output resistance at 1.08 V and
85 C and the mirror ratio at 85 C, so the skewed processes were run at 1.08 V
at both temperatures, ``ss`` at 1.08 V at both temperatures and ``ff`` at 85 C
at both supplies.

==================  =======  ========  ========  =====  =====
Corner              Process  VDD (V)   Temp (C)  res    cap
==================  =======  ========  ========  =====  =====
sf_cold_lo          sf       1.08      -40       typ    typ
sf_hot_lo           sf       1.08      85        typ    typ
fs_cold_lo          fs       1.08      -40       typ    typ
fs_hot_lo           fs       1.08      85        typ    typ
ss_bcs_cold_lo      ss       1.08      -40       bcs    bcs
ss_bcs_hot_lo       ss       1.08      85        bcs    bcs
ff_wcs_hot_lo       ff       1.08      85        wcs    wcs
ff_wcs_hot_hi       ff       1.32      85        wcs    wcs
==================  =======  ========  ========  =====  =====

2. Runs
-------

The configuration was a temporary file outside the repository. It included
``signoff/primitives.toml`` and added the eight corners above as
``[[corner]]`` entries with the keys ``process``, ``vdd``, ``temp``, ``res``
and ``cap`` (the typical passives by default). Both benches were run at commit
ec84267 on the extracted netlists, with wiring resistance for the two measured
cells, by the commands below.

.. code-block:: text

   signoff sim CONFIG switch --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi
   signoff sim CONFIG mirror --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi

3. Switch
---------

The switch bench measures ``tgate_lv_w70_r1p242_l0p13_fn7_fp9`` against
``switch_resistance`` (at most 1000 Ohm). The following table gives its figures.

==============  ===============  ==============  ===============  ===============  ===============
Corner          ``ron_max_ohm``  ``ron_peak_v``  ``ron_0v3_ohm``  ``ron_0v6_ohm``  ``ron_0v9_ohm``
==============  ===============  ==============  ===============  ===============  ===============
sf_cold_lo      217.45           0.555           34.99            173.83           39.91
sf_hot_lo       97.79            0.590           33.84            97.34            41.96
fs_cold_lo      242.19           0.600           29.86            242.19           48.61
fs_hot_lo       105.23           0.640           29.93            99.47            51.00
ss_bcs_cold_lo  967.76           0.570           38.06            715.02           53.86
ss_bcs_hot_lo   206.64           0.590           36.43            205.10           56.26
ff_wcs_hot_lo   61.65            0.650           28.35            59.36            37.82
ff_wcs_hot_hi   37.86            0.885           20.97            27.74            37.77
==============  ===============  ==============  ===============  ===============  ===============

The row is met at all eight. The skewed processes move the peak 20 to 25 mV
from the ``tt`` value at the same supply and temperature, down at ``sf`` (slow
NMOS, fast PMOS) and up at ``fs`` (fast NMOS, slow PMOS). The highest of them
is 242.19 Ohm at ``fs_cold_lo``, a quarter of the ``ss_cold_lo`` value.

4. Mirror
---------

The mirror bench measures ``mirror_n_w5_l1_lc1_r4_f4`` against the stretch rows
``mirror_ratio_error`` (at most 1 %) and ``mirror_output_resistance`` (at least
1 MOhm). The following table gives its figures.

==============  =================  ===========  ==========  ==========  =============  ==========  =============
Corner          ``ratio_err_pct``  ``iout_ua``  ``vcas_v``  ``fold_v``  ``ref_mid_v``  ``iref_v``  ``rout_mohm``
==============  =================  ===========  ==========  ==========  =============  ==========  =============
sf_cold_lo      0.186              220.41       0.626       0.200       0.194          0.409       0.199
sf_hot_lo       0.512              221.13       0.582       0.200       0.190          0.363       0.155
fs_cold_lo      0.306              220.67       0.581       0.200       0.193          0.364       0.201
fs_hot_lo       1.006              222.21       0.537       0.200       0.185          0.318       0.159
ss_bcs_cold_lo  0.127              220.28       0.649       0.200       0.195          0.431       0.197
ss_bcs_hot_lo   0.374              220.82       0.605       0.200       0.192          0.387       0.153
ff_wcs_hot_lo   1.444              223.18       0.515       0.200       0.180          0.296       0.160
ff_wcs_hot_hi   1.745              223.84       0.510       0.200       0.177          0.297       0.183
==============  =================  ===========  ==========  ==========  =============  ==========  =============

The ratio error is missed at ``fs_hot_lo`` (1.006 %), ``ff_wcs_hot_lo`` and
``ff_wcs_hot_hi``, and the output resistance is below 1 MOhm at all eight.
``fs_hot_lo`` is a new miss. The cell holds only NMOS devices, which are fast
at ``fs``, so this corner falls between ``tt_hot_lo`` and ``ff_hot_lo`` of the
locked table, with the same cause as the listed misses at fast hot corners. Both rows are stretch rows that are already open, and the new miss
stands in ``signoff/pending`` under ``andlay:cross_corners``.

5. Passive Corners
------------------

The four corners with crossed passives gave the same figures, to every printed
digit, as the table corners of the same process, supply and temperature
(``ss_cold_lo``, ``ss_hot_lo``, ``ff_hot_lo`` and ``ff_hot_hi``). Neither cell
holds a kit resistor or MIM capacitor, and the run shows that the extracted
wiring of these cells does not change with the ``res`` and ``cap`` keys. The
passive corners matter for the capacitor array and the OTA, whose figures
follow in section 6.

6. OTA
------

The openloop and loop benches were run on the OTA schematic at commit ec38bfb,
with the CMFB resizing of ``doc/ota.rst`` section 7, from a temporary
configuration that included ``signoff/ota.toml`` and added the same eight
corners, by the commands below.

.. code-block:: text

   signoff sim CONFIG openloop --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi
   signoff sim CONFIG loop --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi

The openloop figures are given in the following table, with the columns of
``doc/ota.rst`` section 3.

==============  ======  ======  ===  ======  ======  ===  =======  ======  ======
Corner          Gain 1  Gain 1  UGF  Gain 2  Gain 2  UGF  Swing V  Margin  Clamp
                dB      x dB    1    dB      x dB    2             mV      share
                                MHz                  MHz
==============  ======  ======  ===  ======  ======  ===  =======  ======  ======
sf_cold_lo      97.6    95.8    139  97.8    96.8    140  1.139    73.5    0.0059
sf_hot_lo       92.0    79.3    106  92.2    82.9    107  0.918    47.9    0.0345
fs_cold_lo      97.8    96.4    144  98.0    97.2    146  1.180    72.6    0.0021
fs_hot_lo       92.7    82.2    109  92.6    85.2    110  0.979    63.3    0.0132
ss_bcs_cold_lo  98.1    96.2    140  98.3    97.2    143  1.140    69.2    0.0001
ss_bcs_hot_lo   92.8    79.5    106  92.7    82.7    107  0.924    60.3    0.0014
ff_wcs_hot_lo   91.9    82.1    109  91.9    85.3    110  0.977    52.0    0.0200
ff_wcs_hot_hi   93.8    93.0    112  93.6    93.1    113  1.429    67.2    0.0097
==============  ======  ======  ===  ======  ======  ===  =======  ======  ======

The loop figures follow, with the columns of ``doc/ota.rst`` section 6, where CM
PM is the lesser of the two modes.

==============  ======  ======  ======  ======  ======  =====
Corner          PM 1    fc 1    PM 2    fc 2    CM PM   cm
                deg     MHz     deg     MHz     deg     mV
==============  ======  ======  ======  ======  ======  =====
sf_cold_lo      78.0    40.2    79.5    38.0    60.1    0.55
sf_hot_lo       77.4    30.7    79.0    29.1    62.9    0.17
fs_cold_lo      78.2    41.1    79.7    38.9    62.5    0.02
fs_hot_lo       77.5    31.2    79.0    29.6    67.1    0.34
ss_bcs_cold_lo  77.5    41.9    79.1    39.8    60.3    0.42
ss_bcs_hot_lo   77.0    31.5    78.7    29.9    62.8    0.05
ff_wcs_hot_lo   77.9    30.6    79.3    29.0    67.4    0.29
ff_wcs_hot_hi   77.1    32.4    78.7    30.8    66.3    0.21
==============  ======  ======  ======  ======  ======  =====

Every binding row of the two benches is met at the eight corners, and so is
every own row but one. The saturation margin is missed at ``sf_hot_lo``, where
the extra load ``XMloadxa`` keeps 47.9 mV against the 50 mV of
``saturation_margin``, and the fixed loads 52.3 mV. Fast PMOS and slow NMOS at
85 C and 1.08 V leave the PMOS loads less room below vrefp than any corner of
the locked table, whose least is 52.0 mV at ``ff_hot_lo``. The sizing reads only
the tables of the locked corners, so it could not see this corner. The miss is
listed under ``andlay:cross_corners``, and the mend is to size the PMOS unit and
vrefp with a skewed corner in the sizing's set. The swing stretch row is also
missed at ``sf_hot_lo`` (0.918 V) and ``fs_hot_lo`` (0.979 V), as at the hot
low-supply corners of the locked table. The crossed passives move the
unity-gain frequency by 2 to 5 MHz and the DC figures not at all.
