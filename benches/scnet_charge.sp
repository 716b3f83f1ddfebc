* Eskar-Fastpole scnet charge per clock cycle
.include sg13g2_stdcell.spice
.param vdd=1.2 vref=0.6
.param fck=5meg unit=25.765u

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk vddclk vdd 0
vck ckin 0 pulse(0 {vdd} 0 1n 1n {0.5/fck-1n} {1/fck})
xbuf ck ckin vdd vss sg13g2_buf_2
xclk ck ph1 ph1b ph2 ph2b vddclk vss clkgen

* NETWORK UNDER TEST
xnet in x out ref ph1 ph1b ph2 ph2b vdd vss scnet
vin in 0 {vref}
vref ref 0 {vref}
vx x 0 {vref+0.05}
vout out 0 {vref-0.05}

* S1 AND S2 HELD ON
* Both switches conduct in series with 10 mV across each and the Cs node at vref.
xhold inheld xheld outheld ref vdd vss vdd vss vdd vss scnet
vinheld inheld 0 {vref}
vxheld xheld 0 {vref+0.01}
voutheld outheld 0 {vref-0.01}

* C2 REFERENCE
* Two copies of the unit take a 100 mV step, so C2 is read at the corner's own MIM values.
* The parameter unit must follow the unit size in xschem/scnet.sch.
xc2a c2 0 cap_cmim w={unit} l={unit}
xc2b c2 0 cap_cmim w={unit} l={unit}
vc2 c2 0 pwl(0 {vref} 0.5u {vref} 0.51u {vref+0.1})

* CHARGE METERS
* The currents of vx and vc2 are integrated on 1 pF inside the simulation (1 V per pC). The
* switch edges last tens of picoseconds, and a measure that integrates the saved points read Cs
* about 1% low.
fqx 0 qx vx 1
cqx qx 0 1p
rqx qx 0 1e15
fqc2 0 qc2 vc2 1
cqc2 qc2 0 1p
rqc2 qc2 0 1e15
.ic v(qx)=0 v(qc2)=0

.control
save i(vxheld) i(vclk) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(qx) v(qc2)

* FAST CLOCK
tran 0.1n 3.2u
let mid = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9
meas tran qx_start find v(qx) at=1.2u
meas tran qx_end find v(qx) at=3.2u
meas tran qc2_start find v(qc2) at=0.4u
meas tran qc2_end find v(qc2) at=1.2u
meas tran ihold avg i(vxheld) from=1.2u to=3.2u
meas tran iclk avg i(vclk) from=1.2u to=3.2u
meas tran gap12 trig v(ph1) val=$&mid td=2u fall=1 targ v(ph2) val=$&mid td=2u rise=1
meas tran gap21 trig v(ph2) val=$&mid td=2u fall=1 targ v(ph1) val=$&mid td=2u rise=1
meas tran skew1 trig v(ph1) val=$&mid td=2u fall=1 targ v(ph1b) val=$&mid td=2u rise=1
meas tran skew2 trig v(ph2) val=$&mid td=2u fall=1 targ v(ph2b) val=$&mid td=2u rise=1
meas tran rise1 trig v(ph1) val=$&low td=2u rise=1 targ v(ph1) val=$&high td=2u rise=1
meas tran fall1b trig v(ph1b) val=$&high td=2u fall=1 targ v(ph1b) val=$&low td=2u fall=1
let cs_eff_ff = -(qx_end - qx_start)/(10*0.1)*1e3
let c2_pf = -(qc2_end - qc2_start)/0.1
let ratio = cs_eff_ff*1e-3/(2*pi*c2_pf)
let ron_s1_kohm = 0.01/(-ihold)*1e-3
let nonoverlap_ns = (gap12 + gap21 - abs(gap12 - gap21))/2*1e9
let skew_ns = (abs(skew1) + abs(skew2) + abs(abs(skew1) - abs(skew2)))/2*1e9
let edge_ns = (rise1 + fall1b + abs(rise1 - fall1b))/2*1e9
let iclk_fast_ua = -iclk*1e6
print cs_eff_ff c2_pf ratio ron_s1_kohm nonoverlap_ns skew_ns edge_ns iclk_fast_ua
set c2 = $&c2_pf

* SLOW CLOCK
alterparam fck=50k
reset
tran 2n 60u
meas tran qxs_start find v(qx) at=20u
meas tran qxs_end find v(qx) at=60u
meas tran iclks avg i(vclk) from=20u to=60u
let cs_eff_slow_ff = -(qxs_end - qxs_start)/(2*0.1)*1e3
let ratio_slow = cs_eff_slow_ff*1e-3/(2*pi*$c2)
let iclk_slow_ua = -iclks*1e6
print cs_eff_slow_ff ratio_slow iclk_slow_ua
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
