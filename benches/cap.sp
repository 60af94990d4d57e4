cap  ratio error and unit mismatch of the stage-1 and stage-2 capacitor arrays
* ==============================================================================
* cap.sp  Ratio and unit mismatch of the MDAC capacitor arrays
* ==============================================================================

* ------------------------------------------------------------------------------
* Stage-1 array, Cf and three Cs of two units a side
* ------------------------------------------------------------------------------

va_cfp    a_cfp    0  dc 0  ac 0
va_cs1p   a_cs1p   0  dc 0  ac 0
va_cs2p   a_cs2p   0  dc 0  ac 0
va_cs3p   a_cs3p   0  dc 0  ac 0
va_cfn    a_cfn    0  dc 0  ac 0
va_cs1n   a_cs1n   0  dc 0  ac 0
va_cs2n   a_cs2n   0  dc 0  ac 0
va_cs3n   a_cs3n   0  dc 0  ac 0
va_topp   a_topp   0  {vdd/2}
va_topn   a_topn   0  {vdd/2}

xa a_cfp a_cs1p a_cs2p a_cs3p a_cfn a_cs1n a_cs2n a_cs3n a_topp a_topn 0
+  caparray_u125_cfx2_cs1x2_cs2x2_cs3x2

* ------------------------------------------------------------------------------
* Stage-2 array, one unit a group
* ------------------------------------------------------------------------------

vb_cfp    b_cfp    0  dc 0  ac 0
vb_cs1p   b_cs1p   0  dc 0  ac 0
vb_cs2p   b_cs2p   0  dc 0  ac 0
vb_cs3p   b_cs3p   0  dc 0  ac 0
vb_cfn    b_cfn    0  dc 0  ac 0
vb_cs1n   b_cs1n   0  dc 0  ac 0
vb_cs2n   b_cs2n   0  dc 0  ac 0
vb_cs3n   b_cs3n   0  dc 0  ac 0
vb_topp   b_topp   0  {vdd/2}
vb_topn   b_topn   0  {vdd/2}

xb b_cfp b_cs1p b_cs2p b_cs3p b_cfn b_cs1n b_cs2n b_cs3n b_topp b_topn 0
+  caparray_u125_cfx1_cs1x1_cs2x1_cs3x1

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Each bottom plate is driven alone with 1 V of AC, every other node held, so the
* current into the top-plate source is the charge that group moves onto its own
* summing node. Couplings to the other side's top plate are left out. The top
* plates sit at half the supply as in the MDAC, although the kit's cap_cmim has
* no voltage coefficient.

.control
set num_threads=1
let omega = 2*pi*1e6

* Each capacitance is kept as a vector in a plot of its own, because a string
* variable would round it to six digits, several ppm of the ratio.
setplot new
set keep = $curplot
foreach array a b
  foreach group cf cs1 cs2 cs3
    foreach side p n
      let c_{$array}_{$group}{$side} = 0
    end
  end
end

foreach array a b
  foreach group cf cs1 cs2 cs3
    foreach side p n
      alter @v{$array}_{$group}{$side}[acmag] = 1
      ac lin 1 1e6 1e6
      let farad = abs(imag(i(v{$array}_top{$side}))) / const.omega
      let {$keep}.c_{$array}_{$group}{$side} = farad
      alter @v{$array}_{$group}{$side}[acmag] = 0
      destroy $curplot
    end
  end
end
setplot $keep

* stage 1, Cs over 3 Cf minus one for each side
let ratio_p = 1e6*((c_a_cs1p + c_a_cs2p + c_a_cs3p)/(3*c_a_cfp) - 1)
let ratio_n = 1e6*((c_a_cs1n + c_a_cs2n + c_a_cs3n)/(3*c_a_cfn) - 1)
let ratio_worst = max(abs(ratio_p), abs(ratio_n))

* stage 2, the p side's Cf unit against the mean of all eight units
let units = c_b_cfp + c_b_cs1p + c_b_cs2p + c_b_cs3p + c_b_cfn + c_b_cs1n + c_b_cs2n + c_b_cs3n
let unit_err = 100*(8*c_b_cfp/units - 1)

let cf_a = 1e15*c_a_cfp
let cs_a = 1e15*(c_a_cs1p + c_a_cs2p + c_a_cs3p)
let unit_b = 1e15*c_b_cfp
let mean_b = 1e15*units/8

echo "ratio_err_ppm = $&ratio_worst"
echo "ratio_p_ppm = $&ratio_p"
echo "ratio_n_ppm = $&ratio_n"
echo "unit_err_pct = $&unit_err"
echo "cf_ff = $&cf_a"
echo "cs_ff = $&cs_a"
echo "unit_ff = $&unit_b"
echo "mean_ff = $&mean_b"
.endc

.end
