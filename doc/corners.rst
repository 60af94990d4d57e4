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
the mirror bench of the primitive library (sections 3 to 5), with the openloop
and loop benches of the OTA (section 6), and with the settle, modes, cmfb, noise
and start-up benches of the OTA and the MDAC pair (section 7). The pair and cap
benches of the primitive library were not run there.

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
follow in sections 6 and 7.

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

7. Settle, Modes, CMFB, Noise and Start-up
------------------------------------------

The settle, modes and cmfb benches simulate the MDAC pair under the control
logic, and the noise and start-up benches the OTA alone. All five were run on
the schematic at the eight corners of section 1, on the tree of commit f162e5d
with the logic model built there by ``make rtl``. The configuration was a
temporary file outside the repository that included ``signoff/ota.toml`` of
that tree by its absolute path and added the eight corners as in section 2.
The included files name their decks and netlists relative to the project's
root, so signoff was started from the root of that tree. The commands were
the following.

.. code-block:: text

   signoff sim CONFIG settle --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi -j 2
   signoff sim CONFIG modes --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi -j 2
   signoff sim CONFIG cmfb --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi -j 2
   signoff sim CONFIG noise --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi -j 2
   signoff sim CONFIG startup --schematic --corner sf_cold_lo,sf_hot_lo,fs_cold_lo,fs_hot_lo,ss_bcs_cold_lo,ss_bcs_hot_lo,ff_wcs_hot_lo,ff_wcs_hot_hi -j 2

For comparison, the same five benches were run on the same tree at the six
locked corners of the same supplies and temperatures, by
``signoff sim signoff/ota.toml BENCH --schematic --corner
tt_cold_lo,tt_hot_lo,ss_cold_lo,ss_hot_lo,ff_hot_lo,ff_hot_hi -j 2``. Where the
bench documents give figures for these corners, the runs repeat them to every
printed digit. The locked
figures quoted below come from these runs. The Monte Carlo bench was not run.

7.1 Settle
~~~~~~~~~~

The following table gives the figures of the settle bench, with the columns of
``doc/settle_bench.rst`` section 4.

==============  ========  ========  ============  ============  ========  ===========  ===========
Corner          err1 %    err2 %    gainerr1 %    gainerr2 %    Cascode   Settle 1 ns  Settle 2 ns
==============  ========  ========  ============  ============  ========  ===========  ===========
sf_cold_lo      0.0005    0.0008    0.0039        0.0036        0.417     23.5         18.8
sf_hot_lo       0.0229    0.0056    0.0116        0.0188        0.522     33.7         26.1
fs_cold_lo      0.0004    0.0076    0.0040        0.0026        0.450     23.2         18.9
fs_hot_lo       0.0056    0.0048    0.0104        0.0164        0.546     34.5         25.8
ss_bcs_cold_lo  0.0049    0.0023    0.0039        0.0055        0.450     22.3         18.4
ss_bcs_hot_lo   0.0105    0.0039    0.0101        0.0204        0.539     32.9         25.8
ff_wcs_hot_lo   0.0184    0.0061    0.0129        0.0155        0.528     35.1         26.2
ff_wcs_hot_hi   0.0038    0.0018    0.0084        0.0110        0.492     28.9         24.9
==============  ========  ========  ============  ============  ========  ===========  ===========

Every row of the bench is met. The largest errors are 0.023 % in stage 1
(``sf_hot_lo``) and 0.0076 % in stage 2 (``fs_cold_lo``) against 0.1 %, the
largest gain errors are 0.013 % and 0.020 % against 0.2 %, and the least
cascode share is 0.417 (``sf_cold_lo``) against 0.2. In stage 1 the skewed
processes settle within 0.5 ns of ``tt`` at the same supply and temperature
(23.4 and 34.1 ns).

7.2 Modes
~~~~~~~~~

The following table gives the figures of the modes bench, with the columns of
``doc/modes_bench.rst`` section 3.

==============  =====  =====  =====  =========  =========  ==========
Corner          i1 mA  i2 mA  Ratio  i1 end mA  i2 end mA  Repeat %
==============  =====  =====  =====  =========  =========  ==========
sf_cold_lo      0.837  0.642  0.768  0.834      0.643      0.014
sf_hot_lo       0.922  0.695  0.754  0.914      0.697      0.009
fs_cold_lo      0.855  0.654  0.765  0.853      0.655      0.014
fs_hot_lo       0.938  0.706  0.753  0.931      0.708      0.015
ss_bcs_cold_lo  0.812  0.627  0.772  0.810      0.628      0.034
ss_bcs_hot_lo   0.899  0.682  0.758  0.892      0.683      0.010
ff_wcs_hot_lo   0.961  0.720  0.749  0.954      0.722      0.015
ff_wcs_hot_hi   0.983  0.734  0.746  0.976      0.735      0.018
==============  =====  =====  =====  =========  =========  ==========

Both rows are met. The highest stage-1 current is 0.983 mA (``ff_wcs_hot_hi``)
against 1.5 mA and the highest ratio 0.772 (``ss_bcs_cold_lo``) against 0.8.

7.3 CMFB
~~~~~~~~

The following table gives the figures of the cmfb bench, with the columns of
``doc/cmfb_bench.rst`` section 4 and the drift after the step added.

==============  ======  ======  ======  =======  ======  ======  ======  =====  =====  =====
Corner          err     CM1     CM2     Recover  err     CM1     CM2     Drift  Drift  Slip
                mV      mV      mV      ns       after   after   after   mV     after  ticks
                                                 mV      mV      mV             mV
==============  ======  ======  ======  =======  ======  ======  ======  =====  =====  =====
sf_cold_lo       17.06   17.11    3.95    193.8   22.42   22.28    1.12  0.078  0.110     -1
sf_hot_lo         7.06    0.43    5.79    136.3    4.19    3.57    3.51  0.047  0.077     -4
fs_cold_lo        1.62    1.38    0.06    193.8    6.33    5.60   -2.53  0.120  0.163     -1
fs_hot_lo        16.42  -12.63    1.06    146.3   12.85   -9.70   -0.77  0.070  0.060      0
ss_bcs_cold_lo    none
ss_bcs_hot_lo     3.22    0.96    1.12    146.3    5.00    4.93   -1.28  0.096  0.086      0
ff_wcs_hot_lo    17.51  -13.27    5.21     93.8   14.58  -10.89    3.54  0.024  0.039     -1
ff_wcs_hot_hi    15.10  -10.77   12.57     93.8   12.87   -9.18   11.15  0.018  0.065     -1
==============  ======  ======  ======  =======  ======  ======  ======  =====  =====  =====

The stretch row ``cmfb_error`` is met at ``fs_cold_lo`` (1.62 mV) and
``ss_bcs_hot_lo`` (3.22 mV) and missed at five corners, with up to 17.51 mV at
``ff_wcs_hot_lo``. This is less than the 20.05 mV of ``ff_hot_lo`` and the
21.31 mV of ``ss_cold_hi`` in the locked table, so the crossings add no new
worst case to the open row.

At ``ss_bcs_cold_lo`` the reader printed no figure. After the step the stage-1
sample changed by 0.216 mV from period 26 to 27, past the 0.2 mV of
``doc/cmfb_bench.rst`` section 3.1, so the run ended before the common mode was
periodic again. At ``ss_cold_lo`` the largest change over the same periods was
0.194 mV, so the bound is close at both slow cold corners. The stage-1 sample
changed by 1.81, 0.45 and 0.22 mV from each of periods 24, 25 and 26 to the
next. The run's ``cmfb.txt`` was also read outside signoff with the reader's
functions ``read``, ``worst`` and ``settled``. Before the step it gives an
error of 15.55 mV, samples of 15.53 and -0.91 mV and a drift of 0.173 mV, close
to ``ss_cold_lo`` (14.39 mV), so the stretch row would be missed there as well.
More periods after the step would let the reader print the figures. Until then
the corner is listed under ``andlay:cross_corners``.

7.4 Noise
~~~~~~~~~

The following table gives the figures of the noise bench, with the columns of
``doc/noise_bench.rst`` and the common mode of the own row
``noise_common_mode``.

==============  =====  =====  =======  =====  =====  ======  =======  =====  =====  =====  =====
Corner          in     white  flicker  in3db  f3db   fnoise  density  core   hand   stage  cm
                uV     uV     uV       uV     MHz    MHz     nV       nV     nV     uV     mV
==============  =====  =====  =======  =====  =====  ======  =======  =====  =====  =====  =====
sf_cold_lo      93.7   86.7   35.5     83.1   51.8   61.8    10.17    8.40   6.51   96.0   0.55
sf_hot_lo       119.7  109.8  47.7     107.0  39.6   47.2    14.69    11.84  9.02   122.7  0.11
fs_cold_lo      92.2   84.7   36.4     81.3   52.5   63.1    10.16    8.38   6.51   94.5   0.02
fs_hot_lo       117.6  106.9  49.1     104.6  40.1   47.9    14.69    11.84  9.04   120.6  -0.34
ss_bcs_cold_lo  91.4   83.9   36.1     80.8   55.0   64.3    9.92     8.18   6.35   93.6   0.42
ss_bcs_hot_lo   116.7  105.8  49.1     103.6  41.1   48.3    14.45    11.64  8.89   119.6  0.05
ff_wcs_hot_lo   123.6  114.1  47.6     111.1  38.8   47.0    14.89    12.02  9.15   126.7  -0.29
ff_wcs_hot_hi   124.7  115.2  47.5     112.5  41.8   49.8    14.45    11.62  8.87   127.8  -0.11
==============  =====  =====  =======  =====  =====  ======  =======  =====  =====  =====  =====

The stretch row ``input_noise`` is missed at all eight corners, from 91.4 uV
(``ss_bcs_cold_lo``) to 124.7 uV (``ff_wcs_hot_hi``) against 90 uV. The miss
at ``ss_bcs_cold_lo`` is new, because ``ss_cold_lo`` meets the row with
89.7 uV. Both corners have the same noise density (9.92 nV), and the ``bcs``
passives raise f3db from 53.0 to 55.0 MHz and fnoise from 63.2 to 64.3 MHz,
which adds 1.9 % to the integrated noise. The ``wcs`` passives at ``ff`` lower
both bandwidths and the figure, by 1.9 and 2.1 uV against ``ff_hot_lo`` and
``ff_hot_hi``. The common mode lies within -0.34 and +0.55 mV of VCMO, so
``noise_common_mode`` is met.

7.5 Start-up
~~~~~~~~~~~~

The following table gives the figures of the start-up bench, with the columns
of ``doc/ota.rst`` section 7.

==============  ========  ===========  ============  ============  =======
Corner          Start-up  Largest CM   CM at phia_e  CM at phib_e  Supply
                ns        error mV     fall mV       fall mV       uA
==============  ========  ===========  ============  ============  =======
sf_cold_lo      1000      35.4         17.9          1.8           737.2
sf_hot_lo       963       17.8         -0.8          4.9           807.1
fs_cold_lo      1102      16.4         0.9           -0.5          752.5
fs_hot_lo       1053      24.1         -13.8         1.6           820.8
ss_bcs_cold_lo  1161      31.8         16.7          -3.1          717.9
ss_bcs_hot_lo   1117      18.2         0.6           1.0           788.5
ff_wcs_hot_lo   857       23.2         -15.2         5.0           838.8
ff_wcs_hot_hi   758       19.7         -14.5         10.1          856.9
==============  ========  ===========  ============  ============  =======

The OTA starts at every corner, after 758 to 1161 ns against the 2000 ns of
``startup_time``. The stretch row ``startup_cm`` is missed at four corners:
``sf_cold_lo`` (35.4 mV), ``ss_bcs_cold_lo`` (31.8 mV), ``fs_hot_lo``
(24.1 mV) and ``ff_wcs_hot_lo`` (23.2 mV). The figure at ``sf_cold_lo``
lies above the 30.4 mV of ``ss_cold_lo``, the largest of the locked corners.
Both start-up rows are held at ``ss_cold_lo`` and ``ff_hot_hi`` only, and of
the other four locked corners run here, ``tt_cold_lo`` (24.9 mV) and
``ff_hot_lo`` (24.1 mV) also exceed 20 mV. The samples of the next stages stay
within 17.9 mV of VCMO, so the largest error lies between the sampling
instants. Read from the waveforms, it is positive at the two cold corners that
miss the row and negative at the two hot ones. Its timing within the period was
not traced at these corners. At the locked corners ``doc/ota.rst`` section 7
gives the dip when the extra branch switches on as the cause, and the row is
open under ``andlay:ota:startup_cm``.

7.6 Crossed Passives
~~~~~~~~~~~~~~~~~~~~

The following table puts the four corners with crossed passives beside the
locked corners of the same process, supply and temperature, from the runs of
this section.

==============  ==========  ======  =====  =====  ======  ========
Corner          Settle 1    err1    in     f3db   CMFB    Start-up
                ns          %       uV     MHz    err mV  CM mV
==============  ==========  ======  =====  =====  ======  ========
ss_cold_lo      24.7        0.0008  89.7   53.0   14.39   30.4
ss_bcs_cold_lo  22.3        0.0049  91.4   55.0   none    31.8
ss_hot_lo       35.5        0.0031  114.6  39.6   2.42    16.4
ss_bcs_hot_lo   32.9        0.0105  116.7  41.1   3.22    18.2
ff_hot_lo       33.7        0.0239  125.6  40.2   20.05   24.1
ff_wcs_hot_lo   35.1        0.0184  123.6  38.8   17.51   23.2
ff_hot_hi       27.1        0.0051  126.7  43.5   17.46   22.9
ff_wcs_hot_hi   28.9        0.0038  124.7  41.8   15.10   19.7
==============  ==========  ======  =====  =====  ======  ========

Unlike the primitive cells of section 5, the OTA holds MIM capacitors (booster
compensation and CMFB) and the MDAC pair its capacitor array, so the passives
move their figures. The ``bcs`` passives shorten the stage-1 settle time by 2.3
and 2.6 ns at ``ss``, and the ``wcs`` passives lengthen it by 1.4 and 1.7 ns at
``ff``. The stage-1 error at 45 ns does not follow the settle time, but it stays
below a quarter of its row at every corner. The supply currents of the modes
bench differ from those of the locked corners by less than 0.0003 mA.
