# Supply rejection at 1 MHz

The stretch row psrr_1m asks for at least 30 dB of input-referred rejection of 5 mV ripple at 1 MHz with the 50 kHz clock, the worse of vdd and vss. The psrr_hf deck reads it as the ripple's output at 1 MHz over the gain at 1 MHz (gain_1m, from a bath tone in its own run), each less a quiet run of the same deck. All figures below are from that deck with scnet extracted and the other cells on the schematic, run with `signoff sim` one corner at a time.

The row is missed at slow_cold on vdd. At 1 MHz the loop gain is about 3 at slow_cold, and the output follows vdd by roughly 1/(1 + T): the deck reads 0.24 V/V from vdd to out there, and gain_1m is 4.7 V/V. The three attempts below follow the project's rule for a row out of reach.

## Attempt 1: Cs bottom plate on vref

Change: Cs's bottom plate moved from vss to vref in xschem/scnet.sch and layout/scnet.tcl, which removes the network's sampling of vss (design review R20). This change is kept.

| Corner | psrr_vdd_1m_db | psrr_vss_1m_db | gain_1m |
|---|---|---|---|
| tt | 29.51 | 31.28 | 5.79 |
| slow_cold | 26.04 | 29.70 | 4.74 |
| fast_hot | 32.58 | 32.28 | 6.85 |
| fast_hot_low | 31.98 | 31.98 | 6.68 |

Why it fell short: the vdd path does not pass through scnet. We split the supply at slow_cold in copies of the run, with only the vdd ripple run (quiet, tone and vdd runs of the same deck):

| Blocks on a ripple-free vdd | psrr_vdd_1m_db |
|---|---|
| none | 26.04 |
| clkgen, scnet and stim | 26.03 |
| ota | 19.59 |
| bias | 22.15 |

The clock generator, the network and the stimulation pair carry none of it. The amplifier and its bias each pass more than the whole channel, and their parts partly cancel.

## Attempt 2: bias and second-stage gate held to vdd

Change, in trial copies of the netlist at slow_cold, with the cells themselves left as they are: a capacitor from pbias to vdd, so the bias follows the supply at 1 MHz, and separately a capacitor from o1, the gate of the second-stage PMOS M6, to vdd. Both are ideal capacitors in the trial.

| Trial | psrr_vdd_1m_db | gain_1m |
|---|---|---|
| pbias to vdd, 1 pF | 25.89 | 4.73 |
| pbias to vdd, 4 pF | 25.56 | 4.73 |
| o1 to vdd, 0.5 pF | 26.30 | 4.93 |
| o1 to vdd, 2 pF | 26.53 | 5.27 |

Why it fell short: neither node sets the figure. The Miller capacitor holds o1 to out at 1 MHz, so the output follows vdd until the loop corrects it, whatever the bias does.

## Attempt 3: more loop gain at 1 MHz

Change, in trial copies of the amplifier netlist: the Miller capacitor CC reduced from 28 um to 22.9 um and 25.6 um on a side (1.2 pF to 0.8 pF and 1.0 pF), which raises GBW. The stability deck was rerun with the same copy.

| CC | psrr_vdd_1m_db, slow_cold | gain_1m, slow_cold | GBW, slow_cold | phase margin, fast_hot |
|---|---|---|---|---|
| 1.2 pF (as drawn) | 26.04 | 4.74 | 5.34 MHz | 69.7 deg |
| 1.0 pF | 28.75 | 5.59 | 6.38 MHz | 62.0 deg |
| 0.8 pF | 32.22 | 6.84 | 7.95 MHz | 52.2 deg |

With 0.8 pF the phase margin is also 57.6 degrees at tt and 52.1 degrees at fast_hot_low. Gain, noise and recovery were not run with it.

Why it fell short: 30 dB at slow_cold needs about 7 MHz of GBW there, and with this compensation that GBW costs the stability row (at least 60 degrees) at the fast corners. The trade is the amplifier's to make, for example with a compensation that does not tie o1 to out. No change was kept.

## After the attempts

The amplifier changed later for the current into x at low supply: its fold devices moved into isolated p-wells, and the Miller capacitor became 1.0 pF with a 50 kOhm nulling resistor. In the CI run of 2026-12-23 that the README names, psrr_1m reads 31.9 dB at tt, 26.2 dB at slow_cold (vdd ripple; vss 29.3 dB), 33.1 dB at fast_hot and 32.9 dB at fast_hot_low, with GBW 5.43 MHz at slow_cold. The 1.0 pF trial of Attempt 3 read 28.75 dB there with 6.38 MHz of GBW; with the isolated fold devices the null puts the fold node d1 at 0.092 V at slow_cold, against 0.146 V before, which took GBW down to 4.7 MHz, and the 1.0 pF capacitor brought it back only to 5.43 MHz (doc/failures.rst, "GBW short at slow_cold with the isolated cascodes"). slow_cold stays below 30 dB.

## Status

psrr_1m stays in signoff/pending as unmet, with its figure of 26.19 dB at slow_cold (vdd) in the last CI run. It gates nothing.
