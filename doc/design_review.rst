Design review
=============

The plan was reviewed against the specification before design, and the first whole channel was reviewed again once it ran. The tables keep each failing case, its severity, the fix and the run that covers it, with the result. The first three tables keep the figures of the runs that closed each case, on the design as it then stood, and later changes have moved some of them; the README holds the figures of the last run. The figures of the third table, unless stated, come from the CI run of 2026-12-23 at 12:53 on a clean clone (`signoff run signoff/fastpole.toml`, SIGNOFF PASS, four corners), and those of the fourth from the CI run that the README names. In every run scnet is extracted from its layout and the other cells are on the schematic.

Review of the plan
------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Run and result
   * - R1. The 10 kHz pole runs into the loop bandwidth at 1 MHz GBW and reads 2.26e-3 to 2.42e-3.
     - serious
     - GBW at least 5 MHz at slow_cold.
     - stability prints GBW: 6.96 MHz at tt, 5.34 MHz at slow_cold, 9.01 MHz at fast_hot. pole_fast and pole_slow agree within 1.2% at each corner.
   * - R2. The stability bench missed the electrode, which isolates C1 above 80 kHz.
     - serious
     - Loop broken at the OTA output with the electrode, stimulation pair and load, in both phases.
     - stability: 75.3, 79.5 and 70.3 degrees at tt, slow_cold and fast_hot (worse phase).
   * - R3. S1 and S2 have no device above threshold at mid-rail at slow_cold.
     - moderate
     - Switches 0.6u/0.13u for at most 0.2 MOhm at slow_cold and 1 fF of channel charge at fast_hot.
     - scnet_charge on the extracted scnet (`signoff run signoff/scnet.toml`): ratio 2.041e-3, 1.986e-3 and 2.097e-3 at tt, slow_cold and fast_hot.
   * - R4. The protocol margin was counted at tt. fast_hot with a low ratio is the budget case.
     - moderate
     - Ratio centred at 2.0e-3 and held at or above 1.9e-3.
     - pole_fast is 2.006e-3 at slow_cold, its lowest corner. The model bench's recovery_us is 419.2, 411.6 and 422.8 us at tt, slow_cold and fast_hot. At fast_hot the model recovers at 434.6 us with the fast ratio forced to 1.9e-3 and fails at 960 us with 1.6e-3 (doc/model_runs.rst).
   * - R5. The window's close moves the baseline by the DC current into x times 792 MOhm.
     - moderate
     - Recovery judged to 3 ms after the pulse. The current into x is held within 2 pA (R12).
     - noise prints 1.14, 1.06 and 0.87 pA at tt, slow_cold and fast_hot. The protocol's late peak is 8.80 mV at tt, and the model's, to 3 ms at every corner, is 9.15, 8.40 and 9.62 mV. With the current into x forced to +2 pA at fast_hot the model fails at 1000 us, and with -2 pA it recovers at 399.8 us.
   * - R6. The CPU budget did not add up.
     - moderate
     - Only recovery_fast and protocol run the sequencer. Other benches clock ck from a source and start from .ic.
     - CI prints each run's time. The protocol is the longest run (R11).
   * - R7. The noise budget left out the 10 kOhm on vref and the shot noise of the current into x.
     - minor
     - Both in the budget, the 10 kOhm noisy in the bench.
     - noise: 10.4, 9.8 and 12.0 uV at tt, slow_cold and fast_hot, including the 3.4 to 3.9 uV resistor term.
   * - R8. The supply-rejection arithmetic was wrong and vss was not tested.
     - minor
     - GBW at least 5 MHz, ripple on vdd and on vss.
     - Loop gain at 1 kHz is 53.6 dB at slow_cold. psrr reads vss as the weaker rail at every corner (R10).
   * - R9. The stimulation pair's leakage target could not be met.
     - minor
     - Budget the real leakage and show its effect on in.
     - noise prints the shift of in: 0.01 mV at tt and 0.65 mV at fast_hot (3.3 nA through the electrode), which C1 blocks.
   * - Second review, case 1. The protocol baseline was the 5 MHz one, which hides the leakage step.
     - moderate
     - The protocol bench takes its baseline from two readout periods before the window opens.
     - protocol prints the step when the clock changes: 0.51 mV at tt (8.7 mV with the first cut's amplifier).
   * - Second review, case 2. A signed recovery error passes a one-sided limit.
     - moderate
     - error_mv is the absolute error. The signed one is printed beside it.
     - recovery_fast: 21.3 mV at tt. A test checks both signs.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Run and result
   * - R10. The supply-rejection figure was set by the output's settling drift, not by the supply.
     - serious
     - Each disturbance (bath tone, vdd ripple, vss ripple) has a run of its own and is read over whole cycles as the difference from a quiet run of the same deck. gain reads its tones the same way. Both print the drift over the measuring window.
     - psrr: vdd 73.4, 75.2 and 61.1 dB, vss 45.1, 44.7 and 44.4 dB at tt, slow_cold and fast_hot, with drifts under 1 mV.
   * - R11. The protocol deck needed about an hour.
     - serious
     - xtrtol beside trtol, the length pins written after reset so there is no power-up window, a start from an operating point solved in readout, and a master clock whose pulse train ends after the window.
     - protocol at tt: 344,388 accepted and 40,690 rejected time points, 782 s of ngspice time in the CI run and 871 s in `make protocol` on a fresh clone. The whole CI run took 28 minutes. Recovery 415.2 us. pole_fast (2.055e-3) and recovery_fast (21.4 mV) read as before at tt.
   * - R12. The current into x changed sign across corners.
     - serious
     - Folded first stage whose fold nodes sit two NMOS Vgs below vref, with the pair wells one Vsg below the common source. The pair keeps its area.
     - input_current: 1.14, 1.06 and 0.87 pA at tt, slow_cold and fast_hot. input_current_mismatch: 0.99 to 1.24 pA over 10 samples.
   * - R13. Mismatch samples stopped in a bench buffer.
     - moderate
     - sp and sn held through 10 kOhm and 1 pF from the rails. The psrr deck runs with a 0.1 us step limit and 2 ns clock edges.
     - psrr_1k_mismatch: 10 of 10 samples, 44.9 to 45.7 dB.
   * - R14. The main command did not finish.
     - moderate
     - R11. The plot is written before make returns signoff's status.
     - `make protocol` on a fresh clone of 2026-12-23 printed recovery_us = 415.2 and the late peak of 8.80 mV, and wrote build/protocol_tt.png (29 kB), in 14 min 47 s.
   * - R15. CI installed nothing.
     - minor
     - .ci/run installs from Debian's packages every tool it finds missing, and names a tool that no package provides.
     - .ci/run with magic and signoff off the path stops with 'missing tool: magic (no Debian package provides it)'.
   * - R16. CI's run-time table read 0 s for runs that timed out.
     - minor
     - Each run's time comes from its log's creation and last write, or from the time-out where the run was stopped, and a run that gave no value is marked. The offset deck starts settled and reads 220 us of readout.
     - CI's table lists every run. In the CI run of 2026-12-22 the pole_slow run that stalled at fast_hot was listed as 'stopped, no value: ratio' after 129 s. offset_slow and offset_fast print over their 10 samples.
   * - R17. At fast_hot the stimulation PMOS turned vdd ripple into input current.
     - serious
     - stim drives each gate through two inverters on the channel's own vdd and vss.
     - psrr with sp held from vdig: vdd 61.1 dB at fast_hot, against 34.9 dB with the first cut's stim.

Review of the closed channel
----------------------------

The channel with scnet drawn, the model, the sequencer's flow and the datasheet were reviewed again, with operating points over the grid of process, supply and temperature and one-change reruns of the start-up, stimulation and supply-rejection decks. The fourth sign-off corner fast_hot_low (ff, 1.08 V, 70 C) came from this review.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Run and result
   * - R18. The main figure failed inside the specified range: at ff, 1.08 V, 70 C the current into x was 4.2 pA, and the model recovered at 960 us.
     - serious
     - The amplifier's fold devices sit in isolated p-wells on their own sources, so the drain-gate voltage that nulls the pair's gate current no longer loses the body effect at low supply. A step bench reads the baseline step with the clock running, and the model takes the part of the step that the operating point does not show from a run of that deck.
     - input_current: 0.08, 0.54, -0.27 and 0.23 pA at tt, slow_cold, fast_hot and fast_hot_low, and -0.12 to 0.22 pA over 10 samples. The grid (`make crossings`, doc/crossings.rst) runs from -1.82 to 1.80 pA under both set-ups, every point inside 2 pA, while the aim of 1 pA is missed at its ends, where the switches' own leakage into x sets the current. baseline_step: 0.48, 0.43, 0.14 and 0.44 mV, and at the grid's three worst points -1.11 mV at ff, 1.32 V, 0 C, 1.30 mV at tt, 1.08 V, 70 C and -0.66 mV at ff, 1.32 V, 27 C (doc/crossings.rst). recovery_protocol at fast_hot_low: 399.4 us (960 us before). The model at tt, 1.08 V, 70 C recovers at 413.6 us. The transistor protocol at fast_hot_low recovers at 420.6 us, and its step of 2.40 mV is mostly the solver's (doc/failures.rst, "Protocol's fast level at fast_hot_low set by its tolerances").
   * - R19. The stimulation pair conducted with every digital input at 0 V and could shoot through at sp/sn = 0/1.
     - serious
     - stim decodes the new enable en with sp and sn on the channel's own rails, so the PMOS conducts only for en high and 0/0 and the NMOS only for en high and 1/1. The sequencer holds en low at and after reset.
     - stim_off_current: 0.05, -0.004, 3.25 and 2.98 nA into in at the four corners with every digital input at 0 V (4.35 uA at tt with the earlier cell). stim_shoot_through: at most 0.001 uA above the readout draw at sp/sn = 0/1 (548.5 uA before). The fault stim_interlock fails stim_shoot_through at every corner.
   * - R20. vss ripple at 51 kHz aliased to 1 kHz at 34.2 dB, since Cs sampled vss every cycle.
     - serious
     - Cs's bottom plate is on vref in the schematic and the layout. Rows on ripple at 49 kHz on each rail.
     - psrr_49k_vss: 49.6, 49.8, 48.8 and 48.9 dB at the four corners (33.9 dB at tt with Cs on vss), psrr_49k_vdd 57.6 dB or more. psrr_1k stays met: 44.3 dB at slow_cold is the lowest, and 46.0 to 47.5 dB over 10 samples.
   * - R21. The start-up rows could not fail: the reference started on the supply ramp alone.
     - serious
     - The start-up deck holds the zero state with a 10 MOhm leak from nb to vss, and the fault bias_no_startup removes MS3.
     - startup_current: 1.01, 0.77, 1.38 and 1.30 uA, settled before the ramp ends. The fault bias_no_startup holds the cell at 0.83 nA at slow_cold and fails startup_current there. At the other corners MN2's off-current starts the cell without MS3 even with the leak, so the fault is caught at slow_cold only.
   * - R22. Time-outs sat at the runs' own times, so a busy machine failed CI.
     - moderate
     - Every run prints its processor time and CI's table adds it up. Each bench's minutes is at least twice its time, the decks are cheaper, and the protocol's accepted time points are a row of their own (protocol_points, at most 330,000).
     - CI's table lists every run's processor time: 147.1 processor minutes for the channel, faults included (129.6 without them), with the protocol at 815 s of its 30 minutes and 308,743 accepted points. The whole CI run took 29.7 minutes on 8 cores.
   * - R23. The protocol bench found the pulse on sp only.
     - moderate
     - The deck saves sn, and the post-processing takes the pulse on either device.
     - protocol at tt: 413.4 us with the pulse to VDD on sp (pulse_on_sn = 0), and 404.8 us with the pulse to ground on sn (`make protocol POLARITY=1`, pulse_on_sn = 1).
   * - R24. The input pair's well is forward biased, and the vertical PNP that this makes was not simulated.
     - moderate
     - The kit's pnpMPA placed at the pair in an operating point (doc/model_runs.rst, "Input pair well and its vertical PNP").
     - At fast_hot_low and at ss, 1.08 V, 70 C the PNP carries 2.0 and 16.3 nA, at most 0.3% of the pair's current. The current into x moves by 0.04 pA or less and the noise not in its fourth digit, so the forward bias stays.
   * - R25. C2's two units sat in the array's centre column.
     - minor
     - C2's units are in two mirrored columns (3 and 9).
     - `signoff run signoff/scnet.toml`: DRC 0, LVS match, charge_pole_ratio 2.040e-3, 1.984e-3, 2.095e-3 and 2.095e-3 at tt, slow_cold, fast_hot and fast_hot_low, and x_via_missing caught.
   * - R26. psrr and power were run in readout only, and the digital supply was always vdd.
     - minor
     - The power deck also reads the fast window, two benches read supply rejection with the 5 MHz clock, and every bench takes its digital supply from the parameter vdig.
     - power_fast_uw: 27.9 uW at tt, against 27.1 uW in readout. `make fast_window`: 46.2 dB (vss) and 74.0 dB (vdd) at tt with the 5 MHz clock, outside CI since each rail takes about 22 processor minutes. At fast_hot with `--at vdig=1.08`: psrr_1k 45.37 dB and recovery_fast 23.08 mV.

Review of the four-corner channel
---------------------------------

The channel signed off at four corners was read again as netlists and traces, with the model run off the sign-off corners, the kit's skewed processes among them, and the current into x forced to set values. The fifth sign-off corner typical_hot (tt, 1.32 V, 70 C) came from this review.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Run and result
   * - R27. Recovery failed at typical_hot: the model read 980 us with a late peak of 10.25 mV, while the current into x (+1.64 pA) and the step (1.20 mV) met their rows. The model bench gave no figure at ss, 1.32 V, 70 C, and the whole-channel protocol could not judge a step under 1 mV.
     - serious
     - S1 and S2's PMOS sit in an n-well on vref and are 0.35 um wide, which removes their junction leakage into x. The project's rows hold the current into x within 0.7 pA and the step within 0.7 mV, inside the model's budget with the current forced (-0.84 to +0.85 mV at typical_hot, -1.12 to +1.04 mV at fast_hot, either polarity). The model takes the pulse's polarity. Its pole run takes 4 ns clock edges. The protocol deck runs at chgtol 1e-17 and Gear integration, and make protocol_agreement compares its fast level with a tight copy.
     - recovery_protocol at typical_hot: 425.8 us with a late peak of 9.74 mV (980 us before), and 414.0 us with the pulse to ground. The transistor protocol there reads 425.6 and 414.2 us (`make protocol_typical_hot`). input_current: 0.41, 0.54, -0.31, -0.20 and 0.40 at tt, slow_cold, fast_hot, fast_hot_low and typical_hot pA. baseline_step: 0.58, 0.47, -0.02, 0.16 and 0.58 mV. The protocol deck's fast level lies within 0.16, 0.17 and 0.22 mV of its tight copy at tt, typical_hot and fast_hot_low (doc/model_runs.rst). The grid's worst points and the crossings run the model (doc/crossings.rst).
   * - R28. The null on the pair's gate current rests on N and P tracking: at the kit's skewed corners the current into x reached +3.95 pA (fs) and -6.75 pA (sf).
     - serious
     - Three recorded attempts (doc/attempts/input_current_skewed.md). The vref well is kept. A fold level from PMOS diodes holds the operating point at sf and fs within 0.85 pA on the schematic, but its mismatch spread (to 0.93 pA at typical_hot) misses the 0.7 pA row, so it is not kept. The skewed points stand in signoff/pending (input_current_skewed).
     - `make crossings`: -0.65 to +0.67 pA over ss, tt and ff, -6.90 to +2.57 pA with sf and fs. At fs, 1.32 V, 70 C the step reads -10.94 mV from a clocked leak in the extracted scnet (doc/failures.rst), and the model fails with one polarity at each of the six worst points. input_current_mismatch at typical_hot: 0.16 to 0.53 pA over 10 samples, and the model recovers at the mean and 3 sigma either side (doc/model_runs.rst).
   * - R29. A digital side that is powered but not yet reset can stimulate.
     - minor
     - The README and the datasheet state that rst_n must be held low while the digital supply comes up, and claim only that an unpowered digital side, or one held in reset, stimulates nothing.
     - None to run; the README and the datasheet were read.

