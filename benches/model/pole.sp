Eskar-Fastpole model block run: channel step response at the 50 kHz clock
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* The model runs the same step and both are fitted over t_span from t_skip after it. The fit
* starts late, since the first few hundred microseconds carry the electrode's 102 us settling
* and the start from .ic, which the model follows less closely than the pole itself.
.param t_step=100u t_skip=500u t_span=1.7m t_clock=20u t_stop=2.32m step=5m

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* STEP AT THE BATH
vstep bath mid pwl(0 0 {t_step} 0 {t_step+0.1u} {step})

* CLOCK
* 4 ns edges: with 2 ns the run stopped at ss, 1.32 V, 70 C with 'timestep too small' in the deep
* n-well diode of xota.xdw1 at a clock edge (doc/failures.rst, "Model's pole run stalled at ss hot").
vck ckin 0 pulse(0 {vdig} {t_clock/2} 4n 4n {t_clock/2-4n} {t_clock})
xck ckin ck vdig vss driver

* GATE LEVELS
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p
.ic v(out)={vref} v(xdut.x)={vref} v(in)={vref}

.tran 0.2u {t_stop}

.control
save out ck
run
set wr_singlescale
set wr_vecnames
wrdata pole.txt v(out) v(ck)
echo "block run complete"
.endc
.end
