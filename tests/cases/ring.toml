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

[[point]]
kind    = "p"
width   = 20.0
height  = 10.0
content = [18.0, 8.0]
