* ==============================================================================
* mirror_no_fold.sp  Sink mirror without a folding node
* ==============================================================================

* Same as mirror_vccs.sp, but out_mid is left out, so the cascode search has
* nothing to read.

.subckt mirror_n_w5_l1_lc1_r4_f4 iref out vcas vss

* reference side
rtop   iref     ref_mid  5k
rbot   ref_mid  vss      5k

* output side
gout   out      vss      iref  vss  {4*(1 + mirror_error)/10k}
rout   out      vss      {rout}

.ends mirror_n_w5_l1_lc1_r4_f4
