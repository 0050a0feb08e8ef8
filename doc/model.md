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

Model bench, `signoff sim signoff/leeshift.toml model --corner C` at commit 4da5626 on 2026-12-24, both op-amps extracted and the bias, rnet and out_hold on the schematic. Shifts in uV, input-referred.

| Corner | Model | Transistors | Agreement (dB) | A1 model / transistors | A2 model / transistors | Every second-order term | Feedforward share |
|---|---|---|---|---|---|---|---|
| tt | +3.71 | +3.95 | -0.55 | 51.4 / 54.1 | 55.2 / 58.0 | +3.98 | 1.0 % |
| ss | +2.65 | +2.35 | +1.04 | 45.3 / 48.6 | 47.9 / 50.9 | +2.54 | 2.1 % |
| ff | +3.77 | +3.97 | -0.44 | 48.5 / 41.5 | 52.3 / 45.5 | +3.85 | 1.7 % |

- Each op-amp's term is within 0.7 dB of its transient shift at tt and ss and 1.2 to 1.4 dB high at ff. The macro figure agrees better than that at ff, because the same error sits in both terms.
- The column "every second-order term" takes the pair's full Hessian in place of the gp form. It agrees with the transistors within 0.7 dB at each corner, and differs from the gp form by 0.2 to 0.6 dB.
- The tail phasor that the held block predicts matches the one probed in the macro within 0.02 %.
- The model also follows the sign. With the op-amps on the schematic (`--schematic` at tt, same commit) the shift is negative, -5.72 uV in the model against -4.92 uV on transistors (+1.30 dB). The extracted netlist, with its own fingers, junction areas and wiring capacitance, turns it positive, and the model turns with it.

The planted fault lead_cap_across_r3 moves the lead capacitor from R2 to R3. In sign-off it is caught by pm_a1 at ff (53.1 degrees). `make fault-model` runs the model bench on the project and on a patched copy at every corner (2026-12-24, commit dc2114f, 253 s, op-amps extracted; uV):

| Corner | Model, project / fault | Transistors, project / fault | Agreement, project / fault (dB) |
|---|---|---|---|
| tt | +3.71 / -2.18 | +3.95 / -1.68 | -0.55 / +2.27 |
| ss | +2.65 / -3.65 | +2.35 / -2.91 | +1.04 / +1.96 |
| ff | +3.77 / -0.72 | +3.97 / -0.21 | -0.44 / +10.68 |

The fault turns the macro's shift negative at every corner, in the model as on transistors. At ff the two op-amps' terms then cancel to 0.6 %, and the gp form misses by 10.7 dB, so model_agreement fails there as well. Every second-order term of the pairs gives -0.16 uV there, within 2.1 dB of the transistors. After that run the script was changed to report a row that the fault makes the model miss in its table rather than exit on it; its table step was checked on the recorded logs and gives the same figures.

### Against frequency and amplitude

`make sweep-frequency` runs the same block and probe runs from 1 MHz to 1 GHz at tt, ss and ff, 200 mV peak on the pin at each frequency, and the emi transient at 1, 13.56 and 100 MHz at tt. `make sweep-amplitude` scales the 13.56 MHz result as the square of the amplitude from 10 mV to 1 V, with transients at 0.1, 0.4 and 1 V at tt. Both ran on 2026-12-24 at commit 04bd530 (model code as at 4da5626). The CSVs are written to build/model, and the plots are in the datasheet.

| Point at tt | Model (uV) | Transistors (uV) | Agreement (dB) |
|---|---|---|---|
| 1 MHz, 200 mV | +0.69 | +0.64 | +0.67 |
| 13.56 MHz, 200 mV | +3.71 | +3.95 | -0.55 |
| 100 MHz, 200 mV | -2.08 | -0.68 | +9.7 |
| 13.56 MHz, 100 mV | +0.93 | +0.99 | -0.57 |
| 13.56 MHz, 400 mV | +14.8 | +15.4 | -0.35 |
| 13.56 MHz, 1 V | +92.7 | failed | the emi checks refuse the run: VDD current fell from 267.5 to 232 uA under the interferer |

- Above about 80 MHz at tt the macro's figure changes sign and grows to -12 uV at 1 GHz (-20 uV at ss). The largest magnitude over the whole sweep is 20 uV, 500 times under the specification's limit.
- At 100 MHz the two op-amps' terms are within 2 % of each other on transistors, so the macro figure is a difference of 1.6 %, and the model's errors of 0.4 and 0.7 dB on the two terms become 9.7 dB on the macro. The sign still agrees. Only the 13.56 MHz figure is locked.
- At 1 V peak the supply falls to 0.8 V on each trough and the macro no longer runs as a linear amplifier, so the square law has no transistor figure to hold to there.

## Gain error

model/gain.py holds each op-amp at its level and reads its open-loop gain there (benches/model/opamps_held.sp), then solves the two-op-amp network with the resistor unit at the corner. The error comes out near 10/A2 + 0.56/A1. Against the macro at DC (benches/model/gain_macro.sp, one operating point a vid), from the same model bench runs:

| Corner | Least chord gain, model / macro | Greatest, model / macro | A1 / A2 open loop (dB) |
|---|---|---|---|
| tt | 9.9569 / 9.9569 | 9.9607 / 9.9608 | 53.9 / 69.8 |
| ss | 9.9574 / 9.9574 | 9.9605 / 9.9605 | 54.0 / 69.9 |
| ff | 9.9281 / 9.9282 | 9.9396 / 9.9396 | 49.9 / 65.1 |

## Offset

model/offset.py draws 500 mismatch copies of one pair finger and one mirror finger, with the kit's mismatch switched on and a fixed seed, and refers their threshold spread to the input through the fingers' count and gm_mirror / gm_pair. The macro's spread is the root sum of both op-amps' and the resistor network's.

| Corner | Model sigma (mV) | Model mean +- 3 sigma (mV) |
|---|---|---|
| tt | 1.24 | -3.73 to 3.73 |
| ss | 1.35 | -4.11 to 4.00 |
| ff | 1.18 | -3.44 to 3.61 |

The offset row's 50 samples at tt give a sigma of 0.98 mV (mean +- 3 sigma -2.92 to 2.98 mV), so the model reads 2.0 dB high. A regression of 30 macro samples on their own devices' threshold shifts gave the model's weights (1.00 for the pair, 0.43 for the mirror), and 130 macro samples at DC gave 1.10 mV, so part of the gap is the bench's own draw. Both figures are well inside the specification's +-6 mV.

## Noise

model/noise.py takes each op-amp's input-referred density from a .noise of the op-amp block (benches/model/noise_opamps.sp) and adds the resistor network's thermal noise referred to the input. The macro's own .noise (benches/model/noise_macro.sp) is the transistor figure.

| Corner | 1 kHz, model / macro (nV/rtHz) | 10 kHz (nV/rtHz) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 94.4 / 94.4 | 82.2 / 82.1 | 5.63 / 5.62 | 26.6 / 26.4 |
| ss | 86.3 / 86.2 | 73.9 / 73.9 | 5.14 / 5.14 | 24.2 / 23.9 |
| ff | 99.2 / 99.1 | 86.1 / 86.1 | 6.11 / 6.11 | 27.7 / 27.5 |

Each op-amp gives 65.6 nV/rtHz at 1 kHz at tt and the network 17.3 nV/rtHz. The wide band reads about 1 % high in the model, which takes the gain as flat to 100 kHz.

## What the model leaves out

- Rectification in the mirrors, the driver and the feedforward output devices. The block runs and the design review's runs put nearly all of each term in the input pairs, and the agreement above rests on that.
- Terms above second order. The amplitude points hold the square law to 400 mV peak.
- Mismatch in the supply rectification. Under mismatch the two op-amps' terms stop cancelling, and the macro's figure follows their difference. The application case with the bridge on VDD is in Verification notes, section Limit cases.
