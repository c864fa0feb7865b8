# ==============================================================================
# noise_breakdown_half.toml   a corner with res but no cap
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "ss_res"
process = "ss"
vdd     = 1.35
temp    = 85
res     = "high"
