Eskar-Fastpole input-referred noise, switches held in phase 1
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* BAND AND READOUT RESISTOR
* The post-processing integrates from f_low to f_high and adds 4kT/r_readout referred through c1.
.param f_low=100 f_high=10k r_readout=800Meg c1=20p

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* SOURCE AT THE BATH
vbath bath mid dc 0 ac 1

* CLOCK HELD HIGH, PHASE 1
rck vdig ck 10k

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

* DC PATH ACROSS C2
* Stands in for the switched-capacitor resistor at 50 kHz to set the operating point. It is
* noiseless here, and its noise is added from 4kT/R in the post-processing.
rsc xdut.x out {r_readout} noisy=0

* At reltol 1e-4 the operating point at tt, 1.08 V, 0 C did not converge by any of ngspice's
* aids, and at 1e-3 it does. The current into x moves by up to 0.07 pA between the two at the
* sign-off corners, inside the spread that the second set-up below shows. At fs, 1.2 V, 0 C the
* first Newton run also needs more than its default 100 iterations, or gmin stepping ends in NaN.
.options sparse reltol=1e-3 itl1=1000
.control
op
let ix_pa = @rsc[i] * 1e12
let in_shift_mv = (v(in) - v(mid)) * 1e3
let stim_leak_na = (v(mid) - v(in)) / 200e3 * 1e9
echo "ix_pa = $&ix_pa"
echo "in_shift_mv = $&in_shift_mv"
echo "stim_leak_na = $&stim_leak_na"

noise v(out) vbath dec 20 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* SECOND SOLVER SET-UP
* The current into x moves by up to 0.2 pA with the solver's tolerances, so it is read again
* with abstol and vntol far below their defaults.
option abstol=1e-16 vntol=1e-9
op
let ix_tight_pa = @rsc[i] * 1e12
echo "ix_tight_pa = $&ix_tight_pa"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
