Eskar-Fastpole supply power, 50 kHz clock
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* CLOCK
vck ckin 0 pulse(0 {vdig} 10u 1n 1n {10u-1n} 20u)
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
tran 0.2u 210u
* five whole clock periods, clock edges at 10 us plus multiples of 20 us
meas tran supply_a avg vdd#branch from=110u to=210u
let power_uw = -supply_a * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
