# ======================================================================
# spec_unknown_corner.toml   a row naming a corner the file lacks
# ======================================================================

[[corner]]
name    = "tt_m40"
process = "tt"
vdd     = 1.2
temp    = -40

[[spec]]
name    = "depth"
figure  = "nbl.depth_mv"
min     = -250
max     = -100
unit    = "mV"
corners = ["tt_m40", "tt_m45"]
