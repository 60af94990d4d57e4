..
   ============================================================================
   load_sizing.rst  Stage loads, Cother and the slew-rate current
   ============================================================================

===========
Load Sizing
===========

1. Design
=========

The OTA drives a different load in each amplify phase. Following "Low-power 11-bit
pipeline ADC with shared four-input OTAs and adaptive bias", section 4, the load of stage n
is CL,n = Cf,n + Cs,n+1 + Cf,n+1 + Cother,n. Cother is computed by
``andlay/sizing/load.py`` from the parts listed below, at every corner of the locked
specification, and the OTA sizing of ``doc/sizing.rst`` adds the OTA's own output
capacitance and Cf,n (1 - beta) to it.

The parts of Cother are the following.

=============================  ==============================================================
Part                           Source
=============================  ==============================================================
output-side gates              small-signal capacitance on the OTA side of each gate, on or
                               off, from an ngspice operating point of the gate's schematic
                               netlist at each corner (``andlay/sizing/switch_load.py``)
comparator inputs              six comparators of the next sub-ADC; one input transistor a
                               comparator and side, an NMOS of 2 um by 0.13 um at VGS 0.45 V
                               and VDS 0.3 V, its CGG from the gm/ID tables
array wiring                   the bottom-plate wiring of the capacitor arrays that one
                               output drives, from the extracted arrays of release 0.1
OTA output                     the cascode drains and the CMFB capacitors, from the sizing
=============================  ==============================================================

Cother leaves out the off DAC gates of the next stage, whose bottom plates follow the output
through the sampling gates. In stage 1 these are the nine stage-2 DAC gates of each side
(design review case 51).

The comparators are a later release, so their input device is an assumption of this
release and is stated in ``cells/ota/load.toml``. The wiring figures come from the
extracted netlists of the ``signoff run signoff/primitives.toml`` at commit 9fe619f, reduced
by ``python3 -m andlay.sizing.load``. A coupling between two nets that the output drives
together carries no charge and is left out, and a coupling to the opposite side counts
twice. The stage-3 array is not drawn yet, and its wiring is taken as half that of the
stage-2 array, because its units have half the plate area.

The gates are the cells of ``tests/cases/tgate.toml`` chosen in ``doc/switch_bench.rst``.
The stage-2 sampling gate (``tgate_lv_w70_r1p242_l0p13_fn7_fp9``) stands for the four unit
gates of one side, whose widths add up to it. Each gate is measured on the primitive's own
netlist with its end dummies, so this one gate brings the dummies of one gate and not of
four. The stage-1 feedback gate
(``tgate_lv_w30_r1p75_l0p13_fn3_fp7``) also stands for the stage-3 sampling gates, which
charge the same 250 fF. The stage-2 feedback gate charges Cf,2 = 125 fF and is the smaller
``tgate_lv_w20_r1p75_l0p13_fn2_fp5``, which measured 2819 Ohm at ``ss_cold_lo`` on its
schematic, or 0.35 ns with 125 fF.

2. Cother of Each Stage
=======================

The following table gives the parts of Cother in fF at ``tt`` and at the two corners where
the gates hold the least and the most charge, from the run of section 6. Stage 1
amplifies in phase A and stage 2 in phase B.

=============================  ==========  ==============  ==============
Part, stage 1                  ``tt``      ``ss_cold_lo``  ``ff_hot_hi``
=============================  ==========  ==============  ==============
stage-2 sampling gates, on     341.0       285.5           356.9
stage-1 feedback gate, on      206.9       177.5           214.6
stage-2 feedback gate, off     77.6        79.3            75.9
stage-3 sampling gates, off    76.2        77.8            74.5
array wiring                   257.1       257.1           257.1
comparator inputs              17.4        15.7            19.0
Cother,1 outside the OTA       976.2       893.1           998.1
=============================  ==========  ==============  ==============

=============================  ==========  ==============  ==============
Part, stage 2                  ``tt``      ``ss_cold_lo``  ``ff_hot_hi``
=============================  ==========  ==============  ==============
stage-3 sampling gates, on     206.9       177.5           214.6
stage-2 feedback gate, on      158.9       139.8           163.5
stage-1 feedback gate, off     76.2        77.8            74.5
stage-2 sampling gates, off    118.6       121.1           116.1
array wiring                   137.0       137.0           137.0
comparator inputs              17.4        15.7            19.0
Cother,2 outside the OTA       714.9       669.1           724.6
=============================  ==========  ==============  ==============

The OTA adds about 313 fF to each output in both modes at ``tt``: the drains of its two
cascodes and the CMFB sense capacitor with one refresh capacitor. Cother is therefore about
1.29 pF in stage 1 and 1.03 pF in stage 2, against the plan's first estimates of 450 and
350 fF. The gates, which the on-resistance rule of the plan sizes at ``ss_cold_lo``, and the
array wiring make up most of it.

3. Slew-Rate Current Against the Reference
==========================================

The reference sizes the bias current of each stage as I = SR CL, with a slew rate of its
full output range (3 V) over 10% of its 50 ns window, 600 V/us. The same calculation for
this design takes the single-ended half of the 0.8 V differential full-scale step, 0.4 V,
over 4.5 ns, or 88.9 V/us, and Cother including the OTA's own output. The following table
puts the two side by side. The reference's figures are those of its Table 1. The last two
rows give the tail that the rule asks for in this folded cascode, where a fully steered
input pair moves each output by half the tail current, and the tail that the sizing chose.

==============================  ===========  ===========  ============  ============
Quantity                        Reference 1  Reference 2  This stage 1  This stage 2
==============================  ===========  ===========  ============  ============
Cf,n (fF)                       260          150          250           125
Cs,n+1 (fF)                     450          360          375           187.5
Cf,n+1 (fF)                     150          120          125           62.5
Cother,n (fF)                   2500         1600         1289          1027
CL,n (fF)                       3360         2230         2039          1402
Slew rate (V/us)                600          600          88.9          88.9
I = SR CL (uA)                  2016         1234         181           125
Bias current (uA)               2048         1335         --            --
Tail for SR CL on each output   --           --           362           250
Sized tail (uA)                 --           --           210           140
==============================  ===========  ===========  ============  ============

The stage-2 estimate of the reference's table, 1234 uA, is 8% below its own SR CL of
1338 uA. The tails of this design are sized by linear settling (``doc/sizing.rst``) and
are 58% and 56% of what the slew-rate rule asks for. Each output therefore slews at first,
at half the tail current over the effective load, 53 V/us in stage 1 and 51 V/us in stage 2
at ``tt`` in the sizing model, until the rest of the step lies within the linear range of
the loop. The model counts 2.5 to 4.4 ns of slewing over the corners, a tenth of the
window, and the settling times of ``doc/sizing.rst`` include it. The transistor-level probe
of ``doc/sizing.rst`` measured the steepest slope of each output at 45 V/us at ``tt`` in
stage 1. Linear settling after a short slewing phase therefore sets the current here. The
reference, with its 3 V range, sized for slewing.

4. Output-Side Switches
=======================

The switches are sized in ``doc/switch_bench.rst``. The stage-2 sampling gate of
70 um NMOS and 86.94 um PMOS measured 967.8 Ohm at ``ss_cold_lo`` after extraction and meets
the ``switch_resistance`` row at all 14 corners and at ``sf`` and ``fs``, with 500 fF or
0.48 ns. The stage-1 feedback gate of 30 um and 52.5 um measured 1885 Ohm, or 0.47 ns with
250 fF, and the stage-2 feedback gate 2819 Ohm, or 0.35 ns with 125 fF. Together the gates
put 0.70 pF on each output in stage 1 at ``tt``, which is why Cother exceeds the plan's
estimate.

5. Capacitor Unit
=================

The unit stays at 125 fF. The reasons follow.

- **Noise.** Stage 1 samples on Cs + Cf = 1 pF a side, or 91 uV rms differential of kT/C
  at 27 C and 99 uV at 85 C, against 113 uV of quantisation noise for 11 bits over 0.8 V. A
  133 fF unit lowers this to 88 uV.
- **Matching.** The cap bench gives a sigma of Cs over 3 Cf on the extracted stage-1 array
  at ``tt`` of 842 ppm (side p) and 965 ppm (side n) over 30 mismatch samples, and 915 and
  956 ppm over 300, near the 0.090% that the kit's unit figure gives. The systematic error
  is at most 13.2 ppm. Each stage-1 DAC unit and Cf are two units, so by the same unit figure
  the error of one DAC step against Cf has a sigma of 0.110%. At each of the six decision
  levels the residue jumps by VREF, or 256 least significant bits of the 9-bit back end,
  which are 11-bit bits at the input. An 11-bit converter with its differential
  non-linearity within half a bit needs that error below 0.2%, or 1.82 sigma with this
  array: about 93% of levels, and about 65% of converters for all six. Meeting half a bit
  at three sigma by matching alone needs a sigma of 0.067%, or units of about 340 fF, which
  would nearly triple the load and the current. A 133 fF unit changes the sigma by 3% and
  leaves this conclusion as it is.
- **Load.** The units are a small part of the load (section 2), and a 133 fF unit adds 6%
  to the capacitors and about 3% to the stage current.

Stage 1 of this converter therefore does not reach 11-bit linearity at three sigma by
matching alone, and a later release needs either calibration of the stage-1 DAC or larger
stage-1 units. The stretch row ``cap_unit_sigma`` (0.1%) stays open at 0.114%.

6. Runs
=======

The figures of sections 2 and 3 come from ``python3 -m andlay.sizing.ota --jobs 4 --check
cells/ota/sizes.spice --doc doc/sizing_corners.rst`` at the commit of this note
(``build/sizing/report.json``), and the probe's slope from the probe run named in
``doc/sizing.rst``, section 8. The wiring figures
come from the extracted netlists of ``signoff run signoff/primitives.toml`` at commit 9fe619f.
The mismatch figures of section 5 are those of the cap bench on the arrays of release 0.1
(``signoff sim`` runs of ``benches/cap.sp``, ``doc/cap_bench.rst`` section 4), the sigmas at
``tt`` and the systematic error over the 14 corners, and the expected sigmas follow its
section 5.
