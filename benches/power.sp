Eskar-Fastpole supply power, 50 kHz clock and the 5 MHz clock of the fast window
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_clock=20u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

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
.ic v(out)={vref} v(xdut.x)={vref} v(in)={vref}

.control
save vdd vdd#branch

* READOUT
* five whole clock periods, clock edges at 10 us plus multiples of 20 us
tran 0.2u 210u
meas tran supply_a avg vdd#branch from=110u to=210u
let power_uw = -supply_a * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
rusage time accept rejected

* FAST WINDOW
* 25 whole periods of the 5 MHz clock after 10 us. A microsecond at 5 MHz costs about 80 times
* one at 50 kHz, and the mean from 20 to 30 us read the same within 0.1 uW.
alterparam t_clock=200n
reset
tran 0.2u 15u
meas tran supply_fast_a avg vdd#branch from=10u to=15u
let power_fast_uw = -supply_fast_a * v(vdd)[0] * 1e6
echo "power_fast_uw = $&power_fast_uw"
rusage time accept rejected
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
