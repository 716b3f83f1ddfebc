Design review
=============

The plan was reviewed against the specification before design, and the first whole channel was reviewed again once it ran. The tables keep each failing case, its severity, the fix and the run that covers it, with the result. Unless stated, figures come from the CI run of 2026-12-23 on a clean clone (`signoff run signoff/fastpole.toml`, SIGNOFF PASS), with scnet extracted from its layout and the other cells on the schematic.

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
