* ==============================================================================
* mdac_pair.spice  Stage-1 and stage-2 flip-around MDACs around one OTA
* ==============================================================================
* Capacitors are cap_cmim units of 125 fF (9.075 um square). The switches are transmission
* gates of sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um; the end dummies of the drawn gates
* are left out of this schematic.

* ------------------------------------------------------------------------------
* Transmission gates: NMOS width, PMOS width
* ------------------------------------------------------------------------------

* stage-1 feedback and DAC gates, 30 um / 52.5 um
.subckt mdac_gate30 a b en en_b vdd vss
XMn        a     en    b     vss  sg13_lv_nmos w=30u    l=0.13u ng=3
XMp        a     en_b  b     vdd  sg13_lv_pmos w=52.5u  l=0.13u ng=7
.ends mdac_gate30

* stage-1 input sampling, stage-2 feedback and DAC gates, 20 um / 35 um
.subckt mdac_gate20 a b en en_b vdd vss
XMn        a     en    b     vss  sg13_lv_nmos w=20u    l=0.13u ng=2
XMp        a     en_b  b     vdd  sg13_lv_pmos w=35u    l=0.13u ng=5
.ends mdac_gate20

* stage-2 sampling gate of one plate, a quarter of the 70 um output gate
.subckt mdac_gate17 a b en en_b vdd vss
XMn        a     en    b     vss  sg13_lv_nmos w=17.5u  l=0.13u ng=2
XMp        a     en_b  b     vdd  sg13_lv_pmos w=21.74u l=0.13u ng=2
.ends mdac_gate17

* ------------------------------------------------------------------------------
* Stage 1, one side: Cf of 2 units, three DAC units of 2 units each
* ------------------------------------------------------------------------------

* rplus and rminus are the references that a plus and a minus DAC code put on this side
.subckt mdac1_side sum in out vcmi vcm rplus rminus amp amp_b smp smp_b rst
+ p1 p1_b z1 z1_b m1 m1_b p2 p2_b z2 z2_b m2 m2_b p3 p3_b z3 z3_b m3 m3_b vdd vss
XCf1       sum   bf    cap_cmim w=9.075u l=9.075u
XCf2       sum   bf    cap_cmim w=9.075u l=9.075u
XCs1a      sum   b1    cap_cmim w=9.075u l=9.075u
XCs1b      sum   b1    cap_cmim w=9.075u l=9.075u
XCs2a      sum   b2    cap_cmim w=9.075u l=9.075u
XCs2b      sum   b2    cap_cmim w=9.075u l=9.075u
XCs3a      sum   b3    cap_cmim w=9.075u l=9.075u
XCs3b      sum   b3    cap_cmim w=9.075u l=9.075u

* top-plate reset
XMrst      sum   rst   vcmi  vss  sg13_lv_nmos w=4u     l=0.13u ng=1

* bottom-plate sampling
XSsf       bf    in    smp   smp_b vdd vss mdac_gate20
XSs1       b1    in    smp   smp_b vdd vss mdac_gate20
XSs2       b2    in    smp   smp_b vdd vss mdac_gate20
XSs3       b3    in    smp   smp_b vdd vss mdac_gate20

* feedback
XSfb       bf    out   amp   amp_b vdd vss mdac_gate30

* DAC units
XSp1       b1    rplus  p1   p1_b  vdd vss mdac_gate30
XSz1       b1    vcm    z1   z1_b  vdd vss mdac_gate30
XSm1       b1    rminus m1   m1_b  vdd vss mdac_gate30
XSp2       b2    rplus  p2   p2_b  vdd vss mdac_gate30
XSz2       b2    vcm    z2   z2_b  vdd vss mdac_gate30
XSm2       b2    rminus m2   m2_b  vdd vss mdac_gate30
XSp3       b3    rplus  p3   p3_b  vdd vss mdac_gate30
XSz3       b3    vcm    z3   z3_b  vdd vss mdac_gate30
XSm3       b3    rminus m3   m3_b  vdd vss mdac_gate30
.ends mdac1_side

* ------------------------------------------------------------------------------
* Stage 2, one side: Cf and three DAC units of 1 unit each
* ------------------------------------------------------------------------------

.subckt mdac2_side sum in out vcmi vcm rplus rminus amp amp_b smp smp_b rst
+ p1 p1_b z1 z1_b m1 m1_b p2 p2_b z2 z2_b m2 m2_b p3 p3_b z3 z3_b m3 m3_b vdd vss
XCf        sum   bf    cap_cmim w=9.075u l=9.075u
XCs1       sum   b1    cap_cmim w=9.075u l=9.075u
XCs2       sum   b2    cap_cmim w=9.075u l=9.075u
XCs3       sum   b3    cap_cmim w=9.075u l=9.075u

* top-plate reset
XMrst      sum   rst   vcmi  vss  sg13_lv_nmos w=2u     l=0.13u ng=1

* bottom-plate sampling from the OTA output
XSsf       bf    in    smp   smp_b vdd vss mdac_gate17
XSs1       b1    in    smp   smp_b vdd vss mdac_gate17
XSs2       b2    in    smp   smp_b vdd vss mdac_gate17
XSs3       b3    in    smp   smp_b vdd vss mdac_gate17

* feedback
XSfb       bf    out   amp   amp_b vdd vss mdac_gate20

* DAC units
XSp1       b1    rplus  p1   p1_b  vdd vss mdac_gate20
XSz1       b1    vcm    z1   z1_b  vdd vss mdac_gate20
XSm1       b1    rminus m1   m1_b  vdd vss mdac_gate20
XSp2       b2    rplus  p2   p2_b  vdd vss mdac_gate20
XSz2       b2    vcm    z2   z2_b  vdd vss mdac_gate20
XSm2       b2    rminus m2   m2_b  vdd vss mdac_gate20
XSp3       b3    rplus  p3   p3_b  vdd vss mdac_gate20
XSz3       b3    vcm    z3   z3_b  vdd vss mdac_gate20
XSm3       b3    rminus m3   m3_b  vdd vss mdac_gate20
.ends mdac2_side

* ------------------------------------------------------------------------------
* MDAC pair
* ------------------------------------------------------------------------------

* The plus side of each stage holds the summing node whose feedback capacitor flips to
* outp, which is inn1 and inn2 of the OTA. Each DAC code line must already be gated with
* the stage's amplify phase (phia for stage 1, phib for stage 2); exactly one of p, z and m
* of a unit is high while its stage amplifies. The residue is v(outp) - v(outn) =
* 4 (vinp - vinn) + D (vrefp - vrefn), with D the number of p units less the m units.
.subckt mdac_pair vinp vinn outp outn
+ p1_1 p1_1_b z1_1 z1_1_b m1_1 m1_1_b p1_2 p1_2_b z1_2 z1_2_b m1_2 m1_2_b
+ p1_3 p1_3_b z1_3 z1_3_b m1_3 m1_3_b
+ p2_1 p2_1_b z2_1 z2_1_b m2_1 m2_1_b p2_2 p2_2_b z2_2 z2_2_b m2_2 m2_2_b
+ p2_3 p2_3_b z2_3 z2_3_b m2_3 m2_3_b
+ phia_e phia phia_b phib_e phib phib_b mode1 mode1_b mode2 mode2_b
+ vrefp vrefn vcmo vcmi vcmfb ibias vdd vss
Xota       inp1 inn1 inp2 inn2 outp outn mode1 mode1_b mode2 mode2_b phia phia_b phib phib_b
+ vcmo vcmfb ibias vdd vss ota

* stage 1: amplifies in phase a, samples the input in phase b
X1p        inn1 vinp outp vcmi vcmo vrefn vrefp phia phia_b phib phib_b phib_e
+ p1_1 p1_1_b z1_1 z1_1_b m1_1 m1_1_b p1_2 p1_2_b z1_2 z1_2_b m1_2 m1_2_b
+ p1_3 p1_3_b z1_3 z1_3_b m1_3 m1_3_b vdd vss mdac1_side
X1n        inp1 vinn outn vcmi vcmo vrefp vrefn phia phia_b phib phib_b phib_e
+ p1_1 p1_1_b z1_1 z1_1_b m1_1 m1_1_b p1_2 p1_2_b z1_2 z1_2_b m1_2 m1_2_b
+ p1_3 p1_3_b z1_3 z1_3_b m1_3 m1_3_b vdd vss mdac1_side

* stage 2: amplifies in phase b, samples the OTA output in phase a
X2p        inn2 outp outp vcmi vcmo vrefn vrefp phib phib_b phia phia_b phia_e
+ p2_1 p2_1_b z2_1 z2_1_b m2_1 m2_1_b p2_2 p2_2_b z2_2 z2_2_b m2_2 m2_2_b
+ p2_3 p2_3_b z2_3 z2_3_b m2_3 m2_3_b vdd vss mdac2_side
X2n        inp2 outn outn vcmi vcmo vrefp vrefn phib phib_b phia phia_b phia_e
+ p2_1 p2_1_b z2_1 z2_1_b m2_1 m2_1_b p2_2 p2_2_b z2_2 z2_2_b m2_2 m2_2_b
+ p2_3 p2_3_b z2_3 z2_3_b m2_3 m2_3_b vdd vss mdac2_side
.ends mdac_pair
