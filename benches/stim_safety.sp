Eskar-Fastpole stimulation pair with the digital side unpowered, then driven to sp/sn = 0/1
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc

* TIMING
* vdd ramps while every digital input sits at 0 V. The digital side comes up at t_digital
* with sp/sn = 0/1 and en high, and readout (1/0, en low) follows at t_readout. The supply
* current is read over the last 50 us before each change.
.param t_ramp=100u t_digital=200u t_readout=300u t_stop=400u

* SUPPLIES
* The mid-rail source follows vdd, as a reference taken from the supply would.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vss vss 0 0
emid mid 0 vdd 0 0.5
vbath bath mid 0

* DIGITAL INPUTS
* Every level is 0 V until t_digital, as from an unpowered digital supply, and reaches the
* channel through 10 kOhm. ck stays low throughout.
vsp spin 0 pwl(0 0 {t_readout} 0 {t_readout+10n} {vdig})
vsn snin 0 pwl(0 0 {t_digital} 0 {t_digital+10n} {vdig} {t_readout} {vdig} {t_readout+10n} 0)
ven enin 0 pwl(0 0 {t_digital} 0 {t_digital+10n} {vdig} {t_readout} {vdig} {t_readout+10n} 0)
rsp spin sp 10k
rsn snin sn 10k
ren enin en 10k
rck ck 0 10k

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p

.tran 0.2u {t_stop}

.control
save vdd#branch vbath#branch
run
rusage all

* CURRENT INTO IN WITH THE DIGITAL SIDE AT 0 V
* While vdd ramps the amplifier wakes and moves x against in through C1, which carries up to
* 350 nA that no device of the pair conducts. The read starts 20 us after the ramp, once that
* has died away. The figure is the extreme of either sign.
let into_in = vbath#branch*1e9
meas tran off_high max into_in from=120u to=200u
meas tran off_low min into_in from=120u to=200u
let off_in_na = off_high*(abs(off_high) ge abs(off_low)) + off_low*(abs(off_high) lt abs(off_low))
echo "off_in_na = $&off_in_na"

* SUPPLY CURRENT AT SP/SN = 0/1 AGAINST READOUT
let supply = -vdd#branch*1e6
meas tran idd_code01 avg supply from=250u to=300u
meas tran idd_readout avg supply from=350u to=400u
meas tran code01_in avg into_in from=250u to=300u
let excess = idd_code01 - idd_readout
echo "code01_idd_ua = $&idd_code01"
echo "readout_idd_ua = $&idd_readout"
echo "code01_excess_ua = $&excess"
echo "code01_in_na = $&code01_in"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
