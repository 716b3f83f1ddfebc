Eskar-Fastpole model block run: stimulation pair leakage and on-resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* GATE LEVELS
* Readout first (sp/sn = 1/0, en low), then stimulation to VDD (0/0) and to ground (1/1) with en high.
vsp spin 0 {vdd}
vsn snin 0 0
ven enin 0 0
rsp spin sp 10k
rsn snin sn 10k
ren enin en 10k

* PAIR
* The source at in takes the current that the pair pushes into the electrode node.
xstim in sp sn en vdd vss stim
vin in 0 {vref}

.control
op
let leak_na = i(vin)*1e9
let top = v(vdd) - 20m
echo "leak_na = $&leak_na"

* PMOS 20 MV BELOW VDD
alter ven dc = $&v(vdd)
alter vsp dc = 0
alter vin dc = $&top
op
let ron_kohm = 20m/i(vin)*1e-3
echo "ron_kohm = $&ron_kohm"

* NMOS 20 MV ABOVE GROUND
alter vsp dc = $&v(vdd)
alter vsn dc = $&v(vdd)
alter vin dc = 20m
op
let ron_n_kohm = -20m/i(vin)*1e-3
echo "ron_n_kohm = $&ron_n_kohm"
echo "block run complete"
.endc
.end
