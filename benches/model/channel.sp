Eskar-Fastpole model block run: channel held in phase 1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/fastpole.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param r_readout=800Meg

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
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k

* ELECTRODE
* Noiseless here, since the model adds its thermal noise from R1, R2 and Cc.
r2 bath e 100k noisy=0
cc bath e 1n
r1 e in 100k noisy=0

* CHANNEL
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p

* DC PATH ACROSS C2
* Stands in for the switched-capacitor resistor at 50 kHz for the operating point and the clip
* sweep. It is noiseless, and the model adds 4kT/R from the measured Cs.
rsc xdut.x out {r_readout} noisy=0

* CLIP SWEEP
* A current into x drives the output through r_readout to either rail.
iforce 0 xdut.x dc 0

.options sparse
.control
op
let ix_pa = @rsc[i]*1e12
echo "ix_pa = $&ix_pa"

* CLOSED-LOOP GAIN, IN PIN TO OUTPUT
ac lin 1 1k 1k
let closed = v(out)/v(in)
let closed_re = real(closed)
let closed_im = imag(closed)
echo "gain_1k_re = $&closed_re"
echo "gain_1k_im = $&closed_im"

* CLIP LEVELS
dc iforce -1n 1n 0.02n
let top = vecmax(v(out))
let bottom = vecmin(v(out))
echo "clip_high_v = $&top"
echo "clip_low_v = $&bottom"

* NOISE
noise v(out) vbath dec 20 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
echo "block run complete"
.endc
.end
