# ==============================================================================
# mosrow.toml  Grid of the mos row
# ==============================================================================

primitive = "mosrow"

[[point]]
kind    = "n"
w       = 1.0
l       = 0.13
fingers = 4

[[point]]
kind    = "p"
w       = 2.0
l       = 0.5
fingers = 3
