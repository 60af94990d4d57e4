..
   ============================================================================
   settle_bench.rst  Measurement rules of the settle bench
   ============================================================================

=====================
Settle bench (design)
=====================

The settle bench is not written yet. This note holds the measurement rules that it must follow,
so that the bench is built to them from its first version. Both rules come from a second reading
of the plan, entered as cases 12 and 13 of the design review table, and each stands on the
project's pending list until the bench exists.

1. Figures
==========

The bench drives the MDAC pair from the Verilog control logic and compares each residue with a
reference run in the same deck, on the same mismatch sample, in which ideal phase sources hold
each amplify phase for at least 500 ns. The figures it prints are listed in the following table.

================  ===========================================================================
Figure            Definition
================  ===========================================================================
err1_pct          stage-1 residue at the fall of phia_e, against the reference run, in % of
                  the 0.8 V full-scale step
err2_pct          stage-2 residue at the fall of phib_e, against the reference run shifted as
                  in section 2.2, in % of full scale
gainerr1_pct      worst of the settled stage-1 residue against 4 VIN + D VREF, over the input
                  points of section 2.1, in % of full scale
gainerr2_pct      the same for stage 2, with VIN as held on its sampling capacitors
================  ===========================================================================

2. Rules
========

2.1 Gain error at full residue
------------------------------

The gain error is measured at VIN = +-0.30 V with D = -+3, where every DAC unit carries charge
and the residue is zero, and also at VIN = +-0.20 V with D = -+3, where every unit still carries
charge and the residue is -+0.40 V. The worst of the four points is printed. The zero-residue
points alone cannot see a loss of gain at full output swing, because the finite-gain error
VOUT / (A beta) vanishes at VOUT = 0.

2.2 Stage-2 reference
---------------------

Stage 2 samples the stage-1 residue, so in the reference run it holds a fully settled input
while in the clocked run it holds whatever stage 1 reached. The input held on the stage-2
sampling capacitors at the fall of phia_e is recorded in both runs, and the stage-2 reference is
shifted by four times their difference before err2_pct is taken. gainerr2_pct uses the held
input as VIN, not the intended one, so that it does not take in four times the stage-1 error.
