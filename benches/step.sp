Eskar-Fastpole baseline step between the readout and fast clocks
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* Readout runs from the settled operating point until t_fast, then the 5 MHz clock runs to
* t_stop. Each level is fitted with its own pole's time constant held, from the readout
* periods after t_skip and the fast periods after t_fast_skip. The fast periods hold nine
* time points in ten, so the run stops 10 us after the change, where the step reads within
* 5 uV of a stop at 20 us at every corner.
.param t_skip=20u t_fast=200u t_fast_skip=2u t_stop=210u r_readout=800Meg
.param tau_slow=1.56m tau_fast=15.5u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* CLOCK
* 50 kHz until t_fast, then 5 MHz. The change falls in a low half of both clocks, and each
* pulse train sets breakpoints only while it is in use. The edges take 2 ns, since with 1 ns
* the run at slow_cold stopped 10 us into the fast clock with 'timestep too small' in a deep
* n-well diode of the amplifier's isolated p-wells.
vck_slow ck_slow 0 pulse(0 {vdig} 10u 2n 2n {10u-2n} 20u {floor(t_fast/20u)})
vck_fast ck_fast 0 pulse(0 {vdig} {t_fast+100n} 2n 2n 98n 200n)
bck ckin 0 v = time < {t_fast+50n} ? v(ck_slow) : v(ck_fast)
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

* SETTLED START
* The operating point is solved with the readout resistor across C2. The source carries no
* current once the transient has begun.
bsettle xdut.x out i = (v(xdut.x) - v(out)) / {r_readout} * (time > 0 ? 0 : 1)

* The levels hang on a few aC of charge per clock period on x, which the solver's tolerances
* move. Gear integration moved the fast level at tt by -0.7 to +0.4 mV, and trapezoidal
* integration at reltol 1e-4 moved the step by 0.5 mV at fast_hot. At reltol 1e-5 the step
* agrees within 15 uV with runs at chgtol 1e-16, which cost a third more.
.options method=trap reltol=1e-5
.tran 0.2u {t_stop}

.control
save out ck
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(ck)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
