..
   ============================================================================
   design_review.rst  Review findings, fixes and their coverage
   ============================================================================

=============
Design review
=============

The design review of the architecture was held on the plan before any design work. The
table below lists findings 1 to 11 of the design review of the architecture, cases 12 and 13,
which came from a later reading of the andlay architecture and were worked out on paper without
simulation, and case 14, found while the first primitives were taken through LVS. Each row gives the fix now in the plan, or the reason for none, and the test or run
that covers it, and the status says whether that test exists today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The switched-capacitor CMFB has no DC path, so in the DC solve of the openloop, loop,
       noise and mc benches each output went to a rail. The openloop feedback also biased the
       input pairs at VCMO, and the summing nodes had no DC level.
     - Serious
     - The CMFB control node is brought out as port ``vcmfb`` and closed in AC benches by a
       continuous-time stand-in that exists only in the testbench. Openloop feedback is shifted
       by VCMI - VCMO, and each summing node has a high-value DC path to VCMI.
     - Output common mode within 20 mV of VCMO in every AC bench at every corner, and one
       comparison of the stand-in with the cmfb bench at tt.
     - Not yet
   * - 2
     - With mode1 and mode2 exchanged the output stays near zero, and a final value taken from the
       same faulty clocking held longer is also near zero, so settling read about 0%.
     - Serious
     - The final value comes from a reference run in the same deck, on the same mismatch sample,
       with ideal phase sources that hold the amplify phase for 500 ns.
     - The phase-swap fault, which must fail ``settling_stage1``. The review puts its error
       at about 50%.
     - Not yet
   * - 3
     - Stage 1 used about 29 ns of the 45 ns window, so with the extra branch halved it still
       settled in 31 to 42 ns at tt and ss, 85 C. Halving one device width also left the
       imbalance to the CMFB.
     - Serious
     - The patch halves the reference device of the extra branch, so every increment halves.
       Stage-1 mode is sized for the least current that settles at the worst corner with 10 to
       15% margin, and a fault that still settles stays in as a listed miss.
     - The extra-branch fault, after the faulted case is worked out in the sizing report.
     - Not yet
   * - 4
     - The dummy rule wanted both diffusions of a dummy on one rail, which every correct ABBA
       pair, transmission gate and cascode breaks. The mos row had no ring, cells without
       transistors failed, and a missing dummy capacitor went unseen.
     - Serious
     - A dummy is an end gate on the row's strip with its gate tied off and its outer diffusion on
       its inner neighbour's net or a rail. Each primitive declares its rings and dummies from its
       parameters, the check fails on a missing structure or an empty declaration, and the mos
       row has a ring.
     - Must-pass and must-fail tests of the structure check (``tests/test_structure.py``), and the
       ring-removed, end-dummy-removed and dummy-capacitor faults in ``signoff/primitives.toml``.
     - Covered now
   * - 5
     - Stage 2 keeps the stage-1 residue when phia_e falls, 2.5 ns before the bench read the error,
       and the error at that instant is about twice the one read.
     - Serious
     - The 45 ns window now ends on the fall of phia_e, and phia falls one tick later. The error
       is read at that instant across the sampling capacitors of the next stage.
     - The Icarus test of the control logic, which checks the edge order at every tick, and the
       settle bench.
     - Not yet
   * - 6
     - Stage 2 needed about 47 ns at ss, 85 C, 1.08 V. The budget counted Cf twice, took Cother
       and the input capacitance in beta too low, and allowed 6.9 time constants where a 60 degree
       loop needs 8.4.
     - Serious
     - The effective load is Cs,n+1 + Cf,n+1 + Cother + Cf,n (1 - beta). Switches are sized
       first at the worst corner, Cother follows from their widths, beta includes the sized input
       pair, and the budget takes the time constants of the phase margin and a corner factor.
     - The sizing report compared with the settle bench at tt, and the settling rows at 14
       corners.
     - Not yet
   * - 7
     - Each folding sink carried exactly the tail current, so a full-scale step left one cascode
       with no current. Its booster then drove the gate toward ground and took 9 to 15 ns to
       recover.
     - Serious
     - Each sink carries at least 1.25 times the tail in both modes, and the booster outputs are
       clamped.
     - A check in the settle bench that every cascode current stays above 20% of its quiescent
       value during the step.
     - Not yet
   * - 8
     - A plain booster cannot reach its cascode gate voltage because the magnitude of Vthp
       exceeds Vthn by 0.09 to 0.12 V. The PMOS-side booster output sits near 0.78 V at tt where
       0.58 V is needed, and the NMOS side misses by 20 to 70 mV at ss, -40 C.
     - Serious
     - Both boosters are folded cascodes, PMOS input into NMOS for the NMOS cascodes and NMOS
       input into PMOS for the PMOS cascodes. The sizing code checks each booster output against
       its cascode gate at every corner.
     - The operating-point check of the openloop bench, with every device saturated by at least
       50 mV at 14 corners.
     - Not yet
   * - 9
     - At a full-scale input with D = +-3 every DAC unit is switched to a reference equal to VIN,
       so the Cs units hold no charge. A missing unit then left only the finite-gain error of
       about 0.05%.
     - Serious
     - The gain error is measured at VIN = +-0.30 V with D = -+3 (ideal residue 0), where a
       missing 125 fF unit gives about 6% of full scale. Full-scale steps stay for the settling
       rows.
     - The Cs-unit fault, which must fail ``lvs`` and ``gain_error_stage1``.
     - Not yet
   * - 10
     - The CI budget had no line for the DRC, LVS and extraction of the OTA and MDAC pair and was
       short on Monte Carlo and fault re-runs. Its total of about 90 CPU minutes left no margin on
       2 cores.
     - Moderate
     - The settle deck stays under 20 s a run on the extracted netlist. A whole ``signoff run`` is
       timed on 2 cores (taskset) whenever a bench or fault is added.
     - The CI timing record, which keeps each figure with the run that made it.
     - Not yet
   * - 11
     - The sizing planned a unity-gain frequency of 190 MHz while the ``ugf_stage1`` row asks for
       300 MHz, and the limit on the fixed current was wrong (see 7).
     - Moderate
     - No design change for the unity-gain frequency, because ``ugf_stage1`` is a stretch row
       that gates nothing and prints as unmet until it is reached. The fixed-current arithmetic is
       corrected in the andlay architecture, section 4.
     - The ``ugf_stage1`` figure of the openloop bench.
     - Not yet
   * - 12
     - The gain error is measured only at zero residue, where the finite-gain error is zero at any
       gain. A gain that falls to 500 at a 0.40 V residue at 1.08 V (one output at 0.34 V, its
       NMOS cascode at 0.14 V) gives 3.8 mV, or 0.48%, while every binding row still passes.
     - Serious
     - Both gain errors are also measured at VIN = +-0.20 V with D = -+3 (residue -+0.40 V, every
       unit still charged), and the worse of the two points is reported.
     - The settle bench, once written. Pending as ``andlay:settle_fullswing_gain``.
     - Not yet
   * - 13
     - The stage-2 reference run samples a fully settled stage-1 residue and the real run does not.
       A stage 1 that stops 0.4 mV short (0.05%) lets a stage 2 that is 2.0 mV off (0.25%) read
       0.05% and pass, the opposite step fails a good stage 2, and ``gainerr2_pct`` takes in four
       times the stage-1 error.
     - Serious
     - The input held on the stage-2 capacitors is recorded in both runs, and the ``err2_pct``
       reference is shifted by four times their difference. The held input is used as VIN in
       ``gainerr2_pct``.
     - The settle bench, once written. Pending as ``andlay:settle_stage2_reference``.
     - Not yet
   * - 14
     - An end dummy with its gate on the rail and both diffusions on its neighbour's net (the tail
       node of a pair, say) is a live device to the sign-off LVS, which drops only a dummy whose
       drain, gate and source are one net. A schematic without the dummies fails LVS.
     - Moderate
     - Every ``netlist()`` lists its end dummies as instances, tied as drawn, so LVS also proves
       how each dummy is tied. The dummies stay in the simulated netlists, as they do in silicon.
     - LVS of every grid cell in ``signoff/primitives.toml``.
     - Covered now
