Eskar-Fastpole model block run: scnet charge per cycle and capacitors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param fck=5meg swing=0.1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vref ref 0 {vref}

* CLOCK
vck ckin 0 pulse(0 {vdig} 0 1n 1n {0.5/fck-1n} {1/fck})
xbuf ck ckin vdig vss sg13g2_buf_2

* NETWORKS UNDER TEST
* One copy sees x above out by swing and the other below it. The difference of their charges
* per cycle gives Cs, and their mean the charge that the switches inject into x.
xclka ck ph1a ph1ba ph2a ph2ba vdd vss clkgen
xneta ina xa outa ref ph1a ph1ba ph2a ph2ba vdd vss scnet
vina ina 0 {vref}
vxa xa 0 {vref+swing/2}
vouta outa 0 {vref-swing/2}
xclkb ck ph1b ph1bb ph2b ph2bb vdd vss clkgen
xnetb inb xb outb ref ph1b ph1bb ph2b ph2bb vdd vss scnet
vinb inb 0 {vref}
vxb xb 0 {vref-swing/2}
voutb outb 0 {vref+swing/2}

* CAPACITORS
* A third copy with S1 on and S2 off takes a step on out, then on in, with x held.
xnetc inc xc outc ref vdd vss vss vdd vdd vss scnet
vinc inc 0 pwl(0 {vref} 0.7u {vref} 0.71u {vref+swing})
vxc xc 0 {vref}
voutc outc 0 pwl(0 {vref} 0.4u {vref} 0.41u {vref+swing})

* CHARGE METERS
* Each source's current is integrated on 1 pF inside the simulation (1 V per pC). The switch
* edges last tens of picoseconds, and a measure that integrates the saved points read Cs up to
* 2% low unless the step was far below that.
fqa 0 qa vxa 1
fqb 0 qb vxb 1
fqx 0 qx vxc 1
fqin 0 qin vinc 1
cqa qa 0 1p
cqb qb 0 1p
cqx qx 0 1p
cqin qin 0 1p
rqa qa 0 1e15
rqb qb 0 1e15
rqx qx 0 1e15
rqin qin 0 1e15
.ic v(qa)=0 v(qb)=0 v(qx)=0 v(qin)=0

.control
save v(qa) v(qb) v(qx) v(qin)

* FAST CLOCK, TEN CYCLES
tran 0.5n 3.2u
meas tran qa_start find v(qa) at=1.2u
meas tran qa_end find v(qa) at=3.2u
meas tran qb_start find v(qb) at=1.2u
meas tran qb_end find v(qb) at=3.2u
meas tran qx_start find v(qx) at=0.3u
meas tran qx_mid find v(qx) at=0.65u
meas tran qx_end find v(qx) at=1u
meas tran qin_mid find v(qin) at=0.65u
meas tran qin_end find v(qin) at=1u
let cs_fast_ff = ((qb_end - qb_start) - (qa_end - qa_start))/(2*10*0.1)*1e3
let inject_fast_fc = ((qa_end - qa_start) + (qb_end - qb_start))/(2*10)*1e3
let c2_pf = (qx_mid - qx_start)/0.1
let c1_pf = (qx_end - qx_mid)/0.1
let in_total_pf = -(qin_end - qin_mid)/0.1
echo "cs_fast_ff = $&cs_fast_ff"
echo "inject_fast_fc = $&inject_fast_fc"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "in_total_pf = $&in_total_pf"

* SLOW CLOCK, TWO CYCLES
alterparam fck=50k
reset
tran 10n 60u
meas tran qa_slow_start find v(qa) at=20u
meas tran qa_slow_end find v(qa) at=60u
meas tran qb_slow_start find v(qb) at=20u
meas tran qb_slow_end find v(qb) at=60u
let cs_slow_ff = ((qb_slow_end - qb_slow_start) - (qa_slow_end - qa_slow_start))/(2*2*0.1)*1e3
let inject_slow_fc = ((qa_slow_end - qa_slow_start) + (qb_slow_end - qb_slow_start))/(2*2)*1e3
echo "cs_slow_ff = $&cs_slow_ff"
echo "inject_slow_fc = $&inject_slow_fc"
echo "block run complete"
.endc
.end
