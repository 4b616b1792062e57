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
name = "trim_lsb"
figure = "trim_lsb.lsb27_uv"
min = 400
max = 500
unit = "uV"
