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
let tstop = 2.5u
let step  = 1n
tran $&step $&tstop 0 uic

* uniform grid, whole periods of 100 ns
linearize
let period = floor(100n / step + 0.5)
let cycles = floor((length(time) - 1) / period)
let first  = (cycles - 1) * period
let final  = first + period - 1

let cm   = (v(outp) + v(outn)) / 2 - v(vcmo)
let vd   = v(outp) - v(outn)
let isup = -i(vsupply)

* last period; phia_e and phib_e fall at 45 and 95 ns
let lastcm  = cm[first, final]
let lastp   = v(outp)[first, final]
let lastn   = v(outn)[first, final]
let lastfb  = v(vcmfb)[first, final]
let supply  = v(vdd)[final]
let cmworst = 1000 * vecmax(abs(lastcm))
let cm1     = 1000 * cm[first + floor(45n / step + 0.5)]
let cm2     = 1000 * cm[first + floor(95n / step + 0.5)]
let drift   = 1000 * vecmax(abs(lastcm - cm[first - period, final - period]))
let current = 1e6 * mean(isup[first, final])
let vdend   = floor(1e6 * vd[final] + 0.5) / 1000

* The start-up time is measured against the last period, not against VCMO, because
* the common mode moves with the mode in every period.
let settled = 0
let cycle   = cycles - 2
while cycle ge 0
  let start   = cycle * period
  let outside = abs(cm[start, start + period - 1] - lastcm) gt 0.02
  if vecmax(outside) gt 0
    let point   = start + vecmax(outside * vector(period)) + 1
    let settled = 1e9 * time[point]
    break
  end
  let cycle = cycle - 1
end

* started: outputs and vcmfb off the rails, supply current drawn
let lowest  = (vecmin(lastp) gt 0.15) * (vecmin(lastn) gt 0.15)
let highest = (vecmax(lastp) lt supply - 0.15) * (vecmax(lastn) lt supply - 0.15)
let control = (vecmin(lastfb) gt 0.1) * (vecmax(lastfb) lt supply - 0.1)
let started = lowest * highest * control * (current gt 100)

if started eq 0
  let plo  = vecmin(lastp)
  let phi  = vecmax(lastp)
  let nlo  = vecmin(lastn)
  let nhi  = vecmax(lastn)
  let fblo = vecmin(lastfb)
  let fbhi = vecmax(lastfb)
  echo "error: the OTA did not start, outp $&plo to $&phi V, outn $&nlo to $&nhi V, vcmfb $&fblo to $&fbhi V, $&current uA"
else
  if drift gt 2
    echo "error: the common mode still moves $&drift mV a period at the end, so the run is too short"
  else
    if settled le 0
      echo "error: no start-up found in the common mode"
    else
      echo "startup_ns = $&settled"
      echo "startup_cm_mv = $&cmworst"
      echo "startup_cm1_mv = $&cm1"
      echo "startup_cm2_mv = $&cm2"
      echo "startup_drift_mv = $&drift"
      echo "startup_vd_mv = $&vdend"
      echo "startup_isup_ua = $&current"
    end
  end
end
.endc

.end
