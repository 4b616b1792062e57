kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "function"
figure = "function.errors"
max = 0
unit = "errors"

[[spec]]
name = "inl"
figure = "inl.inl_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 400
unit = "ns"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "model_agreement"
figure = "model.max_error_mv"
max = 0.3
unit = "mV"

[[spec]]
name = "trim_residual"
figure = "offset.residual_mv"
max = 0.5
unit = "mV"
stretch = true
samples = 2
corners = ["tt"]

[[spec]]
name = "offset_untrimmed"
figure = "offset.untrimmed_mv"
stretch = true
samples = 2
corners = ["tt"]
