noise  input-referred noise of the shared OTA in the stage-1 MDAC loop
* ==============================================================================
* noise.sp  Noise of the OTA in the stage-1 amplify phase
* ==============================================================================
* The OTA amplifies in stage-1 mode inside the stage-1 network of the loop bench, with the
* stage-1 load on each output and the common mode held by the openloop bench's stand-in.
* The test source vnz sits in series with the pair-1 gates, half on each side in antiphase,
* so the noise analysis refers the output noise to a differential source at the OTA input.
*
* Every element outside xdut is noiseless: sources, capacitors and inductors have no noise,
* and the two resistors carry noisy=0. andlay.bench.noise fails the run if any noise at the
* output comes from outside the OTA.
*
* The summing nodes reach VCMI through 1 GH inductors instead of the loop bench's 100 MOhm.
* They hold the gates at VCMI at DC whatever the gate leakage, and above a few hertz they
* are open, so the capacitors alone set the noise gain from the lowest analysed frequency.
* With 100 MOhm the noise gain reads 7.6 at 1 kHz instead of 4.1.
*
* Files for andlay.bench.noise: gain.txt (the transfer from vnz to the output), noise.txt
* (every spectrum of the noise analysis) and oppoint.txt (the temperature, the output common
* mode against VCMO in mV and the gm of the devices of the hand estimate).

.param cs1 = 750f  cf1 = 250f  cp1 = 25f  cl1 = 1.476p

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

* circuit temperature for the hand estimate
btemp    temp   0      V = temper

* ------------------------------------------------------------------------------
* Stage-1 network, test source and loads
* ------------------------------------------------------------------------------

cs1p     sum1p  0      {cs1}
cs1n     sum1n  0      {cs1}
cf1p     outn   sum1p  {cf1}
cf1n     outp   sum1n  {cf1}
cp1p     sum1p  0      {cp1}
cp1n     sum1n  0      {cp1}
ls1p     sum1p  vcmi   1e9
ls1n     sum1n  vcmi   1e9

vnz      nz     0      dc 0 ac 1
ez1p     inp1   sum1p  nz 0 0.5
ez1n     inn1   sum1n  nz 0 -0.5

* idle pair held at VCMI, as the stage-2 reset switches hold it
rs2p     inp2   vcmi   1k noisy=0
rs2n     inn2   vcmi   1k noisy=0

cloadp   outp   0      {cl1}
cloadn   outn   0      {cl1}

* ------------------------------------------------------------------------------
* CMFB stand-in
* ------------------------------------------------------------------------------

bcmerr   cmerr  0      V = (v(outp) + v(outn)) / 2 - v(vcmo)
rcmlow   cmerr  cmlow  1meg noisy=0
ccmlow   cmlow  0      0.318p
bcm      vcmfb  0      V = max(0, min(v(vdd), v(xdut.vcm) + v(cmerr) + 19 * v(cmlow)))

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
set wr_singlescale
set wr_vecnames
set numdgt=6
shell rm -f gain.txt noise.txt oppoint.txt

* operating point of the hand estimate
op
let celsius = v(temp)
let cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))
echo "temp $&celsius" >> oppoint.txt
echo "cm $&cm" >> oppoint.txt
echo "gm pair $&@n.xdut.xcore.xmp1a.nsg13_lv_pmos[gm] $&@n.xdut.xcore.xmp1b.nsg13_lv_pmos[gm]" >> oppoint.txt
echo "gm sink $&@n.xdut.xcore.xmsinka.nsg13_lv_nmos[gm] $&@n.xdut.xcore.xmsinkb.nsg13_lv_nmos[gm]" >> oppoint.txt
echo "gm sink $&@n.xdut.xcore.xmsinkxa.nsg13_lv_nmos[gm] $&@n.xdut.xcore.xmsinkxb.nsg13_lv_nmos[gm]" >> oppoint.txt
echo "gm load $&@n.xdut.xcore.xmloada.nsg13_lv_pmos[gm] $&@n.xdut.xcore.xmloadb.nsg13_lv_pmos[gm]" >> oppoint.txt
echo "gm load $&@n.xdut.xcore.xmcmfba.nsg13_lv_pmos[gm] $&@n.xdut.xcore.xmcmfbb.nsg13_lv_pmos[gm]" >> oppoint.txt
echo "gm load $&@n.xdut.xcore.xmloadxa.nsg13_lv_pmos[gm] $&@n.xdut.xcore.xmloadxb.nsg13_lv_pmos[gm]" >> oppoint.txt

* noise gain
ac dec 20 1k 10G
let gain = v(outp) - v(outn)
wrdata gain.txt gain

* spectra of every noise source
noise v(outp,outn) vnz dec 20 1k 10G 1
setplot noise1
wrdata noise.txt all
.endc

.end
