# ======================================================================
# spec_min_above_max.toml   a window whose min lies 1 mV above its max
# ======================================================================

[[corner]]
name    = "tt_m40"
process = "tt"
vdd     = 1.2
temp    = -40

[[spec]]
name    = "depth"
figure  = "nbl.depth_mv"
min     = -99
max     = -100
unit    = "mV"
