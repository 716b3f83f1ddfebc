Eskar-Fastpole pole ratio at the 5 MHz clock
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* The output's period means are fitted over t_span from t_skip after the step.
.param t_step=10u t_skip=12u t_span=48u tau=16u t_clock=200n t_stop=72u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* STEP AT THE BATH
vstep bath mid pwl(0 0 {t_step} 0 {t_step+0.1u} 5m)

* CLOCK
vck ckin 0 pulse(0 {vdig} 0 1n 1n {t_clock/2-1n} {t_clock})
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
.ic v(out)={vref} v(xdut.x)={vref} v(in)={vref}

* trtol=30 takes 38% of the time points away and moves the ratio by 0.02%.
.options trtol=30
.tran 5n {t_stop}

.control
save out ck
run
set wr_singlescale
set wr_vecnames
wrdata pole.txt v(out) v(ck)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
