include = "tests/cases/results_limits.toml"

[[spec]]
name = "dc_gain_mismatch"
figure = "loop.a0_db"
min = 66
unit = "dB"
samples = 3
corners = ["ss_hot"]
reason = "the gain is least at ss_hot"

[[spec]]
name = "headroom"
figure = "loop.margin_mv"
min = 30
unit = "mV"
