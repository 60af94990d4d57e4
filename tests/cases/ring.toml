# ==============================================================================
# ring.toml  Grid of the guard rings
# ==============================================================================

primitive = "ring"

[[point]]
kind   = "p"
width  = 5.0
height = 3.0

[[point]]
kind   = "n"
width  = 5.0
height = 3.0
