# Design failures

Each failure met while building the macro, with its cause and fix. Figures are from schematic simulation with estimated wire loads.

## A1 phase margin with C1 = 4 pF

- Seen: A1 had 44 to 47 degrees of margin at tt, ss and ff with its crossover near 19 MHz (op-amp harness, loop deck, IBIAS 2.5 uA), and the macro's loop bench gave 44.9 degrees at tt.
- Cause: with a Gm3 of about 0.9 mS and only 4 pF at V1, A1 crosses over where the feedforward mirror poles and the pole of the pair gates at FB1 add their phase.
- Fix: C1 is twelve 0.8 pF MIM plates (9.7 pF at tt). The loop bench now gives 61.2, 65.2 and 57.4 degrees at tt, ss and ff (sign-off run at commit 2e2ff4e). C1 is no larger than that, because a larger C1 slows A1 at 13.56 MHz when the bridge is fed from VDD.

## Wake-up aid timed from PD

- Seen: the first n1 preset, switched on for 2 us by an RC delay from PD, made no difference at ss when the bias current arrived 3 us after PD fell (11.3 us to settle with or without it, op-amp harness, wake deck).
- Cause: the window closed before IBIAS existed, so the replica had no current to set n1 with.
- Fix: the window is timed by the bias current itself. A node precharged to VDD in power-down is discharged by a 2.5 uA mirror into a MOS capacitor, and the replica stays on n1 until that node crosses an inverter threshold, about 2 us after the bias arrives.

## EMI amplitude set with the macro unpowered

- Seen: the emi bench printed vdd_peak_mv of 211 mV at tt and 224 mV at ff instead of 200 mV.
- Cause: the supply was a PWL ramp from 0 V, so the AC run that sets the source amplitude took its operating point with VDD at 0 V and the macro off, whose pin impedance differs from the running macro's.
- Fix: the emi bench supply is DC at the corner's VDD, so the AC run and the transient start from the biased macro. The pin now sees 199.7 mV at tt and ff.

## Supply ammeter sign

- Seen: the first supply measurement read a resistor's current as negative.
- Cause: the sign of a 0 V source's current depends on the order of its nodes. With the ammeter from the supply side to the macro's pin, ngspice reports the macro's current as positive.
- Fix: every bench reads idd = i(vamm) with Vamm from vdd_feed to vdd_pin, and the measurement refuses a current of 0 or less. A test runs a 10 kOhm resistor in place of the macro and reads +180 uA.

## Open: A2 open-loop gain under the 66 dB target

- Seen: A2's open-loop gain is 62.9 dB at ff with OUT = 0.4 V and 64.3 dB at ss with OUT = 1.46 V (op-amp harness, loop deck). A1 into its 9 kOhm load has 55 to 62 dB.
- Cause: the intrinsic gain of the nfet_01v8_lvt pair tops out near 220, and the second stage is a single common-source device.
- Status: the gain rows still hold (least chord gain 9.938 at ff, sign-off run), so this is a missed design target, not a missed limit. A cascoded first stage or more second-stage current is the next step if mismatch or layout eats the margin.

## Open: bandwidth stretch row

- Seen: the closed-loop bandwidth is 0.73 MHz at tt, 0.70 MHz at ss and 0.83 MHz at ff against the stretch row's 1 MHz (ac bench).
- Cause: not analysed yet. A2's loop crosses over near 1.3 MHz, so the loss is below the crossover, most likely the feedforward pole-zero doublet near 0.3 to 0.45 MHz.
- Status: stretch row, printed and gating nothing.

## Open: CMRR stretch row

- Seen: 61 to 78 dB over 50 mismatch samples at tt (cmrr bench).
- Cause: the resistor ratio match. 80 dB needs about 0.1 % at 3 sigma, near 7000 um2 a unit, and the architecture does not chase it.
- Status: stretch row, printed and gating nothing.

## Power-down current read negative

- Seen: after estimated wire loads were added to the op-amp, the supply bench at tt refused its power-down figure, a mean of -0.011 uA over the last 2 us.
- Cause: trapezoidal integration rang in the pin current, about +-1 uA from one time point to the next, and a 2 us mean over 21 points of that ringing cannot resolve a current of a few nA.
- Fix: the supply bench integrates with Gear's method. The ringing is gone (2.50 to 2.65 nA over the window at tt), and the power-down current reads 2.6 nA at tt, 0.9 nA at ss and 92 nA at ff.
