Eskar-Fastpole supply rejection at 1 MHz, 50 kHz clock
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* The 20th harmonic of the clock falls on f_ripple, so every tone is read as the difference
* from the quiet first run, over cycles periods from t_measure.
.param f_ripple=1meg f_read=1meg t_measure=40u cycles=40 t_clock=20u t_stop=81u
.param ripple_vdd=0 ripple_vss=0 tone=0

* SUPPLIES WITH RIPPLE
vdd vdd 0 sin({vdd} {ripple_vdd} {f_ripple})
vss vss 0 sin(0 {ripple_vss} {f_ripple})
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* TONE AT THE BATH
vtone bath mid sin(0 {tone} {f_ripple})

* CLOCK
vck ckin 0 pulse(0 {vdig} {t_clock/2} 1n 1n {t_clock/2-1n} {t_clock})
xck ckin ck vdig vss driver

* GATE LEVELS
* sp comes from vdig and sn from the bench ground, so neither follows the ripple.
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p
.ic v(out)={vref} v(xdut.x)={vref} v(in)={vref}

.tran 10n {t_stop}

.control
save in out vdd vss
set wr_singlescale
set wr_vecnames
run
wrdata psrr_hf_quiet.txt v(in) v(out)
alterparam tone=1m
reset
run
wrdata psrr_hf_in.txt v(in) v(out)
alterparam tone=0
alterparam ripple_vdd=5m
reset
run
wrdata psrr_hf_vdd.txt v(in) v(out) v(vdd)
alterparam ripple_vdd=0
alterparam ripple_vss=5m
reset
run
wrdata psrr_hf_vss.txt v(in) v(out) v(vss)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
