# ==============================================================================
# spice_corner_key.toml   a corner with a setting no run applies
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27
vbb     = -0.3
