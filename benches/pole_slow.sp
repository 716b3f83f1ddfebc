Eskar-Fastpole pole ratio at the 50 kHz clock
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* The output's period means are fitted over t_span from t_skip after the step. The fit starts
* once the electrode's 102 us settling has gone.
.param t_step=20u t_skip=500u t_span=1.7m tau=1.6m t_clock=20u t_stop=2.24m r_readout=800Meg

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* STEP AT THE BATH
vstep bath mid pwl(0 0 {t_step} 0 {t_step+0.1u} 5m)

* CLOCK
vck ckin 0 pulse(0 {vdig} {t_clock/2} 2n 2n {t_clock/2-2n} {t_clock})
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
save out ck
run
set wr_singlescale
set wr_vecnames
wrdata pole.txt v(out) v(ck)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
