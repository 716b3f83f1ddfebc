Eskar-Fastpole 200 us stimulation protocol with its fast-mode window
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* xtrtol keeps trtol at 30 with the XSPICE instances. ngspice would cut it to 1 otherwise.
* With Gear the fast clock's level moved by 0.9 mV between reltol 1e-3 and 2e-3. Trapezoidal
* integration read the step at tt within 0.02 mV of the step deck, which runs at reltol 1e-5,
* and takes 9% fewer time points.
.options reltol=1e-3 trtol=30 xtrtol=30 method=trap

* TIMING
* The window opens about 0.6 us after t_stim and the pulse 100 us later. The baseline is
* read over baseline_periods readout periods before the window, and recovery is judged up to
* horizon after the pulse. Master clock edges are exact until t_precise.
.param t_stim=80u t_precise=1.01m t_stop=3.41m t_max=90n
.param t_readout=20u baseline_periods=2 horizon=3m tolerance=10m t_lead_mean=10u
.param r_readout=800Meg
* 0 stimulates to VDD on sp, 1 to ground on sn
.param polarity=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* MASTER CLOCK
* The master clock reaches only the sequencer's input bridge. Its pulse train ends after the
* window has closed, and a sine of the same phase takes over at a low point. The pulse's
* breakpoints made readout cost 0.2 s per simulated us against 0.05 s with the sine, whose
* edges the bridge sees at the next time point, within t_max.
vclk_pulse clk_pulse 0 pulse(0 {vdig} 100n 1n 1n 99n 200n {floor(t_precise/200n)})
vclk_sine clk_sine 0 sin({vdig/2} {vdig/2} 5meg 100.5n)
bclk clk 0 v = time < {100n + 200n*floor(t_precise/200n) - 49.5n} ? v(clk_pulse) : v(clk_sine)

* SEQUENCER
vrst rst_in 0 pwl(0 0 1u 0 1.001u {vdig})
vstim stim_in 0 pwl(0 0 {t_stim} 0 {t_stim+1n} {vdig})
vpolarity polarity 0 {polarity*vdig}
vhold hold_in 0 0
xrst rst_in rst_n vdig vss driver
xstim stim_in stim vdig vss driver
xhold hold_in fast_hold vdig vss driver
xseq clk rst_n stim polarity fast_hold ck sp sn en fast busy vdig vss seqdrive lead=100 pulse=200 tail=600 written=2u

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p

* SETTLED START
* The operating point is solved with the readout resistor across C2, so the run starts in
* settled readout. The source carries no current once the transient has begun.
bsettle xdut.x out i = (v(xdut.x) - v(out)) / {r_readout} * (time > 0 ? 0 : 1)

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
