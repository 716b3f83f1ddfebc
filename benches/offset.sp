Eskar-Fastpole output offset at both clocks
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* Readout runs from the settled operating point until t_fast, then the 5 MHz clock settles
* with its 16 us time constant. Each level is the final value of a fit to the period means,
* with the time constant held, from t_skip after the start and t_fast_skip after the change.
* The fast periods hold nine time points in ten, so the run stops 30 us after the change,
* where every mismatch sample at tt reads vos_fast within 16 uV of a stop at 40 us.
.param t_skip=40u t_fast=220u t_stop=250u t_fast_skip=10u tau=1.6m tau_fast=16u r_readout=800Meg

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* CLOCK
* 50 kHz until t_fast, then 5 MHz. The change falls in a low half of both clocks, and each
* pulse train sets breakpoints only while it is in use.
vck_slow ck_slow 0 pulse(0 {vdig} 10u 1n 1n {10u-1n} 20u {floor(t_fast/20u)})
vck_fast ck_fast 0 pulse(0 {vdig} {t_fast+100n} 1n 1n 99n 200n)
bck ckin 0 v = time < {t_fast+50n} ? v(ck_slow) : v(ck_fast)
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

* A 0.5 us step limit stopped 7 of 10 psrr mismatch samples with 'timestep too small' at
* clock edges; 0.2 us runs through them.
* The levels hang on a few aC per period on x. At tt Gear with trtol 30 read them 0.8 and
* 0.2 mV away from trapezoidal integration at reltol 1e-5, and trapezoidal with trtol 30 read
* 0.1 and 0.6 mV away. Trapezoidal at the default trtol reads within 0.06 mV.
.options method=trap
.tran 0.2u {t_stop}

.control
save out ck
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(out) v(ck)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
