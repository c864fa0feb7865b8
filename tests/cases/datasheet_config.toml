# ==============================================================================
# datasheet_config.toml   small sign-off configuration for the datasheet tests
# ==============================================================================
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name  = "anode_preamp"
ports = "IN OUT G0 G1 G2 G3 VDD VSS"

[[bench]]
name = "ac"
deck = "benches/ac.spice"

[spice]
include = ["sim/nodeset.spice"]
options = "wnflag=1 klu"

[[spec]]
name   = "out_quiescent"
figure = "idd.iout_q_ua"
min    = -1
max    = 1
unit   = "uA"
about  = "current at rest, every code"
