Eskar-Fastpole recovery after a 5 us pulse to VDD, fast clock held
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* A relaxed tolerance keeps the 5 MHz run short; pole_fast read 1.2% lower with it than at 1e-4.
* xtrtol keeps trtol at 30 with the XSPICE instances. ngspice would cut it to 1 otherwise.
* Trapezoidal integration holds the charge on x across the switch edges, as in the protocol deck.
.options reltol=1e-3 trtol=30 xtrtol=30 method=trap

* TIMING
* The pulse starts lead us after the stim edge. The baseline is the mean over t_baseline before
* it, and the error is read over the clock period that starts t_read after the pulse ends.
.param t_stim=5u lead=40 pulse=5 t_baseline=10u t_read=100u t_stop=152u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* SEQUENCER
vclk clk 0 pulse(0 {vdig} 100n 1n 1n 99n 200n)
* Its inputs come straight from their sources, since the input bridge draws no current and
* three kit buffers in front of it cost 10% of every time point.
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdig})
vstim stim 0 pwl(0 0 {t_stim} 0 {t_stim+1n} {vdig})
vpolarity polarity 0 0
vhold fast_hold 0 {vdig}
xseq clk rst_n stim polarity fast_hold ck sp sn en fast busy vdig vss seqdrive lead={lead} pulse={pulse} tail=600 written=2u

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p
.ic v(out)={vref} v(xdut.x)={vref} v(in)={vref}

.tran 10n {t_stop}

.control
save out ck sp sn
run
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(out) v(ck) v(sp) v(sn)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
