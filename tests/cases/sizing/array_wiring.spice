* array_wiring.spice  wiring capacitors of a two-group array side, for the load tests
.subckt array ap bp an bn top vss
Cw0 ap bp 10f
Cw1 ap vss 4f
Cw2 bp vss 6f
Cw3 ap an 1f
Cw4 bp top 3f
Cw5 an vss 100f
Cw6 top vss 50f
.ends array
