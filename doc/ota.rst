..
   ============================================================================
   ota.rst  Shared OTA netlist, openloop and start-up results
   ============================================================================

=====================
Shared four-input OTA
=====================

1. Design
=========

The shared OTA is a fully differential gain-boosted folded cascode with one PMOS input pair
for each stage on common NMOS folding nodes. It is the subcircuit ``ota`` of
``cells/ota/ota.spice``, built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only. Every
width, length and finger count is a parameter of ``cells/ota/sizes.spice``, the file that
``python3 -m andlay.sizing.ota`` writes (``doc/sizing.rst``). The netlist holds the
subcircuits in the following table.

==================  ==================================================================
Subcircuit          Contents
==================  ==================================================================
``ota_bias``        master diode on ``ibias``, PMOS and NMOS bias lines, the extra
                    branch behind its reference device ``XMxref``, the references
                    vrefn and vrefp of the folding nodes, the cascode replicas and the
                    clamp levels
``ota_boostn``      booster of an NMOS cascode: PMOS inputs folded into NMOS, with a
                    PMOS follower clamp on its output
``ota_boostp``      booster of a PMOS cascode: NMOS inputs folded into PMOS, with an NMOS
                    follower clamp on its output
``ota_core``        both input pairs, the tails and their mode switches, the NMOS
                    sinks and cascodes, the PMOS loads and cascodes, the extra sinks and
                    loads behind their mode switches, two MOS capacitors against the
                    kick of the mode edges on the extra-branch bias lines
``ota_cmfb``        two sense capacitors and two refresh sets of the switched-capacitor
                    CMFB (``ota_cmfb_refresh``, ``ota_cmfb_switch``)
==================  ==================================================================

The ports of ``ota`` are listed below, in their order in the subcircuit line.

==========================  =========  ===============================================
Port                        Direction  Function
==========================  =========  ===============================================
inp1, inn1                  input      stage-1 summing nodes
inp2, inn2                  input      stage-2 summing nodes
outp, outn                  output     differential output
mode1, mode1_b              input      stage-1 mode and its complement
mode2, mode2_b              input      stage-2 mode and its complement
phia, phia_b, phib, phib_b  input      CMFB refresh phases and their complements
vcmo                        input      output common-mode reference
vcmfb                       inout      CMFB control node, driven only by testbenches
ibias                       input      reference current, 20 uA into the block
vdd, vss                    supply     1.08 to 1.32 V
==========================  =========  ===============================================

Mode 1 turns on the tail switches of pair 1 and of the extra tail, the extra sinks and the
extra loads. Mode 2 turns on the tail switch of pair 2 alone, so the extra branch runs only
in stage-1 mode. Every switch of the core is driven by ``mode1``, ``mode1_b`` or ``mode2_b``,
and ``mode2`` is a port with no load inside the block. Every increment of the extra branch
is mirrored from ``XMxref``, so halving that device halves the tail, sink and load
increments together.

1.1 Kick cancellation and mode-line load
----------------------------------------

At each mode change the gates of the extra branch's switches (``XMswx``, ``XMswsa``,
``XMswsb``, ``XMswla`` and ``XMswlb``) couple the mode edges into the bias lines vbpx and
vbnx, which then take tens of ns to recover (section 7, design review case 33). Two MOS
capacitors in ``ota_core`` have their drain and source on the opposite mode line, so each
edge couples a charge of the other sign onto the same bias line. They are listed in the
following table. Their sizes are fixed design choices (``kick_n`` and ``kick_p`` in the
``[core]`` section of ``cells/ota/design.toml``) taken from the study of case 33, and they
carry no DC current. The bias lines do not settle between mode edges: vbnx and vbpx are
still 0.2 to 0.4 mV off 47.5 ns after an edge at ``ff_hot_lo``, so the design relies on the
cancellation over the whole window at the 50 ns mode spacing of 10 MS/s (design review case
45). Their balance also depends on the drive of the mode lines (case 39).

===========  ============  ====  ==========  ====  ====  =======  ===
Device       Type          Gate  Drain and   Body  W um  Fingers  L
                                 source                           um
===========  ============  ====  ==========  ====  ====  =======  ===
``XMkickn``  sg13_lv_nmos  vbnx  mode1_b     vss   70    14       1
``XMkickp``  sg13_lv_pmos  vbpx  mode1       vdd   104   13       0.5
===========  ============  ====  ==========  ====  ====  =======  ===

The control logic drives every gate on the mode lines, and its drivers must be sized for
the load in the table below. The figures are at ``tt`` with the OTA at its balanced point,
with the stand-in and the stage-1 load of section 2, and were read with ngspice outside the
sign-off on the netlist and sizes of commit bdb681f and on a copy without the two devices.
C is the capacitance of one mode line, from the current of a 1 V AC source on that line
alone at 1 MHz, in each mode. Q / VDD is the charge drawn from the line in the 50 ns after a
mode change in which all four lines switch together with 0.1 ns edges, divided by VDD. The
rows "added" are the difference made by the two devices. The decks were not kept.

================  ==========  ==========  ==============  ==============
Line              C, mode 1   C, mode 2   Q / VDD, edge   Q / VDD, edge
                  pF          pF          to mode 2 pF    to mode 1 pF
================  ==========  ==========  ==============  ==============
mode1             0.571       0.146       0.185           0.189
mode1, added      0.488       0.098       0.129           0.132
mode1_b           0.949       0.311       0.595           0.405
mode1_b, added    0.497       0.074       0.213           0.197
mode2             0           0           0               0
mode2_b           0.099       0.209       0.149           0.158
================  ==========  ==========  ==============  ==============

Besides the two devices, mode1 drives the gates of ``XMswsa`` and ``XMswsb``, mode1_b those
of ``XMsw1``, ``XMswx``, ``XMswla`` and ``XMswlb``, and mode2_b that of ``XMsw2``. The devices
add far less than the 1 pF or so each of the study, because little voltage lies between
their gates and channels. In stage-1 mode vbnx sits 0.26 V above mode1_b and vbpx 0.39 V
below mode1, and the operating point of the same runs gives a CGG of 0.41 pF for
``XMkickn`` and 0.36 pF for ``XMkickp``. In stage-2 mode both are off, at 0.09 pF each. The
two edges of a line draw different charges because nodes of the OTA still move 50 ns after
the edge (over 500 ns the rising edge of mode1_b draws 1.51 pC instead of 0.71 pC). The DC
current of a mode line, which is gate leakage, is at most 1.7 nA (mode1_b in stage-1 mode),
and the devices add less than 0.1 nA to it.

2. Openloop bench
=================

``benches/openloop.sp`` biases the OTA in each mode with the stage load of the sizing report
at ``tt`` (1.476 pF on each output in stage-1 mode, 0.965 pF in stage-2 mode). The
differential output, less a target voltage, returns to the active pair through 1 GOhm and
1 F around VCMI (0.3 V), so the DC loop sets the output while the ac figures at 10 Hz are
open-loop figures. The idle pair's gates sit at VCMI. The output common mode is closed on
``vcmfb`` by a continuous-time stand-in of gain 20 around the CMFB's own bias level, and the
refresh phases are held with set a across the sense capacitors.

The DC gain with the outputs at VCMO +- 0.2 V and the output swing come from one DC sweep of
the target over +-0.75 VDD in 10 mV steps, as the slope of the output over the input. The
swing is the width of the differential output range over which that slope holds the 72 dB
of the gain rows, which is the definition of the specification's ``output_swing`` row. The
deck checks the sweep's slope at the balanced point against the ac gain and prints no swing
if they differ by more than 0.5 dB. In the run of section 3 they agree within 0.001 dB at
every corner.

The deck writes every device's VDS, VDSAT, current and gm at the balanced point and at both
extremes to ``oppoint.txt``, and ``python3 -m andlay.bench.oppoint`` (the bench's ``post``
script) prints the least margin of the devices held to saturation and the largest clamp
share. A device is held unless it is a switch, a diode, a MOS capacitor (drain and source on
one net of the netlist), a clamp, a CMFB switch or a device idle in the mode (pair 2 in
stage-1 mode, pair 1 and the extra branch in stage-2 mode). The clamp share is the clamp's gm
times the booster's measured gain over the gm of the booster's input device, that is the
clamp's share of the booster's output conductance.

The same script prints sink_ratio, the least current of one side's folding sink
(``XMsinka``, with ``XMsinkxa`` in stage-1 mode) over the current of the whole active tail
(``XMtail``, with ``XMtailx`` in stage-1 mode), over both modes, both sides, the balanced
point and both extremes, and sink_ratio1 and sink_ratio2 of each mode. A full-scale step
steers the whole tail into one side, so the own row ``sink_share`` asks for at least 1.25.
In ``signoff sim signoff/ota.toml openloop --schematic -j 2`` on the tree of commit e880ad3
with this figure, the least is 1.2512 at ``ss_cold_hi`` in stage-2 mode (1.2910 in stage-1
mode there), and 1.3291 at ``tt``.

3. Openloop results
===================

The following table gives the small-signal figures of ``signoff run signoff/ota.toml -j 6``
on the schematic, run on the tree of commit ec38bfb, which holds the CMFB resizing of
section 7. GBW is the ac gain at 10 MHz times 10 MHz. Gain x is the lesser DC gain with the
outputs at VCMO +- 0.2 V.

==========  ======  ======  ===  ===  ======  ======  ===  ===  =======  =========
Corner      Gain 1  Gain 1  UGF  GBW  Gain 2  Gain 2  UGF  GBW  Swing V  Boosters
            dB      x dB    1    1    dB      x dB    2    2             dB
                            MHz  MHz                  MHz  MHz
==========  ======  ======  ===  ===  ======  ======  ===  ===  =======  =========
tt          95.8    94.8    123  181  95.8    95.2    124  174  1.283    53.5
tt_cold_lo  97.7    96.1    141  203  97.9    97.0    143  195  1.160    54.7
tt_cold_hi  99.5    99.0    147  218  99.7    99.3    149  210  1.607    55.3
tt_hot_lo   92.5    81.1    107  156  92.4    84.3    108  150  0.958    51.7
tt_hot_hi   94.3    93.5    111  165  94.1    93.6    112  159  1.407    52.3
ss_cold_lo  98.1    96.2    145  206  98.3    97.2    146  197  1.140    54.7
ss_cold_hi  100.1   99.6    151  222  100.2   99.9    152  213  1.587    55.4
ss_hot_lo   92.8    79.5    109  156  92.7    82.7    110  149  0.924    51.7
ss_hot_hi   94.7    93.8    112  166  94.5    94.0    113  159  1.375    52.6
ff_cold_lo  97.3    96.0    139  203  97.6    96.8    140  195  1.186    54.5
ff_cold_hi  99.0    98.5    145  216  99.3    98.9    147  209  1.632    55.0
ff_hot_lo   91.9    82.1    107  156  91.9    85.3    108  151  0.977    51.1
ff_hot_hi   93.8    93.0    110  166  93.6    93.1    111  160  1.429    51.7
ss_1v08     95.2    87.8    122  176  95.2    90.4    123  169  1.030    53.1
==========  ======  ======  ===  ===  ======  ======  ===  ===  =======  =========

The least DC gain is 91.9 dB in both modes, at ``ff_hot_lo``, against the 72 dB of
``dc_gain_stage1`` and ``dc_gain_stage2``. With the outputs at VCMO +- 0.2 V the gain falls
to 79.5 dB in stage-1 mode and 82.7 dB in stage-2 mode, both at ``ss_hot_lo``, against the
72 dB of the own rows ``gain_extreme_stage1`` and ``gain_extreme_stage2``. The swing is the
lesser of the two modes, and stage-1 mode is always the lesser. It misses the 1.0 V of the
stretch row at ``ss_hot_lo``, ``tt_hot_lo`` and ``ff_hot_lo``. The unity-gain frequency
misses the 300 MHz stretch row at every corner.

The operating-point figures of the same run are given below, for both modes together.
``cm`` is the larger distance of the output common mode from VCMO with the stand-in,
``margin`` the least VDS - VDSAT of the held devices at the balanced point, ``margin x``
the same with the outputs at VCMO +- 0.2 V, which no row holds.

==========  =====  ======  ========  ======  ==========  ==========
Corner      cm     Margin  Margin x  Clamp   Supply 1    Supply 2
            mV     mV      mV        share   uA          uA
==========  =====  ======  ========  ======  ==========  ==========
tt          0.25   79.1    29.4      0.0020  898         685
tt_cold_lo  0.26   73.8    11.3      0.0007  844         649
tt_cold_hi  0.51   90.5    90.4      0.0003  871         665
tt_hot_lo   0.13   54.8    -67.2     0.0062  922         703
tt_hot_hi   0.26   85.4    49.6      0.0036  945         717
ss_cold_lo  0.42   69.2    5.3       0.0001  811         627
ss_cold_hi  0.73   87.0    86.9      0.0000  839         644
ss_hot_lo   0.05   60.3    -78.5     0.0014  892         684
ss_hot_hi   0.32   87.9    39.4      0.0008  916         698
ff_cold_lo  0.16   77.3    19.9      0.0032  876         670
ff_cold_hi  0.42   92.8    92.6      0.0015  902         686
ff_hot_lo   0.29   52.0    -57.1     0.0200  952         722
ff_hot_hi   0.21   67.2    59.2      0.0097  974         736
ss_1v08     0.28   67.2    -36.9     0.0005  854         658
==========  =====  ======  ========  ======  ==========  ==========

The least margin at the balanced point is 52.0 mV, on the extra load ``XMloadxa`` at
``ff_hot_lo``, against the 50 mV of the own row ``saturation_margin``. The least margin sits
on the extra load at five corners, on the output mirror device of a PMOS-side booster
(``XMmir2``) at eight, among them every cold corner, and on a cascode of an NMOS-side booster at
``ff_hot_hi``. The largest clamp share is 0.020 at ``ff_hot_lo`` against 0.1.

4. Margins at the output extremes
=================================

The table below gives each held device of the core in stage-1 mode at ``ss_hot_lo``, the
corner of the least gain at the extremes, from the same run (``python3 -m
andlay.bench.oppoint --table`` on its ``oppoint.txt``). The columns are VDS - VDSAT in mV
at the balanced point and with the differential output at +0.4 V and -0.4 V.

===============================  ========  ======  ======
Device                           Balanced  +0.4 V  -0.4 V
===============================  ========  ======  ======
``XMtail``, ``XMtailx``          131.8     131.8   131.8
``XMp1a``, ``XMp1b``             412.4     412.4   412.4
``XMsinka``, ``XMsinkb``         95.0      94.9    94.9
``XMsinkxa``, ``XMsinkxb``       86.8      86.7    86.7
``XMncasa`` (outn)               131.4     -78.5   335.3
``XMncasb`` (outp)               131.4     335.3   -78.5
``XMpcasa`` (outn)               175.0     375.9   -27.8
``XMpcasb`` (outp)               175.0     -27.8   375.9
``XMloada``, ``XMloadb``         66.7      66.7    66.7
``XMcmfba``, ``XMcmfbb``         70.6      70.7    70.6
``XMloadxa``, ``XMloadxb``       60.3      60.3    60.3
===============================  ========  ======  ======

At the extremes only the output cascodes lose saturation: the NMOS cascode of the low output
is 79 mV into triode and the PMOS cascode of the high output 28 mV. The boosters hold the
folding nodes, so the sinks and loads do not move, and the boosted cascodes keep most of their
gain, which is why the gain at the extremes is held and the margin there is not. No other
device of the OTA falls below 50 mV at the extremes at this corner.

5. Comparison with the sizing
=============================

The sizing model of ``doc/sizing.rst`` and the openloop bench are compared at ``tt`` in the
table below (model from ``build/sizing/report.json`` of the committed sizes, bench from the
run of section 3).

============================  ===============  ===============  ===============  ===============
Figure                        Stage 1, model   Stage 1, bench   Stage 2, model   Stage 2, bench
============================  ===============  ===============  ===============  ===============
DC gain, balanced (dB)        97.6             95.8             97.6             95.8
DC gain at +-0.2 V (dB)       96.6             94.8             97.0             95.2
GBW (MHz)                     184              181              172              174
Supply current (uA)           858              898              653              685
Least margin (mV)             85.0 (loadx)     79.1 (loadxa)    85.0 (loadx)     --
============================  ===============  ===============  ===============  ===============

The gain is 1.8 dB below the model, and the gain-bandwidth agrees within 2%, so neither
a factor of two in gm or load nor a lost booster would pass unseen. The unity-gain frequency
is another matter. The model's GBW with its folding-node pole (461 MHz in stage-1 mode) puts
the 0 dB crossing near 170 MHz, while the bench reads 123 MHz. At commit 3421d74, before the
CMFB resizing, the bench read 125 MHz with a phase of -116 degrees at ``tt``, and a run of the
same deck with 1 uF on each booster output, which freezes the boosters for the ac analysis,
read 171 MHz and -110 degrees, so the missing 50 MHz is the boosters'
own response above their unity-gain frequency (about 55 MHz), not an unmodelled pole of the
core. The closed loop crosses over near beta times GBW, about 40 MHz, below the boosters'
unity-gain frequency, and its phase margin is the subject of the loop bench.

The supply current is 5% above the model in both modes, and the bench's figure includes the
20 uA reference.

6. Loop bench
=============

``benches/loop.sp`` closes each stage's amplify-phase network around its pair: Cs from the
summing node to ac ground (750 and 375 fF a side), Cf from the opposite output (250 and
125 fF), the summing-node parasitic (25 and 20 fF), 100 MOhm from each summing node to VCMI,
and the next stage's load of section 2 on each output. The other stage's network is reduced
to 1 aF and its summing nodes are held at VCMI through 1 kOhm, as the reset switches hold
them. The loop is broken between each summing node and its gate by a series voltage source
and a shunt current source, driven in antiphase on the two halves, and Middlebrook's double
injection gives the differential loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage
loop gain Tv and the current loop gain Ti. The common-mode loop is closed by the stand-in of
the openloop bench, whose ideal output is broken by one series voltage source.

The stand-in of both benches has a gain of 20 at DC, falling to 1 above 0.5 MHz. A stand-in
of a flat gain of 20 crossed the common-mode loop over at 1.8 GHz in stage-1 mode with a phase
margin of -17 degrees at ``tt``, which is harmless in a DC solve but not a loop worth
measuring. The DC figures of the openloop bench did not change with the new stand-in.

The table below gives the figures of the run of section 3 at commit ec38bfb. PM is the phase
margin at the crossover fc of the differential loop, and CM PM the phase margin of the
common-mode loop.

==========  ======  ======  ======  ======  ==========  ==========  =====
Corner      PM 1    fc 1    PM 2    fc 2    CM PM 1     CM PM 2     cm
            deg     MHz     deg     MHz     deg         deg         mV
==========  ======  ======  ======  ======  ==========  ==========  =====
tt          77.4    36.0    79.0    34.1    61.6        70.4        0.24
tt_cold_lo  78.1    40.6    79.6    38.4    60.9        71.0        0.26
tt_cold_hi  77.2    43.6    78.7    41.3    59.7        69.5        0.51
tt_hot_lo   77.5    30.9    79.0    29.3    64.9        70.4        0.13
tt_hot_hi   76.7    32.9    78.3    31.2    63.6        70.0        0.25
ss_cold_lo  77.8    41.3    79.4    39.2    62.1        71.1        0.42
ss_cold_hi  76.7    44.3    78.3    42.0    60.7        69.9        0.73
ss_hot_lo   77.4    30.9    79.0    29.3    65.3        70.5        0.05
ss_hot_hi   76.4    32.9    78.1    31.3    63.5        69.9        0.32
ff_cold_lo  78.3    40.5    79.7    38.4    59.7        70.5        0.15
ff_cold_hi  77.5    43.3    79.0    41.1    58.7        69.1        0.42
ff_hot_lo   77.5    31.1    79.0    29.6    64.6        70.6        0.29
ff_hot_hi   76.8    33.0    78.4    31.4    63.6        70.2        0.21
ss_1v08     77.6    35.2    79.3    33.4    62.1        71.0        0.28
==========  ======  ======  ======  ======  ==========  ==========  =====

The least phase margin is 76.4 degrees in stage-1 mode and 78.1 degrees in stage-2 mode, both
at ``ss_hot_hi``, against the 60 degrees of ``phase_margin_stage1`` and
``phase_margin_stage2``. The sizing model gives 85 degrees at ``tt`` in both modes
(``doc/sizing.rst``); the 8 degrees it misses are the booster response of section 5 and the
poles that the model leaves out (design review 29). The common-mode loop keeps at least 58.7
degrees, at ``ff_cold_hi``, against the 45 degrees of the own row ``cm_phase_margin``.

The loop bench was checked once at ``tt``, before the CMFB resizing, against the closed loop of
the same MDAC. At commit 69fd45d the bench read 77.1 and 78.5 degrees. Copies of its deck at
that commit, run with ngspice outside the sign-off, drive the Cs bottom plates
instead of grounding them. A 10 mV differential step on the bottom plates settles to 0.1% in
24.5 ns in stage-1 mode and 25.7 ns in stage-2 mode, with no overshoot above 1e-5 of the step,
which puts the phase margin of a two-pole loop at 75.4 degrees or more. A two-pole step with
the measured feedforward jump (-3.0% and -2.2% of the step) fits best at 77.3 degrees and
36.2 MHz in stage-1 mode and at 78.6 degrees and 34.7 MHz in stage-2 mode. The loop gain
H / (H0 - H), with H the ac transfer from the bottom plates to the output and H0 = -Cs/Cf,
reads 76.0 degrees at 35.9 MHz and 77.7 degrees at 34.5 MHz. It is 1.1 and 0.8 degrees low
because it keeps the feedforward through Cf (2.9% and 2.1% of H0 at the crossover), and it
reads 77.2 and 78.7 degrees once that feedforward is removed. Every method agrees with the
loop bench within 1.2 degrees. On an ideal two-stage loop whose loop gain is known from its
node equations, the bench's double-injection lines give that loop gain to one part in 1e12,
while the voltage injection alone would read 83.7 instead of 79.2 degrees.

7. Start-up and the CMFB
========================

The start-up bench (``benches/startup.sp``) powers the OTA from every node at 0 V. The
transient starts with uic, and the supply, VCMO, VCMI and the 20 uA reference ramp together
from zero over 200 ns. Ideal phase and mode sources clock the switched-capacitor CMFB as in
the control-logic timing, so the OTA alternates between stage-1 and stage-2 mode every
50 ns. The inputs are held at VCMI, and each output carries 1.476 pF. No figure is printed
when an output or vcmfb ends near a rail, when less than 100 uA is drawn, or when the common
mode still moves more than 0.5 mV a period at 2.5 us. The common mode decays by a factor of
about 0.64 a period, so that limit leaves at most 0.9 mV still to come. The start-up time is
the time after which the output common mode stays within 20 mV of its waveform in the last
period. The deck writes its waveform to startup.txt, and ``python3 -m andlay.bench.startup``
computes the figures, as ``python3 -m andlay.bench.standin`` does for the stand-in bench with
the same drift limit. Both readers printed every figure of this section unchanged from the
earlier arithmetic in the decks (``signoff sim signoff/ota.toml startup standin --schematic``
on the tree of commit e880ad3, before and after).

The first netlist started, but its output common mode moved with every mode change, by
-100 and +91 mV at the two sampling instants at ``tt`` (design review case 32). Runs of
copies of the bench with parts of the circuit held static showed the cause. With the modes
held, or with the extra branch's switches held on, the common mode stayed within 8.3 mV. The
extra branch's bias lines vbnx and vbpx, each held by one 5 uA diode against hundreds of um
of switched gates, were kicked at every mode change and took 25 to 50 ns to recover, and
the increments did not balance exactly, because the extra branch's mirrors work at other
drain voltages than their diodes (5.4 uA left to the CMFB device at ``tt``). The CMFB device
had to take up the difference, and with about 0.87 pF of gate on vcmfb against 125 fF of
sense and refresh capacitance the output moved about ten times as far as vcmfb. The sizes
were changed as listed below (commit ec38bfb, ``cells/ota/design.toml``).

======================================  =========  ==========
Change                                  Before     After
======================================  =========  ==========
vcmfb devices and vcm diode, length     0.5 um     0.2 um
extra-branch reference and mirror       1 unit     4 units
extra load                              13 units   14 units
sense and refresh capacitors            50, 12.5   75, 18.75
                                        fF         fF
======================================  =========  ==========

The change adds 31 fF to each output and 32 uA to each mode. The table below gives the
start-up figures before the change (commit 3421d74) and after it (the run of section 3).

============  =======  ========  ===========  ============  ============  =======
Corner        Commit   Start-up  Largest CM   CM at phia_e  CM at phib_e  Supply
                       ns        error mV     fall mV       fall mV       uA
============  =======  ========  ===========  ============  ============  =======
ss_cold_lo    3421d74  1610      71.3         -47.2         55.1          726.7
ff_hot_hi     3421d74  1356      208.6        -150.5        127.3         868.1
ss_cold_lo    ec38bfb  1071      51.2         15.8          -1.6          733.2
ff_hot_hi     ec38bfb  854       83.0         -18.2         12.0          878.0
============  =======  ========  ===========  ============  ============  =======

The OTA starts at both corners, within the 2000 ns of the own row ``startup_time``. Runs of
copies of the deck of commit 2960dc3 outside CI with vcmfb, or the outputs and the NMOS
booster outputs, starting at VDD reached the same periodic state within 1.82 us. After the
change the common mode at the sampling instants is within 18.2 mV of VCMO at these corners,
but it still dips by 50 to 80 mV early in each stage-1 phase, when the extra branch switches
on, so the own stretch row ``startup_cm`` (20 mV over the whole period) is missed. With a
full-scale differential swing the dip lasts longer (-47 mV at 7 ns and -11 mV at 30 ns at
``ss_hot_lo`` in the closed-loop bench of design review 33), and it pushes the low output's
cascode further into triode. In that bench stage 1 misses 0.1% at 45 ns at the three hot
low-supply corners (-0.43 to -0.55%), where the stand-in gives at most 0.038%. The resizing study found no size change that removes the dip. Extra-branch
increments that track each other, buffered bias lines or a vcm reference that follows the
CMFB device would be netlist changes, and they are left open in case 32.

The stand-in bench (``benches/standin.sp``) solves the OTA at ``tt`` once with the stand-in
of the openloop and loop benches in each mode, and once with the switched-capacitor CMFB
clocked from zero for 2.5 us, and compares the common mode at the sampling instants of the
last period. In the run of section 3 the stand-in holds it at 0.23 and 0.25 mV above VCMO and
the switched-capacitor CMFB at 3.0 and 5.8 mV, a gap of 5.6 mV against the 10 mV of the own
row ``standin_gap``. Before the change the gap was 100.1 mV.

The MOS capacitors of section 1.1 came after these runs. The table below compares
``signoff sim signoff/ota.toml startup --schematic --corner ss_cold_lo,ff_hot_hi`` on the
trees of commit 6be31b4, the last without them, and of commit bdb681f, which adds them.
The runs of 6be31b4 repeat those of ec38bfb above.

============  =======  ========  ===========  ============  ============  =======
Corner        Commit   Start-up  Largest CM   CM at phia_e  CM at phib_e  Supply
                       ns        error mV     fall mV       fall mV       uA
============  =======  ========  ===========  ============  ============  =======
ss_cold_lo    6be31b4  1071      51.2         15.8          -1.6          733.2
ss_cold_lo    bdb681f  1070      30.4         15.2          -1.9          717.8
ff_hot_hi     6be31b4  854       83.0         -18.2         12.0          878.0
ff_hot_hi     bdb681f  853       22.9         -17.1         11.5          857.1
============  =======  ========  ===========  ============  ============  =======

The largest common-mode error of the last period falls to 30.4 and 22.9 mV, still above the
20 mV of ``startup_cm``, and the supply current averaged over that period falls by 15 and
21 uA. The stand-in bench at ``tt`` (``signoff sim signoff/ota.toml standin --schematic
--corner tt``) reads a gap of 5.40 mV on the tree of bdb681f (3.50 and 5.64 mV for the
switched-capacitor CMFB) against 5.59 mV on that of 6be31b4. The openloop bench
(``--corner tt,ff_hot_lo,ss_hot_lo``) prints the same gains, unity-gain frequencies, swing,
margins and clamp share on both trees, to every printed digit, and supply currents within
0.003 uA.

8. Open items
=============

The items below are open after this release of the netlist, each with its row in
``signoff/pending``.

- ``ugf_stage1`` is missed at every corner (106.6 MHz at ``ff_hot_lo``), as predicted by the
  sizing.
- ``output_swing`` is missed at the three hot low-supply corners (0.924 V at ``ss_hot_lo``),
  where the output cascodes leave saturation first.
- The switched-capacitor CMFB lets the output common mode move by up to 30.4 mV over a
  period in the start-up bench (section 7, design review case 32), above the 20 mV of the
  stretch row ``startup_cm``.
- The charge-cancelling devices of section 1.1 (case 33) are proven by the settle bench,
  which clocks the modes with full-scale steps. On the schematic, stage 1 meets
  ``settling_stage1`` at every corner, at most 0.024% at ``ff_hot_lo``, in ``signoff run
  signoff/ota.toml -j 6`` on the tree of commit 957ccda (``doc/settle_bench.rst``, section
  4). With the extracted switch cells and capacitor arrays of release 0.1 in place of the
  schematic's gates and units, stage 1 fails the row at ``tt_hot_lo``, ``ss_hot_lo`` and
  ``ff_hot_lo`` (design review case 51). The settling, gain-error and current rows stay
  open until the MDAC pair is drawn.
- The stand-in gap is held at ``tt`` only and reads 18 to 21 mV at ``ff_hot_lo`` and
  ``ss_cold_hi`` (case 34).
- The openloop and loop benches use the stage load at ``tt`` at every corner. The sizing
  report's loads vary from 1.44 to 1.50 pF in stage-1 mode over the corners.
