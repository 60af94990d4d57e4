* ==============================================================================
* switch_flat.sp  Switch of one fixed resistor
* ==============================================================================

.subckt tgate_lv_w33_r2_l0p13_fn4_fp8 a b en en_b vss vdd
rflat  a  b  {r_flat}
.ends tgate_lv_w33_r2_l0p13_fn4_fp8
