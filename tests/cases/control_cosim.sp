Control logic through d_cosim, phase and mode edges
* ==============================================================================
* control_cosim.sp  Phase edges of the Verilator model in ngspice
* ==============================================================================

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

* The master clock rises at every multiple of 2.5 ns. Reset falls in the low half before
* the edge at 12.5 ns, which therefore starts tick 0.
vclk  clk 0 pulse(0 1.2 0 10p 10p 1.24n 2.5n)
vrst  rst 0 pwl(0 1.2 11.25n 1.2 11.26n 0)

abits [clk rst] [dclk drst] tobits
.model tobits adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

* The bridges and d_cosim default to 1 ns delays, which would shift every phase by
* almost a tick, so all three are set to 10 ps.
adut  [dclk drst]
+     [dphia_e dphia_e_b dphia dphia_b dphib_e dphib_e_b dphib dphib_b
+      dmode1 dmode1_b dmode2 dmode2_b] control
.model control d_cosim(simulation="$ROOT/build/rtl/control.so" delay=10p)

alevels [dphia_e dphia_e_b dphia dphia_b dphib_e dphib_e_b dphib dphib_b
+        dmode1 dmode1_b dmode2 dmode2_b]
+       [phia_e phia_e_b phia phia_b phib_e phib_e_b phib phib_b
+        mode1 mode1_b mode2 mode2_b] tolevels
.model tolevels dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* ------------------------------------------------------------------------------
* Run and edges
* ------------------------------------------------------------------------------

.control
tran 10p 250n
foreach name phia_e phia phib_e phib mode1 mode2 phia_e_b phia_b phib_e_b phib_b mode1_b mode2_b
  meas tran {$name}_rise1 when v($name)=0.6 rise=1
  meas tran {$name}_fall1 when v($name)=0.6 fall=1
  meas tran {$name}_rise2 when v($name)=0.6 rise=2
  meas tran {$name}_fall2 when v($name)=0.6 fall=2
end
.endc

.end
