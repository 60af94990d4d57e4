* ==============================================================================
* mirror_vccs.sp  Sink mirror of known ratio and output resistance
* ==============================================================================

* The reference current is sensed across 10 kOhm, and the output copies it four
* times over with a relative error mirror_error. rout carries the output
* resistance to vss. The folding node follows vcas with a slope of fold_gain, so
* the cascode search has a node to settle.

.subckt mirror_n_w5_l1_lc1_r4_f4 iref out vcas vss

* reference side
rtop   iref     ref_mid  5k
rbot   ref_mid  vss      5k

* output side
gout   out      vss      iref  vss  {4*(1 + mirror_error)/10k}
rout   out      vss      {rout}

* folding node
efold  out_mid  vss      vcas  vss  {fold_gain}

.ends mirror_n_w5_l1_lc1_r4_f4
