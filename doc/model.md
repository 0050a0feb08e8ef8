# Model notes

model/ is a Python package that predicts the macro's gain error, offset spread, input noise and supply rectification from block simulations at the corner under study. Its one locked figure is model_agreement: the input-referred DC shift that a 200 mV peak 13.56 MHz wave on the VDD pin causes, from the model, against the same shift on transistors, within 3 dB. The command bench `python3 -m model.bench` (bench model in signoff/leeshift.toml) runs every block simulation through the netlist that sign-off gives it, so the op-amp's parameters come from its extracted layout, and prints each figure beside the transistor figure that it is compared with.

## Supply rectification

Each op-amp's input pair sees two ripples at once. The gates carry a differential ripple Vd (FB1 or FB2 against the macro's input), and the pair's summed current ripples by It, because its drains, its tail and its bias all move with VDD. gm follows the tail current, so the product of the two leaves a DC difference current, and the op-amp takes it as an input offset:

    dVos = gp Re{It conj(Vd)} / (2 gm),    gp = d gm / d It

This is the second-order differential-pair equation of Fiori and Crovetti (A New CMOS Operational Amplifier Immune to EMI, section 2, equations (2) to (5)). Their It is the tail admittance Y times the gate common mode Vcm, which gives gp Vd Vcm abs(Y) cos(phi + angle Y) / (2 gm). In this macro the drains n1 and m1 follow VDD by design, and the supply reaches the tail through IBIAS as well, so we write It as a sum over every node that the ripple reaches:

    It = sum over X of Y_X V_X,    Y_X = dIt/dV_X (direct) + dIt/dVs T_X

X runs over the op-amp's ports (VDD, INP, INN, OUT, IBIAS, PD, PDB) and the pairs' drains (n1, m1, fa, fb). The direct term is the pair's own transconductance at its gates and its output conductance at its drains. T_X is how far the common source moves per volt on X with every other such node held, which carries the tail's admittance (its device, its junctions and the extracted wiring) and the bias ripple on XM5's gate. The gate terms are Fiori and Crovetti's Y Vcm, and the drain terms are the path that the design-review runs found to dominate (Design review, R14).

The macro's shift is A2's term less A1's (R6). A1's offset moves V1, and with it FB2, by the same amount input-referred, so the two terms enter with opposite signs. Their difference is 5 to 8 % of each term, so the model takes every phasor from one AC run of the whole macro and never subtracts two separate fits. The feedforward pair is modelled in the same way and weighted by Gm3 / (gm1 R1 gm2), which is 1 to 2 % of the macro's figure.

### Where each parameter comes from

| Parameter | Block run | Deck |
|---|---|---|
| Operating point of both pairs, OUT per unit difference current of each pair (the feedforward weight) | op-amp as a follower at VDD/2 on the bias cell, 10 pF and 100 kOhm load, 2 nA difference currents drawn from each pair's drains | benches/model/opamp_block.sp |
| gm, gp, dIt/dV at each terminal | the op-amp's own pair devices, as the netlist draws them (eight fingers a side when extracted), at that operating point, stepped by 3 mV on every terminal and pair of terminals | typed by model/pair.py |
| T_X, the tail's answer to each held node | AC of the op-amp with every port and both pairs' drains held by sources at their operating levels, driven one at a time | typed by model/blocks.py |
| Vd, Vcm, drain, bias and supply phasors of each pair | one AC run of the whole macro in the emi bench's setting, scaled to 200 mV peak on the VDD pin | the emi bench's circuit |

The transistor figure is the bench's own transient: the emi deck with the interferer, less the same deck with none, over the end window (R7). The emi measurement's liveness, supply-current and start-up checks run on it as well. Signs that differ are a failure that prints both numbers.

### Results

Model bench in the sign-off run of CI on a clean clone (`signoff run signoff/leeshift.toml`, commit b60b497, 2026-12-24), both op-amp cells extracted and the bias, rnet and out_hold on the schematic. Shifts in uV, input-referred.

| Corner | Model | Transistors | Agreement (dB) | A1 model / transistors | A2 model / transistors | Every second-order term | Feedforward share |
|---|---|---|---|---|---|---|---|
| tt | +8.91 | +8.25 | +0.67 | 74.8 / 77.5 | 83.7 / 85.7 | +9.67 | -1.0 % |
| ss | +8.62 | +6.74 | +2.13 | 72.1 / 74.5 | 80.7 / 81.2 | +8.61 | -0.3 % |
| ff | +14.46 | +13.58 | +0.54 | 69.6 / 63.3 | 84.1 / 76.9 | +15.58 | -0.8 % |

- Each op-amp's term is within 0.3 dB of its transient shift at tt and ss and 0.8 dB high at ff. The macro's figure is their difference, 9 to 21 % of each term, so a small error in one term moves it by more: at ss A1's term reads 0.29 dB low and A2's 0.05 dB low, and the macro 2.13 dB high, the least margin to the 3 dB row.
- The column "every second-order term" takes the pair's full Hessian in place of the gp form. It agrees with the transistors within 2.1 dB at each corner (+1.4, +2.1 and +1.2 dB).
- Against the first cut (10 kOhm units, B = 4 in both op-amps, dummies on the tails), each op-amp's term is 40 to 50 % larger at tt and the macro's figure two to three and a half times larger, still more than 700 times under the limit.

The planted fault lead_cap_across_r3 moves the lead capacitor from R2 to R3. In sign-off it is caught by pm_a1. `make fault-model` runs the model bench on the project and on a patched copy at every corner (2026-12-24, commit 4d3cef6, 295 s, both op-amp cells extracted; uV):

| Corner | Model, project / fault | Transistors, project / fault | Agreement, project / fault (dB) |
|---|---|---|---|
| tt | +8.91 / -18.19 | +8.25 / -19.79 | +0.67 / -0.73 |
| ss | +8.62 / -20.34 | +6.74 / -23.21 | +2.13 / -1.15 |
| ff | +14.46 / -23.06 | +13.58 / -24.62 | +0.54 / -0.57 |

The fault turns the macro's shift negative at every corner, in the model as on transistors, and the model follows it within 1.2 dB. On transistors the project's figure is now 6.7 to 13.6 uV, against 2.4 to 4.0 uV with the first cut's resistor array and op-amps. The figure is still a difference of two terms of similar size, so an error of a few percent in one term moves it by decibels; at ss the project's agreement is 2.13 dB, the least margin to the 3 dB row in this run.

### Against frequency and amplitude

`make sweep-frequency` runs the same block and probe runs from 1 MHz to 1 GHz at tt, ss and ff, 200 mV peak on the pin at each frequency, and the emi transient at 1, 13.56 and 100 MHz at tt. `make sweep-amplitude` scales the 13.56 MHz result as the square of the amplitude from 10 mV to 1 V, with transients at 0.1, 0.4 and 1 V at tt. Both ran on 2026-12-24 at commit 50c937d (687 and 384 s), both op-amp cells extracted and the bias, rnet and out_hold on the schematic. The CSVs are written to build/model, and the plots are in the datasheet.

| Point at tt | Model (uV) | Transistors (uV) | Agreement (dB) |
|---|---|---|---|
| 1 MHz, 200 mV | +2.65 | +1.79 | +3.4 |
| 13.56 MHz, 200 mV | +8.91 | +8.25 | +0.67 |
| 100 MHz, 200 mV | +22.5 | +22.7 | -0.08 |
| 13.56 MHz, 100 mV | +2.23 | +2.07 | +0.65 |
| 13.56 MHz, 400 mV | +35.6 | +32.3 | +0.85 |
| 13.56 MHz, 1 V | +222.6 | failed | the emi checks refuse the run: VDD current fell from 304.1 to 261.8 uA under the interferer |

- The largest magnitude over the whole sweep is 53.7 uV, at 1 GHz at tt (51.6 uV at ss, 53.0 uV at ff), 186 times under the specification's limit. At ss the macro's figure changes sign three times between 1 and 10 MHz and reaches -10.9 uV near 6.3 MHz.
- At 1 MHz the two op-amps' terms are -5.3 and -2.6 uV in the model, so the macro's figure is again a difference, and the model reads 3.4 dB high there. Only the 13.56 MHz figure is locked.
- At 1 V peak the supply falls to 0.8 V on each trough and the macro no longer runs as a linear amplifier, so the square law has no transistor figure to hold to there.

## Gain error

model/gain.py holds each op-amp at its level and reads its open-loop gain there (benches/model/opamps_held.sp), then solves the two-op-amp network with the resistor unit at the corner. The error comes out near 10/A2 + 0.56/A1. Against the macro at DC (benches/model/gain_macro.sp, one operating point a vid), from the same model bench runs:

| Corner | Least chord gain, model / macro | Greatest, model / macro | A1 / A2 open loop (dB) |
|---|---|---|---|
| tt | 9.9607 / 9.9607 | 9.9649 / 9.9649 | 59.5 / 69.5 |
| ss | 9.9599 / 9.9599 | 9.9632 / 9.9632 | 59.5 / 69.3 |
| ff | 9.9395 / 9.9396 | 9.9504 / 9.9504 | 55.4 / 65.8 |

From the model bench in the same CI run (commit b60b497).

## Offset

model/offset.py draws 500 mismatch copies of one pair finger and one mirror finger, with the kit's mismatch switched on and a fixed seed, and refers their threshold spread to the input through the fingers' count and gm_mirror / gm_pair. The macro's spread is the root sum of both op-amps' and the resistor network's.

| Corner | Model sigma (mV) | Model mean +- 3 sigma (mV) |
|---|---|---|
| tt | 1.24 | -3.85 to 3.61 |
| ss | 1.35 | -4.20 to 3.91 |
| ff | 1.18 | -3.67 to 3.38 |

The offset row's 50 samples at tt give a mean of -0.37 mV and a sigma of 1.28 mV (mean +- 3 sigma -4.21 to 3.46 mV), within 0.3 dB of the model (CI at commit b60b497). On the first cut the same row gave a sigma of 0.98 mV against the same model figure, 2.0 dB apart. The op-amps' devices are the same, and the resistor array now has 36 units instead of 20, which changes the mismatch draw of every sample; 130 macro samples at DC on the first cut gave 1.10 mV, so the row's 50-sample sigma moves by that much with the draw alone. Both figures are inside the specification's +-6 mV, the row's worst now 1.8 mV inside.

## Noise

model/noise.py takes each op-amp's input-referred density from a .noise of the op-amp block (benches/model/noise_opamps.sp) and adds the resistor network's thermal noise referred to the input. The macro's own .noise (benches/model/noise_macro.sp) is the transistor figure.

| Corner | 1 kHz, model / macro (nV/rtHz) | 10 kHz (nV/rtHz) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 95.9 / 95.8 | 83.9 / 83.8 | 5.61 / 5.61 | 27.1 / 26.9 |
| ss | 87.6 / 87.6 | 75.6 / 75.5 | 5.13 / 5.13 | 24.7 / 24.5 |
| ff | 100.6 / 100.5 | 87.8 / 87.7 | 6.10 / 6.10 | 28.2 / 28.0 |

Each op-amp gives 65.6 nV/rtHz at 1 kHz at tt and the network 24.4 nV/rtHz, up from 17.3 with 10 kOhm units. The wide band reads about 1 % high in the model, which takes the gain as flat to 100 kHz. From the model bench in the CI run at commit b60b497.

## What the model leaves out

- Rectification in the mirrors, the driver and the feedforward output devices. The block runs and the design review's runs put nearly all of each term in the input pairs, and the agreement above rests on that.
- Terms above second order. The amplitude points hold the square law to 400 mV peak.
- Mismatch in the supply rectification. Under mismatch the two op-amps' terms stop cancelling, and the macro's figure follows their difference. The application case with the bridge on VDD is in Verification notes, section Limit cases.
