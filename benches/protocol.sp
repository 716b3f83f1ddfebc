Eskar-Fastpole 200 us stimulation protocol with its fast-mode window
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The fast clock's level hangs on a few aC per period on x, which the switches' turn-off edges
* share out. At the default chgtol of 10 fC the truncation check allowed reltol times that on
* every small charge, and the level at fast_hot_low read 0.9 mV away from the tight copy
* (protocol_tight.sp). chgtol 1e-17 brings it within 0.25 mV, and trtol 100 pays for the extra
* points at the edges. Gear integration is used because trapezoidal runs at chgtol 1e-17 stop
* with 'timestep too small' in the deep n-well diodes of the amplifier's isolated p-wells (with
* xmu 0.4 or 0.45, trtol 30 or 100), and chgtol 1e-16 puts the level 0.4 mV off. xtrtol keeps
* trtol with the XSPICE instances, which ngspice would cut to 1 otherwise.
.options reltol=1e-3 chgtol=1e-17 trtol=100 xtrtol=100 method=gear

* TIMING
* The window opens about 0.6 us after t_stim and the pulse 100 us later. The baseline is
* read over baseline_periods readout periods before the window, and recovery is judged up to
* horizon after the pulse. Master clock edges are exact from t_exact until t_precise.
.param t_stim=80u t_exact=78u t_precise=1.01m t_stop=3.41m t_max=90n
.param t_readout=20u baseline_periods=2 horizon=3m tolerance=10m t_lead_mean=10u
.param r_readout=800Meg
* 0 stimulates to VDD on sp, 1 to ground on sn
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
