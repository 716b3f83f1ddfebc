Eskar-Fastpole current into x split by its sources, one clock phase held
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* PHASE
* ck_high = 1 holds phase 1 (S1 closed, x joined to the Cs node), as the noise deck does, and
* ck_high = 0 holds phase 2.
.param ck_high=1 r_readout=800Meg

* CHANNEL WITH METERED PORTS
* The channel of netlist/fastpole.spice, with a 0 V source in series with the amplifier's
* inverting input, with each switch gate and with the network's vref and vss ports. Each switch
* gate source carries one gate only. The network's vref port holds the shared n-well of S1 and
* S2 and the bottom plate of Cs, which carries no current at the operating point, so its source
* reads the well alone. The vss port carries the substrate under the switches.
.subckt metered in out vref ck sp sn en vdd vss
xbias vdd vss pbias bias
vpair x inn 0
xota vref inn out pbias vdd vss ota
xclk ck ph1 ph1b ph2 ph2b vdd vss clkgen
vg1n ph1 g1n 0
vg1p ph1b g1p 0
vg2n ph2 g2n 0
vg2p ph2b g2p 0
vwell vref wref 0
vsub sub vss 0
xnet in x out wref g1n g1p g2n g2p vdd sub scnet
xstim in sp sn en vdd vss stim
.ends metered

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* STATIC LEVELS
vck ckl 0 {vdig * ck_high}
rck ckl ck 10k
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k

xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss metered
cload out vss 1p
rsc xdut.x out {r_readout}

* Each figure is a current into x (or into the network's x and Cs nodes, which S1 joins in
* phase 1), in pA. The pair's drain-gate voltage is read beside it.
.options sparse reltol=1e-3
.control
op
let ix_pa = @rsc[i] * 1e12
let pair_pa = -i(v.xdut.vpair) * 1e12
let s1n_gate_pa = i(v.xdut.vg1n) * 1e12
let s1p_gate_pa = i(v.xdut.vg1p) * 1e12
let s2n_gate_pa = i(v.xdut.vg2n) * 1e12
let s2p_gate_pa = i(v.xdut.vg2p) * 1e12
let well_pa = i(v.xdut.vwell) * 1e12
let sub_pa = -i(v.xdut.vsub) * 1e12
let pair_vdg_mv = (v(vref) - v(xdut.xota.d1)) * 1e3
let pair_vsg_mv = (v(xdut.xota.cs) - v(vref)) * 1e3
echo "ix_pa = $&ix_pa"
echo "pair_pa = $&pair_pa"
echo "s1n_gate_pa = $&s1n_gate_pa"
echo "s1p_gate_pa = $&s1p_gate_pa"
echo "s2n_gate_pa = $&s2n_gate_pa"
echo "s2p_gate_pa = $&s2p_gate_pa"
echo "well_pa = $&well_pa"
echo "sub_pa = $&sub_pa"
echo "pair_vdg_mv = $&pair_vdg_mv"
echo "pair_vsg_mv = $&pair_vsg_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
