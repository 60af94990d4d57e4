* ==============================================================================
* switch_flat.sp  Switch of one fixed resistor
* ==============================================================================

.subckt tgate_lv_w70_r1p242_l0p13_fn7_fp9 a b en en_b vss vdd
rflat  a  b  {r_flat}
.ends tgate_lv_w70_r1p242_l0p13_fn7_fp9
