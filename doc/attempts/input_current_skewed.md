# Current into x at the skewed process corners

The project's row input_current held the DC current into the amplifier's inverting input x within 2 pA at every sign-off corner while these attempts were made, and now holds it within 0.7 pA. Recovery asks for less. The model recovers within 450 us at tt, 1.32 V, 70 C with up to 1.2 pA and at ff, 1.32 V, 70 C with up to 0.8 pA, so we aim at about 0.8 pA either way. The kit's skewed processes sf and fs are not sign-off corners, but the null on the input pair's gate current must hold there too (design review R28).

The figure is ix_pa of the noise bench, the current through the 800 MOhm stand-in for the switched-capacitor resistor at the operating point with S1 closed, read at the solver's defaults. ix_tight_pa is the same current at abstol 1e-16 A. The bench ix_split adds the pair's own gate current (pair_pa) and its drain-gate voltage vref - d1 (pair_vdg_mv). The skewed points were run with a configuration that includes the sign-off one and adds corners at sf and fs (devices only, passives typical), with vref = vdd/2 and vdig = vdd:

    signoff sim CONFIG noise ix_split --corner C --schematic --samples 0

Every figure below is from the schematic, with every cell on its schematic. The points are sf and fs at 1.32 V, 70 C, sf at 1.32 V, 27 C, fs at 1.2 V, 70 C, and the five sign-off corners.

## The null and what it must follow

One pair device (100u/2u) carries about 88 pA of gate current with its drain at its source. The drain-overlap part flows the other way and grows with the drain-gate voltage, so the current nulls at one fold level. We swept a single pair device's drain at 1.32 V, 70 C, with its source and well held at the levels the channel gives at each process:

| Process | Pair Vsg (mV) | Null at vdg (mV) | Slope (pA/V) | vdg for ix = 0 in the channel (mV) |
|---|---|---|---|---|
| ff | 152 | 245 | 143 | 238 |
| sf | 168 | 286 | 94 | 266 |
| tt | 186 | 329 | 44 | 319 |
| fs | 204 | 390 | 21 | 382 |

The last column also cancels the switches' own leakage into x, which is -1.3 pA at sf and +0.2 pA at fs. The wanted drain-gate voltage moves by 2.4 (ff to tt) to 2.8 (ff to fs) times the pair's Vsg, and slightly against the NMOS (lower where the NMOS is slow). A fold level of vref less two NMOS Vgs moves with the NMOS instead: at sf it sits 84 mV too high, at fs 108 mV too low.

## Attempt 1: switches S1 and S2 narrower, wells on vref, cascodes 7.6u

Change: S1 and S2's PMOS at 0.35 um with their shared n-well on vref, and the fold cascodes MNC1 and MNC2 at 7.6u/1u. This is the starting point of the attempts below.

| Point | ix_pa | ix_tight_pa | pair_pa | pair_vdg_mv | vin_rms_uv |
|---|---|---|---|---|---|
| sf, 1.32 V, 70 C | -7.20 | -7.20 | -5.94 | 350 | 11.41 |
| fs, 1.32 V, 70 C | 2.57 | 2.50 | 2.42 | 274 | 11.32 |
| sf, 1.32 V, 27 C | -6.22 | -6.22 | -5.23 | 412 | 10.49 |
| fs, 1.2 V, 70 C | 2.34 | 2.31 | 2.43 | 272 | 11.28 |
| tt | 0.28 | 0.35 | 0.70 | 369 | 10.36 |
| slow_cold | 0.57 | 0.55 | 0.74 | 445 | 9.86 |
| fast_hot | -0.80 | -0.83 | 0.23 | 243 | 11.94 |
| fast_hot_low | -0.56 | -0.56 | 0.54 | 239 | 11.84 |
| typical_hot | 0.29 | 0.29 | 0.80 | 311 | 11.29 |

Why it fell short: it removes the switches' well leakage, but the fold level still follows the NMOS. The sign-off corners hold and the skewed ones are 3 to 9 times outside 0.8 pA.

## Attempt 2: less gate area on x

Change: M1 and M2 at 60u/2u (ng 12) instead of 100u/2u. The smaller pair runs at a higher current density, its Vsg rises by about 22 mV and the null moves to a larger drain-gate voltage. With the cascodes left at 7.6u every point moved positive (fast_hot 6.84 pA, typical_hot 2.76 pA, and 5.11 and 2.18 pA at 70u/2u), so the cascodes were narrowed to 1.8u/1u to put the null back between fast_hot and typical_hot.

| Point | ix_pa | ix_tight_pa | pair_pa | pair_vdg_mv | vin_rms_uv |
|---|---|---|---|---|---|
| sf, 1.32 V, 70 C | -5.14 | -5.11 | -4.15 | 429 | 12.36 |
| fs, 1.32 V, 70 C | 2.28 | 2.28 | 1.98 | 349 | 12.47 |
| sf, 1.32 V, 27 C | -4.11 | -4.11 | -3.25 | 481 | 11.33 |
| fs, 1.2 V, 70 C | 2.05 | 2.09 | 1.99 | 345 | 12.43 |
| tt | 0.72 | 0.72 | 0.97 | 435 | 11.31 |
| slow_cold | 0.96 | 0.92 | 0.94 | 483 | 14.10 |
| fast_hot | -0.04 | -0.12 | 0.74 | 318 | 12.74 |
| fast_hot_low | 0.27 | 0.27 | 1.19 | 310 | 12.63 |
| typical_hot | 0.52 | 0.52 | 0.85 | 388 | 12.37 |

Why it fell short: the spread between sf and fs fell from 9.8 pA to 7.4 pA, much less than the gate area (0.6 of it). The pair's Vsg rose by 22 mV at the same time, and we did not separate the two effects. The skewed points stay 2.5 to 6.5 times outside 0.8 pA. Noise at slow_cold rose to 14.10 uV against the specification's 15 uV, and d1 fell to 57 mV there, below what the fold sinks need to stay saturated. This change was not kept, and not combined with attempt 3.

## Attempt 3: a fold level set by PMOS diodes from the pair's source

Change, in the ota schematic, on top of attempt 1:

- The follower MF1, its sink MF2 and the floor (MFB, MFD0 to MFD2) are removed.
- Three PMOS diodes hang from the pair's common source cs: MR1 and MR2 at 80u/0.5u and MR3 at 80u/2u, each with its n-well on its own drain, so that its well is forward biased as the pair's is. Their bottom node nb sits three diode Vsg below cs, that is vref plus one pair Vsg less three.
- An NMOS diode MRN (0.5u/2u, in its own p-well on nb, isolated by DW3) lifts vcn one Vgs above nb. It is fed by MRS (1u/2u from pbias, a tenth of a bias unit), and MRK (8.6u/10u from vbn) sinks the chain and MRN together, about half a unit for the chain.
- MRN cancels the Vgs of the cascode MNC1, so d1 = nb less a small NMOS remainder. MRN spreads a little more than MNC1 over process, which leaves the fold level slightly lower where the NMOS is slow, as the switches' leakage asks.
- The tail MT goes from 45u to 47.5u (ng 10), so the pair loses only a quarter unit (about 4 units against 4.25) to the chain, which takes half a unit from cs, and GBW at slow_cold stays above 5 MHz.
- A 0.5 pF cap_cmim (CN, 18.2 um square) holds vcn to vss. Without it the cascode gates see a few hundred kOhm and the phase margin at fast_hot fell to 59.99 deg (with the tail at 50u).

The sizes were chosen from the operating points above. We measured the Vsg of PMOS and NMOS diodes of many sizes at each point's bias current, combined three PMOS and one NMOS against the wanted drain-gate voltage of each point, and set the level with the width of MRK in the channel. With MRK at 9.4u and the tail at 47.5u, fast_hot read -2.67 pA, and 8.6u brought it to -0.39 pA. At slow_cold the diode measurements put d1 near 50 mV, but MRK leaves saturation there and the chain's current falls, which holds d1 at 104 mV without a floor device.

| Point | ix_pa | ix_tight_pa | pair_pa | pair_vdg_mv | vin_rms_uv |
|---|---|---|---|---|---|
| sf, 1.32 V, 70 C | 0.36 | 0.36 | 1.62 | 253 | 11.67 |
| fs, 1.32 V, 70 C | 0.83 | 0.81 | 0.71 | 339 | 11.49 |
| sf, 1.32 V, 27 C | -0.30 | -0.32 | 0.71 | 325 | 10.71 |
| fs, 1.2 V, 70 C | 0.70 | 0.70 | 0.81 | 334 | 11.44 |
| tt | 0.29 | 0.28 | 0.64 | 364 | 10.54 |
| slow_cold | 0.63 | 0.63 | 0.84 | 436 | 9.84 |
| fast_hot | -0.39 | -0.39 | 0.63 | 233 | 12.14 |
| fast_hot_low | 0.64 | 0.64 | 1.71 | 224 | 12.01 |
| typical_hot | 0.45 | 0.49 | 1.02 | 297 | 11.53 |

The other rows, `signoff sim signoff/fastpole.toml gain stability noise psrr --corner C --schematic --samples 0`, before and after the change:

| Corner | gain_1k | drop_10k_db | vin_rms_uv | psrr_1k_db | phase_margin_deg | gbw_mhz |
|---|---|---|---|---|---|---|
| slow_cold, attempt 1 | -9.960 | 0.029 | 9.86 | 49.58 | 78.1 | 5.53 |
| slow_cold, attempt 3 | -9.962 | 0.029 | 9.84 | 48.99 | 76.8 | 5.84 |
| fast_hot, attempt 1 | -9.961 | 0.032 | 11.94 | 54.04 | 66.4 | 10.67 |
| fast_hot, attempt 3 | -9.960 | 0.033 | 12.14 | 53.24 | 65.7 | 10.22 |
| typical_hot, attempt 1 | -9.962 | 0.031 | 11.29 | 56.17 | 71.3 | 8.40 |
| typical_hot, attempt 3 | -9.962 | 0.031 | 11.53 | 55.02 | 70.8 | 8.06 |

The mismatch row at typical_hot (noise bench, 10 samples) reads 0.17 to 0.93 pA with sigma 0.24 pA, against 0.05 to 0.41 pA and sigma 0.14 pA for attempt 1. MRN is small (1 um2) and the chain's current is the difference of two mirrors, which adds to the spread.

Recovery was read with the model bench at the two skewed points (`signoff sim CONFIG model --corner C --schematic --samples 0`), then rerun on its block runs (`python3 -m fastpole.model --reuse FOLDER --set ...`). On the schematic, Cs reads 21.7 fF and the fast ratio 1.73e-3 at both points, well below the 2.04e-3 that the extracted cell gives at tt, and recovery_protocol reads 1,020 us at fs and 1,100 us at sf. At sf it fails even with no current into x (1,040 us, late peak 10.39 mV). We therefore set ratio_slow and ratio_fast to 2.04e-3 and read recovery at each pulse polarity (0 pulses to VDD, 1 to ground):

| Point | ix_pa set | Recovery, polarity 0 (us) | Late peak (mV) | Recovery, polarity 1 (us) | Late peak (mV) |
|---|---|---|---|---|---|
| sf, 1.32 V, 70 C | 0.36 (attempt 3) | 428.4 | 9.96 | 411.0 | 8.54 |
| sf, 1.32 V, 70 C | -7.20 (attempt 1) | 378.4 | 5.19 | 1,400 | 13.43 |
| fs, 1.32 V, 70 C | 0.83 (attempt 3) | 425.0 | 9.69 | 413.8 | 8.78 |
| fs, 1.32 V, 70 C | 2.57 (attempt 1) | 1,080 | 10.81 | 401.6 | 7.67 |

The window is narrower at sf than at ff: with zero current the late peak is already 9.73 mV for the pulse to VDD, and 0.5 pA fails (920 us). At fs the model holds from between -0.8 and -1.2 pA (polarity 1) to beyond +1.2 pA (polarity 0).

On the operating point the change held: every point is within 0.85 pA, the skewed points recover in the model with Cs at its extracted ratio, and gain, noise, supply rejection and stability hold at slow_cold, fast_hot and typical_hot. The margins are thin: fs at 1.32 V, 70 C reads 0.83 pA (0.81 pA at the tight set-up), slightly over the 0.8 pA aim, and sf's late peak is 0.04 mV from the 10 mV limit. Moving the level helps one end only, since fast_hot is 2.4 mV of drain-gate voltage from -0.8 pA while fs needs 1.5 mV more to come under +0.8 pA. Three PMOS diodes against one pair Vsg give about the right slope between ff and tt, and fs asks for more than the same law gives.

Why it is not kept yet: the rows input_current and input_current_mismatch now hold 0.7 pA, the model's budget at typical_hot with margin (doc/model_runs.rst, "Budget of the current into x"), and under mismatch at typical_hot this change reads up to 0.93 pA (sigma 0.24 pA), so it would miss input_current_mismatch and put mean + 3 sigma (about 1.2 pA) past the +0.8 pA that the model recovers with. The diode chain's small NMOS and the difference of two mirrors add that spread. With scnet extracted the grid also finds a clocked leak of about -15 pA in the network at fs, 1.32 V and 1.2 V, 70 C (doc/failures.rst, "Clocked leak in scnet at fs and high supply"), which sets the step there (-10.9 mV) whatever the operating point's current, and which this change does not touch. The change stays on record here as the direction for the null: a fold level that follows the pair's Vsg, with its own spread brought under the mismatch row.

Not run with this change: the model and the whole-channel benches at the sign-off corners, the power and start-up rows, the extracted scnet, and the skewed points under mismatch.
