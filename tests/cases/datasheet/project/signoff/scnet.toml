kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 0.6}

[[cell]]
name = "scnet"
schematic = "build/xschem/scnet.spice"
layout = "build/layout/scnet.gds"

[[bench]]
name = "scnet_charge"
deck = "benches/scnet_charge.sp"

[[spec]]
name = "charge_pole_ratio"
figure = "scnet_charge.ratio"
min = 1.6e-3
max = 2.4e-3
about = "Charge ratio of scnet alone"
