standin  output common mode of the CMFB stand-in against the clocked switched-capacitor CMFB
* ==============================================================================
* standin.sp  CMFB stand-in against the switched-capacitor CMFB
* ==============================================================================
* The same OTA, inputs and loads are solved twice. First the operating point of each
* mode with the stand-in of the openloop and loop benches on vcmfb and the phases held
* (set a across the sense capacitors). Then a transient from every node at zero with the
* stand-in cut off by a 1 POhm resistor, the phases and modes clocked as the control logic
* clocks them, and the supply and references ramped over 200 ns, as in the start-up bench.
* The switched-capacitor common mode is read at the two sampling instants of the last
* 100 ns period after 2.5 us, 45 ns into the period for stage-1 mode and 95 ns for stage-2.
*
* The deck writes both operating points and the clocked waveforms to standin.txt, and
* python3 -m andlay.bench.standin prints cmsi1_mv and cmsi2_mv with the stand-in, cmsc1_mv
* and cmsc2_mv with the switched-capacitor CMFB, and standin_mv, the larger distance of
* the two in one mode. No figure is printed when the common mode still moves more than
* 0.5 mV a period at the end.

.param cl = 1.476p
.param tramp = 200n

* ------------------------------------------------------------------------------
* Supply, references and the run selector
* ------------------------------------------------------------------------------

* clocked is 0 for the stand-in operating points and 1 for the clocked transient
vclocked clocked 0      0
vsel     sel     0      1

vsupply  vdd    0      dc {vdd} pwl(0 0 {tramp} {vdd})
ibias    vdd    ib     dc 20u pwl(0 0 {tramp} 20u)
bvcmo    vcmo   0      V = v(vdd) / 2
vcmi     vcmi   0      dc 0.3 pwl(0 0 {tramp} 0.3)

* ------------------------------------------------------------------------------
* Phases and modes: held, or clocked with a 100 ns period
* ------------------------------------------------------------------------------

vunita   unita  0      dc 0 pulse(0 1 0     0.1n 0.1n 47.4n 100n)
vunitb   unitb  0      dc 0 pulse(0 1 50n   0.1n 0.1n 47.4n 100n)
vunitm   unitm  0      dc 0 pulse(0 1 47.5n 0.1n 0.1n 49.9n 100n)

bphia    phia    0     V = v(vdd) * (v(clocked) * v(unita) + 1 - v(clocked))
bphiab   phia_b  0     V = v(vdd) - v(phia)
bphib    phib    0     V = v(vdd) * v(clocked) * v(unitb)
bphibb   phib_b  0     V = v(vdd) - v(phib)
bmode1   mode1   0     V = v(vdd) * (v(clocked) * (1 - v(unitm)) + (1 - v(clocked)) * v(sel))
bmode1b  mode1_b 0     V = v(vdd) - v(mode1)
bmode2   mode2   0     V = v(vdd) - v(mode1)
bmode2b  mode2_b 0     V = v(mode1)

* ------------------------------------------------------------------------------
* Inputs, loads and the stand-in
* ------------------------------------------------------------------------------

vin1p    inp1   vcmi   0
vin1n    inn1   vcmi   0
vin2p    inp2   vcmi   0
vin2n    inn2   vcmi   0

cloadp   outp   0      {cl}
cloadn   outn   0      {cl}

bcmerr   cmerr  0      V = (v(outp) + v(outn)) / 2 - v(vcmo)
rcmlow   cmerr  cmlow  1meg
ccmlow   cmlow  0      0.318p
bcm      cmdrv  0      V = max(0, min(v(vdd), v(xdut.vcm) + v(cmerr) + 19 * v(cmlow)))
rstandin cmdrv  vcmfb  1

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
set numdgt=15
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f standin.txt

* stand-in, each mode
op
let standin1 = (v(outp) + v(outn)) / 2 - v(vcmo)
print standin1 >> standin.txt
alter vsel dc = 0
op
let standin2 = (v(outp) + v(outn)) / 2 - v(vcmo)
print standin2 >> standin.txt

* switched-capacitor CMFB, clocked from zero
alter rstandin = 1e15
alter vclocked dc = 1
tran 1n 2.5u 0 uic

* uniform 1 ns grid, appended below the operating points
linearize
wrdata standin.txt outp outn vcmo
.endc

.end
