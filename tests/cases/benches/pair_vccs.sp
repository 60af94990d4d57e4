* ==============================================================================
* pair_vccs.sp  Input pair of two linear transconductors
* ==============================================================================

* Each side conducts gm (vs - vg - vt) from the source into its drain. The case
* sets gm, vt_a and vt_b, so the balanced pair reads vt_a - vt_b as gb - ga.

.subckt diffpair_p_w3_l0p3_f16 da db ga gb s vdd
bma  s  da  i = gm*(v(s) - v(ga) - vt_a)
bmb  s  db  i = gm*(v(s) - v(gb) - vt_b)
.ends diffpair_p_w3_l0p3_f16
