# Eskar-Fastpole

Eskar-Fastpole is the recording front end for one electrode of a microelectrode array that also stimulates, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, 1.08 to 1.32 V, 0 to 70 C). A switched-capacitor high-pass preamplifier has a mid-band gain of -C1/C2 = -10 and a low pole fL = fck Cs/(2 pi C2) that follows its clock: 100 Hz at 50 kHz in readout, 10 kHz at 5 MHz in a window from 100 us before each stimulation pulse to 600 us after it, so the output recovers quickly from the pulse.

```
 bath --[R2 || Cc]--R1-- in --+-- C1 (20 x 1 pF) -- x --+-- C2 (2 x 1 pF) --+-- out --> 1 pF
                              |                         +--S1-- Cs --S2-----+
           stim pair (en) ----+                         |       |
                                                        |      vref
 vref --10k-- ota (+)       bias -> ota        ota (-) -+               ota out
 sequencer -> ck -> clkgen -> S1, S2        sequencer -> sp, sn, en -> stim
```

## Blocks

| Block | Form | File |
|---|---|---|
| bias | xschem, beta multiplier with start-up | xschem/bias.sch |
| ota | xschem, folded PMOS-pair first stage, Miller second stage | xschem/ota.sch |
| scnet | xschem, C1, C2, Cs, S1, S2; drawn by a Magic script | xschem/scnet.sch, layout/scnet.tcl |
| clkgen | xschem, non-overlapping phases | xschem/clkgen.sch |
| stim | xschem, stimulation pair with its enable and interlock decoded on the channel's rails | xschem/stim.sch |
| fastpole | hand-written SPICE channel | netlist/fastpole.spice |
| sequencer | SystemVerilog, run in ngspice through d_cosim, routed by the stock OpenROAD flow | rtl/sequencer.sv, flow/ |

The channel's pins are `in out vref ck sp sn en vdd vss`. The stimulation PMOS conducts only while en is high with sp/sn = 0/0, and the NMOS only while en is high with sp/sn = 1/1, so the pair never conducts together, and a digital side that is unpowered (every input at 0 V) or held in reset stimulates nothing. Readout is sp/sn = 1/0. The sequencer drives en high from the start of a sequence until the window closes, or until one master cycle after the pulse when tail_us is 0, and holds it low while rst_n is low and after reset. Its flip-flops come up in an unknown state, so rst_n must be held low while the digital supply comes up. Between the supply coming up and the first reset, en, sp and sn could otherwise hold a stimulating code.

The input pair keeps its 100u/2u devices for flicker noise. Their gate current is nulled by the folded first stage, whose fold nodes hold the pair's drains where the drain-overlap part cancels the rest. The drain-gate voltage of that null depends on process and temperature but not on supply, so the fold devices sit in isolated p-wells on their own sources, where body effect cannot pull the fold level down at low supply. The pair's well hangs one Vsg below the common source. The Miller capacitor is 1.0 pF with a 50 kOhm nulling resistor (doc/failures.rst, "Input pair gate current", "Current into x at low supply" and the notes between them).

scnet is drawn as one common-centroid array of 22 cap_cmim units of 1 pF (20 for C1, 2 for C2 in the mirrored columns 3 and 9, top plates on x) in a ring of 30 dummy units, with S1, S2 and Cs beside it. The PMOS of S1 and S2 are 0.35 um wide and share an n-well on vref, so their junctions at x sit at zero bias and put no current into it (doc/failures.rst, "Switch junctions hid the null's error"). Cs's bottom plate is on vref, so the network samples no supply. The cell is 410.5 um by 153 um (62,813 um2). `signoff run signoff/scnet.toml` in the same CI run gives zero DRC errors, an LVS match, and a pole ratio from the charge moved per 5 MHz cycle of 2.040e-3, 1.987e-3, 2.098e-3, 2.097e-3 and 2.043e-3 at tt, slow_cold, fast_hot, fast_hot_low and typical_hot on the extracted cell.

![scnet layout](doc/scnet_layout.png)

## Results

The figures come from the CI run of 2026-12-23 at 22:12 on a clean clone of commit ff80399 (`bash .ci/run`, `signoff run signoff/fastpole.toml` SIGNOFF OPEN with protocol_points pending, `signoff run signoff/scnet.toml` SIGNOFF PASS), with scnet simulated from its extracted layout and the other cells from their schematics. The five corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs), fast_hot (ff, 1.32 V, 70 C, bcs), fast_hot_low (ff, 1.08 V, 70 C, bcs) and typical_hot (tt, 1.32 V, 70 C, typical passives), with vref = vdd/2 and the digital supply vdig = vdd. The margin is the distance from the worst figure to its limit. signoff/pending lists every row still open.

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low | typical_hot | Worst margin |
|---|---|---|---|---|---|---|---|
| gain_1k | -10.3 to -9.7 V/V | -9.917 | -9.934 | -9.908 | -9.926 | -9.934 | 0.21 V/V, fast_hot |
| gain_10k | within 3 dB of 1 kHz | +0.055 | +0.039 | +0.061 | +0.046 | +0.042 | 2.94 dB, fast_hot |
| pole_ratio_slow | 1.6e-3 to 2.4e-3 | 2.043e-3 | 1.992e-3 | 2.100e-3 | 2.099e-3 | 2.044e-3 | 0.30e-3, fast_hot |
| pole_ratio_fast | 1.6e-3 to 2.4e-3 | 2.035e-3 | 1.992e-3 | 2.095e-3 | 2.081e-3 | 2.049e-3 | 0.31e-3, fast_hot |
| recovery_fast | at most 40 mV | 21.5 | 20.0 | 23.3 | 19.2 | 23.4 | 16.6 mV, typical_hot |
| recovery_protocol (model) | at most 450 us | 416.2 | 408.4 | 415.4 | 397.0 | 425.8 | 24.2 us, typical_hot |
| protocol_typical | at most 450 us | 414.2 |  |  |  |  | 35.8 us, tt |
| noise_in | at most 15 uV | 10.38 | 9.87 | 11.94 | 11.84 | 11.31 | 3.06 uV, fast_hot |
| psrr_1k | at least 40 dB | 46.7 | 44.6 | 45.9 | 45.4 | 47.1 | 4.6 dB, slow_cold |
| psrr_1k_mismatch | at least 40 dB, 10 samples | 46.1 to 47.4 |  |  |  |  | 6.1 dB |
| power | at most 40 uW | 27.1 |  |  |  |  | 12.9 uW, tt |
| stability | at least 60 deg | 71.5 | 76.9 | 65.7 | 66.6 | 70.7 | 5.7 deg, fast_hot |
| startup_time | at most 100 us | 0 | 0 | 0 | 0 | 0 | 100 us, tt |
| startup_current | at least 0.1 uA | 1.01 | 0.77 | 1.38 | 1.30 | 1.20 | 0.67 uA, slow_cold |
| model_agreement (fL at 50 kHz) | at most 10% | 0.04 | 0.13 | 0.67 | 0.32 | 0.11 | 9.3 %, fast_hot |

The project's own rows, in signoff/fastpole.toml:

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low | typical_hot | Worst margin |
|---|---|---|---|---|---|---|---|
| input_current (operating point) | -0.7 to 0.7 pA | 0.41 | 0.54 | -0.31 | -0.20 | 0.40 | 0.16 pA, slow_cold |
| input_current_mismatch | -0.7 to 0.7 pA, 10 samples, typical_hot | 0.16 to 0.53 |  |  |  |  | 0.17 pA |
| baseline_step (clock running) | -0.7 to 0.7 mV | 0.58 | 0.47 | -0.02 | 0.16 | 0.58 | 0.12 mV, tt |
| stim_off_current (digital side at 0 V) | -10 to 10 nA | 0.0482 | -0.0043 | 3.25 | 2.98 | 0.388 | 6.75 nA, fast_hot |
| stim_shoot_through (sp/sn = 0/1) | -1 to 1 uA | -0.001 | 0.000 | 0.000 | 0.001 | -0.001 | 1.0 uA, fast_hot_low |
| psrr_49k_vdd (ripple at fck - 1 kHz) | at least 40 dB | 64.9 | 63.2 | 63.6 | 63.7 | 64.6 | 23.2 dB, slow_cold |
| psrr_49k_vss | at least 40 dB | 50.0 | 50.3 | 49.2 | 49.2 | 50.1 | 9.2 dB, fast_hot_low |
| protocol_points | at most 330,000 | 466,652 |  |  |  |  | -136,652, tt |

The noise figure is an estimate from .noise with the switches held in phase 1, with the 800 MOhm switched-capacitor resistor's 4kT/R added analytically. startup_time is 0 us because the reference current is within 5% of its final value before the 100 us supply ramp ends. The start-up deck holds the zero state with a 10 MOhm leak from nb to vss, which the cell without its start-up device cannot leave at slow_cold (doc/failures.rst, "Start-up rows blind to the start-up device"). The stability bench also prints GBW (8.21, 5.43, 10.66 and 10.05 MHz) and the loop gain at 1 kHz (57.2, 53.3, 59.4 and 58.7 dB) at tt, slow_cold, fast_hot and fast_hot_low.

The current into x is read from the noise bench's operating point at the solver's defaults. Read again at abstol 1e-16 A and vntol 1 nV it is 0.45, 0.54, -0.31, -0.26 and 0.45 pA at the five corners. The baseline step is the output's settled mean at 5 MHz less that at 50 kHz, from the step bench with the clock running. The operating point does not give all of it: with the clock running the Cs node also sits on out for half of each period, and at typical_hot the step is 0.58 mV where the operating point's current alone accounts for 0.35 mV. The model takes that clocked part from a run of the step deck (doc/model_runs.rst). Both rows hold 0.7, inside what the model leaves for recovery at typical_hot and fast_hot with either pulse polarity (doc/model_runs.rst, "Budget of the current into x").

The protocol run at tt takes the baseline from settled readout before the window opens (-0.52 mV) and prints a step of 0.32 mV when the clock changes and a late peak of 8.69 mV after the window closes. It integrates with Gear and takes 466,652 accepted and 59,293 rejected time points, which misses protocol_points (signoff/pending, doc/failures.rst, "Protocol deck stopped in the deep n-well diodes"). At typical_hot (`make protocol_typical_hot`, outside CI) it recovers at 425.6 us with the pulse to VDD and 414.2 us with the pulse to ground.

Supply rejection at 1 kHz is set by vss at every corner: vdd reads 75.3, 71.9, 62.2, 63.3 and 72.7 dB and vss 46.7, 44.6, 45.9, 45.4 and 47.1 dB at tt, slow_cold, fast_hot, fast_hot_low and typical_hot. Ripple on vss at 49 kHz, which the clock folds to 1 kHz, read 33.9 dB at tt while Cs's bottom plate sat on vss, and reads 50.0 dB with it on vref.

Stretch rows, which gate nothing: the offset at 3 sigma over 10 samples lies within -1.88 to +0.54 mV at the 50 kHz clock and -1.29 to +0.95 mV at 5 MHz (limit 50 mV), and psrr at 1 MHz is missed at slow_cold with 26.5 dB (vdd ripple) against 30 dB, with 31.9, 33.1, 32.9 and 32.1 dB at tt, fast_hot, fast_hot_low and typical_hot. doc/attempts/psrr_1m.md records three attempts on it.

The model (fastpole/model.py, the `model` bench) takes its parameters at each corner from six short block runs of the cells that signoff hands it, with scnet extracted, and simulates the 200 us protocol clock period by clock period. It judges recovery as the protocol bench does. At tt the model recovers at 416.2 us and the transistor protocol at 414.2 us, with late peaks of 8.90 and 8.69 mV. doc/datasheet.rst draws the two traces together. The model's late peak, 880 us after the pulse, is largest at typical_hot (9.74 mV), so it is the margin to watch. With the pulse to ground the model recovers at every corner too (404.2 us at tt, 414.0 us at typical_hot), and with the current into x at the mean and 3 sigma either side of input_current_mismatch's samples at typical_hot (doc/model_runs.rst).

The sequencer passes its self-checking Icarus bench (seq_bench: 0 failures in 2,072,160 checks, 0 unknown outputs after reset) and goes through the kit's stock OpenROAD flow (seq_flow) with 0 routing DRC and 0 antenna violations. With a 5% derate its worst setup and hold slack are 19.64 and 0.47 ns at the slow corner and 19.85 and 0.17 ns at the fast corner.

Six planted faults are [[fault]] entries, each a patch applied to a copy:

| Fault | Slip | Row that catches it |
|---|---|---|
| clkgen_ph1b_input | the ph1b driver fed from the ph1 node, so S1's PMOS conducts in phase 2 | gain_1k |
| scnet_cs_mim | the Cs MIM drawn 2.55 um instead of 3.55 um in layout/scnet.tcl | recovery_protocol, through the model |
| sequencer_switch_edge | the clock switch gated on the rising edge | seq_failures |
| stim_interlock | the stimulation gates decoded without the interlock | stim_shoot_through |
| bias_no_startup | the start-up injection device MS3 left out | startup_current, at slow_cold |
| x_via_missing (signoff/scnet.toml) | the via under x's exit strap missing, which cuts S1 off from x | charge_pole_ratio |

doc/datasheet.rst is the IP's datasheet, written by `make datasheet RUN=BUILD_DIR` from a CI run's sign-off output.

## Off the sign-off corners

`make crossings` writes doc/crossings.rst. It reads the current into x at every point of the grid of process (ss, tt, ff, and the skewed sf and fs with typical passives), supply (1.08, 1.2, 1.32 V) and temperature (0, 27, 70 C) under two solver set-ups, and runs every short bench at three crossings: slow and cold at high supply, and both crossings of passives against transistors. The record was made before the project's rows on the current into x and the step were tightened from 2 pA and 1.6 mV to 0.7 pA and 0.7 mV, so it prints the old limits. Over ss, tt and ff the grid runs from -0.65 to +0.67 pA. At the crossings ff, 1.08 V, 70 C with slow passives reads -0.99 pA and ss, 1.08 V, 0 C with fast passives +0.93 pA (step -0.60 and +0.70 mV), outside the 0.7 pA row, since the bias current moves with the resistors and the null with it. The model there (`signoff sim CONFIG model --corner ff_wcs` and `ss_bcs`, CONFIG being the crossings' build configuration) recovers at 398.2 and 402.4 us. The skewed processes miss at most of their points, from -6.90 pA (sf, 1.32 V, 70 C) to +2.57 pA (fs, 1.32 V, 70 C), since the amplifier's null follows two NMOS Vgs while the gate current it cancels is the PMOS pair's. signoff/pending holds them (input_current_aim and input_current_skewed), and doc/attempts/input_current_skewed.md records three attempts.

At the grid's three points furthest from zero of each sign `make crossings` also runs the step and model benches, and the model again with the pulse to ground. Every one of the six is at a skewed corner. The steps read -10.94, -9.85 and +1.83 mV at fs, 70 C and 1.32, 1.2 and 1.08 V, and -4.79, -4.51 and -4.06 mV at sf, 1.32 V, 70 C, 1.2 V, 70 C and 1.32 V, 27 C. At fs and high supply the step comes from a clocked leak of about -15 pA in the extracted scnet that the operating point does not show (doc/failures.rst, "Clocked leak in scnet at fs and high supply"). The model recovers at 340 to 420 us with the pulse to VDD at all six and fails with the pulse to ground at five of them, from 1260 to 1860 us. The run took 22.8 minutes of wall time and 67.2 processor minutes on 4 cores.

With the digital supply at 1.08 V and the channel at fast_hot (`--at vdig=1.08`), psrr_1k reads 45.37 dB and recovery_fast 23.08 mV. In the fast window the channel draws 27.9 uW at tt (the power bench's power_fast_uw), and `make fast_window` reads supply rejection at 1 kHz with the 5 MHz clock as 46.2 dB (vss) and 74.0 dB (vdd) at tt. That make target takes about 22 processor minutes a rail, so no CI row holds it. The input pair's forward-biased well, with the kit's vertical PNP placed at the pair, moves no row (doc/model_runs.rst, "Input pair well and its vertical PNP").

## CI cost

Every run prints its processor time, and CI's table adds it up by bench. In the CI run above the two sign-off configurations took 185.6 processor minutes (179.4 for the channel, faults included, and 6.3 for scnet), and the whole of `bash .ci/run` took 44.2 minutes of wall time and 189.7 processor minutes on 8 cores. That is over the 180 processor minutes that a two-core CI machine allows, and it was measured while two protocol runs at typical_hot shared the machine, which inflates every run's processor time (the same benches took up to 1.4 times as long under load as on a quiet machine). The psrr bench with its 10 mismatch samples is the largest share (56.4 minutes), then the model with its fault and the protocol, which now integrates with Gear (19.0 minutes). Each bench's minutes is at least twice its processor time on a quiet machine.

doc/design_review.rst lists each case of the four design reviews with the run that covers it, and doc/failures.rst keeps each design failure with its cause and fix.

## Tools

The project needs the `signoff` command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. xschem, ngspice with d_cosim, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT are needed too. .ci/run installs from Debian's packages any of these that a package provides. The Python packages are in requirements.txt (numpy, scipy, matplotlib, pytest).

## Commands

- `make all` builds the xschem netlists, the sequencer for d_cosim and the scnet layout (build/layout/scnet.gds).
- `make protocol` runs the 200 us protocol on transistors, prints its figures and writes build/protocol_CORNER.png. It runs at tt unless CORNER is given, and POLARITY=1 stimulates to ground on sn.
- `make check` runs `signoff run` on each configuration in signoff/ (fastpole.toml for the channel, scnet.toml for the drawn core), prints each run's time and processor time, runs the tests with pytest and prints signoff/pending. CI runs it through .ci/run.
- `make protocol_agreement CORNER=X` runs the protocol deck and its tight-tolerance copy, both stopped 2 us into the pulse, and prints each one's baseline and fast level (doc/model_runs.rst, "Protocol deck against its tight copy"). `make protocol_typical_hot` runs the whole protocol at typical_hot with each pulse polarity. Neither is part of CI.
- `make crossings` runs the 45-point grid of the current into x (ss, tt, ff, sf and fs by supply and temperature), the step and model benches at the grid's three points furthest from zero of each sign with the model rerun for each pulse polarity, and every short bench at the three crossings, and writes doc/crossings.rst. It is not part of CI. `CORES` (4 unless given) sets how many simulations run side by side.
- `make margin RUN=BUILD_DIR` runs the model at each sign-off corner with each polarity from a run's block runs, picks the corner with the least recovery margin and reruns the model there with the current into x at the mean and 3 sigma either side of input_current_mismatch's samples.
- `make fast_window` reads supply rejection at 1 kHz with the 5 MHz clock at tt. It is not part of CI.
- `make seq_bench` and `make seq_flow` run the sequencer's Icarus bench and its routed flow on their own.
- `make layout_png` redraws doc/scnet_layout.png from the GDS.
