* Channel for the fast-window supply rejection decks, 5 MHz clock

* A relaxed tolerance keeps the 5 MHz runs to about 0.6 s per simulated us. The 50 kHz psrr deck
* read the same tt figures within 0.2 dB with it, in half the CPU time.
.options reltol=1e-3 trtol=30

* SUPPLIES WITH RIPPLE
vdd vdd 0 sin({vdd} {ripple_vdd} {f_ripple})
vss vss 0 sin(0 {ripple_vss} {f_ripple})
vdig vdig 0 {vdig}
vmid mid 0 {vref}

* TONE AT THE BATH
vtone bath mid sin(0 {tone} {f_read})

* CLOCK
* 2 ns edges, as in the 50 kHz psrr deck
vck ckin 0 pulse(0 {vdig} {t_clock/2} 2n 2n {t_clock/2-2n} {t_clock})
xck ckin ck vdig vss driver

* GATE LEVELS
rsp vdig sp 10k
rsn sn 0 10k
ren en 0 10k
csp sp 0 1p
csn sn 0 1p

* CHANNEL
xelectrode bath in electrode
rref mid vref 10k
xdut in out vref ck sp sn en vdd vss fastpole
cload out vss 1p

* SETTLED START
* The operating point is solved with the fast clock's switched-capacitor resistor across C2.
* The source carries no current once the transient has begun.
bsettle xdut.x out i = (v(xdut.x) - v(out)) / {r_fast} * (time > 0 ? 0 : 1)

.tran 0.1u {t_stop}
