# Small limits file for the results table tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "settling"
figure = "settle.t_settle_ns"
max = 50
unit = "ns"

[[spec]]
name = "dc_gain"
figure = "loop.a0_db"
min = 66
unit = "dB"

[[spec]]
name = "pd_current"
figure = "pd.i_pd_ua"
max = 1
unit = "uA"
at = {temp = 85}

[[spec]]
name = "model_agreement"
figure = "model.t_err_pct"
max = 15
unit = "%"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 4
unit = "mV"
samples = 3
statistic = "sigma"
stretch = true
