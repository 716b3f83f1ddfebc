Eskar-Fastpole mid-band gain, 50 kHz clock
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* Both tones are read over cycles periods of f_low from t_measure, as the difference from the
* quiet second run, which starts and drifts the same way.
.param f_low=1k f_high=10k t_measure=0.2m cycles=1 t_clock=20u t_stop=1.21m
.param tone=1m r_readout=800Meg

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* TONES AT THE BATH
* Each tone starts at -atan(100 Hz / f), where the response behind the 100 Hz pole starts on
* its steady waveform. Windows opening from 0.1 to 0.4 ms read gain_1k at tt within 0.13% of
* each other, so the window opens at 0.2 ms.
vtone1 tone1 mid sin(0 {tone} {f_low} 0 0 -5.71)
vtone2 bath tone1 sin(0 {tone} {f_high} 0 0 -0.573)

* CLOCK
vck ckin 0 pulse(0 {vdig} {t_clock/2} 1n 1n {t_clock/2-1n} {t_clock})
xck ckin ck vdig vss driver

* GATE LEVELS
* Static levels come through resistors from the rails, which cannot stall as a kit buffer
* holding a level did under mismatch.
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p

* SETTLED START
* The operating point is solved with the readout resistor across C2, so readout starts
* settled. The source carries no current once the transient has begun.
bsettle xdut.x out i = (v(xdut.x) - v(out)) / {r_readout} * (time > 0 ? 0 : 1)

.tran 0.2u {t_stop}

.control
save in out
set wr_singlescale
set wr_vecnames
run
wrdata gain.txt v(in) v(out)
alterparam tone=0
reset
run
wrdata gain_quiet.txt v(in) v(out)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
