Eskar-Fastpole model block run: stimulation pair leakage and on-resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* GATE LEVELS
* Readout first (sp/sn = 1/0), then stimulation to VDD (0/0).
vsp spin 0 {vdd}
vsn snin 0 0
rsp spin sp 10k
rsn snin sn 10k

* PAIR
* The source at in takes the current that the pair pushes into the electrode node.
ven en 0 {vdd}
xstim in sp sn en vdd vss stim
vin in 0 {vref}

.control
op
let leak_na = i(vin)*1e9
let top = v(vdd) - 20m
echo "leak_na = $&leak_na"

* ON-RESISTANCE 20 MV BELOW VDD
alter vsp dc = 0
alter vin dc = $&top
op
let ron_kohm = 20m/i(vin)*1e-3
echo "ron_kohm = $&ron_kohm"
echo "block run complete"
.endc
.end
