Model of errors, noise and recovery
====================================

The model (``python3 -m fastpole.model``) predicts the channel's gain, low pole, noise and recovery from the 200 us protocol at each corner. It takes every parameter from six short ngspice block runs of the cells that signoff hands to the ``model`` bench, with scnet extracted from its layout, and it judges recovery exactly as the transistor protocol bench does. Every figure in this note comes from the model unless it is called a transistor figure.

Block runs
----------

The decks are in benches/model and run one after another in the bench's folder, one thread each. A run whose log holds an error, a failed measure or a stopped transient, or that does not reach its last line, stops the bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - What it measures
   * - ota
     - bias, ota
     - Open-loop gain at 1 Hz (A0), GBW as abs(A) times f at 100 kHz, and input capacitance at 10 kHz. The loop is closed for DC through 1 MH, and the output carries 3 pF (load and C2).
   * - stim
     - stim
     - Leakage into in at vref in readout, on-resistance of the PMOS 20 mV below VDD with sp/sn = 0/0, and of the NMOS 20 mV above ground with sp/sn = 1/1, each with en high.
   * - scnet
     - scnet, clkgen
     - Charge per cycle at 5 MHz (10 cycles) and 50 kHz (2 cycles) with x and out held 0.1 V apart in both senses, and C1, C2 and the in-node capacitance from steps. The charges are integrated inside the simulation.
   * - channel
     - all five
     - The channel with ck held in phase 1 and 800 MOhm across C2. DC current into x, gain from in to out at 1 kHz, clip levels from a current of up to 1 nA forced into x, and input noise with the electrode noiseless.
   * - pole
     - all five
     - The channel at 50 kHz with a 5 mV step on the bath, its period means fitted from 500 us after the step over 1.7 ms.
   * - step
     - all five
     - The step bench's own deck (benches/step.sp): settled readout at 50 kHz, then the 5 MHz clock, each level fitted with its pole's time constant held. It gives the baseline step between the two clocks with the clock running.

Equations
---------

* Gain is -C1/C2 / (1 + 1/(A0 beta)) with beta = C2/(C1 + C2 + Cx).
* The low pole is fL = fck Cs/(2 pi C2). Each period the output decays by 1 - Cs/C2, which puts the simulated pole 0.6% above the closed form. At 5 MHz the rise from the loop's bandwidth is the low root of (C2 s + fck Cs)(1 + 1/A) + (C1 + Cx) s/A = 0 with a one-pole A.
* Input noise from 100 Hz to 10 kHz is the amplifier's density, fitted as white plus 1/f plus a current noise into x referred through C1, with the electrode's 4kT (R1 + R2/(1 + (f/fe)^2)) and the switched-capacitor resistor's 4kT fck Cs referred through C1 added. It is an estimate from .noise.
* The protocol is simulated period by period. The state holds the voltage on Cc, the charges on in and x, the output and the voltage held on Cs. Each half period is an exact matrix exponential in eight substeps, with the amplifier as one pole at GBW. S1 closing adds Cs and the injected charge to x, S1 opening takes Cs away at v(x), and S2 leaves Cs at the output. The output is held at its clip levels, and charge on in and x is conserved through every switch event and clip. During the pulse the pair pulls in towards VDD through the PMOS's on-resistance, or with polarity 1 towards ground through the NMOS's, as the sequencer's polarity pin does. Otherwise it leaks into in, the same for either polarity since the code is then readout. The DC current into x is the channel run's, and the scnet's own leakage is taken out of its charge per cycle so it is counted once.
* The current into x is the channel run's operating point plus a clocked part. The operating point holds S1 closed, while the running clock also leaves the Cs node on out for half of each period and adds the switches' charge at each edge, which the operating point does not show. The clocked part is the current into x that makes the model's settled step, the output at 5 MHz less that at 50 kHz, equal to the step run's. The settled levels are linear in the current, so one trial gives it. The scnet's charge per cycle stays in the model as before, so the clocked part holds only what is left.
* The run starts in settled readout (the state that repeats itself every 50 kHz period), opens the window, applies the 200 us pulse 100 us later, closes the window 600 us after the pulse ends and reads out to 3 ms after the pulse. The baseline is the mean of the two readout periods before the window, and recovery is the time after the pulse's end from which every period mean stays within 10 mV of it up to 3 ms.

Results at the corners
----------------------

Command: ``signoff sim signoff/fastpole.toml model --corner CORNER``, here as run by ``signoff run`` in the CI run of 2026-12-23 on a clean clone (SIGNOFF PASS), once at each corner. The bench took 149 to 155 s of processor time per corner, most of it in the pole, step and scnet runs. Transistor figures are the block runs'.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - recovery_us (at most 450)
     - 415.0
     - 408.2
     - 416.8
     - 399.4
   * - fl_error_pct (at most 10)
     - 0.09
     - 0.29
     - 0.90
     - 0.42
   * - fL, model / transistor (Hz)
     - 102.1 / 102.2
     - 99.2 / 99.5
     - 105.7 / 104.8
     - 105.3 / 104.8
   * - Residue 450 us after the pulse (mV)
     - 7.25
     - 6.79
     - 7.27
     - 6.26
   * - Late peak after the window closes (mV, at 880 us)
     - 8.81
     - 8.11
     - 9.13
     - 7.73
   * - Current into x at the operating point / clocked part (pA)
     - 0.149 / 0.478
     - 0.553 / 0.047
     - -0.343 / 0.518
     - 0.247 / 0.279
   * - Baseline step, 5 MHz less 50 kHz: from the operating point alone / step run and model (mV)
     - 0.115 / 0.484
     - 0.400 / 0.433
     - -0.284 / 0.145
     - 0.205 / 0.436
   * - Fast ratio, closed form / with the loop
     - 2.028e-3 / 2.054e-3
     - 1.974e-3 / 2.010e-3
     - 2.085e-3 / 2.106e-3
     - 2.084e-3 / 2.105e-3
   * - Gain, model / channel run at 1 kHz
     - -9.934 / -9.934
     - -9.940 / -9.940
     - -9.921 / -9.921
     - -9.920 / -9.920
   * - Input noise (uV)
     - 10.39
     - 9.83
     - 12.09
     - 11.98

The residue at 450 us is not what decides recovery. When the window closes the pole drops to 100 Hz, and the electrode's remaining charge and the baseline step lift the output again to its late peak about 880 us after the pulse. That peak must stay below 10 mV, so the late peak is the margin to watch, and at fast_hot it is 0.87 mV. The clocked part of the current into x, which the operating point does not show, is 0.05 to 0.52 pA; without it the model would put the step 0.03 to 0.43 mV lower.

At the grid point with the largest step (tt, 1.08 V, 70 C, where the step bench reads 1.30 mV, doc/crossings.rst), the model (``signoff sim signoff/fastpole.toml model --corner tt --at vdd=1.08 --at vref=0.54 --at vdig=1.08 --at temp=70``, run by hand on the commit of the CI run above) recovers at 413.6 us, with a residue of 7.39 mV at 450 us and a late peak of 8.65 mV. Its step run reads 1.30 mV, of which the operating point's 1.82 pA gives 1.41 mV and the clocked part -0.13 pA takes 0.10 mV back.

Against the transistors
-----------------------

The transistor protocol bench at tt in the CI run that the README names recovers at 414.2 us, with a late peak of 8.69 mV and a step of 0.32 mV from the readout baseline to the fast level before the pulse. The model gives 416.2 us and 8.90 mV, with a step of 0.58 mV from the step bench. The tight copy of the protocol deck puts the step at 0.47 mV ("Protocol deck against its tight copy"). The model errs on the side of a late recovery.

On the earlier amplifier, with the switches' well on vdd and the trapezoidal deck, the following was run. At fast_hot_low the transistor protocol (``make protocol CORNER=fast_hot_low``, outside CI) recovers at 420.6 us with a late peak of 9.15 mV and a step of 2.40 mV, against the model's 399.4 us, 7.73 mV and 0.44 mV. Recovery differs by 5%, but the step by more than the 10% that would call for the model to be mended, so the step was chased first. A 200 us copy of the protocol deck at trapezoidal reltol 1e-5 and trtol 7 puts the fast level 0.57 mV above the readout one, against 2.39 mV at the deck's own set-up (reltol 1e-3, trtol 30), and the step bench reads 0.44 mV there. The difference is the protocol deck's tolerances rather than the model (doc/failures.rst, "Protocol's fast level at fast_hot_low set by its tolerances"), so the model stays as it is, and the transistor figure at that corner is the pessimistic one.

The transistor pole_fast bench at fast_hot reads 2.110e-3, against the model's 2.106e-3 with the loop.

Protocol deck against its tight copy
------------------------------------

The protocol deck runs at reltol 1e-3 with chgtol 1e-17, trtol 100 and Gear integration. Its copy at trapezoidal reltol 1e-5 and trtol 7 is the reference for the fast level and the baseline, and both must agree within 0.3 mV. ``make protocol_agreement CORNER=X`` runs the two side by side (``signoff sim signoff/fastpole.toml protocol_lead protocol_tight --corner X --at t_stop=182u -j 2``), each stopped 2 us into the pulse. These are transistor runs of the whole channel with the sequencer in d_cosim, the cells on their schematics and the scnet array extracted from its layout, with S1 and S2 on their vref well, made by hand outside CI. The baseline is the readout output less vref, and the fast-level step is the fast level over the last 10 us before the pulse less that baseline.

.. list-table::
   :header-rows: 1

   * - Corner
     - Baseline, deck / tight (mV)
     - Fast-level step (lead_step_mv), deck / tight (mV)
     - Fast-level step difference (mV)
     - Processor time, deck / tight (s)
     - Accepted points, deck / tight
   * - tt
     - -0.519 / -0.505
     - 0.317 / 0.475
     - -0.158
     - 104.3 / 436.1
     - 48,183 / 170,270
   * - typical_hot
     - -0.500 / -0.491
     - 0.294 / 0.465
     - -0.171
     - 97.2 / 418.7
     - 45,302 / 171,550
   * - fast_hot_low
     - -0.368 / -0.365
     - 0.134 / 0.350
     - -0.217
     - 103.0 / 387.4
     - 49,195 / 159,700

Every figure agrees within 0.3 mV, the largest difference being the fast-level step at fast_hot_low, 0.22 mV. The same deck with trapezoidal integration stopped with 'timestep too small' in a deep n-well diode of the amplifier's isolated p-wells at 90 us (tt), and, with xmu 0.45 or 0.4, at 318 us and 1.32 ms. At chgtol 1e-16 it read a fast-level step of 0.043 mV at tt (0.43 mV off), and at the default chgtol with trtol 30 -0.024, -0.372 and 1.227 mV at tt, typical_hot and fast_hot_low (0.50 to 0.88 mV off). Gear costs points: the whole protocol at tt takes 466,652 accepted points and 1,126 s, where trapezoidal integration took about 308,000, so protocol_points stands in signoff/pending.

Pulse to ground and the corner with the least margin
----------------------------------------------------

The model takes the pulse's polarity as the sequencer's pin does: 0 pulls in to VDD through the PMOS, as the model bench does, and 1 pulls it to ground through the NMOS. The figures below come from the model on the block runs of the CI run that the README names (``make margin RUN=build`` in its clone), with S1 and S2 on their vref well. The pulse to ground leaves a residue of the other sign, so a positive baseline step adds to the late peak after a pulse to VDD and takes from it after a pulse to ground, and a negative step does the reverse. The grid's worst points therefore run with both polarities (doc/crossings.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - ix_pa (pA)
     - Polarity 0: recovery (us) / late peak (mV)
     - Polarity 1: recovery (us) / late peak (mV)
     - Least margin (%)
   * - tt
     - 0.37
     - 416.2 / 8.90
     - 404.2 / 7.93
     - 7.5
   * - slow_cold
     - 0.55
     - 408.4 / 8.14
     - 398.8 / 7.36
     - 9.2
   * - fast_hot
     - -0.27
     - 415.4 / 9.03
     - 415.6 / 9.04
     - 7.6
   * - fast_hot_low
     - -0.21
     - 397.0 / 7.55
     - 393.4 / 7.24
     - 11.8
   * - typical_hot
     - 0.45
     - 425.8 / 9.74
     - 414.0 / 8.77
     - 2.6

typical_hot has the least margin, 2.6% on its late peak with the pulse to VDD, so the row input_current_mismatch takes its ten samples there. They read from 0.16 to 0.53 pA, a mean of 0.374 pA and a sigma of 0.139 pA. With the operating point's current into x forced to the mean and to 3 sigma either side of it, and the clocked part left as the step run gave it, the model reads:

.. list-table::
   :header-rows: 1

   * - Current into x
     - ix_pa (pA)
     - Polarity 0: recovery (us) / late peak (mV)
     - Polarity 1: recovery (us) / late peak (mV)
   * - mean - 3 sigma
     - -0.04
     - 421.8 / 9.42
     - 417.6 / 9.08
   * - mean
     - 0.37
     - 425.2 / 9.69
     - 414.6 / 8.82
   * - mean + 3 sigma
     - 0.79
     - 428.8 / 9.96
     - 411.4 / 8.55

The model recovers over the whole spread with either polarity, with 0.04 mV left on the late peak at mean + 3 sigma with the pulse to VDD. ``make margin RUN=FOLDER`` repeats these runs from any folder that holds the model bench at the five corners and the row's samples, such as a sign-off run (``make margin RUN=build``) or ``signoff sim signoff/fastpole.toml model noise --samples 10 --out FOLDER``. It prints both tables and the corner with the least margin, which it takes as the smaller of the recovery and late peak margins, each as a share of its limit, over both polarities. It fails when the samples ran at another corner.

The transistor protocol at typical_hot (``make protocol_typical_hot``, Gear deck, by hand outside CI on the circuit of the README's run) recovers at 425.6 us with a late peak of 9.69 mV after the pulse to VDD, and at 414.2 us with 8.79 mV after the pulse to ground, against the model's 425.8 us / 9.74 mV and 414.0 us / 8.77 mV. Its fast level before the pulse is 0.29 mV above the readout baseline, against the model's step of 0.58 mV and 0.47 mV from the tight copy of the deck (above). Recovery agrees within 0.1%, and the step within 0.3 mV of the model.

Budget of the current into x
----------------------------

The late peak after the window closes is the electrode's residue plus about 0.8 of the baseline step, so the current into x, which sets the step, has a budget. We ran the model bench at typical_hot and fast_hot on the channel with S1 and S2 on a vref well (``signoff sim signoff/fastpole.toml model --corner C --samples 0``, scnet extracted, by hand outside CI), then the model on those block runs with the operating point's current forced (``python3 -m fastpole.model --reuse FOLDER --set ix_pa=I --set polarity=P``). The clocked part stays as each corner's step run gave it (+0.30 pA at typical_hot, +0.25 pA at fast_hot), so the step column is the model's baseline step with that part included. As run, the operating point reads +0.45 pA at typical_hot and -0.27 pA at fast_hot, and the model recovers at 425.8 and 415.4 us with the pulse to VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - ix_pa forced (pA)
     - Model step (mV)
     - Polarity 0: recovery (us) / late peak (mV)
     - Polarity 1: recovery (us) / late peak (mV)
   * - typical_hot
     - -1.6
     - -1.00
     - 410.2 / 8.43
     - 920.0 / 10.08
   * - typical_hot
     - -1.4
     - -0.84
     - 411.6 / 8.56
     - 428.6 / 9.95
   * - typical_hot
     - -1.2
     - -0.69
     - 413.0 / 8.69
     - 427.0 / 9.82
   * - typical_hot
     - -0.8
     - -0.38
     - 416.0 / 8.94
     - 423.6 / 9.56
   * - typical_hot
     - -0.4
     - -0.07
     - 419.0 / 9.20
     - 420.4 / 9.31
   * - typical_hot
     - +0.0
     - +0.23
     - 422.2 / 9.45
     - 417.4 / 9.05
   * - typical_hot
     - +0.4
     - +0.54
     - 425.4 / 9.71
     - 414.4 / 8.80
   * - typical_hot
     - +0.8
     - +0.85
     - 428.8 / 9.97
     - 411.4 / 8.55
   * - typical_hot
     - +1.0
     - +1.00
     - 940.0 / 10.09
     - 410.0 / 8.42
   * - typical_hot
     - +1.2
     - +1.16
     - 960.0 / 10.22
     - 408.6 / 8.29
   * - fast_hot
     - -1.6
     - -1.12
     - 404.8 / 8.12
     - 427.4 / 9.95
   * - fast_hot
     - -1.4
     - -0.95
     - 406.4 / 8.26
     - 425.6 / 9.82
   * - fast_hot
     - -1.2
     - -0.79
     - 408.0 / 8.39
     - 423.8 / 9.68
   * - fast_hot
     - -0.8
     - -0.46
     - 411.2 / 8.67
     - 420.2 / 9.40
   * - fast_hot
     - -0.4
     - -0.12
     - 414.4 / 8.94
     - 416.8 / 9.13
   * - fast_hot
     - +0.0
     - +0.21
     - 417.8 / 9.21
     - 413.4 / 8.85
   * - fast_hot
     - +0.4
     - +0.54
     - 421.2 / 9.49
     - 410.2 / 8.58
   * - fast_hot
     - +0.8
     - +0.87
     - 424.8 / 9.76
     - 407.0 / 8.31
   * - fast_hot
     - +1.0
     - +1.04
     - 426.6 / 9.90
     - 405.4 / 8.18
   * - fast_hot
     - +1.2
     - +1.20
     - 900.0 / 10.04
     - 404.0 / 8.04

A positive step adds to the late peak after a pulse to VDD and a negative one after a pulse to ground, so each sign of the budget is set by one polarity. The model recovers with a step from -0.84 to +0.85 mV at typical_hot and from -1.12 to +1.04 mV at fast_hot. Past that the late peak crosses 10 mV and recovery jumps to 900 us or more. In the operating point's current, with the clocked part as it is, that is -1.4 to +0.8 pA at typical_hot and -1.6 to +1.0 pA at fast_hot. The rows baseline_step and input_current (and input_current_mismatch) hold 0.7 mV and 0.7 pA either way, which leaves 0.14 mV and 0.1 pA to the nearest edge at typical_hot.


Budget-case runs
----------------

These runs take the block runs of the CI run above at fast_hot and fast_hot_low and change one parameter with ``--set`` (``python3 -m fastpole.model --reuse build/signoff/fastpole/spec/model/CORNER --set NAME=VALUE``). They come from the model.

.. list-table::
   :header-rows: 1

   * - Setting
     - fast_hot: residue at 450 us / late peak (mV)
     - fast_hot: recovery_us
     - fast_hot_low: residue / late peak (mV)
     - fast_hot_low: recovery_us
   * - as run
     - 7.27 / 9.13
     - 416.8
     - 6.26 / 7.73
     - 399.4
   * - ``ratio_fast=1.9e-3``
     - 8.12 / 9.31
     - 428.4
     - 6.96 / 7.88
     - 410.8
   * - ``ratio_fast=1.6e-3``
     - 10.03 / 9.71
     - 450.2
     - 8.52 / 8.21
     - 432.8
   * - ``ix_pa=2``
     - 9.20 / 10.74
     - 1060
     - 7.71 / 8.95
     - 416.2
   * - ``ix_pa=-2``
     - 5.91 / 8.01
     - 403.8
     - 4.41 / 6.20
     - 381.4

``ratio_fast`` sets Cs at 5 MHz for fL/fck = Cs/(2 pi C2), and ``ix_pa`` the operating point's current into x, with the clocked part left as the step run gave it. The forced ratio moves the late peak as well as the residue, because the output holds more of the electrode's step when the window closes. At 1.6e-3, the floor of the pole rows, the protocol fails at fast_hot by 0.2 us. A current of +2 pA into x, the limit of the input current rows, steps the baseline by 2.08 mV at fast_hot and fails through the late peak, while -2 pA helps. At fast_hot_low both cases pass. The limits of the pole and input current rows therefore do not hold the protocol by themselves at fast_hot, and the recovery row is the check that does.

Planted fault
-------------

The fault scnet_cs_mim draws the Cs MIM 2.55 um on a side instead of 3.55 um. These are the model bench's figures from signoff's faults check in the CI run above, on its patched copy with scnet re-extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs at 50 kHz (fF)
     - Fast ratio, closed form
     - Residue at 450 us / late peak (mV)
     - recovery_us
   * - tt
     - 16.24 (25.65 without the fault)
     - 1.28e-3
     - 12.68 / 10.52
     - 1120
   * - slow_cold
     - 17.06 (27.40)
     - 1.23e-3
     - 12.23 / 9.82
     - 471.4
   * - fast_hot
     - 15.41 (23.94)
     - 1.34e-3
     - 12.71 / 10.85
     - 1200
   * - fast_hot_low
     - 15.33 (23.84)
     - 1.34e-3
     - 10.77 / 9.20
     - 457.8

The recovery row fails at every corner. The fault used to draw the MIM 3.05 um on a side, which stopped failing the recovery row at any corner once the amplifier's fold devices moved into isolated p-wells (doc/failures.rst, "Cs MIM fault passed after the amplifier change").

Limits of the model
-------------------

* The amplifier is one pole with no slew limit, and its clip levels are hard limits from a DC sweep.
* The pair's on-resistance and leakage are linear, and the non-overlap time is left out.
* The injected charge per cycle is the mean of two held networks, which carries no offset that the loop makes around the clock edges.

Input pair well and its vertical PNP
------------------------------------

The pair's n-well hangs one Vsg below the common source, so the p+ sources are forward biased into the well by 0.39 V at fast_hot_low and 0.45 V at ss, 1.08 V, 70 C. PSP carries that junction's current into the well but not the vertical PNP that the source, the well and the substrate form. We placed the kit's pnpMPA at the pair (emitter on the common source, base on the well, collector on vss, 41 um2 of emitter, the two devices' source areas) in the noise bench's operating point and noise run. These are transistor runs of the schematic with scnet extracted, made by hand outside CI on the amplifier as it now stands.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - ss, 1.08 V, 70 C
   * - Tail current (uA)
     - 5.87
     - 4.44
   * - Pair current, without / with the PNP (uA)
     - 5.540 / 5.538
     - 4.243 / 4.231
   * - Pair bulk current into the well (nA)
     - 20.1
     - 60.5 / 58.4
   * - PNP emitter current (nA)
     - 2.0
     - 16.3
   * - Current into x at the defaults, without / with (pA)
     - 0.19 / 0.17
     - 1.69 / 1.69
   * - Current into x at abstol 1e-16 A, without / with (pA)
     - 0.24 / 0.20
     - 1.64 / 1.64
   * - Input noise, without / with (uV)
     - 11.87 / 11.87
     - 11.26 / 11.26

The PNP takes at most 0.3% of the pair's current, the current into x moves by 0.04 pA or less, which is inside the solver's own spread, and the noise does not move in its fourth digit. The PNP's model has no sidewall term, and most of the junction's current is at the gate edge, where it is injected sideways under the channel rather than down into the substrate. No row moves, so the forward bias stays. Lowering it costs gate current instead: in a trial with a well follower eight times wider, which lowers the forward bias, M1's gate current rose to 5.6 to 12 pA at ff.
