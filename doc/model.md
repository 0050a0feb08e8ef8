# Model notes

model/ is a Python package that predicts the macro's gain error, offset spread, input noise and supply rectification from block simulations at the corner under study. Its one locked figure is model_agreement: the input-referred DC shift that a 200 mV peak 13.56 MHz wave on the VDD pin causes, from the model, against the same shift on transistors, within 3 dB. The command bench `python3 -m model.bench` (bench model in signoff/leeshift.toml) runs every block simulation through the netlist that sign-off gives it, so every block's parameters come from its extracted layout, and prints each figure beside the transistor figure that it is compared with.

## Supply rectification

Every MOSFET of the macro sees the ripple at its drain, gate, source and body as peak phasors v about its operating point V. Its current is a smooth function of those four voltages, so over one carrier period its DC drain current moves by

    dI = < I(V + Re{v exp(j theta)}) >_theta - I(V)

The leading term is the second-order one, (1/4) Re{v^H H v} with H the Hessian of the drain current, and the average keeps the even orders above it. Each such current flows from the device's drain to its source. The macro is linear for currents this small (nanoamperes), so its DC answer to all of them at once is the shift:

    dOUT = sum over k of Z_k dI_k

Z_k is the macro's DC transimpedance from device k's drain and source to OUT, so every path that turns a device's current into an offset, inside the op-amps, the bias and the output hold, is counted once. The input-referred shift is dOUT / 10, and each op-amp's own term is read as the emi bench reads it (A1 as 0.9 dV1, A2 as dOUT/10 + 0.9 dV1).

### Where each part comes from

| Part | Run | Deck |
|---|---|---|
| V and v at every node of every MOSFET | one operating point and one AC run of the whole macro in the emi bench's setting, scaled to 200 mV peak on the VDD pin | typed by model/devices.py around the emi bench's circuit |
| dI of each device | the device alone, as the netlist draws it, with its four terminals on sources at V and at 16 points of one carrier period, V + Re{v exp(j 2 pi n / 16)}; fingers with the same nodes and geometry are run once and counted | typed by model/devices.py |
| dOUT and dV1 | the whole macro's small-signal answer at 1 mHz, where the bias tee's inductor is a short and every capacitor open, to every dI drawn from its device's drain to its source | typed by model/devices.py |

Sixteen phase points give the period average exactly for every order below 16. The response is taken as a linear small-signal run and not as two operating points with and without the currents, because Newton's tolerance on an operating point is about a microvolt, as large as the shift on V1 needs to be known to. The macro has 209 such device groups, and the fixtures run 24 groups a deck, three decks at a time.

### The input pairs' term

What sets each op-amp's shift is its input pairs. The gates carry a differential ripple Vd (FB1 or FB2 against the macro's input), and the pair's summed current ripples by It, because its drains, its tail and its bias all move with VDD. gm follows the tail current, so the product of the two leaves a DC difference current, and the op-amp takes it as an input offset:

    dVos = gp Re{It conj(Vd)} / (2 gm),    gp = d gm / d It

This is the second-order differential-pair equation of Fiori and Crovetti (A New CMOS Operational Amplifier Immune to EMI, section 2, equations (2) to (5)). Their It is the tail admittance Y times the gate common mode Vcm, which gives gp Vd Vcm abs(Y) cos(phi + angle Y) / (2 gm). In this macro the drains n1 and m1 follow VDD by design, and the supply reaches the tail through IBIAS as well, so we write It as a sum over every node that the ripple reaches:

    It = sum over X of Y_X V_X,    Y_X = dIt/dV_X (direct) + dIt/dVs T_X

X runs over the op-amp's ports (VDD, INP, INN, OUT, IBIAS, PD, PDB) and the pairs' drains (n1, m1, fa, fb). The direct term is the pair's own transconductance at its gates and its output conductance at its drains. T_X is how far the common source moves per volt on X with every other such node held, which carries the tail's admittance (its device, its junctions and the extracted wiring) and the bias ripple on XM5's gate. The gate terms are Fiori and Crovetti's Y Vcm, and the drain terms are the path that the design-review runs found to dominate (Design review, R14).

The macro's shift is A2's term less A1's (R6). A1's offset moves V1, and with it FB2, by the same amount input-referred, so the two terms enter with opposite signs. The feedforward pair is modelled in the same way and weighted by Gm3 / (gm1 R1 gm2). The bench prints this pair form beside the model (pair_model_mv and each op-amp's pair term), as a check on the mechanism. It was the model's figure until every block was extracted. It leaves out the orders above the second and every device outside the input pairs, and with the two op-amps' terms within 3 % of each other it missed the 3 dB row at ss (Design failures, section Model agreement at ss with every block extracted).

| Parameter of the pair form | Block run | Deck |
|---|---|---|
| Operating point of both pairs, OUT per unit difference current of each pair (the feedforward weight) | op-amp as a follower at VDD/2 on the bias cell, 10 pF and 100 kOhm load, 2 nA difference currents drawn from each pair's drains | benches/model/opamp_block.sp |
| gm, gp, dIt/dV at each terminal | the op-amp's own pair devices, as the netlist draws them (eight fingers a side when extracted), at that operating point, stepped by 3 mV on every terminal and pair of terminals | typed by model/pair.py |
| T_X, the tail's answer to each held node | AC of the op-amp with every port and both pairs' drains held by sources at their operating levels, driven one at a time | typed by model/blocks.py |
| Vd, Vcm, drain, bias and supply phasors of each pair | one AC run of the whole macro in the emi bench's setting, scaled to 200 mV peak on the VDD pin | the emi bench's circuit |

The transistor figure is the bench's own transient: the emi deck with the interferer, less the same deck with none, over the end window (R7). The emi measurement's liveness, supply-current and start-up checks run on it as well. Signs that differ are a failure that prints both numbers.

### Results

Model bench in the sign-off run of CI on a clean clone (`signoff run signoff/leeshift.toml`, commit d5a32d2, 2026-12-25), every block simulated from its own extraction. Shifts in uV, input-referred.

| Corner | Model | Transistors | Agreement (dB) | A1 model / transistors | A2 model / transistors | Input pairs' gp form | Feedforward share of it |
|---|---|---|---|---|---|---|---|
| tt | -3.27 | -3.33 | -0.15 | 79.3 / 79.7 | 76.0 / 76.3 | -2.90 | 20.4 % |
| ss | -3.96 | -3.63 | +0.75 | 77.3 / 76.7 | 73.3 / 73.1 | -2.07 | 23.9 % |
| ff | +2.54 | +2.42 | +0.42 | 65.0 / 65.4 | 67.6 / 67.8 | +2.96 | -28.8 % |

- Each op-amp's term is within 0.8 % of its transient shift at every corner. The macro's figure is 4 to 5 % of each term, so that is what the 3 dB row needs.
- The pair form alone reads each op-amp's term 1 to 3 % low at tt and ss and 11 % high at ff, which gave -1.19, -4.88 and +1.75 dB. With the bias, rnet and out_hold on the schematic and their estimated wire loads (CI at commit b60b497), A2's transient shift lay 9 to 21 % above A1's and the pair form gave +0.67, +2.13 and +0.54 dB. The extraction of the leaves moved A2's transient shift from 85.7 to 76.3 uV at tt and A1's from 77.5 to 79.7 uV, while the op-amps are unchanged.
- design/second_order.py sums the second-order term alone of every device in the same way. At ss it gives A1 84.2 uV, A2 76.1 uV and the macro -8.1 uV, so the orders above the second take 4 to 9 % off each term at 200 mV peak. Its breakdown shows the output header XMH, which carries each driver's 13.56 MHz current, adding +2.6 uV to A1's term and -2.5 uV to A2's.

The planted fault lead_cap_across_r3 moves the lead capacitor from R2 to R3. In sign-off it is caught by pm_a1. `make fault-model` runs the model bench on the project and on a patched copy at every corner, with the fault planted in rnet's schematic and layout script and both extracted (2026-12-25, commit d5a32d2, 369 s; uV):

| Corner | Model, project / fault | Transistors, project / fault | Agreement, project / fault (dB) |
|---|---|---|---|
| tt | -3.27 / -29.11 | -3.33 / -29.03 | -0.15 / +0.02 |
| ss | -3.96 / -34.08 | -3.63 / -34.24 | +0.75 / -0.04 |
| ff | +2.54 / -30.70 | +2.42 / -30.61 | +0.42 / +0.03 |

The fault drives the macro's shift to -29 to -34 uV at every corner, because A1 and A2 then no longer cancel, and the model follows it within 0.04 dB.

### Against frequency and amplitude

The sweeps use the input pairs' term, not the device model. `make sweep-frequency` runs the pair form's block and probe runs from 1 MHz to 1 GHz at tt, ss and ff, 200 mV peak on the pin at each frequency, and the emi transient at 1, 13.56 and 100 MHz at tt. `make sweep-amplitude` scales the 13.56 MHz result as the square of the amplitude from 10 mV to 1 V, with transients at 0.1, 0.4 and 1 V at tt. Both ran on 2026-12-24 at commit 50c937d (687 and 384 s), both op-amp cells extracted and the bias, rnet and out_hold on the schematic. The CSVs are written to build/model, and the plots are in the datasheet.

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
| ff | 9.9396 / 9.9396 | 9.9504 / 9.9504 | 55.4 / 65.8 |

From the model bench in the same CI run (commit d5a32d2, every block extracted). The resistor unit of each corner is read from the extracted array.

## Offset

model/offset.py draws 500 mismatch copies of one pair finger and one mirror finger, with the kit's mismatch switched on and a fixed seed, and refers their threshold spread to the input through the fingers' count and gm_mirror / gm_pair. The macro's spread is the root sum of both op-amps' and the resistor network's.

| Corner | Model sigma (mV) | Model mean +- 3 sigma (mV) |
|---|---|---|
| tt | 1.24 | -3.85 to 3.61 |
| ss | 1.35 | -4.20 to 3.91 |
| ff | 1.18 | -3.67 to 3.38 |

The offset row's 50 samples at tt give a mean of -0.06 mV and a sigma of 1.15 mV (mean +- 3 sigma -3.51 to 3.39 mV), 0.7 dB under the model (CI at commit d5a32d2, every block extracted). Before the leaves were drawn, the same row gave 1.28 mV (CI at commit b60b497); the cells are the same, and the samples differ between the two netlists. On the first cut the same row gave a sigma of 0.98 mV against the same model figure, 2.0 dB apart. The op-amps' devices are the same, and the resistor array now has 36 units instead of 20, which changes the mismatch draw of every sample; 130 macro samples at DC on the first cut gave 1.10 mV, so the row's 50-sample sigma moves by that much with the draw alone. Both figures are inside the specification's +-6 mV, the row's worst now 2.5 mV inside.

## Noise

model/noise.py takes each op-amp's input-referred density from a .noise of the op-amp block (benches/model/noise_opamps.sp) and adds the resistor network's thermal noise referred to the input. The macro's own .noise (benches/model/noise_macro.sp) is the transistor figure.

| Corner | 1 kHz, model / macro (nV/rtHz) | 10 kHz (nV/rtHz) | 0.1 to 10 Hz (uV rms) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 95.8 / 95.8 | 83.8 / 83.8 | 5.62 / 5.62 | 27.1 / 26.9 |
| ss | 87.6 / 87.6 | 75.5 / 75.5 | 5.13 / 5.13 | 24.7 / 24.5 |
| ff | 100.5 / 100.5 | 87.7 / 87.7 | 6.10 / 6.10 | 28.2 / 28.0 |

Each op-amp gives 65.6 nV/rtHz at 1 kHz at tt and the network 24.4 nV/rtHz, up from 17.3 with 10 kOhm units. The wide band reads about 1 % high in the model, which takes the gain as flat to 100 kHz. From the model bench in the CI run at commit d5a32d2, every block extracted.

## What the model leaves out

- Nonlinear capacitance. A charge that follows the voltage carries no DC current, so it adds no rectified current directly. It does change the phasors at second order, which reach the shift only at the fourth.
- The phasors' own compression. The AC run is linear, so the ripple at each node is its small-signal value at 200 mV peak; the averages above take every order of the devices' currents at those phasors, and none of the phasors' own change with amplitude.
- Rectification in the resistors and the MIM capacitors, which the model does not look at.
- Mismatch in the supply rectification. Under mismatch the two op-amps' terms stop cancelling, and the macro's figure follows their difference. The application case with the bridge on VDD is in Verification notes, section Limit cases.
