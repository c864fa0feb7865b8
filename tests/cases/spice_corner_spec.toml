# ==============================================================================
# spice_corner_spec.toml   good corners and a spec row that sets max twice
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[spec]]
name   = "zin"
figure = "zin.zin_ohm"
max    = 50
max    = 60
