Eskar-Fastpole vdd ripple rejection at 1 kHz, 5 MHz clock of the fast window
.include $ROOT/netlist/fastpole.spice
.include $ROOT/benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* Both runs carry the bath tone, and the second adds ripple on vdd. The gain is read from the
* first run alone and the ripple's response as the second less the first, over cycles periods
* of f_read from t_measure. With the 10 kHz pole the output settles within 0.1 ms of the
* settled start, and its clock ripple lies on harmonics of 5 MHz, which whole cycles of 1 kHz
* reject, so no run without the tone is needed.
.param f_ripple=1k f_read=1k t_measure=0.1m cycles=1 t_clock=200n t_stop=1.11m
.param ripple_vdd=0 ripple_vss=0 tone=1m r_fast=8Meg
.include $ROOT/benches/psrr_fast.inc

.control
save in out vdd
set wr_singlescale
set wr_vecnames
run
rusage time accept rejected
wrdata psrr_fast_vdd_tone.txt v(in) v(out)
alterparam ripple_vdd=5m
reset
run
rusage time accept rejected
wrdata psrr_fast_vdd_ripple.txt v(in) v(out) v(vdd)
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
