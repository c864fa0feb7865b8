# ==============================================================================
# spice_corner_unit.toml   a corner whose supply carries its unit
# ==============================================================================
[[corner]]
name    = "ss_lv_cold"
process = "ss"
vdd     = 1.35 V
temp    = -40
