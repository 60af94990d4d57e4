* ==============================================================================
* switch_peak.sp  Switch with one resistance peak over the signal
* ==============================================================================

* r_floor + r_peak exp(-((v - v_peak)/v_width)^2), with v the mean of a and b

.subckt tgate_lv_w70_r1p242_l0p13_fn7_fp9 a b en en_b vss vdd
bron  a  b  i = (v(a) - v(b))/(r_floor + r_peak*exp(-((v(a) + v(b))/2 - v_peak)**2/v_width**2))
.ends tgate_lv_w70_r1p242_l0p13_fn7_fp9
