# ==============================================================================
# noise_breakdown_garbled.toml   a corner with a line that cannot be read
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    27
