pair  input offset of diffpair_p_w3_l0p3_f16 at the OTA input bias
* ==============================================================================
* pair.sp  Input offset of the OTA PMOS input pair
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

.param vcmi  = 0.30
.param vfold = 0.20
.param itail = 175u
.param gain  = 1e7
.param span  = 0.1

vsupply  vdd   0     {vdd}
itail    vdd   s     {itail}
vga      ga    0     {vcmi}
vda      da    0     {vfold}
vdb      db    0     {vfold}

* Balancing loop
* gb is clamped to vcmi +- span. Without the clamp some mismatch samples settle
* with gb near 19 V, where gate current into db balances the loop instead.
bgb      gb    0     v = {vcmi} + {span}*tanh({gain}/{span}*(i(vdb) - i(vda)))

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------

xdut     da db ga gb s vdd  diffpair_p_w3_l0p3_f16

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
op

let offset = 1000*(v(gb) - v(ga))
let source = v(s)
let ida    = 1e6*i(vda)
let idb    = 1e6*i(vdb)

echo "offset_mv = $&offset"
echo "vs_v = $&source"
echo "ida_ua = $&ida"
echo "idb_ua = $&idb"
.endc

.end
