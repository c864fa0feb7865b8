# ==============================================================================
# runner_config.toml   sign-off configuration for the runner tests
# ==============================================================================
include = "tests/cases/runner_limits.toml"

[spice]
options = "wnflag=1"
