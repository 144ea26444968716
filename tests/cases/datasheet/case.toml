name = "case"

[[spec]]
name = "top_code"
figure = "sweep.f0_code63_khz"
min = 45.0
unit = "kHz"
about = "f0 at the top code"

[[spec]]
name = "bottom_code"
figure = "sweep.f0_code0_khz"
max = 46.0
unit = "kHz"
about = "f0 at the bottom code"

[[spec]]
name = "trimmed"
figure = "trim.f0_error_pct"
min = -2.0
max = 2.0
unit = "%"
about = "f0 after trim"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
min = -8.0
max = 8.0
unit = "mV"
about = "offset, mean +- 3 sigma"
samples = 30
statistic = "3sigma"

[[spec]]
name = "offset_stretch"
figure = "dc.offset_mv"
min = -4.0
max = 4.0
unit = "mV"
about = "offset, mean +- 3 sigma, stretch"
samples = 30
statistic = "3sigma"
stretch = true

[[spec]]
name = "step"
figure = "sweep.step_max_pct"
max = 1.1
unit = "%"
about = "largest step"
samples = 30

[[spec]]
name = "q"
figure = "ac.q"
min = 0.9
max = 1.1
about = "pole quality factor"

[[spec]]
name = "model_agreement"
figure = "model.bp_f0_error_pct"
min = -3.0
max = 3.0
unit = "%"
about = "model against the transistors"
