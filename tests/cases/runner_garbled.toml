# ==============================================================================
# runner_garbled.toml   a limits file with a line the runner cannot read
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     1.5
temp    = 27
