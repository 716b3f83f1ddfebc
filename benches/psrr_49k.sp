Eskar-Fastpole supply ripple at fck - 1 kHz, read at 1 kHz, 50 kHz clock
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* Ripple at f_ripple on vdd or vss is sampled by the network every clock period and folds to
* f_read, 1 kHz. A bath tone at f_read gives the gain. The output is read over cycles periods
* of f_read from t_measure, as the difference from the quiet first run, which starts and drifts
* the same way.
.param f_ripple=49k f_read=1k t_measure=0.4m cycles=1 t_clock=20u t_stop=1.41m
.param ripple_vdd=0 ripple_vss=0 tone=0 r_readout=800Meg

* START PHASE
* A tone that starts from the operating point excites the 100 Hz pole, whose 1.6 ms decay read
* the gain 1% high over the first cycle after 0.4 ms. Started at -atan(100 Hz / f_read), the
* response that passes the pole starts on its own steady waveform, so nothing decays. The folded
* ripple's phase is set by the clock, not by this, and its figure can read up to 0.1 dB off.
.param phase=-5.71

* SUPPLIES WITH RIPPLE
vdd vdd 0 sin({vdd} {ripple_vdd} {f_ripple})
vss vss 0 sin(0 {ripple_vss} {f_ripple})
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* TONE AT THE BATH
vtone bath mid sin(0 {tone} {f_read} 0 0 {phase})

* CLOCK
* 2 ns edges, since with 1 ns a run at slow_cold stopped at 350 us inside the buffer.
vck ckin 0 pulse(0 {vdig} {t_clock/2} 2n 2n {t_clock/2-2n} {t_clock})
xck ckin ck vdig vss driver

* GATE LEVELS
* sp comes from vdig and sn from the bench ground, so neither follows the ripple. The buffers
* in stim must hold the pair's gates to the channel's own rails.
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k
csp sp 0 1p
csn sn 0 1p

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p

* SETTLED START
* The operating point is solved with the readout resistor across C2, so the output starts at
* its readout level rather than drifting towards it for milliseconds. The source carries no
* current once the transient has begun.
bsettle xdut.x out i = (v(xdut.x) - v(out)) / {r_readout} * (time > 0 ? 0 : 1)

* The step limit is twice the psrr deck's. At 0.2 us every figure here reads within 0.2 dB of
* a 0.1 us run at tt and typical_hot, while the psrr deck's vdd rejection moves by 0.7 dB.
.tran 0.2u {t_stop}

.control
save in out vdd vss
set wr_singlescale
set wr_vecnames
run
rusage time accept rejected
wrdata psrr_49k_quiet.txt v(in) v(out)
alterparam tone=1m
reset
run
rusage time accept rejected
wrdata psrr_49k_in.txt v(in) v(out)
alterparam tone=0
alterparam ripple_vdd=5m
reset
run
rusage time accept rejected
wrdata psrr_49k_vdd.txt v(in) v(out) v(vdd)
alterparam ripple_vdd=0
alterparam ripple_vss=5m
reset
run
rusage time accept rejected
wrdata psrr_49k_vss.txt v(in) v(out) v(vss)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
