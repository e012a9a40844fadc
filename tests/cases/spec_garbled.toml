# ======================================================================
# spec_garbled.toml   a row whose table header is not closed
# ======================================================================

[[corner]]
name    = "tt_m40"
process = "tt"
vdd     = 1.2
temp    = -40

[[spec]
name    = "depth"
figure  = "nbl.depth_mv"
