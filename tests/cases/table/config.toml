# =============================================================================
# config.toml  Configuration of the table test case
# =============================================================================

include = "tests/cases/table/limits.toml"

[[bench]]
name = "read"
deck = "benches/read.sp"

[[bench]]
name = "bias"
deck = "benches/bias_startup.sp"

[[bench]]
name       = "flow"
command    = "flow/run.sh"
no_corners = "gate level"
