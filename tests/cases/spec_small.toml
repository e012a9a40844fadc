# ======================================================================
# spec_small.toml   two corners and two rows, all fields legal
# ======================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt_m40"
process = "tt"
vdd     = 1.2
temp    = -40

[[corner]]
name    = "ff_125"
process = "ff"
vdd     = 1.2
temp    = 125
cap     = "wcs"

[[spec]]
name    = "depth"
figure  = "nbl.depth_mv"
min     = -250
max     = -250
unit    = "mV"
cell    = "column16"
at      = {vdd = [0.9, 1.32]}
corners = ["ff_125"]
samples = 40

[[spec]]
name    = "area"
figure  = "bitcell.area_um2"
max     = 5
unit    = "um2"
stretch = true
