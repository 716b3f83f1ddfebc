Protocol test deck
.param t_readout=20u baseline_periods=2 horizon=120u tolerance=10m t_lead_mean=10u
.end
