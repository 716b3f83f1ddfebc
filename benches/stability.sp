* Eskar-Fastpole loop stability, Tian probe at the amplifier output

* SUPPLIES AND BATH
vdd vdd 0 {vdd}
vss vss 0 0
vbath bath 0 {vref}
vhi hi 0 {vdd}
vlo lo 0 0

* PHASE 1: S1 JOINS X TO THE CS NODE
xbias1 vdd vss pbias1 bias
xota1 vrefp1 x1 oo1 pbias1 vdd vss ota
vi1 oo1 out1 dc 0 ac 0
ii1 0 oo1 dc 0 ac 0
xnet1 in1 x1 out1 vrefp1 hi lo lo hi vdd vss scnet
xstim1 in1 hi lo lo vdd vss stim
cload1 out1 0 1p
rdc1 x1 out1 800Meg noisy=0
r2a bath e1 100k
cca bath e1 1n
r1a e1 in1 100k
rrefa bath vrefp1 10k

* PHASE 2: S2 JOINS THE CS NODE TO OUT
xbias2 vdd vss pbias2 bias
xota2 vrefp2 x2 oo2 pbias2 vdd vss ota
vi2 oo2 out2 dc 0 ac 0
ii2 0 oo2 dc 0 ac 0
xnet2 in2 x2 out2 vrefp2 lo hi hi lo vdd vss scnet
xstim2 in2 hi lo lo vdd vss stim
cload2 out2 0 1p
rdc2 x2 out2 800Meg noisy=0
r2b bath e2 100k
ccb bath e2 1n
r1b e2 in2 100k
rrefb bath vrefp2 10k

.control
save v(oo1) v(oo2) v(x1) v(x2) v(vrefp1) v(vrefp2) i(vi1) i(vi2)

* VOLTAGE INJECTION, THEN CURRENT INJECTION
alter vi1 acmag = 1
alter vi2 acmag = 1
ac dec 40 10 1e9
alter vi1 acmag = 0
alter vi2 acmag = 0
alter ii1 acmag = 1
alter ii2 acmag = 1
ac dec 40 10 1e9

* LOOP GAIN
let t1 = -1/(1-1/(2*(ac1.i(vi1)*ac2.v(oo1)-ac1.v(oo1)*ac2.i(vi1))+ac1.v(oo1)+ac2.i(vi1)))
let t2 = -1/(1-1/(2*(ac1.i(vi2)*ac2.v(oo2)-ac1.v(oo2)*ac2.i(vi2))+ac1.v(oo2)+ac2.i(vi2)))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)

* The amplifier's own gain under the channel load comes from the voltage-injection run.
let a1db = db(ac1.v(oo1)/(ac1.v(vrefp1)-ac1.v(x1)))
let a2db = db(ac1.v(oo2)/(ac1.v(vrefp2)-ac1.v(x2)))

meas ac fc1 when t1db=0
meas ac fc2 when t2db=0
meas ac ph1 find t1ph when t1db=0
meas ac ph2 find t2ph when t2db=0
meas ac lg1 find t1db at=1e3
meas ac lg2 find t2db at=1e3
meas ac ol1 find a1db at=1e5
meas ac ol2 find a2db at=1e5

* FIGURES
let pm1 = 180+ph1
let pm2 = 180+ph2
let pm = min(pm1, pm2)
let lg = min(lg1, lg2)
let gbw = min(10^(ol1/20), 10^(ol2/20))*1e5/1e6
let fc1m = fc1/1e6
let fc2m = fc2/1e6
echo "phase_margin_ph1_deg = $&pm1"
echo "phase_margin_ph2_deg = $&pm2"
echo "crossover_ph1_mhz = $&fc1m"
echo "crossover_ph2_mhz = $&fc2m"
echo "phase_margin_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "loop_gain_1k_db = $&lg"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
