..
   ============================================================================
   noise_bench.rst  Input-referred noise of the OTA in stage 1
   ============================================================================

===========
Noise Bench
===========

1. Design
=========

The noise bench (``benches/noise.sp``) places the shared OTA (``cells/ota/ota.spice`` with
``cells/ota/sizes.spice``) in stage-1 mode inside the amplify-phase network of the stage-1
MDAC, and runs an ngspice noise analysis of the differential output v(outp, outn) from
1 kHz to 10 GHz, 20 points a decade. The network is that of the loop bench: Cs = 750 fF from
each summing node to ground, Cf = 250 fF from the opposite output, 25 fF of summing-node
parasitic and the stage load cl1 = 1.476 pF on each output. The output common mode is held
by the stand-in of the openloop bench on ``vcmfb``. The idle pair 2 is held at VCMI through
1 kOhm, as the stage-2 reset switches hold it.

The test source ``vnz`` is split by two controlled sources into half a volt in series with
each pair-1 gate, in antiphase, so that the analysis refers the output noise to one
differential source at the OTA input. An ac run over the same frequencies gives the transfer
G(f) from that source to the output. Its low-frequency value, the noise gain G0, is
(Cs + Cf + Cp) / Cf = 4.10. The pair's own input capacitance does not enter G0, because the
source lies between the network and the gates (section 5).

The summing nodes reach VCMI through 1 GH inductors. They hold the gates at VCMI at DC
whatever the gate leakage, and they are open above a few hertz, so the capacitors alone set
the noise gain from 1 kHz up. A 1 TOhm resistor let the gate leakage of the pair move the
summing nodes to 0.80 V in a first version of the deck. With the loop bench's 100 MOhm, in a
copy of the ``tt`` deck run with plain ngspice outside the sign-off (not kept), the noise
gain at 1 kHz read 7.57 instead of 4.10, and the reader failed the run.

The deck writes three files, which ``python3 -m andlay.bench.noise`` reads to print the
figures. They are listed in the following table.

===============  ===============================================================================
File             Content
===============  ===============================================================================
gain.txt         G(f), real and imaginary part
noise.txt        every vector of the noise analysis: the input and output densities and, per
                 element and per noise source of the element, its output density
oppoint.txt      the circuit temperature, the output common mode less VCMO in mV, and the gm
                 of each device of the hand estimate (pair 1, folding sinks, loads)
===============  ===============================================================================

The noise.txt of one run holds about 2450 columns and takes 5 MB. The reader integrates the
spectra itself, linearly in log f. In ngspice-45 the per-element totals of the integrated
noise plot disagree with the integrals of their own spectra for the kit's PSP devices
(1.69 mV against 41 uV for one PMOS cascode at ``tt``), while the total output noise agrees
with the integral of its spectrum within 0.03%. ``tests/test_noise.py`` checks the reader on
spectra of known integral, and the deck's file names and summary count.

2. Counted Noise and Band
=========================

The figures count every noise source of the kit's models inside the OTA cell (``xdut``):
channel thermal noise with its induced gate noise, flicker noise, the shot noise of gate and
junction currents, and the thermal noise of the series resistance of each ``cap_cmim``. The
elements of the testbench add no noise. Sources, capacitors and inductors are noiseless in
ngspice, and the stand-in's 1 MOhm and the two 1 kOhm resistors carry ``noisy=0``. The
reader fails a run in which elements outside ``xdut`` give more than 0.1% of the output
noise power. With ``noisy=0`` removed from the three resistors, they gave 0.00075% at
``tt`` and in_uvrms did not move in its fifth digit.

The following are not part of in_uvrms: the kT/C of the sampling capacitors and of the
switches (section 6), the reference current ``ibias`` and the supply, and the
switched-capacitor CMFB as a clocked circuit. The CMFB's switches and capacitors are inside
``xdut`` and are counted as they stand with static phases.

The upper end of the band is set by the closed loop itself. in_uvrms is the output noise
integrated from f_low to 10 GHz and divided by G0, which is the OTA's input-referred density
weighted by the squared magnitude of G(f) / G0. The residue that stage 2 samples holds all
of this noise, since every frequency aliases into the sampled sequence. The figure
fnoise_mhz is the equivalent brick-wall bandwidth of that weighting, and f3db_mhz the
frequency at which G(f) falls 3 dB below G0. For comparison, in3db_uvrms integrates the
input-referred density from f_low to f3db_mhz with no weighting. It reads 11% below in_uvrms, because the loop passes noise
above its -3 dB frequency (fnoise_mhz is 1.18 times f3db_mhz at ``tt``).

The lower end f_low is 1 kHz. The stage-1 summing nodes are reset to VCMI by the top-plate
switches while the OTA serves stage 2, and released at the start of the stage-1 amplify
phase. The reset holds the summing nodes from outside the loop and stores no sample of the
OTA's own noise, so unlike an auto-zeroed or correlated double sampled stage, nothing
subtracts the OTA's slow noise at the sampling instant. The noise present at that instant
reaches the residue with the gain G0 at every frequency, and the reset removes none of it.
The lower end is therefore set by the record over which the converter's noise is judged.
1 kHz corresponds to a record of 1 ms, or 10^4 samples at 10 MS/s. Slower noise appears as
a drifting offset. The flicker noise grows by decade_uvrms (about 20 uV at ``tt``) per
decade that f_low is lowered, which raises in_uvrms by 1.7% a decade.

3. Figures
==========

The reader prints the figures in the following table. A density is differential and
referred to the OTA input through G(f) at the same frequency.

==============  ====================================================================
Figure          Definition
==============  ====================================================================
in_uvrms        output noise from f_low to 10 GHz over G0, uV rms
white_uvrms     the same with the flicker sources of every element left out
flicker_uvrms   the flicker sources alone (white and flicker add in power)
decade_uvrms    the flicker sources from f_low to 10 f_low
in3db_uvrms     input-referred density integrated from f_low to f3db_mhz, uV rms
out_uvrms       output noise from f_low to 10 GHz, uV rms
stage_uvrms     out_uvrms over the stage-1 residue gain of 4, referred to the stage
                input, uV rms
f_low_khz       lowest analysed frequency
f3db_mhz        frequency at which G(f) falls 3 dB below G0
fnoise_mhz      integral of the squared magnitude of G(f) / G0 from f_low to 10 GHz
noise_gain      G0, the transfer at f_low
density_nv      input-referred density at 10 MHz, nV/rtHz
white_nv        the same without flicker sources
core_nv         white density at 10 MHz of the pair, the folding sinks and the loads
hand_nv         hand estimate of section 5 from the gm of oppoint.txt
cm_mv           output common mode less VCMO
bench_pct       share of the output noise power from elements outside the OTA
GROUP_pct       share of the output noise power of a group of devices (section 4)
==============  ====================================================================

The reader fails with an error, and prints no figure, when a file is missing, a line or
number is not read, a column has no source breakdown or appears twice, when the sources of
an element or the elements together differ from their total by more than 1% in power at
any frequency, when the input density does not equal the output density over the
magnitude of G(f) within 1%, when G(f) moves by more than 1% over the lowest decade, when
G(f) never falls by 3 dB, and when bench elements give more than 0.1% of the output noise.

4. Results
==========

The following table gives the figures at the 14 corners of the specification. They come
from ``signoff sim signoff/ota.toml noise --schematic -j 2`` on the tree of commit b75848b
with ``benches/noise.sp``, ``andlay/bench/noise.py`` and the noise entry of
``signoff/ota.toml`` added. The stretch row ``input_noise`` (at most 90 uV) is met at
``ss_cold_lo`` and ``ss_cold_hi`` only, and the worst corner is ``ff_hot_hi`` at
126.75 uV.

==========  =====  =====  =======  =====  =====  ======  =======  =====  =====  =====
Corner      in     white  flicker  in3db  f3db   fnoise  density  core   hand   stage
            uV     uV     uV       uV     MHz    MHz     nV       nV     nV     uV
==========  =====  =====  =======  =====  =====  ======  =======  =====  =====  =====
tt          107.1  98.1   42.8     95.2   46.6   55.2    12.36    10.04  7.73   109.7
tt_cold_lo  92.7   85.4   36.0     81.9   52.0   62.3    10.19    8.41   6.52   95.0
tt_cold_hi  92.9   85.7   35.8     82.7   57.3   66.9    9.78     8.01   6.21   95.2
tt_hot_lo   118.3  108.0  48.5     105.4  39.8   47.5    14.71    11.85  9.04   121.3
tt_hot_hi   118.9  108.7  48.4     106.4  43.1   50.5    14.24    11.43  8.73   121.9
ss_cold_lo  89.7   82.1   36.0     79.5   53.0   63.2    9.92     8.18   6.35   91.9
ss_cold_hi  89.3   81.8   35.8     79.7   58.4   68.0    9.47     7.73   6.00   91.5
ss_hot_lo   114.6  103.6  49.0     102.0  39.6   47.5    14.46    11.64  8.89   117.4
ss_hot_hi   114.9  103.9  48.9     102.8  43.1   50.6    13.96    11.18  8.55   117.7
ff_cold_lo  98.2   91.4   35.7     87.1   52.0   62.2    10.38    8.58   6.65   100.6
ff_cold_hi  98.9   92.3   35.5     88.3   56.9   66.5    10.00    8.21   6.37   101.4
ff_hot_lo   125.6  116.1  47.7     112.6  40.2   47.8    14.89    12.02  9.15   128.7
ff_hot_hi   126.7  117.5  47.6     114.2  43.5   50.7    14.44    11.62  8.87   129.9
ss_1v08     104.3  94.9   43.3     92.5   45.4   54.0    12.35    10.05  7.74   106.9
==========  =====  =====  =======  =====  =====  ======  =======  =====  =====  =====

The noise gain is 4.099 to 4.100 at every corner, bench_pct is 0, and the output common
mode lies within -0.29 and +0.73 mV of VCMO. The white noise alone exceeds 90 uV at 10 of
the 14 corners, where no choice of f_low meets the row. From -40 C to 85 C at ``tt`` and
1.08 V the noise power grows by a factor of 1.63, close to the ratio of 1.54 of the absolute
temperatures, as for a stage whose noise goes as kT/C. The lower gm of the hot corners
raises the density and lowers the bandwidth by about as much.

The device groups share the output noise power as in the following table, at ``tt`` and
over the 14 corners. The cascodes, the CMFB devices, the bias and the idle devices together
give less than 3.5%.

============================================  ========  ==============
Group                                         ``tt`` %  14 corners %
============================================  ========  ==============
input pair 1 (``xmp1a``, ``xmp1b``)           26.4      24.9 to 31.9
folding sinks with the extra-sink switches    18.4      15.9 to 20.3
loads, CMFB loads and extra loads             26.0      23.6 to 27.4
the four boosters                             26.1      23.8 to 27.3
NMOS and PMOS cascodes                        3.0       2.7 to 3.4
CMFB devices                                  0.04      0.02 to 0.04
============================================  ========  ==============

One run at ``tt`` took 5.4 s of wall time through signoff, of which the reader took 0.4 s,
and the 14 corners took 25 to 30 s on two processes, on a machine with a load average of
about 2.5.

5. Comparison With a Hand Calculation
=====================================

The hand estimate counts the channel thermal noise of the input pair, the folding sinks and
the loads, with the gm of each device from the bench's operating point and a noise factor
of 2/3 for every device. Per side, v^2 = (8kT/3)(1/gm1)(1 + gm(sinks)/gm1 + gm(loads)/gm1),
and the two sides add. At ``tt`` the pair has gm1 = 2.167 mS, the sinks 4.219 and 2.263 mS
and the loads 1.511, 1.117 and 1.408 mS a side, which gives 7.73 nV/rtHz.

The estimate refers each drain noise current to the input through gm1 alone, as an open-loop
input-referred density does, while the bench refers the output to a source in series with
the gates. The openloop bench's deck, with its two resistors made noiseless and a noise
analysis added (not kept), drives the gates from ideal sources and reads 11.10 nV/rtHz at
10 MHz at ``tt``, against 12.36 here. The ratio of 1.11 is 1 + Cin / (Cs + Cf + Cp) with a
pair input capacitance Cin of about 115 fF, whose charge the series source does not move.
Divided by the full noise gain (Cs + Cf + Cp + Cin) / Cf of about 4.56 instead of G0, the
figures of section 4 would read 10% lower, and in_uvrms at ``tt`` would be about 96 uV.
stage_uvrms does not depend on this choice.

The following table puts the estimate beside the simulated white density at 10 MHz at
``tt``, split by group and source from the noise.txt of the run of section 4 with a script
that was not kept. The last column divides the simulated densities by 1.11 to refer them as
the estimate does.

=================  ===========  ===========  =============  =============
Group              Hand, 2/3    Hand, PMOS   Simulated      Simulated
                                1.85         series source  over 1.11
=================  ===========  ===========  =============  =============
input pair         3.19         4.34         4.59           4.12
folding sinks      5.52         5.52         6.06           5.44
loads              4.36         5.93         6.55           5.88
together           7.73         9.19         10.03          9.01
boosters           --           --           5.90           5.30
white, all         --           --           11.64          10.46
with flicker       --           --           12.36          11.10
=================  ===========  ===========  =============  =============

Densities are in nV/rtHz. The plain estimate lies 14% below the simulated pair, sinks and
loads. The kit's PMOS model carries a thermal noise factor (``fnto``) of 1.85 against 1.0
for the NMOS, and with it the estimate reads 9.19 against 9.01 nV/rtHz, and each group
agrees within 6%.

The boosters, which the estimate leaves out, give a quarter of the noise power. Each booster
holds its folding node at its reference plus its own input noise, and that voltage drives a
current through the conductance of the folding node (the output conductance of the pair,
the sink and the extra sink, 0.41 mS a side at ``tt``). The NMOS-side boosters have an
input noise of about 14 nV/rtHz (input gm 0.30 mS, sink 0.38 mS, mirror 0.10 mS), which
gives about 3.8 nV/rtHz at the OTA input for the four boosters, against 5.3 simulated. The
PMOS-side folding node has about a fifth of that conductance. These op values come from a
copy of the deck at ``tt`` that printed them (not kept).

The pair's flicker noise is close to its thermal noise at 10 MHz (3.5 against 4.6 nV/rtHz
at the input), because the pair is 0.13 um long. Flicker gives 16% of the power of in_uvrms
at ``tt``.

The loop bench read a loop crossover of 36.0 MHz at ``tt`` on the same tree, and f3db_mhz
is 46.6 MHz, 1.29 times higher. A two-pole loop with the 77.4 degrees of phase margin of the
loop bench has its -3 dB frequency 1.30 times above its crossover.

6. Noise Budget
===============

The noise of the converter's input is summed in the following table, in uV rms
differential referred to the stage-1 input, for a full-scale sine of 0.8 V peak to peak
differential (283 mV rms). The kT/C of stage 1 is that of 1 pF a side (Cs + Cf,
``doc/load_sizing.rst``, section 5), that of stage 2 is of 500 fF a side divided by the
stage-1 gain of 4, and the quantisation noise is that of 11 bits over 0.8 V. The OTA term is
stage_uvrms of section 4, and the effective bits are (SNR - 1.76 dB) / 6.02 dB.

=============================  ==========  ==============  ===============
Term                           ``tt``      ``ff_hot_hi``   ``ss_cold_hi``
                               27 C        85 C            -40 C
=============================  ==========  ==============  ===============
stage-1 kT/C                   91.0        99.4            80.2
OTA in stage 1 (stage_uvrms)   109.7       129.9           91.5
stage-2 kT/C, over 4           32.2        35.2            28.4
quantisation, 11 bits          112.8       112.8           112.8
sum in power                   184.6       201.8           168.3
SNR (dB)                       63.7        62.9            64.5
effective bits                 10.29       10.16           10.42
=============================  ==========  ==============  ===============

The OTA term exceeds the stage-1 kT/C at all 14 corners. It equals the quantisation noise
within 3% at ``tt``, exceeds it by 15% at ``ff_hot_hi`` and falls 19% below it at
``ss_cold_hi``. Without it the sum at ``tt`` would be 148.5 uV (10.60 effective bits),
and an OTA at the 90 uV of the stretch row would give 174.8 uV (10.37 bits). The stage-2
OTA noise, the noise of stage 3 and later, the references and the clock jitter are not
part of this budget. Stage 2 and later are divided by 4 or more in amplitude.
