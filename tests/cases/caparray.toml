# ==============================================================================
# caparray.toml  Grid of the cap_cmim unit array
# ==============================================================================

primitive = "caparray"

# stage-1 MDAC, Cf 250 fF and three Cs of 250 fF a side
[[point]]
unit   = 125
groups = { cf = 2, cs1 = 2, cs2 = 2, cs3 = 2 }

# stage-2 MDAC, one unit each
[[point]]
unit   = 125
groups = { cf = 1, cs1 = 1, cs2 = 1, cs3 = 1 }
