Design failures
===============

Each entry gives the symptom, its cause and the fix.

Cs first cut too small
  The tt ratio read 1.969e-3 because the junction and overlap load on the Cs node (2.0 fF) was underestimated. The Cs MIM was widened from 3.69 um to 3.72 um.

Wide single-finger PMOS
  A 100 um single-finger PMOS carried about 50 times too little current in the kit model. Every finger is kept at 5 um or less.

Low NMOS output resistance
  The lv NMOS Early voltage is 2 to 4 V at any length, so the plain two-stage OTA reached only 68 dB at fast_hot. A low-voltage cascode on the first-stage mirror gives 82 to 86 dB.

Low phase margin at fast_hot
  With a 20 kOhm nulling resistor the loop had 55 degrees. The resistor is 36 kOhm.

Start-up pull-up too strong
  A 0.15u/20u pull-up drew 0.29 uA after start-up. It is 0.15u/100u.

d_cosim outputs silent
  A 35-bit input port produced no outputs, because the Icarus shim holds each port in one 32-bit word. Every port is 32 bits or less.

sp low at the operating point
  d_cosim drives its outputs low until Icarus has run. sp leaves the Verilog inverted and is inverted back on the instance.

Time reversal with a digital master clock
  A d_osc master clock gave "time reversal in Icarus Shim VPI" errors after rejected time steps. The master clock is an analog pulse source through an adc_bridge.

Timestep too small in the gain bench
  The gain transient stopped at 350 us with a 0.5 us output step. A 0.2 us step runs through.

Wire loads refused by LVS
  The first LVS run of the drawn scnet stopped because the schematic still held the estimated wire loads (cparasitic C401 to C404), which are ideal elements. They were removed from xschem/scnet.sch, since the extracted layout now carries the real ones.

Implant too close to the switch gates
  KLayout reported pSD.i on both PMOS and pSD.j on both NMOS of S1 and S2, 0.25 um short of the 0.30 um rule at the gate ends. The kit's MOS generator had drawn each device with a guard ring and no bottom gate contact, which brings the ring's implant next to the gate. The devices are drawn without a ring, with one ptap beside each NMOS and one ntap between the two PMOS in a shared well.

Metal2 area at the tap vias
  The stacked Via1 and Via2 at each tap were 0.3 um by 0.4 um, under the 0.144 um2 Metal2 minimum area (M2.d). They are 0.3 um by 0.5 um.

Cs node larger than estimated
  With the 3.72 um Cs MIM the extracted scnet gave a charge ratio of 2.153e-3 at tt (27.06 fF effective against 25.1 fF). The source and drain stubs of S1 and S2 ran in parallel 0.3 um apart, which coupled 1.28 fF from cs to x and as much to out, and both count in the switched charge. The stubs now jog 1.1 um apart before they drop to the buses (0.51 fF each), and the Cs MIM is 3.55 um in the layout and the schematic, which gives 2.001e-3.

Protocol run over its time limit
  The protocol deck needed about an hour at tt. ngspice cuts trtol to 1 in a deck with any XSPICE instance, the sequencer held a 600 us power-up window before the baseline, and in readout the 5 MHz master clock's breakpoints with the 10 ns step limit cost 0.24 s per simulated us. xtrtol=30 now stands beside trtol, the length pins read 0 until they are written after reset, the run starts from an operating point solved in readout, and the master clock's pulse train ends after the window, where a sine of the same phase takes over with a 90 ns step limit. Readout now costs about 0.05 s per us and the whole run 15 minutes at tt.

Clock made inside the cosimulation
  A master clock made in the Verilog wrapper removed the breakpoints, but the Icarus shim reported a time reversal at its first edge (100 ns), where the first analog steps are rejected, and signoff voids a run with that error. The master clock stays an analog source through the input bridge, so every sequencer output starts at an analog time point.

Supply rejection read on the settling drift
  psrr read 38.2 dB (vdd) and 36.3 dB (vss) at tt. The deck starts from .ic at vref while readout settles about 9.6 mV lower with the 1.6 ms pole, and a one-cycle transform put that ramp into the 1 kHz bin. Each tone is now read as the difference from a quiet run of the same deck. A tone on the bath in the same run as the ripple changed the settling by about 90 uV per ms, which put 29 uV into the 1 kHz bin against a vss response near 190 uV, so each disturbance has a run of its own. The gain and 1 MHz decks are read the same way.

Bench buffer stalled under mismatch
  Two of ten psrr samples stopped with 'timestep too small' inside the kit buffer that held sp. Static levels now come through 10 kOhm from the rail, and the psrr deck adds 1 pF of pin and wire load at sp and sn, since a bare 10 kOhm stalled at sp once stim's input inverter sat there with vdd rippling around vdig. Seven of ten samples still stopped, at clock edges and at various nodes, with a 0.5 us step limit. The psrr and offset decks now run with 0.2 us.

Stimulation PMOS gate held from another supply
  With sp held from vdig, vdd ripple was the PMOS's gate-source voltage, and at fast_hot its off-leakage carried the ripple into in: psrr read 34.9 dB (vdd) and 40.9 dB (vss) there. stim now drives each gate through two inverters on the channel's own vdd and vss, and fast_hot reads 57.9 and 47.3 dB.

Offset deck timed out
  All ten offset samples timed out at 8 minutes. The 5 MHz pulse source set breakpoints through the 2.5 ms of readout after it had been switched out. The deck now starts settled in readout, reads it for 220 us, and then runs the 5 MHz clock for 100 us. Each pulse train ends where it is switched out.

Input pair gate current
  Gate tunnelling of the 100u/2u pair put 11.6 pA into x at tt, -5.8 pA at slow_cold and -1.8 pA at fast_hot (noise deck), against 2 pA, so the output stepped by about 9 mV when the clock changed. The current splits into source overlap, channel and drain overlap parts, and only the drain overlap part changes sign. With the well on the common source no pair drain voltage nulls it at tt or slow_cold (see the next entry). The first stage is now folded. The pair well sits one PMOS Vsg (MW) below the common source, and the fold nodes sit two NMOS Vgs below vref. The noise deck reads 1.14, 1.06 and 0.87 pA at tt, slow_cold and fast_hot, with scnet extracted.

Pair drain law from pbias
  Sweeps of one 100u/2u pair device at the first cut's bias, well on source, put the drain voltage that nulls its gate current at -0.01 V (tt), below ground (slow_cold, 3.5 pA left at 0 V) and 0.21 V (fast_hot). A drain level of pbias minus a constant misses by 40 mV at fast_hot, where the current moves by 200 pA per volt of drain. Forward biasing the well lowers Vsg and the channel part, which brings the null up to 0.12 to 0.31 V and leaves a wide window at slow_cold. The fold level follows vref minus two NMOS Vgs instead.

Fold nodes too low
  The first folded stage, with 4u/1u cascodes, held d1 at 0.12 V (tt) and 0.26 V (fast_hot) and drew -5.4 and -24.9 pA from x. The cascodes are 130u/1u, in deep weak inversion, and the follower is 14u/1u.

Folded stage noise
  With 12u/4u fold sinks and a 10u/2u top mirror at 1 uA the input noise read 14.5 uV (tt) and 16.5 uV (fast_hot). Flicker noise of the sinks and the mirror dominated. The sinks are 48u/10u and the mirror 8u/6u.

Top mirror in triode
  A 4u/10u top mirror needed more Vsd than the cascode bias left it, and sat 70 to 120 mV into triode at tt and fast_hot. The mirror is 8u/6u, MBP1 sets the cascode gate and M6 (15u/1u) leaves enough Vsg above o1.

Phase margin with the folded stage
  A faster top mirror raised the crossover to 8 to 11 MHz, and M6 at L = 2u added lag at the output. The margin fell to 41 to 52 degrees at fast_hot. M6 is back at L = 1u, the mirror is slower, the Miller capacitor is 1.2 pF and the nulling resistor 42 kOhm, which gives 70.5 to 80 degrees.

GBW short at slow_cold
  GBW read 4.6 MHz at slow_cold. The fold nodes sat at 0.085 V there, the sinks left saturation, and their output conductance took 24% of the signal current. A floor follower (MFB with a two-diode gate) lifts vcn at slow_cold only, d1 is 0.146 V and GBW is 5.3 MHz.

Supply ripple through the pair well
  With the pair well on vcn, the follower output that also biases the cascodes, rejection of vss ripple at 1 kHz fell to 32.8 dB at slow_cold (psrr deck with a ripple-free run subtracted), where the first cut gives about 49 dB. vcn carried 0.84 of the vss ripple once the floor follower was on, and the gate-to-bulk capacitance of M1 (0.35 pF in weak inversion) coupled it into x, while M2 passes its share into vref. The well now hangs one Vsg below the common source on MW, so it follows x and vref. The ac response from vss to out is 0.048, 0.053 and 0.050 at tt, slow_cold and fast_hot, against 0.044, 0.041 and 0.051 for the first cut.

Clock switch check lost after hold repair
  The first seq_flow run stopped in its slow-corner timing session with "no single cell where fast_gate meets clk". The SDC looked for the switch cell among the direct loads of fast_gate, and hold repair had put a delay cell (sg13g2_dlygate4sd3_1) between the register and the switch cell. The SDC now follows the register's whole fanout to the first cell that also takes a clock.

Pole deck stalled at a clock edge
  In CI, pole_slow at fast_hot stopped at 4.69 ms with 'Timestep too small' at node ck, and a rerun of the same deck stopped at the same point, so the stall does not depend on the machine's load. With 2 ns clock edges instead of 1 ns, tt stopped at 0.63 ms (node ck) and fast_hot at 0 C at 0.35 ms (node xelectrode.e). The deck's 0.5 us print step was also its step limit, where the gain deck, which never stalled, uses 0.2 us. Step limits of 1 and 2 us stalled too, while 0.25 us, 0.2 us and trapezoidal integration each ran through, with ratios within 0.1% of each other. The deck now uses 0.2 us and 2 ns edges and reads 2.038e-3, 1.984e-3 and 2.092e-3 at tt, slow_cold and fast_hot, and 2.096e-3 at fast_hot at 0 C. The model's pole block run had the same 0.5 us step and 1 ns edges and did not stall, but it now uses 0.2 us and 2 ns too, and its fl_error_pct moves from 0.05, 0.21 and 0.80% to 0.05, 0.25 and 0.91% at tt, slow_cold and fast_hot.

Cs per cycle read low by an integrating measure
  The model's scnet run first took the charge per cycle with `meas tran ... integ` of the held sources' currents. At 5 MHz it read 25.10, 25.12, 25.35 and 25.60 fF with step limits of 0.5, 0.2, 0.1 and 0.05 ns at tt, since the switch edges last tens of picoseconds and the measure integrates only the saved points. Each source's current now feeds a current-controlled source into 1 pF inside the simulation, which reads 25.62 to 25.65 fF at every step limit. benches/scnet_charge.sp, the scnet configuration's own bench, integrated the same way at 0.1 ns and read 2.001e-3, 1.995e-3 and 2.001e-3 at tt, slow_cold and fast_hot. With the same charge meters it reads 2.041e-3, 1.986e-3 and 2.097e-3 (`signoff run signoff/scnet.toml`), against pole_fast's 2.055e-3, 2.006e-3 and 2.108e-3 on the whole channel.

Amplifier noise not white plus 1/f
  A white plus 1/f fit of the model's noise run (electrode noiseless) missed the density by 21% at tt and 48% at fast_hot, at the 100 Hz end. The rest falls as 1/f^2: current noise into x, referred through C1 like the switched-capacitor resistor's 4kT/R, equal to the shot noise of about 25 pA at tt and 97 pA at fast_hot although the net DC current is near 1 pA. The fit has a third term for it and now stays within 0.5%.

Leakage into x counted twice in the model
  The model first added the scnet's charge per cycle, as measured at each clock, to the channel's DC current into x. At 50 kHz that charge holds the network's own junction leakage into x (0.38 pA at fast_hot over a 20 us period), which the channel's operating point already includes, and the baseline step read 1.03 mV at fast_hot. The charge per cycle is now split into injection and leakage from its values at the two clocks, and only the injection is added. The step reads 0.72 mV.

Stimulation pair on by default
  stim passed sp and sn to the pair through two inverters each, with nothing between them. With every digital input at 0 V, as from an unpowered or unreset digital side, the PMOS was on and pulled in towards vdd, which drove 4.35 uA into the bath at tt while the electrode charged. sp/sn = 0/1 turned both devices on and drew 548.5 uA from vdd above the readout draw, and 324 to 793 uA over the corners (stim_safety deck with the earlier cell and scnet from its schematic). The gate logic now decodes en with the code on the channel's own rails. The PMOS gate is NAND(en, NOR(sp, sn)) and the NMOS gate is the inverse of NAND(en, sp, sn), so the PMOS conducts only for en high and sp/sn = 0/0 and the NMOS only for en high and 1/1. The deck reads 0.05 nA into in with the digital side off and 0.0005 uA of extra vdd current at 0/1 at tt. The on-resistance, the readout leakage and psrr at fast_hot (61.1 dB vdd, 44.4 dB vss) are unchanged.

Start-up rows blind to the start-up device
  With MS3 removed the startup deck still read 0.78 uA at slow_cold and 1.39 uA at fast_hot with a settling time of 0 us. MN2 (32u/2u) carries 11 nA at zero Vgs with its drain near vdd at tt, and with eight times the width of MN1 the loop gain at low current is above one, so the supply ramp alone starts the reference in these models. Leaks of 100 MOhm or 30 MOhm from nb to vss, or 100 MOhm from pbias to vdd, on a 2 ms ramp did not hold the zero state either. A 10 MOhm leak from nb to vss holds it at slow_cold, where the cell without MS3 stays at 0.83 nA, while the real cell starts at every corner (0.766 to 1.378 uA, at most 2% below the figures without the leak). At tt and the fast corners MN2's off-current starts the cell without MS3 even with that leak. The deck keeps its 100 us ramp with the leak, and the bias_no_startup fault removes MS3.

Supply ripple near the clock folded into the band
  With Cs's bottom plate on vss, Cs sampled vss every clock period, so vss ripple at 49 kHz (fck - 1 kHz) came out at 1 kHz. The psrr_49k deck read 33.9 dB at tt for vss against the 40 dB of the 1 kHz row, with the vdd figure at 59.3 dB. The bottom plate is now on vref, which scnet takes as a port, and the same deck reads 49.5 dB (vss) and 59.3 dB (vdd) at tt. What remains on vss is the Cs node's own wiring and junctions to the substrate, about 3 fF of the 25 fF.

C1 unit left floating after the array was redrawn
  The first extraction of the redrawn array held 19 units of C1 and one unit on a net of its own. The loop that skips the in straps beside the out risers reused the name of the array's gap variable, so every in strap was drawn 8 nm long instead of 5 um. The other units still reached in through their links to the bus, but the unit at column 9, row 2 has none and lost its only strap. The loop variable has a name of its own, and the extraction holds 20 units of C1 and 2 of C2.

Gain read high after a settled start
  The first psrr deck with a settled start read gain_1k = 10.026 at tt where the gain deck reads 9.932. A tone that starts as a sine from the operating point excites the 100 Hz pole, and its 1.6 ms decay leaks into the first cycle of the transform: 1.0% at 0.4 ms and 0.6% at 1.5 ms. Each tone at 1 kHz now starts at -5.71 degrees, -atan(100 Hz / 1 kHz), where the response behind the pole starts on its steady waveform, and the deck reads 9.935.

Current into x at low supply
  The noise bench read -1.13 to +4.22 pA over the 27-point grid (abstol 1e-16 A), with 4.21 pA at fast_hot_low and 8 points outside 2 pA. Sweeps of the fold level put the drain-gate voltage that nulls M1's gate current at 0.30 V (ff), 0.38 V (tt) and 0.47 V (ss) at 27 C, the same within 5 mV at each supply. The fold level came from two NMOS Vgs (MF1 and MNC1) whose sources sit 0.2 to 0.5 V above the substrate, and their body effect took 25 to 30 mV off the drain-gate voltage at 1.08 V, which is 3 to 4 pA at ff. MF1, MNC1 and MNC2 now sit in isolated p-wells on their own sources, and the cascodes are 7.2u/1u so that the null sits at ff, where the gate current moves by 110 to 155 pA per volt of drain. The grid reads -1.85 to +1.76 pA at the solver's defaults and -1.76 to +1.83 pA at abstol 1e-16 A (noise bench, scnet extracted). The ends are set by the switches' own leakage into x with S1 held closed (-1.3 pA at ff and 27 C from S1's PMOS gate, +1.4 pA at ss and 70 C from the PMOS junctions), which the null of one law cannot follow, so the aim of 1 pA is not met.

Isolation ring on vdd
  With the n-well rings of the new isolated p-wells on vdd, the step bench's operating point at fast_hot_low came out with d1 at -0.86 V and the output at a rail, and the transient stayed there, while the noise bench's operating point was right. Removing the kit's p-well to n-well diode (dpwdnw in isolbox) alone brought the right point back. Each ring now sits on its own p-well, so only its junction to the substrate remains, reverse biased by the source voltage.

GBW short at slow_cold with the isolated cascodes
  The null law put d1 at 0.092 V at slow_cold, where the floor follower had held 0.146 V, and GBW fell to 4.7 MHz. A wider floor follower (1.5u) gave 5.47 MHz but also lifted d1 at tt and 1.08 V and moved the gate current there by 0.2 pA. The Miller capacitor is 1.0 pF and the nulling resistor 50 kOhm instead, which gives 5.43 MHz at slow_cold and a phase margin of 66.5 degrees at fast_hot (70.3 degrees before).

Baseline levels set by the solver
  The first step deck read the output's mean at 5 MHz as +0.04 mV at tt with Gear integration at reltol 1e-4, +0.44 mV with trtol 30 and -0.72 mV with the protocol deck's set-up (reltol 1e-3, trtol 30), where the protocol deck read a step of 0.51 mV. The levels hang on a few aC of charge per clock period on x. Trapezoidal integration at reltol 1e-4 still moved the step by 0.5 mV at fast_hot, and at 1e-3 by 0.6 mV at ff, 1.32 V, 27 C. The step deck runs trapezoidal at reltol 1e-5, which agrees within 15 uV with runs at chgtol 1e-16.

Second operating point before the noise analysis
  The noise deck's second operating point, at abstol 1e-16 A, first ran before .noise, and ngspice then had no plot named noise1, so the bench gave no value. The second point now runs after the spectrum is written.

Protocol judged on sp alone
  With the sequencer's polarity pin at 1 the protocol's post-processing stopped with "expected one stimulation pulse, found 0", since it looked for the pulse on sp only. The deck now saves sn, and the post-processing takes the one pulse it finds on either device and prints which (pulse_on_sn). `signoff sim signoff/fastpole.toml protocol --corner tt --at polarity=1` recovers at 404.8 us, against 413.4 us for the pulse to VDD.

Runs stopped by their time-outs on a busy machine
  A sign-off run made while three other simulation jobs shared the machine lost protocol_typical (20 minutes), psrr at fast_hot_low and all ten psrr mismatch samples (8 minutes) to their time-outs, and six of ten offset samples (6 minutes). The time-outs sat at about 1.3 to 1.5 times the runs' own times. Every run now prints its processor time (cpu_seconds), CI's table adds it up, each bench's minutes is at least twice its processor time, and the decks are cheaper: pole_slow starts settled and reads 1.7 ms instead of 4.8 ms, gain reads one 1 kHz cycle, pole_fast and offset run shorter 5 MHz spans, and psrr starts settled. The protocol's cost is guarded by a count, its accepted time points.

Trapezoidal integration at trtol 30 in the pole deck
  pole_fast at tt read 2.079e-3 with trapezoidal integration at trtol 30, against 2.055e-3 with Gear at the same tolerances and 2.0549e-3 and 2.0551e-3 with Gear and trapezoidal integration at reltol 1e-5 and trtol 7. The deck keeps Gear at trtol 30, which takes 62,000 accepted points against 111,000 at trtol 7 and moves the ratio by 0.02%.

Protocol's fast level at fast_hot_low set by its tolerances
  The transistor protocol at fast_hot_low read a step of 2.40 mV from the readout baseline to the fast clock's level, where the step deck and the model read 0.44 mV. A 200 us copy of the protocol deck at trapezoidal reltol 1e-5 and trtol 7 puts the fast level 0.57 mV above the readout one, and the same copy at the deck's own set-up (reltol 1e-3, trtol 30) 2.39 mV above it, so about 1.8 mV of the figure is the solver's. The tight set-up costs five times as much, which the protocol's 30 minutes cannot hold, so the deck keeps its set-up. At tt the deck reads 0.50 mV against the step deck's 0.48 mV.

Noise bench's operating point at tt, 1.08 V, 0 C
  The grid run of `make crossings` stopped at tt, 1.08 V, 0 C, where the noise bench's operating point failed through gmin stepping, source stepping and the transient start at the configuration's reltol of 1e-4, with a singular matrix reported at the Miller node z. Raising the iteration limits or the gmin and source steps did not help. The deck now solves at reltol 1e-3, ngspice's own default, where that point converges (0.46 pA). At the four sign-off corners the current into x moves by 0.01 to 0.07 pA with the change, inside the spread of its second set-up.

Cs MIM fault passed after the amplifier change
  Once the amplifier's fold devices moved into isolated p-wells, the planted fault scnet_cs_mim, which drew the Cs MIM 3.05 um on a side instead of 3.55 um, no longer failed recovery_protocol at any corner in a sign-off run, so the faults check failed. The lower current into x leaves the model's late peak with more room, and a MIM with 26% less area no longer uses it up. The fault now draws the MIM 2.55 um on a side, a slipped digit as before, and fails the recovery row at every corner (1120 us at tt, 457.8 us at fast_hot_low). The product's MIM is unchanged.

Step deck stalled at slow_cold
  The step bench at slow_cold stopped 10 us into the 5 MHz clock with 'timestep too small' in a deep n-well diode of the amplifier's isolated p-wells, with 1 ns clock edges. The deck's edges now take 2 ns, as the pole decks' do, and it runs through at every corner (0.43 mV at slow_cold in the CI run that the README names).

Model's pole run stalled at ss hot
  The model bench gave no figure at ss, 1.32 V, 70 C, since its pole block run stopped at 630.0 us with 'timestep too small' (step 2.5e-19 s, 1,313 iterations on the last time point) in douter, the diode from the deep n-well to the substrate in isolbox xota.xdw1. The stop falls at the start of a rising edge of the 50 kHz clock, while d1, the node on that diode, sits still at 0.2739 V, so the stall is the solver's rather than the circuit's. The point moves with every setting of the deck: with 1 ns edges the run stops at 2.19 ms, also at a rising edge and in the same diode, while 4 ns edges, a 0.1 us step limit and trapezoidal integration each run through. The two Gear runs read a transistor pole ratio of 1.9965e-3 and 1.9961e-3 and take 75 s and 81 s, while trapezoidal integration reads 1.9900e-3, 0.3% lower. The run now takes 4 ns edges, which moves the ratio at tt from 2.0440e-3 to 2.0414e-3 and at slow_cold from 1.9895e-3 to 1.9873e-3. The channel's own pole decks run through at ss, 1.32 V, 70 C with their 2 ns and 1 ns edges (1.9957e-3 and 1.9777e-3), and the model bench runs at the grid's worst points in `make crossings`.

Noise bench's operating point at fs, 1.2 V, 0 C
  The 45-point grid of `make crossings` stopped at fs, 1.2 V, 0 C, where the noise bench's first operating point ended in NaN at every node after dynamic gmin stepping, true gmin stepping, source stepping and the transient start, while its second set-up at abstol 1e-16 A converged (1.75 pA). At that point reltol 1e-4, gmin 1e-15, a nodeset at vref on in, x and out, or 1000 Newton iterations before the aids start (itl1) each converge, with 1.73 to 1.79 pA, while more source or gmin steps, or itl1 = 500, do not. The deck now sets itl1 = 1000, and the grid runs through at all 45 points with the same figures as before, to the last printed digit, at the other 44.

Switch junctions hid the null's error
  With the PMOS of S1 and S2 in an n-well on vdd, their junctions at x and at the Cs node were reverse biased by vdd - vref and leaked into x. At tt, 1.32 V, 70 C they carried 0.87 pA of the 1.64 pA into x (noise bench, scnet extracted). That part grows with temperature and does not follow the pair's gate current, so it hid part of the null's error: with S1's bodies on vref the current moved by -1.1 to -1.3 pA at typical_hot, fast_hot and the two skewed corners. The PMOS now share an n-well on vref, where their junctions at x sit at zero bias, and they are 0.35 um wide instead of 0.6 um, since even at 0.35 um S1's PMOS gate puts more tunnelling current into x than its 0.6 um NMOS gate (-0.40 against +0.16 pA at tt, ix_split bench on the schematic). The fold cascodes MNC1 and MNC2 went from 7.2u to 7.6u to centre the null again. On the schematic the noise bench reads 0.28, 0.57, -0.80, -0.56 and 0.29 pA at tt, slow_cold, fast_hot, fast_hot_low and typical_hot, and the step bench 0.62, 0.51, -0.21, 0.07 and 0.58 mV. With scnet extracted the step bench reads 0.58 mV at tt and at typical_hot. With out above vref the well is forward biased from out, and in phase 2 from the Cs node as well. At fast_hot, with out at VDD - 0.1 V, the well carries 4.7 nA in phase 2 and 1.6 nA in phase 1 (extracted scnet alone, a .dc deck outside signoff).

Switch PMOS contacts at 0.35 um
  With the PMOS of S1 and S2 drawn at 0.35 um, KLayout reported V1.b and M2.b between each PMOS's gate via and its source and drain vias, which the kit's generator placed 0.2 um apart at this width, and M1.d on the source and drain Metal1 (0.063 um2 against 0.09 um2). The PMOS are now generated without a gate via. The via is drawn above the gate contact, as the generator places it on the 0.6 um NMOS, and the source and drain Metal1 reaches 0.13 um further down. `signoff run signoff/scnet.toml` passes, with charge_pole_ratio from 1.9874e-3 (slow_cold) to 2.0978e-3 (fast_hot) and 2.0403e-3 at tt.

Recovery lost at high supply and heat
  At tt, 1.32 V, 70 C the model read 980 us with a late peak of 10.25 mV, while the current into x (+1.64 pA) and the step (1.20 mV) met rows of 2 pA and 1.6 mV. The late peak is the electrode's residue plus about 0.8 of the step, so those rows allowed more step than recovery leaves. With the current into x forced, the model recovers with a step from -0.84 to +0.85 mV at typical_hot and from -1.12 to +1.04 mV at fast_hot, for the pulse of either polarity (doc/model_runs.rst, "Budget of the current into x"). The switches now sit on a vref well (above), the rows hold 0.7 pA and 0.7 mV, and the model at typical_hot reads 425.8 us with a late peak of 9.74 mV (model bench, scnet extracted, by hand before the CI run).

Clocked leak in scnet at fs and high supply
  At fs, 1.32 V, 70 C the step bench reads -10.94 mV where the operating point's +2.57 pA accounts for +1.96 mV, and its 50 kHz level is still drifting by 1.2 mV over the fit. The model's scnet block run shows why: at 50 kHz the network loses 0.30 fC a cycle (-15 pA), at fs, 1.2 V too, against 0.003 fC at tt, while at 5 MHz it loses 0.003 fC at fs. Held in either phase with x and out 50 mV either side of vref, the network's static currents stay under 1.4 pA at fs, sf and tt (extracted scnet alone, a .op deck outside signoff), so the leak lives in the switching and not in the operating point. At fs, 1.08 V it is absent (step 1.83 mV). Its cause is not yet found, and it stands in signoff/pending with the rest of the skewed processes (input_current_skewed).

Protocol deck stopped in the deep n-well diodes
  With S1 and S2 on their vref well, the protocol deck at trapezoidal integration and chgtol 1e-17 stopped at tt, 90 us into the run, with 'timestep too small' in douter, the diode from the deep n-well to the substrate in the isolated p-well xota.xdw1, and the CI run gave no figure for protocol_typical. Damping the trapezoidal rule (xmu 0.45, 0.4) or trtol 30 moved the stop to 318 us, 422 us and 1.32 ms (xdw3), and looser chgtol runs through but puts the fast level 0.4 to 0.9 mV off the tight copy. The deck now integrates with Gear, which runs through (recovery 414.2 us at tt) and holds the fast level within 0.22 mV of the tight copy at tt, typical_hot and fast_hot_low, at 466,652 time points against the 330,000 of protocol_points (doc/model_runs.rst, "Protocol deck against its tight copy").
