Noise test deck
.param f_low=100 f_high=10k r_readout=800Meg c1=20p
.end
