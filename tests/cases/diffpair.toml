# ==============================================================================
# diffpair.toml  Grid of the common-centroid differential pair
# ==============================================================================

primitive = "diffpair"

[[point]]
kind    = "p"
w       = 3.0
l       = 0.3
fingers = 16

[[point]]
kind    = "n"
w       = 2.0
l       = 0.5
fingers = 4
