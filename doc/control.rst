..
   ============================================================================
   control.rst  Phase and mode generator of the shared OTA
   ============================================================================

=============
Control logic
=============

1. Design
=========

The control logic is the Verilog module ``control`` of ``rtl/control.v``. It divides a 400 MHz
master clock into 40 ticks of 2.5 ns, one conversion period of 100 ns at 10 MS/s, and decodes
the phases of both MDACs and the bias mode of the OTA from the tick count. Every output and
every complement has its own flip-flop, loaded from the decode of the next tick. All outputs
therefore change on the rising clock edge, with no decode glitch and no inverter skew between
a signal and its complement.

2. Ports
========

The ports of ``control`` are listed below, in their order in the module.

==========================  =========  ==================================================
Port                        Direction  Function
==========================  =========  ==================================================
clk                         input      master clock, 400 MHz
rst                         input      asynchronous reset, active high
phia_e, phia_e_b            output     early phase A and its complement
phia, phia_b                output     phase A and its complement
phib_e, phib_e_b            output     early phase B and its complement
phib, phib_b                output     phase B and its complement
mode1, mode1_b              output     stage-1 mode and its complement
mode2, mode2_b              output     stage-2 mode and its complement
==========================  =========  ==================================================

3. Phases
=========

Tick 0 starts at the first rising clock edge after ``rst`` falls. The following table gives
the ticks in which each output is high. Each complement is high in the other ticks.

========  ===============  ===========================================================
Output    High in ticks    Use
========  ===============  ===========================================================
phia_e    0 to 17          stage 1 amplifies, stage-2 top plates reset; its fall is
                           the sampling instant of stage 2
phia      0 to 18          stage-1 feedback and DAC switches, stage-2 bottom plates
phib_e    20 to 37         stage 2 amplifies, stage-1 top plates reset; its fall is
                           the sampling instant of stage 1
phib      20 to 38         stage-2 feedback and DAC switches, stage-1 bottom plates
mode1     39, 0 to 18      input pair 1 and the extra bias branch
mode2     19 to 38         input pair 2
========  ===============  ===========================================================

Each early phase rises with its late phase and falls one tick (2.5 ns) before it, so the
amplify window of a stage is 18 ticks (45 ns). Ticks 19 and 39 are the non-overlap gaps, in
which all four phases are low. The mode changes at the start of a gap, on the same clock edge
that drops the late phase, and a full tick after the next stage has sampled.

While ``rst`` is high the counter holds at tick 39, and the outputs show that tick: all four
phases low, ``mode1`` high and ``mode2`` low. Reset must be asserted at the start of every
simulation, because the registers have no other initial value.

4. Testbench
============

``rtl/control_tb.v`` runs the module under Icarus Verilog (``make rtl-test``). It samples
every output in the middle of each tick for five periods, one of them after a second reset
asserted in the middle of phase A, and checks the following:

* every output against the phase table, and every complement against its signal
* no overlap of phia with phib, nor of phia_e with phib_e
* the rise of each early phase with its late phase, and its fall exactly one tick earlier
* mode changes in ticks 19 and 39 only, while all four phases are low
* the reset state, over several clock edges and after an asynchronous assertion

It prints one summary line and ends through ``$fatal`` on any failure, so a wrong design
fails ``make test``. At commit d91336c it printed ``control_tb: PASS, 200 ticks in 5 periods
checked against the phase table``.

5. Co-simulation model
======================

5.1 Build
---------

``make rtl`` turns ``rtl/control.v`` into the shared library ``build/rtl/control.so`` with
ngspice's ``vlnggen`` script, which runs Verilator and g++ from within ``build/rtl``. The
script passes ``--CFLAGS -fpic`` and Verilator's own makefile adds ``-Os``. No
``-march`` flag is used, so the library is portable. vlnggen ends with status 0 even when
Verilator or the compiler fails, so the make rule deletes the old library first and fails
if no new one was written. Its log is ``build/rtl/vlnggen.log``.

The build time was measured with ``/usr/bin/time make rtl`` at commit d91336c, three times,
with the library deleted before each run, on the 8-core development machine at a load
average below 0.6. The compiler runs on one core. The results are given below.

=====  ==========  ============
Run    Wall (s)    User (s)
=====  ==========  ============
1      15.2        13.9
2      19.8        18.4
3      17.5        16.0
=====  ==========  ============

5.2 Use in a deck
-----------------

A deck loads the library through a d_cosim instance, with an adc_bridge on the clock and
reset and a dac_bridge on the outputs. The lines below are those of
``tests/cases/control_cosim.sp``, with the supply written as ``{vdd}``, which signoff supplies::

   vclk  clk 0 pulse(0 {vdd} 0 10p 10p 1.24n 2.5n)
   vrst  rst 0 pwl(0 {vdd} 11.25n {vdd} 11.26n 0)

   abits [clk rst] [dclk drst] tobits
   .model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

   adut  [dclk drst]
   +     [dphia_e dphia_e_b dphia dphia_b dphib_e dphib_e_b dphib dphib_b
   +      dmode1 dmode1_b dmode2 dmode2_b] control
   .model control d_cosim(simulation="$ROOT/build/rtl/control.so" delay=10p)

   alevels [dphia_e dphia_e_b dphia dphia_b dphib_e dphib_e_b dphib dphib_b
   +        dmode1 dmode1_b dmode2 dmode2_b]
   +       [phia_e phia_e_b phia phia_b phib_e phib_e_b phib phib_b
   +        mode1 mode1_b mode2 mode2_b] tolevels
   .model tolevels dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

The model path must be written exactly as ``"$ROOT/build/rtl/control.so"``. signoff replaces
``$ROOT`` with the absolute path of the project root before ngspice reads the deck. This was
seen in the deck that ``signoff sim`` wrote for a throwaway analog configuration with these
lines, at tt and at ss_hot_lo (VDD = 1.08 V), which gave a period of 100 ns. ``signoff run``
and a fault's copy of the project were not tried. ngspice itself does not expand ``$ROOT``,
and a path relative to the deck does not work, because every run has a folder of its own and
d_cosim looks in the working folder and then in ngspice's library folder.
``tests/test_control.py`` therefore replaces ``$ROOT`` as signoff does before it runs the deck.
The d_cosim card holds a single quoted string, to avoid the lower-casing of quoted strings
that has been reported for ngspice cards holding several.

Note that a library that cannot be loaded is not an ngspice error. ngspice prints ``d_cosim
failed to load simulation binary`` and runs on with every output low. ``signoff sim`` voided
such a run of the throwaway configuration, and the test reads the same message and fails.

The bridges and d_cosim default to 1 ns delays, which would move every edge by almost a tick,
so all three are set to 10 ps. Before the model first evaluates, about 36 ps after the start,
every output reads 0 V, complements included.

5.3 Edges in ngspice
--------------------

``python3 -m pytest -q tests/test_control.py`` runs ``tests/cases/control_cosim.sp`` through
the model and compares every edge with the phase table within 2 ps. At commit d91336c the
deck gave the edges in the following table, at VDD = 1.2 V, with the crossing of 0.6 V taken as
the edge. Tick 0 starts at 12.5 ns, and every edge lags the start of its clock edge by 37 ps.
The 250 ns transient took 0.3 s.

========  ==========  ==========  ==========  ==========
Output    Rise (ns)   Fall (ns)   Rise (ns)   Fall (ns)
========  ==========  ==========  ==========  ==========
phia_e    12.537      57.537      112.537     157.537
phia      12.537      60.037      112.537     160.037
phib_e    62.537      107.537     162.537     207.537
phib      62.537      110.037     162.537     210.037
mode2     60.037      110.037     160.037     210.037
========  ==========  ==========  ==========  ==========

6. Fault
========

``tests/faults/phase_swap.patch`` exchanges ``mode1`` and ``mode2`` and their complements, so
that stage 1 amplifies with input pair 1 and the extra branch turned off. It is meant for a
fault entry of the OTA configuration that expects the settling row of stage 1 to fail, with
``make rtl`` as its build. Applied to a copy of the project, it makes ``make rtl-test`` fail.
