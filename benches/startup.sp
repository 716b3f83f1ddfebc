* Eskar-Fastpole bias start-up on a 100 us supply ramp

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 100u {vdd})
vss vss 0 0
emid mid 0 vdd 0 0.5

* REFERENCE WITH ITS AMPLIFIER LOAD
vsense vdd vddb 0
xbias vddb vss pbias bias
xota mid out out pbias vdd vss ota
cload out 0 1p

* ZERO-STATE HOLD
* The supply ramp alone starts the reference in these models, start-up device or not. A leak
* from nb to vss holds the zero state at slow_cold, where MN2's off-current is smallest, so
* only the start-up branch can lift the cell there. The leak lowers the running current by
* at most 2%. At the other corners MN2's off-current starts the cell by itself.
rleak xbias.nb vss 10Meg

* UNIT MIRROR INTO HALF SUPPLY
xmirror m pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
vm m mid 0

.control
save i(vm) i(vsense) v(pbias) v(xbias.st) v(xbias.nb)
tran 0.2u 300u

* FINAL CURRENT AND SETTLING
let im = i(vm)
meas tran ifinal avg im from=290u to=300u
let err = abs(im - ifinal) - 0.05*ifinal
meas tran tlast when err=0 cross=last
let settle = max(tlast - 100u, 0)*1e6
let iref = ifinal*1e6

* START-UP BRANCH AND BIAS DRAW ONCE RUNNING
* The injection device is off when its gate sits below its source (nb).
let vinject = v(xbias.st) - v(xbias.nb)
meas tran vgs_inject avg vinject from=290u to=300u
meas tran idraw avg i(vsense) from=290u to=300u
meas tran vpbias avg v(pbias) from=290u to=300u
let inject_mv = vgs_inject*1e3
let draw = idraw*1e6

echo "iref_ua = $&iref"
echo "settle_us = $&settle"
echo "pbias_v = $&vpbias"
echo "bias_draw_ua = $&draw"
echo "startup_inject_vgs_mv = $&inject_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
