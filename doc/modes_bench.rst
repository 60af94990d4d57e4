..
   ============================================================================
   modes_bench.rst  Supply current of each mode with the MDAC pair running
   ============================================================================

===========
Modes Bench
===========

1. Design
=========

The modes bench (``benches/modes.sp``) runs the MDAC pair under the Verilog control logic
and measures the supply current of the OTA in each bias mode while it amplifies. It starts
from the ideal state of the settle bench, in which both top plates are held in reset, the
outputs are clamped to VCMO and the stand-in holds vcmfb. The logic takes over at tick 21 of
period 0 and then runs three periods of 100 ns. The deck has no reference run.

Every period amplifies the same input, so that the current can repeat from one period to
the next. The input is VIN = -0.35 V with D = +3 in both stages, which gives a stage-1
residue of -0.2 V and a stage-2 residue of +0.4 V. The output therefore steps by 0.6 V at
the start of each amplify window, 75% of the 0.8 V full scale. No repeating period allows a
larger step, because the stage-2 residue is 4 times the stage-1 residue plus D VREF, and
both residues must lie within +-VREF.

The supply current i(vsupply) is averaged over the amplify windows in the following table.
Ticks are those of the control logic, 2.5 ns each.

=======  ===============  ================  =======
Window   From             To                Ticks
=======  ===============  ================  =======
stage 1  rise of phia     fall of phia_e    0 to 18
stage 2  rise of phib     fall of phib_e    20 to 38
=======  ===============  ================  =======

vsupply feeds the OTA, the 20 uA reference current ``ibias`` and the n-wells of the PMOS
switches of both MDACs and of the stage-3 load. The references, the stage input and the
switch and mode drives are ideal sources, so the charge that the drivers deliver to the
switch gates is not part of the figures.

The deck uses Gear integration. With the trapezoidal rule the supply current rang by about
2 mA from one time step to the next. In a run at ``tt`` of an earlier version of the deck,
with six periods, on the tree of commit cb7a66b, the stage-2 window average then ranged from
518 to 827 uA, against 682 uA in every period with Gear integration.

2. Figures
==========

The deck writes the start, the end and the two averages of every window to modes.txt, and
``python3 -m andlay.bench.modes`` prints the figures in the following table from the third
period.

=============  ===================================================================
Figure         Definition
=============  ===================================================================
i1_ma          supply current averaged over the stage-1 window, mA
i2_ma          supply current averaged over the stage-2 window, mA
ratio          i2_ma / i1_ma
i1_end_ma      supply current averaged over the last 5 ns of the stage-1 window, mA
i2_end_ma      the same for the stage-2 window
repeat_pct     the larger change of a window's average from the second period to
               the third, in % of the third
=============  ===================================================================

The reader fails with an error, and prints no figure, when a window of any period is
missing or appears twice, when a line is not read, when a current is zero or flows into
the supply, when a window starts more than 0.5 ns away from its tick or does not last
45 +- 0.5 ns, and when repeat_pct exceeds 0.2%. The tick check shows that the logic kept
its count. d_cosim printed the notice "XSPICE time is behind vtime" up to seven times a run,
which it does when ngspice falls back behind the time to which the logic has already run,
and every window of every run of section 3 still started on its tick.

3. Results
==========

The following table gives the figures at the 14 corners of the specification. They come
from ``signoff sim signoff/ota.toml modes --schematic -j 3`` on the tree of commit 0157664,
with the model of the logic built there by ``make rtl``. The rows ``current_stage1`` and
``current_ratio`` are met at every corner.

==========  =====  =====  =====  =========  =========  ==========
Corner      i1 mA  i2 mA  Ratio  i1 end mA  i2 end mA  Repeat %
==========  =====  =====  =====  =========  =========  ==========
tt          0.903  0.684  0.757  0.898      0.685      0.004
tt_cold_lo  0.846  0.648  0.766  0.844      0.649      0.016
tt_cold_hi  0.874  0.665  0.761  0.871      0.666      0.011
tt_hot_lo   0.930  0.701  0.754  0.923      0.702      0.022
tt_hot_hi   0.953  0.715  0.750  0.946      0.717      0.024
ss_cold_lo  0.812  0.627  0.772  0.810      0.628      0.018
ss_cold_hi  0.840  0.645  0.767  0.839      0.645      0.018
ss_hot_lo   0.899  0.682  0.758  0.892      0.683      0.005
ss_hot_hi   0.923  0.697  0.755  0.917      0.698      0.043
ff_cold_lo  0.880  0.669  0.760  0.876      0.669      0.006
ff_cold_hi  0.906  0.685  0.755  0.903      0.686      0.006
ff_hot_lo   0.961  0.720  0.749  0.954      0.721      0.022
ff_hot_hi   0.984  0.734  0.746  0.976      0.735      0.033
ss_1v08     0.858  0.657  0.766  0.854      0.658      0.022
==========  =====  =====  =====  =========  =========  ==========

The highest stage-1 current is 0.984 mA (``ff_hot_hi``) and the highest ratio 0.772
(``ss_cold_lo``). One run at ``tt`` took 16.7 s of wall time on a machine with a load
average of about 7 on 8 cores, and the 14 corners took 110 s on three processes.

4. Comparison With the Sizing
=============================

The sized branch currents at ``tt`` ("Sizing of the OTA", section 2) add up as in the
following table. The model leaves out the 20 uA of ``ibias``, which the bench includes, so it is added
here.

====================================  ================  ================
Branch                                Stage-1 mode uA   Stage-2 mode uA
====================================  ================  ================
folding sinks, both sides             2 x (193 + 102)   2 x 193
boosters and bias                     268               268
reference current ibias               20                20
sum                                   878               674
transistor-level probe                898               686
bench, end of window                  898               685
bench, window average                 903               684
====================================  ================  ================

The window averages lie 2.9% (stage 1) and 1.5% (stage 2) above the sum, and the probe of
"Sizing of the OTA", section 4, lies 2.3% and 1.8% above it on the same netlist with static
mode lines, so most of the gap is the model's own. At every corner the end of the stage-1
window lies within -0.6 and +2.5 uA of the probe's supply current in that section, and the
end of the stage-2 window within -1.5 and +1.2 uA. The probe
figures are rounded to 1 uA. The settled bias current of the clocked MDAC pair is therefore
that of the OTA alone, and the switches and the switched-capacitor CMFB add no measurable
current at the end of a window.

The window average lies 1.6 to 7.5 uA above the end of the window in stage 1 and 0.6 to
1.6 uA below it in stage 2, which is what the mode change, the phase edges and the CMFB
refresh add over a window. A current off by a factor of two would move i1_ma by 450 uA or
more, and swapped modes would give a ratio of 1.32. The extra branch halved lowers the
stage-1 current by 110 to 128 uA in the model ("Sizing of the OTA", section 5). The bench
agrees with the probe and the model far more closely than any of these.

The deck of commit 0157664 run on the tree of commit cb7a66b, before the MOS capacitors on
the mode lines, read i1_ma = 0.938 and i1_end_ma = 0.898 at ``tt``. The average then lay
40 uA above the end of the window, and a copy of that deck that also wrote the waveforms
(not kept) showed the supply current near 1.04 mA for the first 8 ns of the window, falling
to 0.90 mA over the next 20 ns. The capacitors removed most of that excess.
