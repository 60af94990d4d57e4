# ==============================================================================
# tgate.toml  Grid of the transmission-gate switch
# ==============================================================================

primitive = "tgate"

# Both devices of the two OTA switches use 8.25 um fingers. At ss_cold_lo a 3.3 um
# NMOS finger conducts about half as much for each um as an 8.25 um one near mid-rail.

# stage-2 sampling gate
[[point]]
width        = 33.0
ratio        = 2.0
length       = 0.13
fingers      = 4
pmos_fingers = 8

# stage-1 feedback gate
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
