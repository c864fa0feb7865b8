# ==============================================================================
# runner_half_rescap.toml   a corner with res but no cap
# ==============================================================================
[[corner]]
name    = "ss_lv_cold"
process = "ss"
vdd     = 1.35
temp    = -40
res     = "high"
