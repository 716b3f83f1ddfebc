Eskar-Fastpole model block run: amplifier gain, bandwidth and input capacitance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vref}

* AMPLIFIER
* The output returns to the inverting input through 1 MH for the operating point only, and the
* tone reaches that input through 1 F, so the loop is open above about 1 Hz.
xbias vdd vss pbias bias
xota inp inn out pbias vdd vss ota
rref mid inp 10k
vprobe fb inn 0
lfb out fb 1e6
cfb fb tone 1
vtone tone mid dc 0 ac 1

* LOAD
* The 1 pF sampling load and C2, whose far side is the virtual ground at x.
cload out vss 3p

.control
ac dec 20 0.1 100meg
let gain = v(out)/(v(inp)-v(inn))
let gain_db = db(gain)
let input_pf = imag(i(vprobe)/v(inn))/(2*pi*frequency)*1e12
meas ac a0_db find gain_db at=1
meas ac gain_100k_db find gain_db at=1e5
meas ac unity_hz when gain_db=0
meas ac cin_pf find input_pf at=1e4
let gbw_mhz = 10^(gain_100k_db/20)*0.1
let unity_mhz = unity_hz/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "unity_mhz = $&unity_mhz"
echo "cin_pf = $&cin_pf"
echo "block run complete"
.endc
.end
