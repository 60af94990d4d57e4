switch  on-resistance of tgate_lv_w70_r1p242_l0p13_fn7_fp9 over the signal range
* ==============================================================================
* switch.sp  On-resistance of the stage-2 sampling gate
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

.param vsig = 0.6

vsupply  vdd   0     {vdd}
ven      en    0     {vdd}
venb     en_b  0     0
vsig     mid   0     {vsig}

* 1 mV across the switch, centred on the signal
va       a     mid   0.5m
vb       b     mid   -0.5m

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut     a b en en_b 0 vdd  tgate_lv_w70_r1p242_l0p13_fn7_fp9

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
dc vsig 0.3 0.9 5m

let signal = v(mid)
let ron    = 1m/i(vb)

* peak and where it sits
let ron_max = vecmax(ron)
let peak    = 0
let index   = 0
while index < length(ron)
  if ron[index] >= ron_max
    let peak = signal[index]
  end
  let index = index + 1
end

* ends and mid-rail, at 0.3, 0.6 and 0.9 V
let ron_low  = ron[0]
let ron_mid  = ron[60]
let ron_high = ron[120]

echo "ron_max_ohm = $&ron_max"
echo "ron_peak_v = $&peak"
echo "ron_0v3_ohm = $&ron_low"
echo "ron_0v6_ohm = $&ron_mid"
echo "ron_0v9_ohm = $&ron_high"
.endc

.end
