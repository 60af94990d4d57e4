# ==============================================================================
# mirror.toml  Grid of the cascode current mirror
# ==============================================================================

primitive = "mirror"

# OTA folding sink, 55 uA in and 220 uA out
[[point]]
kind      = "n"
w         = 5.0
l         = 1.0
cascode_l = 1.0
ratio     = 4
fingers   = 4

# PMOS load
[[point]]
kind      = "p"
w         = 4.0
l         = 0.5
cascode_l = 0.5
ratio     = 2
fingers   = 4

[[point]]
kind      = "n"
w         = 0.5
l         = 0.13
cascode_l = 0.13
ratio     = 1
fingers   = 4
