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
     - Leakage into in at vref in readout, and on-resistance 20 mV below VDD with sp low.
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
* The protocol is simulated period by period. The state holds the voltage on Cc, the charges on in and x, the output and the voltage held on Cs. Each half period is an exact matrix exponential in eight substeps, with the amplifier as one pole at GBW. S1 closing adds Cs and the injected charge to x, S1 opening takes Cs away at v(x), and S2 leaves Cs at the output. The output is held at its clip levels, and charge on in and x is conserved through every switch event and clip. The pair pulls in towards VDD through its on-resistance during the pulse and leaks into in otherwise. The DC current into x is the channel run's, and the scnet's own leakage is taken out of its charge per cycle so it is counted once.
* The current into x is the channel run's operating point plus a clocked part. The operating point holds S1 closed, while the running clock also leaves the Cs node on out for half of each period and adds the switches' charge at each edge, which the operating point does not show. The clocked part is the current into x that makes the model's settled step, the output at 5 MHz less that at 50 kHz, equal to the step run's. The settled levels are linear in the current, so one trial gives it. The scnet's charge per cycle stays in the model as before, so the clocked part holds only what is left.
* The run starts in settled readout (the state that repeats itself every 50 kHz period), opens the window, applies the 200 us pulse to VDD 100 us later, closes the window 600 us after the pulse ends and reads out to 3 ms after the pulse. The baseline is the mean of the two readout periods before the window, and recovery is the time after the pulse's end from which every period mean stays within 10 mV of it up to 3 ms.

Results at the corners
----------------------

Command: ``signoff sim signoff/fastpole.toml model --corner CORNER``, run once at each corner. The bench took 1 min 15 s to 1 min 30 s per corner on one core, most of it in the pole and scnet runs. The fL row comes from the pole block run with a 0.2 us step limit (doc/failures.rst, "Pole deck stalled at a clock edge"), and the other figures did not move with it. Transistor figures are the block runs'.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - recovery_us (at most 450)
     - 419.2
     - 411.6
     - 422.8
   * - fl_error_pct (at most 10)
     - 0.05
     - 0.25
     - 0.91
   * - fL, model / transistor (Hz)
     - 102.4 / 102.3
     - 99.5 / 99.7
     - 106.0 / 105.0
   * - Residue 450 us after the pulse (mV)
     - 7.63
     - 7.12
     - 7.83
   * - Late peak after the window closes (mV, at 880 us)
     - 9.15
     - 8.40
     - 9.62
   * - Baseline step, 5 MHz less 50 kHz (mV)
     - 0.88
     - 0.77
     - 0.72
   * - Fast ratio, closed form / with the loop
     - 2.034e-3 / 2.064e-3
     - 1.979e-3 / 2.017e-3
     - 2.091e-3 / 2.115e-3
   * - Gain, model / channel run at 1 kHz
     - -9.952 / -9.952
     - -9.961 / -9.961
     - -9.941 / -9.941
   * - Input noise (uV)
     - 10.39
     - 9.75
     - 12.06

The residue at 450 us is not what decides recovery. When the window closes the pole drops to 100 Hz, and the electrode's remaining charge and the baseline step lift the output again to its late peak about 880 us after the pulse. That peak must stay below 10 mV, so the late peak is the margin to watch, and at fast_hot it is 0.38 mV.

Against the transistors
-----------------------

The transistor protocol bench at tt (``signoff sim signoff/fastpole.toml protocol --corner tt``, 14 min 26 s) gives recovery 415.2 us, late peak 8.80 mV and a step of 0.51 mV from the baseline to the fast level before the pulse. The model gives 419.2 us, 9.15 mV and 0.87 mV. The period means of the two runs agree within 0.4 mV from 200 us after the pulse to the window's close and again from 800 us, within 0.75 mV just after the close, and within 0.16 mV from 1.5 ms. The model's trace lies above the transistors' by about the difference of the two steps. The DC levels at the two clocks are where the model is least sure. Its step comes from the channel's DC current into x at the operating point (1.14 pA at tt) and the scnet's charge per cycle, and the transistors' own offsets move by several tenths of a millivolt between decks with different clock sources. The model errs on the side of a late recovery.

The transistor pole_fast bench at fast_hot reads 2.108e-3, against the model's 2.115e-3 with the loop.

Budget-case runs
----------------

These runs take the fast_hot block runs of the bench above and change one parameter with ``--set``. They come from the model.

.. list-table::
   :header-rows: 1

   * - Command
     - Residue at 450 us (mV)
     - Late peak (mV)
     - recovery_us
   * - ``python3 -m fastpole.model --reuse build/sim_model_fast_hot/spec/model/fast_hot``
     - 7.83
     - 9.62
     - 422.8
   * - same, ``--set ratio_fast=1.9e-3``
     - 8.70
     - 9.80
     - 434.6
   * - same, ``--set ratio_fast=1.6e-3``
     - 10.60
     - 10.19
     - 960
   * - same, ``--set ix_pa=2``
     - 8.76
     - 10.40
     - 1000
   * - same, ``--set ix_pa=-2``
     - 5.48
     - 7.67
     - 399.8

``ratio_fast`` sets Cs at 5 MHz for fL/fck = Cs/(2 pi C2), and ``ix_pa`` the DC current into x (0.87 pA from the block run). The forced ratio moves the late peak as well as the residue, because the output holds more of the electrode's step when the window closes. At 1.9e-3, the floor set for the fast ratio in the recovery budget, the late peak leaves 0.2 mV. At 1.6e-3, the floor of the pole rows, the protocol fails at fast_hot both at 450 us and after the window. A current of +2 pA into x, the limit of the input current rows, steps the baseline by 1.65 mV and fails through the late peak, while -2 pA helps. The limits of the pole and input current rows therefore do not hold the protocol by themselves at fast_hot, and the recovery row is the check that does.

Planted fault
-------------

The fault scnet_cs_mim draws the Cs MIM 3.05 um on a side instead of 3.55 um. It was run by hand on a patched copy (``make all``, then the model bench at each corner), not through signoff's faults check.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs at 50 kHz (fF)
     - Fast ratio, closed form
     - Late peak (mV)
     - recovery_us
   * - tt
     - 20.58 (25.67 without the fault)
     - 1.63e-3
     - 10.05
     - 940
   * - slow_cold
     - 21.83 (27.43)
     - 1.57e-3
     - 9.24
     - 442.6
   * - fast_hot
     - 19.34 (23.95)
     - 1.68e-3
     - 10.57
     - 1080

The recovery row fails at tt and fast_hot. The pole benches were not run on the fault, and by the model's closed form only slow_cold falls below their floor of 1.6e-3.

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
