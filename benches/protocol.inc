* Channel, sequencer and sources of the 200 us protocol decks, which set the timing parameters

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdig vdig 0 {vdig}
vmid mid 0 {vref}
vbath bath mid 0

* MASTER CLOCK
* The master clock reaches only the sequencer's input bridge. A pulse train gives exact edges
* from t_exact, a little before the window opens, until t_precise, after it has closed. A sine
* of the same phase runs in readout on either side, and each change falls at a low point of
* both. The pulse's breakpoints made readout cost 0.2 s per simulated us against 0.05 s with
* the sine, whose edges the bridge sees at the next time point, within t_max.
vclk_pulse clk_pulse 0 pulse(0 {vdig} {100n + 200n*floor(t_exact/200n)} 1n 1n 99n 200n
+ {floor(t_precise/200n) - floor(t_exact/200n)})
vclk_sine clk_sine 0 sin({vdig/2} {vdig/2} 5meg 100.5n)
bclk clk 0 v = (time > {200n*floor(t_exact/200n) + 50.5n}) && (time < {200n*floor(t_precise/200n) + 50.5n})
+ ? v(clk_pulse) : v(clk_sine)

* SEQUENCER
* Its inputs come straight from their sources, since the input bridge draws no current and
* three kit buffers in front of it cost 10% of every time point.
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdig})
vstim stim 0 pwl(0 0 {t_stim} 0 {t_stim+1n} {vdig})
vpolarity polarity 0 {polarity*vdig}
vhold fast_hold 0 0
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
