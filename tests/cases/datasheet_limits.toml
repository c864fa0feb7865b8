# ==============================================================================
# datasheet_limits.toml   small limits file for the datasheet tests
# ==============================================================================
kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.5
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.35
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.65
temp    = -40
res     = "low"
cap     = "low"

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
[[spec]]
name   = "bw"
figure = "ac.bw_mhz"
min    = 60
unit   = "MHz"
about  = "bandwidth, every code"

[[spec]]
name   = "noise"
figure = "noise.in_rms_na"
max    = 100
unit   = "nA"
about  = "input noise, every code"

[[spec]]
name   = "gain_error"
figure = "gain.gain_err_pct"
min    = -10
max    = 10
unit   = "%"
about  = "gain error, every code"

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_db"
min     = 40
unit    = "dB"
stretch = true
about   = "supply rejection"

[[spec]]
name    = "area"
figure  = "anode_preamp.area_um2"
max     = 15000
unit    = "um2"
stretch = true
about   = "0.015 mm2"
