# ======================================================================
# spec_bad_unit.toml   a row whose unit pint does not know
# ======================================================================

[[corner]]
name    = "tt_m40"
process = "tt"
vdd     = 1.2
temp    = -40

[[spec]]
name    = "delay"
figure  = "write.delay_ns"
max     = 1.5
unit    = "nsec_per_row"
