# ==============================================================================
# diffpair.toml  Grid of the common-centroid differential pair
# ==============================================================================

primitive = "diffpair"

# OTA input pair size class
[[point]]
kind    = "p"
w       = 3.0
l       = 0.3
fingers = 16

[[point]]
kind    = "p"
w       = 2.0
l       = 0.3
fingers = 8

[[point]]
kind    = "n"
w       = 2.0
l       = 0.5
fingers = 4

[[point]]
kind    = "n"
w       = 4.0
l       = 1.0
fingers = 8
