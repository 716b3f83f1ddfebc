[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
