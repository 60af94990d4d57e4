loop  phase margin of the stage-1 and stage-2 MDAC loops around the shared OTA
* ==============================================================================
* loop.sp  Differential loop gain of the MDAC loops and the CM loop
* ==============================================================================
* Each stage's amplify-phase network hangs on its pair: Cs from the summing node to ac
* ground, Cf from the opposite output, the summing-node parasitic, and 100 MOhm to VCMI.
* In the other mode the network is shrunk to 1 aF and its summing nodes are held at VCMI
* through 1 kOhm, as the top-plate reset switches hold them. Each output carries the next
* stage's load of the sizing report at tt.
*
* The loop is broken between each summing node (sum) and its OTA gate (in) by a series
* voltage source and a shunt current source, driven in antiphase on the two halves, so that
* only the differential loop is excited. Middlebrook's double injection combines the two
* runs: Tv = -vd(sum)/vd(in) with the voltage sources, Ti = id(net)/id(amp) with the current
* sources, and T = (Tv Ti - 1)/(Tv + Ti + 2).
*
* The common-mode loop is closed by the openloop bench's stand-in on vcmfb (a gain of 20 at
* DC, 1 above 0.5 MHz, around the CMFB's own bias level). The stand-in is an ideal source,
* so one series voltage source at its output gives that loop's gain exactly.
*
* Figures: pm1_deg and pm2_deg, the crossovers fc1_mhz and fc2_mhz, pmcm1_deg and
* pmcm2_deg of the common-mode loop, and the output common mode cm1_mv and cm2_mv;
* pmcm_deg and cm_err_mv are the worst of the two modes.

.param cs1 = 750f  cf1 = 250f  cp1 = 25f  cl1 = 1.476p
.param cs2 = 375f  cf2 = 125f  cp2 = 20f  cl2 = 0.965p
.param tiny = 1e-18

* ------------------------------------------------------------------------------
* Supplies, references and mode drivers
* ------------------------------------------------------------------------------

vsupply  vdd    0      {vdd}
ibias    vdd    ib     20u
vcmo     vcmo   0      {vdd/2}
vcmi     vcmi   0      0.3
vsel     sel    0      1

bmode1   mode1  0      V = v(sel) * v(vdd)
bmode1b  mode1_b 0     V = (1 - v(sel)) * v(vdd)
bmode2   mode2  0      V = (1 - v(sel)) * v(vdd)
bmode2b  mode2_b 0     V = v(sel) * v(vdd)

vphia    phia   0      {vdd}
vphiab   phia_b 0      0
vphib    phib   0      0
vphibb   phib_b 0      {vdd}

* ------------------------------------------------------------------------------
* Stage networks, probes and loads
* ------------------------------------------------------------------------------

cs1p     sum1p  0      {cs1}
cs1n     sum1n  0      {cs1}
cf1p     outn   sum1p  {cf1}
cf1n     outp   sum1n  {cf1}
cp1p     sum1p  0      {cp1}
cp1n     sum1n  0      {cp1}
rs1p     sum1p  vcmi   100meg
rs1n     sum1n  vcmi   100meg
vz1p     inp1   sum1p  dc 0 ac 0
vz1n     inn1   sum1n  dc 0 ac 0
iz1p     0      inp1   dc 0 ac 0
iz1n     0      inn1   dc 0 ac 0

cs2p     sum2p  0      {tiny}
cs2n     sum2n  0      {tiny}
cf2p     outn   sum2p  {tiny}
cf2n     outp   sum2n  {tiny}
cp2p     sum2p  0      {tiny}
cp2n     sum2n  0      {tiny}
rs2p     sum2p  vcmi   1k
rs2n     sum2n  vcmi   1k
vz2p     inp2   sum2p  dc 0 ac 0
vz2n     inn2   sum2n  dc 0 ac 0
iz2p     0      inp2   dc 0 ac 0
iz2n     0      inn2   dc 0 ac 0

cloadp   outp   0      {cl1}
cloadn   outn   0      {cl1}

* common-mode stand-in, broken at its output
bcmerr   cmerr  0      V = (v(outp) + v(outn)) / 2 - v(vcmo)
rcmlow   cmerr  cmlow  1meg
ccmlow   cmlow  0      0.318p
bcm      cmdrv  0      V = max(0, min(v(vdd), v(xdut.vcm) + v(cmerr) + 19 * v(cmlow)))
vzcm     vcmfb  cmdrv  dc 0 ac 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut inp1 inn1 inp2 inn2 outp outn mode1 mode1_b mode2 mode2_b phia phia_b phib phib_b
+ vcmo vcmfb ib vdd 0 ota

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1

let mode = 1
while mode le 2
  if mode = 1
    alter vsel dc = 1
    alter cloadp = 1.476e-12
    alter cloadn = 1.476e-12
  else
    * stage 1 resets and stage 2 amplifies
    alter vsel dc = 0
    alter cloadp = 0.965e-12
    alter cloadn = 0.965e-12
    alter cs1p = 1e-18
    alter cs1n = 1e-18
    alter cf1p = 1e-18
    alter cf1n = 1e-18
    alter cp1p = 1e-18
    alter cp1n = 1e-18
    alter rs1p = 1k
    alter rs1n = 1k
    alter cs2p = 375e-15
    alter cs2n = 375e-15
    alter cf2p = 125e-15
    alter cf2n = 125e-15
    alter cp2p = 20e-15
    alter cp2n = 20e-15
    alter rs2p = 100e6
    alter rs2n = 100e6
  end

  * operating point
  op
  let cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))
  set cmval = "$&cm"

  * voltage injection, antiphase on the two halves
  if mode = 1
    alter @vz1p[acmag] = 0.5
    alter @vz1n[acmag] = 0.5
    alter @vz1n[acphase] = 180
  else
    alter @vz2p[acmag] = 0.5
    alter @vz2n[acmag] = 0.5
    alter @vz2n[acphase] = 180
  end
  ac dec 40 100k 2G
  if mode = 1
    let tv = -(v(sum1p) - v(sum1n)) / (v(inp1) - v(inn1))
  else
    let tv = -(v(sum2p) - v(sum2n)) / (v(inp2) - v(inn2))
  end
  set vplot = "$curplot"

  * current injection
  if mode = 1
    alter @vz1p[acmag] = 0
    alter @vz1n[acmag] = 0
    alter @iz1p[acmag] = 0.5
    alter @iz1n[acmag] = 0.5
    alter @iz1n[acphase] = 180
  else
    alter @vz2p[acmag] = 0
    alter @vz2n[acmag] = 0
    alter @iz2p[acmag] = 0.5
    alter @iz2n[acmag] = 0.5
    alter @iz2n[acphase] = 180
  end
  ac dec 40 100k 2G
  if mode = 1
    let inet = i(vz1p) - i(vz1n)
  else
    let inet = i(vz2p) - i(vz2n)
  end
  let ti = inet / (1 - inet)
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc when tdb=0
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fcm = fc / 1e6
  set pmval = "$&pm"
  set fcval = "$&fcm"

  * common-mode loop through the stand-in
  if mode = 1
    alter @iz1p[acmag] = 0
    alter @iz1n[acmag] = 0
  else
    alter @iz2p[acmag] = 0
    alter @iz2n[acmag] = 0
  end
  alter @vzcm[acmag] = 1
  ac dec 40 100k 10G
  let tcm = -v(cmdrv) / v(vcmfb)
  let tcmdb = db(tcm)
  let tcmph = 180 / pi * cph(tcm)
  meas ac fccm when tcmdb=0
  meas ac phcm find tcmph at=fccm
  let pmcm = 180 + phcm
  alter @vzcm[acmag] = 0

  if mode = 1
    echo "pm1_deg = $pmval"
    echo "fc1_mhz = $fcval"
    echo "pmcm1_deg = $&pmcm"
    echo "cm1_mv = $cmval"
    set pmcm1 = "$&pmcm"
    set cm1 = "$cmval"
  else
    echo "pm2_deg = $pmval"
    echo "fc2_mhz = $fcval"
    echo "pmcm2_deg = $&pmcm"
    echo "cm2_mv = $cmval"
    set pmcm2 = "$&pmcm"
    set cm2 = "$cmval"
  end
  let mode = mode + 1
end

* worst of the two modes
let pmcmworst = min($pmcm1, $pmcm2)
let cmerr = max(abs($cm1), abs($cm2))
echo "pmcm_deg = $&pmcmworst"
echo "cm_err_mv = $&cmerr"
.endc

.end
