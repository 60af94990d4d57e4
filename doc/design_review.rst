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
simulation, and case 14, found while the first primitives were taken through LVS. Cases 15
to 31 come from the review of the OTA sizing of release 0.2, held by a helper that had no
part in the sizing and was given the issue, the locked specification, the plan and the
changed files; it read them and ran its own ngspice decks of the sized netlist, which were
not kept. Case 32 was found by the start-up bench of the OTA netlist. Cases 33 to 38 come
from the review of the CMFB resizing of case 32 (commit ec38bfb), held by a helper that had
no part in it and was given the plan, the locked specification, the change and its figures;
it ran its own decks, including a closed-loop bench of both stages with ideal switches and
the switched-capacitor CMFB clocked, which were not kept. Cases 39 to 49 come from the review
of the mode-line capacitors ``XMkickn`` and ``XMkickp`` of case 33, held by a helper that had
no part in them and was given the plan, the locked specification and the netlist. It ran
the settle, start-up, stand-in, modes and openloop benches with ``signoff sim`` on the tree
of commit 616da5d, with the two devices at minimum width and at 0.8 and 1.2 times their
width, and copies of the settle deck at ``ff_hot_lo`` with changed mode drivers and at
corners outside the locked table, none of which were kept. Each row gives the fix now in the plan or the design, or the reason for none, and
the test or run that covers it, and the status says whether that test exists today.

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
     - The openloop and loop benches hold it by the own rows ``output_common_mode`` and
       ``loop_common_mode``: at most 0.73 mV at ``ss_cold_hi`` over 14 corners in ``signoff run
       signoff/ota.toml`` on the tree of commit ec38bfb (``doc/ota.rst``, sections 3 and 6). The
       stand-in bench compares the stand-in with the clocked switched-capacitor CMFB at ``tt``
       (5.6 mV, own row ``standin_gap``). The noise and mc benches are not written yet
   * - 2
     - With mode1 and mode2 exchanged the output stays near zero, and a final value taken from the
       same faulty clocking held longer is also near zero, so settling read about 0%.
     - Serious
     - The final value comes from a reference run in the same deck, on the same mismatch sample,
       with ideal phase sources that hold the amplify phase for 500 ns.
     - The phase-swap fault, which must fail ``settling_stage1``. The review puts its error
       at about 50%.
     - Covered now: fault ``phase_swap`` caught, err1_pct 49.6 to 52.1% at every corner in
       ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda (``doc/settle_bench.rst``, section 6)
   * - 3
     - Stage 1 used about 29 ns of the 45 ns window, so with the extra branch halved it still
       settled in 31 to 42 ns at tt and ss, 85 C. Halving one device width also left the
       imbalance to the CMFB.
     - Serious
     - The patch halves the reference device of the extra branch, so every increment halves.
       Stage-1 mode is sized for the least current that settles at the worst corner with 10 to
       15% margin, and a fault that still settles stays in as a listed miss.
     - The extra-branch fault, after the faulted case is worked out in the sizing report.
     - Worked out in ``doc/sizing.rst``, section 5. Both entries are in ``signoff/ota.toml``:
       ``extra_branch_halved`` is a listed miss (err1_pct at most 0.064% at ``ss_hot_lo``) and
       ``extra_branch_halved_ratio`` is caught (0.844 to 0.868), in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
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
     - Covered now: ``make rtl-test`` checks every tick of a period, and the settle bench reads
       each residue 0.1 ns before the fall of the early phase (``doc/settle_bench.rst``,
       section 2), met at 14 corners in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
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
     - Covered now: the settling rows are met at 14 corners (at most 0.024% in stage 1 and
       0.0091% in stage 2) and the settling time at ``tt`` is compared with the sizing report
       (``doc/settle_bench.rst``, sections 4 and 5), in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 7
     - Each folding sink carried exactly the tail current, so a full-scale step left one cascode
       with no current. Its booster then drove the gate toward ground and took 9 to 15 ns to
       recover.
     - Serious
     - Each sink carries at least 1.25 times the tail in both modes, and the booster outputs are
       clamped.
     - A check in the settle bench that every cascode current stays above 20% of its quiescent
       value during the step.
     - Covered now: own row ``cascode_current``, least 0.355 at ``ss_cold_hi`` over 14 corners
       in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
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
     - Covered now: the own row ``saturation_margin`` of the openloop bench, least 52.0 mV at
       ``ff_hot_lo`` over 14 corners in ``signoff run signoff/ota.toml`` on the tree of commit
       ec38bfb (``doc/ota.rst``, section 3)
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
     - The ``ugf_stage1`` figure of the openloop bench. The sizing probe measured 107 to
       156 MHz, listed as a predicted miss.
     - Measured: 106.6 to 150.7 MHz over 14 corners after the CMFB resizing of case 32
       (``doc/ota.rst``, section 3), listed as
       ``andlay:ota:ugf_stage1``
   * - 12
     - The gain error is measured only at zero residue, where the finite-gain error is zero at any
       gain. A gain that falls to 500 at a 0.40 V residue at 1.08 V (one output at 0.34 V, its
       NMOS cascode at 0.14 V) gives 3.8 mV, or 0.48%, while every binding row still passes.
     - Serious
     - Both gain errors are also measured at VIN = +-0.20 V with D = -+3 (residue -+0.40 V, every
       unit still charged), and the worse of the two points is reported.
     - The settle bench (``doc/settle_bench.rst``, section 3.1).
     - Covered now: ``gainerr1_pct`` and ``gainerr2_pct`` take the worst of four points, at
       most 0.013% and 0.018% over 14 corners in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 13
     - The stage-2 reference run samples a fully settled stage-1 residue and the real run does not.
       A stage 1 that stops 0.4 mV short (0.05%) lets a stage 2 that is 2.0 mV off (0.25%) read
       0.05% and pass, the opposite step fails a good stage 2, and ``gainerr2_pct`` takes in four
       times the stage-1 error.
     - Serious
     - The input held on the stage-2 capacitors is recorded in both runs, and the ``err2_pct``
       reference is shifted by four times their difference. The held input is used as VIN in
       ``gainerr2_pct``.
     - The settle bench (``doc/settle_bench.rst``, section 3.2) and its tests
       (``tests/test_settle.py``).
     - Covered now: ``err2_pct`` at most 0.0091% over 14 corners in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 14
     - An end dummy with its gate on the rail and both diffusions on its neighbour's net (the tail
       node of a pair, say) is a live device to the sign-off LVS, which drops only a dummy whose
       drain, gate and source are one net. A schematic without the dummies fails LVS.
     - Moderate
     - Every ``netlist()`` lists its end dummies as instances, tied as drawn, so LVS also proves
       how each dummy is tied. The dummies stay in the primitives' netlists, as they do in
       silicon. The MDAC pair schematic leaves the gates' dummies out (case 51).
     - LVS of every grid cell in ``signoff/primitives.toml``.
     - Covered now
   * - 15
     - The planted fault that halves the extra branch cannot fail ``settling_stage1``: with the
       current ratio at or below 0.8 the extra branch is about a quarter of the stage-1 current,
       and the halved design still settles (model 43.0 ns at ff_hot_lo and probe 0.062% at 45 ns
       at ss_hot_lo after the CMFB resizing of case 32, review transient 0.074% at 45 ns at
       ss_hot_lo before it). The halved branch raises the current ratio to 0.849 to 0.863 in the
       model and the probe after the CMFB resizing of case 32.
     - Serious
     - No sizing fixes it, because fewer extra units break the ratio row first. The fault keeps its
       settling entry as a listed miss and gets a second entry that expects ``current_ratio``; the
       plan's section 8.6 names settling only, and this row records the change.
     - Both fault entries in ``signoff/ota.toml`` once the settle and modes benches exist.
     - Covered now: the settling entry is a listed miss (``ota:faults:extra_branch_halved``,
       0.064% at ``ss_hot_lo``) and the ratio entry is caught, in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 16
     - A slow booster doublet sets the last 0.1% at ss_hot_lo, where the model is optimistic (35.4
       ns with the corrected slew, against 38.9 ns in the probe after the CMFB resizing of case 32,
       and 38.4 ns in the review before it). The booster unity-gain frequency is only 1.3 to 1.6
       times the closed-loop bandwidth at the hot corners after the CMFB resizing of case 32, and
       the model takes the nominal compensation capacitors at every corner.
     - Moderate
     - None in this release: the worst error at 45 ns is 0.047% in the probe after the CMFB
       resizing of case 32 and 0.061% in the review, against 0.1%. Raising the booster
       unity-gain frequency to twice the closed-loop bandwidth, below the fold pole, goes with
       the settle bench.
     - The settle bench at ss_hot_lo, reading the error at 45 ns; the probe of ``doc/sizing.rst``.
     - Covered now: the settle bench reads err1_pct 0.0031% and settle1_ns 35.5 ns at
       ``ss_hot_lo``, and at most 0.024% at any corner, in ``signoff run signoff/ota.toml -j 6``
       on the tree of commit 957ccda, so no booster change is made
   * - 17
     - The sizing model slewed each output at the whole tail current over the load, twice the real
       rate, and the load-sizing note said that the design does not slew.
     - Moderate
     - Fixed: each output slews at half the tail current (``step_time``), and
       ``doc/load_sizing.rst`` section 3 now gives 2.5 to 4.4 ns of slewing and the 362 uA tail
       that the reference's rule would ask for. The sizes did not change.
     - ``test_step_time_slews_each_output_at_half_the_tail``, and the probe's steepest output slope
       against the model in ``doc/sizing.rst``, section 4.
     - Covered now
   * - 18
     - The booster clamps do not clamp. In the review's overdrive operating point at tt the NMOS-
       side booster output reached 1.126 V and the PMOS-side one 0.101 V, about 0.1 V from the
       rails, and recovery would take about 50 ns.
     - Moderate
     - None in this release. A clamp that carries the booster's 10 uA within 150 mV of the nominal
       gate voltage would conduct enough at the nominal point to cost much of the booster gain.
       Normal steps keep at least 54% of each cascode current (review transients), so the clamps
       matter at overload and start-up.
     - An overdrive-and-recovery transient of the OTA.
     - Not yet (``andlay:booster_clamp``)
   * - 19
     - The folding sink over tail reads 1.251 in the review's operating point at ss_cold_hi in
       stage-2 mode, against the target of 1.25 and 1.280 in the model. The sinks sit at 0.225 V
       while the master diode sits at 0.342 V.
     - Moderate
     - None in this release, because the target is met in simulation. A master biased at the sinks'
       drain voltage is a bias change for the OTA netlist issue; a higher design ratio costs
       current ratio.
     - The transistor-level sink ratio at 14 corners and the cascode-current watch of the settle
       bench.
     - Covered now: own row ``sink_share``, least 1.2512 at ``ss_cold_hi`` in stage-2 mode
       (openloop bench, ``doc/ota.rst``, section 2), met by 0.0012 on the nominal corners only;
       the settle bench's cascode share is at least 0.355
   * - 20
     - The gain at the output extremes has a thin margin and the model reads it 1.7 to 3.1 dB high:
       79.5 dB in the probe at ss_hot_lo in stage 1. With each output at VCMO +- 0.25 V the model
       gives 68.6 dB there, so ``output_swing`` (1.0 V) is predicted missed.
     - Moderate
     - None: the gain row (72 dB) holds with 7.5 dB to spare in the probe, and ``output_swing`` is
       a stretch row, listed as a predicted miss.
     - The openloop bench at the hot corners with the outputs at VCMO +- 0.2 V.
     - Covered now by the own rows ``gain_extreme_stage1`` and ``gain_extreme_stage2`` (79.5 and
       82.7 dB at ``ss_hot_lo`` after the CMFB resizing); ``output_swing`` reads 0.924 V there
       (``andlay:ota:output_swing``)
   * - 21
     - The switched-capacitor CMFB senses through 50 + 12.5 fF into about 1.2 pF of load-device
       gate, and the vcm replica does not track the CMFB branch current, so the output common mode
       is off by -16.7 to +11.6 mV in the review's evaluation of the model and moves about 10 mV at
       each mode change.
     - Moderate
     - For the CMFB issue: a vcm generator from a half-circuit replica and a higher sense ratio.
       ``cmfb_error`` (5 mV, stretch) is listed as a likely miss.
     - The cmfb bench's error in both modes and its recovery after a mode change.
     - Not yet (``andlay:ota:cmfb_error``)
   * - 22
     - Many devices are drawn in fingers other than the 5 um of the gm/ID tables (8 um PMOS units,
       2 um and narrower NMOS devices), and the PMOS loads keep 52 to 55 mV in the review's
       operating points at the hot low-supply corners against 61 to 63 mV in the model.
     - Moderate
     - None in this release; the limits of the tables are stated in ``doc/sizing.rst`` and the
       probe checks every device's margin. Tables at the drawn finger widths go with the OTA
       layout.
     - Transistor-level margins of 50 mV at 14 corners.
     - Covered now by ``saturation_margin`` of the openloop bench; the extra loads keep 52.0 to
       60.3 mV at the hot low-supply corners
   * - 23
     - The stage-2 feedback gate is redundant: the bottom plate of Cf2 is on the OTA output in both
       phases. Without it and Cf2's sampling gate, the review's model evaluation lowers the loads
       by about 160 and 190 fF, and stage 2 settles with 24 tail units.
     - Moderate
     - None in this release, because it changes the MDAC plan (section 6); it gets its own review
       with the MDAC netlist.
     - The sizing run and the settle bench after the change.
     - Not yet (``andlay:cf2_gate``)
   * - 24
     - Checks that could not fail: ``python3 -m andlay.sizing.ota`` returned 0 with a missed
       target, ``clamp_mv`` was required and never read, and the corner table's margin column took
       in the switches.
     - Moderate
     - Fixed: a missed target makes the command fail, the clamp limit is the design value
       ``clamp_share``, and the column is the headroom of the devices held to saturation.
     - ``test_a_missed_target_fails_the_command``, ``test_clamp_share_just_past_its_limit_fails``
       and ``test_no_device_held_to_saturation_fails``.
     - Covered now
   * - 25
     - The sizing departs from the plan's section 4 and 2.4: input pairs of 0.13 um (plan 0.3 um),
       Cother of 1320 and 1058 fF (450 and 350 fF), effective loads of 2.01 and 1.41 pF (1.16 and
       0.66 pF), tails of 210 and 140 uA (175 and 100 uA), supply of 0.86 and 0.65 mA (0.59 and
       0.40 mA), a current ratio of 0.76 (0.68), gates of 70/86.9, 30/52.5 and 20/35 um (about
       53/106 um) and a sink design ratio of 1.40 (1.25). Cother, the effective loads, the supply
       and the current ratio are those after the CMFB resizing of case 32.
     - Moderate
     - The values and their reasons are in ``doc/load_sizing.rst`` and ``doc/sizing.rst``, and this
       row records them as the deviations from the plan, whose text is not kept in this repository.
       The pair-density comment of ``cells/ota/design.toml`` now gives gm/ID of about 20.
     - ``make sizing-check`` at 14 corners.
     - Covered now
   * - 26
     - A closed-loop transient of 600 ns took 34 to 42 s of CPU in the review on the schematic, and
       the switched-capacitor CMFB needs about 1.5 us to settle from zero, so the plan's 20 s for a
       settle run on the extracted netlist is unlikely to hold.
     - Moderate
     - For the settle bench: start from a solved operating point and time every bench on 2 cores
       (see 10).
     - The CI timing record.
     - Not yet (``andlay:ci_budget``)
   * - 27
     - Stage 1 settles with 22% margin in the model and 16% in the probe after the CMFB resizing
       of case 32, above the 10 to 15% target, because the current ratio sets the extra branch.
     - Minor
     - None: the current-ratio row binds first. Listed as a predicted miss of a sizing target.
     - ``doc/sizing.rst``, sections 2 and 3.
     - Not yet (``andlay:stage1_margin``)
   * - 28
     - Sizes that the primitives cannot draw as they are: input pair 2 has 11 fingers a side, the
       sinks 80 and the tail switch 74 fingers, above a row's 64. The binding ``pair_offset_sigma``
       row measures a 3 um by 0.3 um pair, not the sized pairs of 0.13 um.
     - Minor
     - For the OTA layout: split long rows and round the pair to its unit. The offset of the sized
       pairs is measured by the mc bench.
     - DRC and LVS of the OTA layout, and the mc bench.
     - Not yet (``andlay:ota_layout``)
   * - 29
     - The phase margin at the stage-1 crossover is about 80 degrees in the review's AC run at tt,
       against 85 in the model, which leaves out the cascode source junction, the booster input
       gate and the feedback-gate resistance.
     - Minor
     - None: the 60 degree row holds. The limits are written in ``doc/sizing.rst``, section 7.
     - The loop bench.
     - Covered now: 77.4 degrees at ``tt`` and at least 76.4 degrees over 14 corners in stage-1
       mode (``signoff run signoff/ota.toml`` on the tree of commit ec38bfb, ``doc/ota.rst``,
       section 6)
   * - 30
     - No total noise budget: kT/C of 91 uV and an input noise of up to 90 uV together exceed the
       113 uV of quantisation noise, about 10.4 effective bits.
     - Minor
     - A noise budget goes with the noise bench.
     - The noise bench.
     - Budget in ``doc/noise_bench.rst``, section 6: 184.6 uV at ``tt`` (10.29 effective
       bits) and 201.8 uV at ``ff_hot_hi`` (10.16). The OTA term (109.7 uV at ``tt``) exceeds
       the stage-1 kT/C at all 14 corners, so the 90 uV of the stretch row is missed
       (``andlay:ota:input_noise``)
   * - 31
     - Smaller risks: the extra-branch devices dump charge at each mode change (about 25 mV of
       common-mode kick, estimated), one 70 um gate stands for four sampling gates in Cother, a 1
       TOhm DC path on a summing node lets the pair leakage move its bias, and tests had time
       limits in seconds.
     - Minor
     - Test time limits removed. The others go to the modes and cmfb benches, the MDAC netlist and
       the bench rule that DC paths stay at 100 MOhm or less.
     - The modes and cmfb benches and the MDAC netlist.
     - Not yet
   * - 32
     - With the switched-capacitor CMFB running, the output common mode moves with every mode
       change. In the start-up bench it reads -47 and +55 mV off VCMO at the two sampling
       instants at ``ss_cold_lo`` and -150 and +127 mV at ``ff_hot_hi``, which leaves little of
       the VCMO +- 0.2 V swing. vcmfb carries about 0.84 pF of load-device gate against 125 fF of
       sense and refresh capacitance, and the extra branch's increments leave 5 to 12 uA to the
       CMFB device at a mode change (openloop bench at ``tt`` and ``ff_hot_hi``). Found by the
       start-up bench of release 0.2, on the schematic.
     - Serious
     - In part. Runs with parts of the circuit held static showed the cause: the extra
       branch's bias lines are kicked at each mode change, its increments do not balance
       exactly, and vcmfb carried 0.87 pF of gate against 125 fF of sense and refresh
       capacitance. Commit ec38bfb shortened the vcmfb devices and the vcm diode to 0.2 um,
       gave the extra-branch lines four units, the extra load one more unit and the sense and
       refresh capacitors 75 and 18.75 fF (``doc/ota.rst``, section 7). The common mode at the
       sampling instants is now within 18.2 mV at ``ss_cold_lo``, ``tt`` and ``ff_hot_hi``, but
       it still dips early in each stage-1 phase (case 33).
     - The own stretch row ``startup_cm`` of the start-up bench (51.2 and 83.0 mV at commit
       ec38bfb, from 71.3 and 208.6 mV at 3421d74), the own row ``standin_gap``, and the cmfb
       bench.
     - Open (``andlay:ota:startup_cm``)
   * - 33
     - With the switched-capacitor CMFB clocked and a full-scale step every half period, the
       stage-1 residue at 45 ns is off by -0.477% at ``tt_hot_lo``, -0.426% at ``ss_hot_lo`` and
       -0.552% at ``ff_hot_lo``, against 0.1%, while the same bench with the stand-in reads at
       most 0.038%. The common-mode dip at each stage-1 phase (-47 mV at 7 ns, -11 mV at 30 ns at
       ``ss_hot_lo``) pushes the low output's cascode further into triode, and its booster
       recovers slowly. The start-up bench, which has no differential swing, cannot see it.
       At ``ss_1v08`` two mismatch samples read -0.073% and -0.037%.
     - Serious
     - Fixed in commit bdb681f. 20 pF on both vbpx and vbnx had brought ``tt_hot_lo`` to
       +0.094%, and on either one alone it did not. A study on copies of the netlist and of
       the review's bench found the fix that is now in the netlist: ``XMkickn``, an NMOS of
       70 um / 1 um from ``mode1_b`` to vbnx, and ``XMkickp``, a PMOS of 104 um / 0.5 um from
       ``mode1`` to vbpx, each with drain and source on the mode line, inject the opposite
       charge at each mode edge. They add no supply current, leave the openloop figures
       unchanged, and load ``mode1`` and ``mode1_b`` with about 0.5 pF each. The
       operating-point reader skips devices whose drain is their source.
     - The settle bench (``settling_stage1``) with the switched-capacitor CMFB and the modes
       clocked, at the hot low-supply corners and ``ss_1v08``, and the mc bench.
     - Covered now: with ``XMkickn`` and ``XMkickp`` in the netlist since commit bdb681f the
       settle bench reads err1_pct 0.0133%, 0.0031%, 0.0239% and 0.0010% at ``tt_hot_lo``,
       ``ss_hot_lo``, ``ff_hot_lo`` and ``ss_1v08`` in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda. The mc bench is not
       written yet
   * - 34
     - The static common-mode error of the switched-capacitor CMFB is vcmfb - vcm, set by the
       vcm reference. ``standin_gap`` reads 20.85 mV at ``ss_cold_hi`` and 18.06 mV at
       ``ff_hot_lo`` against 10 mV, where the row holds only ``tt`` (5.6 mV). Over 40 mismatch
       samples at ``tt`` the error has a mean of +4.9 mV and a sigma of 4.2 mV, mostly from the
       one-unit vbp generator (3.2 mV) and the vcm reference (1.7 mV). At the hot low-supply
       corners the gain at VCMO +- 0.2 V falls about 2.1 dB for each 10 mV of offset.
     - Moderate
     - None yet. A vcm replica biased at the CMFB device's drain voltage and carrying a copy of
       its current, and larger generators, belong with the CMFB netlist change of case 33.
     - The stand-in bench at the extreme corners, the cmfb bench, and a Monte Carlo figure
       of vcmfb - vcm.
     - Measured by the cmfb bench at 14 corners: err_mv 2.42 to 21.31 mV, largest at
       ``ss_cold_hi`` (``doc/cmfb_bench.rst``). Open (``andlay:cmfb_reference``,
       ``andlay:ota:cmfb_error``)
   * - 35
     - The stand-in has a DC gain of 20, so ``output_common_mode`` and ``loop_common_mode`` print
       a twentieth of the error that the switched-capacitor CMFB would leave (0.73 mV printed
       stands for about 14.6 mV), and ``cm_phase_margin`` describes the stand-in's loop, which
       crosses over near 60 to 90 MHz. The switched-capacitor loop with the phases held crosses
       over at 23 to 36 MHz with 72 to 81 degrees at 14 corners.
     - Moderate
     - None in this release. The rows still guard the DC solve that design review 1 asked for;
       a stand-in with a high-frequency gain near the measured divider (about 0.5) and a
       vcmfb - vcm figure would make them speak for the real CMFB.
     - The stand-in bench at more corners, and the settle and cmfb benches, which run the
       switched-capacitor CMFB.
     - Partly: the settle bench meets its rows with the switched-capacitor CMFB clocked, and
       the cmfb bench reads its loop settling 0.633 to 0.646 a period (219 to 229 ns)
       against 224 ns from the capacitor ratio. The stand-in itself is unchanged
       (``andlay:standin_fidelity``)
   * - 36
     - The extra-load trim of one unit balances the extra branch at ``tt`` only. The surplus of
       extra load and half the extra tail over the extra sink runs from -7.0 uA at
       ``ff_hot_hi`` to +5.6 uA at ``ss_cold_lo``, and the vcmfb that the two modes need differs
       by -6.4 to +4.7 mV. The trim was also read with ``int()``, so 0.5 became 0.
     - Moderate
     - The trim must now be a whole number (``test_extra_load_trim_of_no_whole_units_fails``).
       Computing the balance from the mirrors' drain voltages in the sizing goes with case 33.
     - The modes and cmfb benches over the corners.
     - Measured by the cmfb bench: the common mode at the stage-1 and stage-2 sampling
       instants differs by up to 27 mV (``ff_hot_hi``, -12.8 and +14.3 mV), more than the
       vcmfb difference, because the output moves several times as far as vcmfb at a mode
       change. Open (``andlay:cmfb_reference``)
   * - 37
     - The resizing costs 32 uA in both modes: the supply ratio reaches 0.7737 at ``ss_cold_lo``
       in the probe, above the 0.77 design value and 0.026 below the limit, and the model's
       stage-2 settling at ``ff_hot_lo`` is 39.8 ns against its 40.18 ns guard.
     - Minor
     - None: both rows hold. The modes and settle benches will measure them.
     - The modes and settle benches.
     - Covered now: ratio at most 0.772 at ``ss_cold_lo`` and stage-2 error at most 0.0091%
       over 14 corners in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 38
     - The stand-in and start-up decks compute their figures in the ngspice control language with
       no test of that arithmetic (the larger of two gaps, the drift limit, a missing input), and
       the 2 mV drift limit lets about 3.5 mV of unsettled error into a 10 mV row.
     - Minor
     - Fixed: the decks write their waveforms, and the readers ``andlay.bench.startup`` and
       ``andlay.bench.standin`` compute the figures. The drift limit is 0.5 mV a period, which
       leaves at most 0.9 mV of the decay still to come.
     - ``tests/test_startup.py`` and ``tests/test_standin.py``, and the same figures before and
       after at ``ss_cold_lo``, ``ff_hot_hi`` and ``tt``.
     - Covered now
   * - 39
     - The cancellation depends on the edge rate of mode1 and mode1_b, which the plan does not
       specify. With 3 kOhm in series with each mode line the stage-1 error read -0.060% at
       ``ff_hot_lo``, -0.053% at ``ss_hot_lo`` and -0.055% at ``tt_hot_lo`` (+0.024% with
       ideal drivers), because part of the kick capacitors' charge arrives at the end of a slow
       edge. The same resistance loads the lines: the 10 to 90% rise of mode1 went from 0.51
       to 1.27 ns with the devices in.
     - Serious
     - None in this release: the error stays inside 0.1% with 3 kOhm drivers. A drive
       requirement (source resistance or edge time into the loads of ``doc/ota.rst``, section
       1.1) goes into the port table with the control logic's drivers, and the settle bench
       then drives the mode ports through the slowest allowed driver.
     - The settle bench with the specified mode drivers at the hot low-supply corners.
     - Open (``andlay:mode_drive``)
   * - 40
     - The fix rests on the ratio of two different capacitances. Either device at 0.8 or 1.2
       times its width moves the stage-1 error by 0.03 to 0.05% (+0.070% and +0.077% at
       ``ff_hot_lo`` with kickn or kickp at 0.8 times). The devices move only about 84 and
       104 fC, so about 15 fF of routing between the mode lines and vbnx or vbpx can shift the
       balance by as much again.
     - Serious after extraction
     - Shield vbnx and vbpx from the mode lines in the OTA layout, and pick ``kick_n`` and
       ``kick_p`` again on the extracted netlist.
     - The settle bench on the extracted OTA at the hot low-supply corners.
     - Open (``andlay:ota_layout``)
   * - 41
     - Neither device is in inversion where it works: kickn's VGS is 0.18 to 0.34 V and kickp's
       VSG 0.30 to 0.47 V in stage-1 mode, so a third of kickn's charge arrives in the last
       0.1 V of the edge, in weak inversion. The match is held at the 14 corners, at sf and fs
       with 1.08 V at -40 and 85 C, and at ff with 55 C and 1.14 V (at most 0.024%).
     - Moderate
     - None while cases 39 and 40 are covered. A linear cap_cmim of 80 to 100 fF would not
       depend on voltage but may track the MOS switches less well.
     - The settle bench at 14 corners, and the sf and fs crossings of the plan once a year.
     - Covered at the 14 corners in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 42
     - Bounce on the control logic's supply reaches vbnx and vbpx through the devices, which are
       at their most capacitive in stage-1 mode. A 50 mV, 0.4 ns bounce 3.4 ns before each
       stage-1 sample moved the error at ``ff_hot_lo`` by -0.024%, five times the shift
       without the devices.
     - Moderate
     - None in this release. The mode-line drivers need a quiet supply or a filter at the OTA
       boundary, which goes with the drive requirement of case 39.
     - The settle bench with a bounce source on the mode lines.
     - Open (``andlay:mode_drive``)
   * - 43
     - A skew of 1 ns between mode1 and mode1_b moves the stage-1 error by up to 0.04%
       (+0.037% at ``ff_hot_lo`` with mode1 late). The edges still fall inside the 2.5 ns gap
       of the plan's timing.
     - Minor
     - None: one flip-flop drives each mode output. A skew limit goes with the drive
       requirement of case 39.
     - The Icarus edge-order test and one settle run with the allowed skew.
     - Open (``andlay:mode_drive``)
   * - 44
     - The devices cannot cancel the part of the kick that differs between the a and b side
       switches of the extra branch, so mismatch of those switches stays in the residue
       (reasoning, not simulated).
     - Moderate
     - None beyond the mc bench.
     - The mc bench, 40 samples at ``ss_1v08``.
     - Not yet
   * - 45
     - vbnx and vbpx are still 0.2 to 0.4 mV off 47.5 ns after each mode edge at ``ff_hot_lo``,
       so the design now relies on the cancellation across the whole window rather than on
       the bias settling in the gap, and holds at the 50 ns mode spacing of 10 MS/s only.
     - Minor
     - None in the netlist. The OTA note states that the mode edges are cancelled, not
       settled, and a slower clock or a held-clock test mode needs its own settle run.
     - The settle bench at 14 corners; a run with a longer period if one is used.
     - Covered at 10 MS/s in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 46
     - The devices have drain on source and the gate on its own net, so they stay live in LVS,
       and the openloop reader skips every device whose drain is its source, so a layout short
       across a real transistor would leave the saturation row silently (LVS would still find
       the short). A layout reviewer sees a mos row with both diffusions on a digital line.
     - Minor
     - Draw them as named capacitor rows in the OTA layout, and have the saturation reader skip
       only these two instances.
     - LVS of the OTA layout and the openloop saturation row after extraction.
     - Open (``andlay:ota_layout``)
   * - 47
     - Every mode edge pushes junction current of kickn's n+ diffusion into the substrate and of
       kickp's p+ into its n-well on vdd (reasoning).
     - Minor
     - Place both rows where the mode lines enter the OTA, inside their own rings and away
       from the input pairs.
     - The settle bench after extraction with supply and ground impedance.
     - Open (``andlay:ota_layout``)
   * - 48
     - Case 33 gave the study bench's residues (-0.008 to +0.003%), not those of the committed
       settle bench.
     - Minor
     - Fixed: case 33 now gives the committed bench's figures and names their run.
     - This table.
     - Covered now
   * - 49
     - The devices raise the current ratio at ``tt`` from 0.727 to 0.757, because the stage-1
       current averaged over the window falls from 0.937 to 0.903 mA.
     - Minor
     - None: the ratio stays at most 0.772 against 0.8.
     - The modes bench at 14 corners.
     - Covered now in ``signoff run signoff/ota.toml -j 6`` on the tree of commit 957ccda
   * - 50
     - ``d_cosim`` cannot step the control logic back when ngspice rejects a time step. From a
       start with every node at zero the cmfb bench printed "XSPICE time is behind vtime" 28 to
       73 times a run, and the logic gained 1 to 4 ticks before period 8 in 12 of 14 runs. A
       reader that placed its windows by the planned ticks would then read the wrong instants.
       Found while the cmfb bench was written.
     - Moderate
     - The cmfb reader finds every window from its measured edges, prints ``slip_ticks`` and
       fails the run when the phase grid moves in the periods it reads. The settle and modes
       benches start from an ideal state. Their readers and that of the mc bench fail a window
       that opens more than 0.5 ns off its planned tick, and every window of their runs so
       far opened on its tick.
     - ``tests/test_cmfb.py``, ``tests/test_modes.py``, ``tests/test_settle.py`` and
       ``tests/test_mc.py``; the cmfb bench at 14 corners.
     - Covered now (``doc/cmfb_bench.rst``)
   * - 51
     - Built from the extracted gates and arrays of release 0.1, stage 1 misses
       ``settling_stage1`` at the hot low-supply corners (run outside the project). The
       schematic's gates lack their end dummies.
     - Serious
     - None yet (``andlay:mdac_pair``).
     - The settle bench after extraction.
     - Open
