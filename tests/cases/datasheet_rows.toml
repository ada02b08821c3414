[[spec]]
name = "offset"
figure = "bench.offset_mv"
max = 2.5
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "margin"
figure = "bench.margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "step"
figure = "bench.step_mv"
stretch = true
unit = "mV"
