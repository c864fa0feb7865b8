# ==============================================================================
# spice_corner_twice.toml   one corner name given to two entries
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.65
temp    = 27
