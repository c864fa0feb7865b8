# ==============================================================================
# runner_limits.toml   two corners for the runner tests
# ==============================================================================
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "ss_lv_cold"
process = "ss"
vdd     = 1.35
temp    = -40
res     = "high"
cap     = "high"

[[spec]]
name   = "idd"
figure = "idd.idd_ua"
max    = 300
unit   = "uA"
