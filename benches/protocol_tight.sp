Eskar-Fastpole protocol up to the pulse at tight tolerances
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The reference for the protocol deck's baseline and fast level: the same circuit and timing,
* stopped 2 us into the pulse, at about five times the protocol deck's cost per simulated us.
.options reltol=1e-5 trtol=7 xtrtol=7 method=trap

* TIMING
* As in the protocol deck
.param t_stim=80u t_exact=78u t_precise=1.01m t_stop=182u t_max=90n
.param t_readout=20u baseline_periods=2 horizon=3m tolerance=10m t_lead_mean=10u
.param r_readout=800Meg
.param polarity=0
.include $ROOT/benches/protocol.inc

.tran 10n {t_stop} 0 {t_max}

.control
save out ck sp sn fast
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata protocol.txt v(out) v(ck) v(sp) v(sn) v(fast)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
