# Eskar-Fastpole

Eskar-Fastpole is the recording front end for one electrode of a microelectrode array that also stimulates, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, 1.08 to 1.32 V, 0 to 70 C). A switched-capacitor high-pass preamplifier has a mid-band gain of -C1/C2 = -10 and a low pole fL = fck Cs/(2 pi C2) that follows its clock: 100 Hz at 50 kHz in readout, 10 kHz at 5 MHz in a window from 100 us before each stimulation pulse to 600 us after it, so the output recovers quickly from the pulse.

```
 bath --[R2 || Cc]--R1-- in --+-- C1 (20 x 1 pF) -- x --+-- C2 (2 x 1 pF) --+-- out --> 1 pF
                              |                         +--S1-- Cs --S2-----+
                 stim pair ---+                         +-- ota (-)   ota out
 vref --10k-- ota (+)       bias -> ota       sequencer -> ck -> clkgen -> S1, S2
```

## Blocks

| Block | Form | File |
|---|---|---|
| bias | xschem, beta multiplier with start-up | xschem/bias.sch |
| ota | xschem, folded PMOS-pair first stage, Miller second stage | xschem/ota.sch |
| scnet | xschem, C1, C2, Cs, S1, S2; drawn by a Magic script | xschem/scnet.sch, layout/scnet.tcl |
| clkgen | xschem, non-overlapping phases | xschem/clkgen.sch |
| stim | xschem, stimulation pair, each gate driven by two inverters on the channel's rails | xschem/stim.sch |
| fastpole | hand-written SPICE channel | netlist/fastpole.spice |
| sequencer | SystemVerilog, run in ngspice through d_cosim, routed by the stock OpenROAD flow | rtl/sequencer.sv, flow/ |

The input pair keeps its 100u/2u devices for flicker noise. Their gate current is nulled by the folded first stage, whose fold nodes hold the pair's drains where the drain-overlap part cancels the rest, and the pair's well hangs one Vsg below the common source (doc/failures.rst, "Input pair gate current" and the notes after it).

scnet is drawn as one common-centroid array of 22 cap_cmim units of 1 pF (20 for C1, 2 for C2, top plates on x) in a ring of 30 dummy units, with S1, S2 and Cs beside it. The cell is 410.5 um by 153 um (62,813 um2). `signoff run signoff/scnet.toml` in the same CI run gives zero DRC errors, an LVS match, and a pole ratio from the charge moved per 5 MHz cycle of 2.041e-3, 1.986e-3 and 2.097e-3 at tt, slow_cold and fast_hot on the extracted cell.

![scnet layout](doc/scnet_layout.png)

## Results

The figures come from the CI run of 2026-12-23 on a clean clone (`signoff run signoff/fastpole.toml`, SIGNOFF PASS), with scnet simulated from its extracted layout and the other cells from their schematics. The margin is the distance from the worst figure to its limit. signoff/pending lists every row still open.

| Row | Limit | tt | slow_cold | fast_hot | Worst margin |
|---|---|---|---|---|---|
| gain_1k | -10.3 to -9.7 V/V | -9.951 | -9.953 | -9.943 | 0.24 V/V, fast_hot |
| gain_10k | within 3 dB of 1 kHz | +0.042 | +0.040 | +0.049 | 2.95 dB, fast_hot |
| pole_ratio_slow | 1.6e-3 to 2.4e-3 | 2.038e-3 | 1.984e-3 | 2.092e-3 | 0.31e-3, fast_hot |
| pole_ratio_fast | 1.6e-3 to 2.4e-3 | 2.055e-3 | 2.006e-3 | 2.108e-3 | 0.29e-3, fast_hot |
| recovery_fast | at most 40 mV | 21.4 | 20.0 | 23.1 | 16.9 mV, fast_hot |
| protocol_typical | at most 450 us | 415.2 | | | 34.8 us, tt |
| noise_in | at most 15 uV | 10.38 | 9.81 | 11.95 | 3.05 uV, fast_hot |
| psrr_1k | at least 40 dB | 45.1 | 44.7 | 44.4 | 4.4 dB, fast_hot |
| psrr_1k_mismatch | at least 40 dB, 10 samples | 44.9 to 45.7 | | | 4.9 dB |
| power | at most 40 uW | 27.2 | | | 12.8 uW, tt |
| stability | at least 60 deg | 75.3 | 79.5 | 70.3 | 10.3 deg, fast_hot |
| startup_time | at most 100 us | 0 | 0 | 0 | 100 us |
| startup_current | at least 0.1 uA | 1.02 | 0.78 | 1.39 | 0.68 uA, slow_cold |
| input_current | -2 to 2 pA | 1.14 | 1.06 | 0.87 | 0.86 pA, tt |
| input_current_mismatch | -2 to 2 pA, 10 samples | 0.99 to 1.24 | | | 0.76 pA |

The noise figure is an estimate from .noise with the switches held in phase 1, with the 800 MOhm switched-capacitor resistor's 4kT/R added analytically. startup_time is 0 us because the reference current is within 5% of its final value before the 100 us supply ramp ends. The stability bench also prints GBW (6.96, 5.34 and 9.01 MHz) and the loop gain at 1 kHz (55.8, 53.6 and 58.0 dB) at tt, slow_cold and fast_hot.

The protocol run at tt takes the baseline from settled readout before the window opens (-1.23 mV) and prints a step of 0.51 mV when the clock changes and a late peak of 8.80 mV after the window closes. It takes 344,388 accepted and 40,690 rejected time points and 782 s of ngspice time in the CI run (871 s in `make protocol` on a fresh clone). The whole CI run took 28 minutes on 8 cores.

Supply rejection at 1 kHz is set by vss at every corner: vdd reads 73.4, 75.2 and 61.1 dB and vss 45.1, 44.7 and 44.4 dB at tt, slow_cold and fast_hot, with the output's drift over the measuring window under 1 mV. An ac analysis at tt of the noise deck's set-up (switches held in phase 1, 44.3 dB for vss) splits the vss path. The extracted scnet holds 55 fF between x and vss, which injects vss ripple into x, and C2 turns that charge into output. Moving it alone to a quiet ground gives 49.6 dB, moving the OTA's vss alone gives 47.5 dB, and moving Cs's bottom plate alone gives 45.8 dB.

Stretch rows, which gate nothing: the offset at 3 sigma over 10 samples is -2.60 mV at the 50 kHz clock and -1.50 mV at 5 MHz (limit 50 mV), and psrr at 1 MHz is missed at slow_cold with 26.0 dB (vdd ripple) against 30 dB, with 29.5 dB at tt and 32.0 dB at fast_hot.

The model (fastpole/model.py, the `model` bench) takes its parameters at each corner from five short block runs of the cells that signoff hands it, with scnet extracted, and simulates the 200 us protocol clock period by clock period. It judges recovery as the protocol bench does. doc/model_runs.rst describes its block runs and equations and records the budget-case runs at fast_hot.

| Row | Limit | tt | slow_cold | fast_hot | Worst margin |
|---|---|---|---|---|---|
| recovery_protocol (model) | at most 450 us | 419.2 | 411.6 | 422.8 | 27.2 us, fast_hot |
| model_agreement (fL at 50 kHz, model against a transistor transient) | at most 10% | 0.05 | 0.25 | 0.91 | 9.1%, fast_hot |

At tt the model recovers at 419.2 us and the transistor protocol at 415.2 us, with late peaks of 9.15 and 8.80 mV. doc/datasheet.rst draws the two traces together. At fast_hot the model's late peak, 880 us after the pulse, sits 0.38 mV below the 10 mV limit, so it is the margin to watch. Forcing the fast ratio to 1.6e-3 or the current into x to +2 pA there makes the protocol fail (960 us and 1000 us), so the pole and input-current rows do not hold recovery by themselves.

The sequencer passes its self-checking Icarus bench (seq_bench: 0 failures in 1,686,972 checks, 0 unknown outputs after reset) and goes through the kit's stock OpenROAD flow (seq_flow) with 0 routing DRC and 0 antenna violations. With a 5% derate its worst setup and hold slack are 19.64 and 0.48 ns at the slow corner and 19.85 and 0.17 ns at the fast corner.

Four planted faults are [[fault]] entries, each a patch applied to a copy. clkgen_ph1b_input (the ph1b driver fed from the ph1 node, so S1's PMOS conducts in phase 2) fails gain_1k, scnet_cs_mim (the Cs MIM drawn 3.05 um instead of 3.55 um in layout/scnet.tcl) fails recovery_protocol through the model, sequencer_switch_edge (the clock switch gated on the rising edge) fails seq_failures, and x_via_missing in signoff/scnet.toml (the via under x's exit strap missing, which cuts S1 off from x) fails charge_pole_ratio.

doc/datasheet.rst is the IP's datasheet, written by `make datasheet RUN=BUILD_DIR` from a CI run's sign-off output.

doc/crossings.rst records every transistor row at the slow corner at 70 C and the fast corner at 0 C, which the sign-off corners leave out. There the current into x reads 2.23 pA at the slow corner at 70 C, outside the project's own 2 pA row, which would step the baseline by 1.8 mV when the clock changes. doc/design_review.rst lists each case of the two design reviews with the run that covers it, and doc/failures.rst keeps each design failure with its cause and fix.

## Tools

The project needs the `signoff` command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. xschem, ngspice with d_cosim, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT are needed too. .ci/run installs from Debian's packages any of these that a package provides. The Python packages are in requirements.txt (numpy, scipy, matplotlib, pytest).

## Commands

- `make all` builds the xschem netlists, the sequencer for d_cosim and the scnet layout (build/layout/scnet.gds).
- `make protocol` runs the 200 us protocol at tt on transistors, prints its figures and writes build/protocol_tt.png.
- `make check` runs `signoff run` on each configuration in signoff/ (fastpole.toml for the channel, scnet.toml for the drawn core), prints each run's time, runs the tests with pytest and prints signoff/pending. CI runs it through .ci/run.
- `make crossings` runs the transistor benches at slow_cold at 70 C and fast_hot at 0 C and writes doc/crossings.rst. It is not part of CI.
- `make seq_bench` and `make seq_flow` run the sequencer's Icarus bench and its routed flow on their own.
- `make layout_png` redraws doc/scnet_layout.png from the GDS.
