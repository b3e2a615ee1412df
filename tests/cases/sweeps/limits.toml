# Corners of the sweep table tests, as in the specification
[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"
