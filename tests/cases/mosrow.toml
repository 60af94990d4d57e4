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
kind    = "n"
w       = 0.5
l       = 0.13
fingers = 1

# narrow fingers, drawn as dogbones by the PCell
[[point]]
kind    = "n"
w       = 0.15
l       = 0.13
fingers = 2

[[point]]
kind    = "p"
w       = 0.2
l       = 0.13
fingers = 3

[[point]]
kind    = "n"
w       = 2.0
l       = 1.0
fingers = 8

[[point]]
kind    = "p"
w       = 2.0
l       = 0.5
fingers = 3

[[point]]
kind    = "p"
w       = 4.0
l       = 1.0
fingers = 6
