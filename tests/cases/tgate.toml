# ==============================================================================
# tgate.toml  Grid of the transmission-gate switch
# ==============================================================================

primitive = "tgate"

# At ss_cold_lo a 3.3 um NMOS finger conducts about half as much for each um as an
# 8.25 um one near mid-rail, so the OTA switches use NMOS fingers of 10 um or close to
# it. Odd finger counts split the end dummies between a and b, which keeps the
# OTA side (a) lighter when the gate is off.

# stage-2 sampling gate
[[point]]
width        = 70.0
ratio        = 1.242
length       = 0.13
fingers      = 7
pmos_fingers = 9

# stage-1 feedback gate
[[point]]
width        = 30.0
ratio        = 1.75
length       = 0.13
fingers      = 3
pmos_fingers = 7

# stage-2 feedback gate
[[point]]
width        = 20.0
ratio        = 1.75
length       = 0.13
fingers      = 2
pmos_fingers = 5

# first estimate of the sampling gate, 8.25 um fingers
[[point]]
width        = 33.0
ratio        = 2.0
length       = 0.13
fingers      = 4
pmos_fingers = 8

# first estimate of the feedback gate, 8.25 um fingers
[[point]]
width        = 16.5
ratio        = 2.0
length       = 0.13
fingers      = 2
pmos_fingers = 4

# small gate, one finger each
[[point]]
width        = 1.0
ratio        = 1.5
length       = 0.2
fingers      = 1
