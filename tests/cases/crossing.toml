[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
