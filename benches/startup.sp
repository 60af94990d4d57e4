startup  power-up of the shared OTA from zero with its switched-capacitor CMFB clocked
* ==============================================================================
* startup.sp  Start-up of the OTA from every node at zero
* ==============================================================================
* The transient starts with uic and no .ic, so every node of the deck and of the OTA
* is at 0 V at t = 0. The supply, VCMO, VCMI and the 20 uA reference ramp together
* from zero over 200 ns. The phase and mode drivers are scaled by v(vdd), so they
* never rise above the supply that the control logic would share.
*
* Inputs are held at VCMI and the outputs carry the stage-1 load, with no feedback.
* The schematic is symmetric, so the differential output stays near zero. Any
* asymmetry (a mismatch sample, an extracted netlist) is amplified open loop and can
* drive it to a rail, so the bench is meant for the schematic without mismatch.
*
* The supply current includes the 20 uA reference and leaves out the phase and mode
* drivers.
*
* The deck writes the waveforms on a 1 ns grid to startup.txt, and python3 -m
* andlay.bench.startup prints startup_ns, startup_cm_mv and the other figures. No figure
* is printed when the OTA has not started or the common mode still moves more than
* 0.5 mV a period at the end.

.param cl    = 1.476p
.param tramp = 200n

* ------------------------------------------------------------------------------
* Supply, references and bias current
* ------------------------------------------------------------------------------

vsupply  vdd    0      pwl(0 0 {tramp} {vdd})
ibias    vdd    ib     pwl(0 0 {tramp} 20u)
bvcmo    vcmo   0      V = v(vdd) / 2
vcmi     vcmi   0      pwl(0 0 {tramp} 0.3)

* ------------------------------------------------------------------------------
* Phases and modes: 100 ns period, ticks of 2.5 ns
* ------------------------------------------------------------------------------

* phia ticks 0 to 18, phib ticks 20 to 38, mode2 ticks 19 to 38
vunita   unita  0      pulse(0 1 0     0.1n 0.1n 47.4n 100n)
vunitb   unitb  0      pulse(0 1 50n   0.1n 0.1n 47.4n 100n)
vunitm   unitm  0      pulse(0 1 47.5n 0.1n 0.1n 49.9n 100n)

bphia    phia    0     V = v(vdd) * v(unita)
bphiab   phia_b  0     V = v(vdd) * (1 - v(unita))
bphib    phib    0     V = v(vdd) * v(unitb)
bphibb   phib_b  0     V = v(vdd) * (1 - v(unitb))
bmode1   mode1   0     V = v(vdd) * (1 - v(unitm))
bmode1b  mode1_b 0     V = v(vdd) * v(unitm)
bmode2   mode2   0     V = v(vdd) * v(unitm)
bmode2b  mode2_b 0     V = v(vdd) * (1 - v(unitm))

* ------------------------------------------------------------------------------
* Inputs and loads
* ------------------------------------------------------------------------------

vin1p    inp1   vcmi   0
vin1n    inn1   vcmi   0
vin2p    inp2   vcmi   0
vin2n    inn2   vcmi   0

cloadp   outp   0      {cl}
cloadn   outn   0      {cl}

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
shell rm -f startup.txt
tran 1n 2.5u 0 uic

* uniform 1 ns grid, written at full precision for the reader
linearize
wrdata startup.txt outp outn vcmo vcmfb vdd i(vsupply)
.endc

.end
