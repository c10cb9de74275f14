# Rows for the crossing table's limit comparison
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "charge_gain"
figure = "frontend.gain_uv_per_e"
min = 60

[[spec]]
name = "noise"
figure = "noise.noise_mv"
max = 0.6

[[spec]]
name = "noise_stretch"
figure = "noise.noise_mv"
max = 0.3
stretch = true

[[spec]]
name = "average_current"
figure = "chain.ivdd_avg_ua"
max = 24
corners = ["tt"]

[[spec]]
name = "window"
figure = "frontend.vref_v"
min = 0.3
max = 0.5

[[spec]]
name = "offset_after_az"
figure = "offset.offset_after_mv"
max = 1.5
samples = 30
statistic = "sigma"

[[spec]]
name = "offset_before_az"
figure = "offset.offset_before_mv"
samples = 30
statistic = "sigma"
stretch = true
