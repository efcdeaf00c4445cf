# =============================================================================
# limits.toml  Limits of the table test case
# =============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = 0

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 70

[[spec]]
name   = "fast_latency"
about  = "Fast mode, word-line start to valid data"
figure = "read.latency_fast_ns"
max    = 60
unit   = "ns"
at     = {rblown = [5e3, 1e7]}

[[spec]]
name   = "bias_startup"
about  = "Bias settles"
figure = "bias.settle_us"
max    = 2
unit   = "us"

[[spec]]
name    = "quiet_corner_stretch"
about   = "Quiet corner, stretch"
figure  = "read.quiet_corner_mhz"
max     = 5
unit    = "MHz"
stretch = true

[[spec]]
name    = "flow_setup_slow"
about   = "Setup slack"
figure  = "flow.setup_slack_slow_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "the flow times its own corners"

[[goal]]
figure = "latency_over_settle"
value  = "spec.fast_latency / spec.bias_startup"
max    = 20
