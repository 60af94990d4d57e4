mirror  ratio error and output resistance of the OTA folding sink mirror_n_w5_l1_lc1_r4_f4
* ==============================================================================
* mirror.sp  Ratio error and output resistance of the folding sink
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

.param iref = 55u

vsupply  vdd    0      {vdd}
vsense   vdd    feed   0
iin      feed   iref   {iref}
vcas     vcas   0      0.70
vout     out    0      dc {vdd/2} ac 1

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut     iref out vcas 0  mirror_n_w5_l1_lc1_r4_f4

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
let ratio  = 4
let target = 0.20

* cascode bias search
* vcas is stepped until the folding node (out_mid) sits at the target. The folding
* node follows vcas with a slope of 0.8 to 0.9, so ten unit steps settle well below 1 uV.
let bias  = 0.70
let count = 0
while count < 10
  alter vcas dc = $&bias
  op
  let bias  = bias + target - v(xdut.out_mid)
  let count = count + 1
end
alter vcas dc = $&bias
op

* The figures are printed only when the search has settled, so that a netlist
* without the folding node gives no figure at all instead of one at the start bias.
let fold    = 0
let settled = 0
let fold    = v(xdut.out_mid)
if abs(fold - target) < 1e-4
  let settled = 1
end

if settled
  let ratio_err = 100*(-i(vout)/(ratio*i(vsense)) - 1)
  let iout      = -1e6*i(vout)
  let reference = v(xdut.ref_mid)
  let gate      = v(iref)

  * Every figure of the operating point is printed before the ac run, because its
  * vectors are out of reach once the ac plot is the current one.
  echo "ratio_err_pct = $&ratio_err"
  echo "iout_ua = $&iout"
  echo "vcas_v = $&bias"
  echo "fold_v = $&fold"
  echo "ref_mid_v = $&reference"
  echo "iref_v = $&gate"

  * output resistance at the same point
  ac lin 1 1 1
  let rout = 1e-6/mag(i(vout))
  echo "rout_mohm = $&rout"
else
  echo "error: the cascode bias search did not settle out_mid at $&target V"
end
.endc

.end
