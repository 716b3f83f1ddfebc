.subckt seqdrive clk rst_n stim polarity fast_hold ck sp sn en fast busy vdd vss lead=100 pulse=200 tail=600 written=2u

* LENGTH REGISTERS
* Each length becomes ten levels, most significant bit first. They read 0 until the time
* written, as registers written after reset would, so the sequencer leaves reset with its
* window closed instead of holding a power-up window for tail us.
vlead9 lead9 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/512)-2*floor(lead/1024))})
vlead8 lead8 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/256)-2*floor(lead/512))})
vlead7 lead7 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/128)-2*floor(lead/256))})
vlead6 lead6 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/64)-2*floor(lead/128))})
vlead5 lead5 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/32)-2*floor(lead/64))})
vlead4 lead4 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/16)-2*floor(lead/32))})
vlead3 lead3 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/8)-2*floor(lead/16))})
vlead2 lead2 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/4)-2*floor(lead/8))})
vlead1 lead1 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/2)-2*floor(lead/4))})
vlead0 lead0 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(lead/1)-2*floor(lead/2))})
vpulse9 pulse9 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/512)-2*floor(pulse/1024))})
vpulse8 pulse8 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/256)-2*floor(pulse/512))})
vpulse7 pulse7 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/128)-2*floor(pulse/256))})
vpulse6 pulse6 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/64)-2*floor(pulse/128))})
vpulse5 pulse5 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/32)-2*floor(pulse/64))})
vpulse4 pulse4 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/16)-2*floor(pulse/32))})
vpulse3 pulse3 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/8)-2*floor(pulse/16))})
vpulse2 pulse2 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/4)-2*floor(pulse/8))})
vpulse1 pulse1 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/2)-2*floor(pulse/4))})
vpulse0 pulse0 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(pulse/1)-2*floor(pulse/2))})
vtail9 tail9 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/512)-2*floor(tail/1024))})
vtail8 tail8 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/256)-2*floor(tail/512))})
vtail7 tail7 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/128)-2*floor(tail/256))})
vtail6 tail6 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/64)-2*floor(tail/128))})
vtail5 tail5 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/32)-2*floor(tail/64))})
vtail4 tail4 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/16)-2*floor(tail/32))})
vtail3 tail3 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/8)-2*floor(tail/16))})
vtail2 tail2 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/4)-2*floor(tail/8))})
vtail1 tail1 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/2)-2*floor(tail/4))})
vtail0 tail0 0 pwl(0 0 {written} 0 {written+1n} {vdig*(floor(tail/1)-2*floor(tail/2))})

* INPUT BRIDGES
* Thresholds and output levels follow the deck's vdig parameter.
abridge_in [clk rst_n stim polarity fast_hold
+ lead9 lead8 lead7 lead6 lead5 lead4 lead3 lead2 lead1 lead0 pulse9 pulse8 pulse7 pulse6 pulse5 pulse4 pulse3 pulse2 pulse1 pulse0 tail9 tail8 tail7 tail6 tail5 tail4 tail3 tail2 tail1 tail0]
+ [d_clk d_rst_n d_stim d_polarity d_fast_hold
+ d_lead9 d_lead8 d_lead7 d_lead6 d_lead5 d_lead4 d_lead3 d_lead2 d_lead1 d_lead0 d_pulse9 d_pulse8 d_pulse7 d_pulse6 d_pulse5 d_pulse4 d_pulse3 d_pulse2 d_pulse1 d_pulse0 d_tail9 d_tail8 d_tail7 d_tail6 d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0] seq_adc
.model seq_adc adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* Icarus starts once per ngspice process, so a deck holding this subcircuit runs one analysis only.
* The bridge samples clk at analog time points only, so the transient needs a point in every half
* period of the master clock. The edges of a pulse source are breakpoints, and ck follows them
* within 0.7 ns at a 10 ns step limit and 2.5 ns at 90 ns. A master clock without breakpoints
* needs a step limit under its 100 ns half period, and ck then follows it within that limit.
* sp leaves the Verilog inverted and is inverted back here, so it reads 1 at the operating point.
* en reads 0 there, which keeps the stimulation pair off until the sequencer has run.
acore [d_clk d_rst_n d_stim d_polarity d_fast_hold
+ d_lead9 d_lead8 d_lead7 d_lead6 d_lead5 d_lead4 d_lead3 d_lead2 d_lead1 d_lead0 d_pulse9 d_pulse8 d_pulse7 d_pulse6 d_pulse5 d_pulse4 d_pulse3 d_pulse2 d_pulse1 d_pulse0 d_tail9 d_tail8 d_tail7 d_tail6 d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0]
+ [d_ck ~d_sp d_sn d_fast d_busy d_en] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=100p

* OUTPUT BRIDGES
abridge_out [d_ck d_sp d_sn d_en d_fast d_busy] [ck_in sp_in sn_in en_in fast busy] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuffer_ck ck ck_in vdd vss sg13g2_buf_2
xbuffer_sp sp sp_in vdd vss sg13g2_buf_2
xbuffer_sn sn sn_in vdd vss sg13g2_buf_2
xbuffer_en en en_in vdd vss sg13g2_buf_2
.ends seqdrive
