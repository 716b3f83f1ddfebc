* Eskar-Fastpole recording channel
.subckt fastpole in out vref ck sp sn en vdd vss

* BIAS AND AMPLIFIER
xbias vdd vss pbias bias
xota vref x out pbias vdd vss ota

* SWITCHED-CAPACITOR NETWORK
xclk ck ph1 ph1b ph2 ph2b vdd vss clkgen
xnet in x out vref ph1 ph1b ph2 ph2b vdd vss scnet

* STIMULATION PAIR
xstim in sp sn en vdd vss stim

.ends fastpole
