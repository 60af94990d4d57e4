* ==============================================================================
* cap_ideal.sp  Ideal capacitor arrays of set group values
* ==============================================================================

* Every group is one capacitor cap_STAGE_GROUP from its bottom plate to its own
* side's top plate. Both plates also carry a fixed capacitance to vss, which the
* bench must not count, because its bottom plates are driven and its top plates
* are held.

.subckt caparray_u125_cfx2_cs1x2_cs2x2_cs3x2 cfp cs1p cs2p cs3p cfn cs1n cs2n cs3n topp topn vss

* groups
ccfp    cfp   topp  {cap_a_cfp}
ccs1p   cs1p  topp  {cap_a_cs1p}
ccs2p   cs2p  topp  {cap_a_cs2p}
ccs3p   cs3p  topp  {cap_a_cs3p}
ccfn    cfn   topn  {cap_a_cfn}
ccs1n   cs1n  topn  {cap_a_cs1n}
ccs2n   cs2n  topn  {cap_a_cs2n}
ccs3n   cs3n  topn  {cap_a_cs3n}

* plates to vss
cbcfp   cfp   vss   20f
cbcs1p  cs1p  vss   20f
cbcs2p  cs2p  vss   20f
cbcs3p  cs3p  vss   20f
cbcfn   cfn   vss   20f
cbcs1n  cs1n  vss   20f
cbcs2n  cs2n  vss   20f
cbcs3n  cs3n  vss   20f
ctopp   topp  vss   40f
ctopn   topn  vss   40f
.ends caparray_u125_cfx2_cs1x2_cs2x2_cs3x2

.subckt caparray_u125_cfx1_cs1x1_cs2x1_cs3x1 cfp cs1p cs2p cs3p cfn cs1n cs2n cs3n topp topn vss

* groups
ccfp    cfp   topp  {cap_b_cfp}
ccs1p   cs1p  topp  {cap_b_cs1p}
ccs2p   cs2p  topp  {cap_b_cs2p}
ccs3p   cs3p  topp  {cap_b_cs3p}
ccfn    cfn   topn  {cap_b_cfn}
ccs1n   cs1n  topn  {cap_b_cs1n}
ccs2n   cs2n  topn  {cap_b_cs2n}
ccs3n   cs3n  topn  {cap_b_cs3n}

* plates to vss
cbcfp   cfp   vss   20f
cbcs1p  cs1p  vss   20f
cbcs2p  cs2p  vss   20f
cbcs3p  cs3p  vss   20f
cbcfn   cfn   vss   20f
cbcs1n  cs1n  vss   20f
cbcs2n  cs2n  vss   20f
cbcs3n  cs3n  vss   20f
ctopp   topp  vss   40f
ctopn   topn  vss   40f
.ends caparray_u125_cfx1_cs1x1_cs2x1_cs3x1
