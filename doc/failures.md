# Design failures

Each failure met while building the macro, with its cause and fix. The figures are from the schematic, with estimated wire loads in the op-amp until it was drawn, and each entry names its run.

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

## Bandwidth stretch row, first missed

- Seen: the closed-loop bandwidth was 0.73 MHz at tt, 0.70 MHz at ss and 0.83 MHz at ff against the stretch row's 1 MHz (ac bench, schematic), 0.62 MHz at ss with the op-amps extracted.
- Cause: A1 drives R3 into the virtual ground at FB2 in parallel with C1, so its loop gain is only about 8 from 0.3 to 1 MHz and V1 droops; A2 alone crosses over near 1.1 MHz.
- Fix: 20 kOhm resistor units (the array's impedance falls to a fifth), a 1.0 pF lead capacitor sized against the nine-unit R2 (section Lead capacitor against the nine-unit R2) and a feedforward output ratio B = 7 in A2 only, which became its own cell, ncff_opamp_b7. The row is now met at every corner with the op-amps extracted; the datasheet gives the figures and their run.

## Open: CMRR stretch row

- Seen: 61 to 78 dB over 50 mismatch samples at tt on the first cut (cmrr bench), 64.8 dB worst of 50 with nine 20 kOhm units a resistor (`signoff sim signoff/leeshift.toml cmrr --corner tt`, op-amps extracted).
- Cause: the resistor ratio match, the op-amps' finite first-stage gain and the REF source against R1, in that order on the first cut. Three attempts on the schematic (Verification notes, section CMRR attempts) reached 72.8 dB at best, with an NMOS cascode and twice the resistor area, and leave 122 ppm of systematic error, which alone caps the row near 78.3 dB.
- Status: stretch row, printed as missed and gating nothing. 80 dB needs a trim.

## Power-down current read negative

- Seen: after estimated wire loads were added to the op-amp, the supply bench at tt refused its power-down figure, a mean of -0.011 uA over the last 2 us.
- Cause: trapezoidal integration rang in the pin current, about +-1 uA from one time point to the next, and a 2 us mean over 21 points of that ringing cannot resolve a current of a few nA.
- Fix: the supply bench integrates with Gear's method. The ringing is gone (2.50 to 2.65 nA over the window at tt), and the power-down current reads 2.6 nA at tt, 0.9 nA at ss and 92 nA at ff.

## A1 margin at ff and -40 C

- Seen: A1 had 56.9 degrees at ff process, 1.98 V, -40 C with R and C low (`signoff sim signoff/leeshift.toml loop --corner ff --at temp=-40`), against 57.7 at the ff corner itself. With 100 fF more at FB1 and 50 fF more at each of A1's fa, fb and fc (ideal capacitors added to a copy of the loop deck) it fell to 52.7 degrees. Drawing the op-amp adds at least that much.
- Cause: C1 sets A1's crossover at 13 to 15 MHz at ff, where the pole of the pair gates at FB1 with R1 || R2 (9 kOhm) and the feedforward mirror poles add their phase lag. Wiring at those nodes moves the poles down towards the crossover.
- Fix: a 1.0 pF MIM lead capacitor across R2 in rnet, with its zero near 16 MHz. A1 now has 69.4 degrees at ff and -40 C, and 66.1 degrees there with the extra capacitance. Over tt, ss and ff, each with the passives high and low, at 1.62 and 1.98 V and at -40 and 85 C (24 runs of the loop bench on a configuration outside signoff/), the least is 69.2 degrees (ff, passives low, 1.98 V, 85 C). The margin at ff, -40 and 85 C is held by a row of the project's own, pm_a1_ff_temps.

A1's margin in degrees with and without C1 and the lead capacitor, from the loop bench on copies of rnet (`signoff sim signoff/leeshift.toml loop --corner CORNER`, schematic):

| C1 | Lead capacitor | tt | ss | ff | ff, -40 C |
|---|---|---|---|---|---|
| 9.6 pF | 1.0 pF | 72.5 | 75.5 | 69.2 | 69.4 |
| 9.6 pF | none | 61.4 | 65.3 | 57.7 | 56.9 |
| none | 1.0 pF | 46.3 | 53.0 | 41.9 | 44.2 |
| none | none | 21.3 | 28.3 | 16.7 | 19.5 |

A2's margin stays between 92.6 and 95.5 degrees in every case. Without C1, A1 crosses over at 52 to 81 MHz, so C1 stays.

The lead capacitor also changes A1's share of the supply rectification. At tt, A1's own shift moved from -28.3 to -25.9 uV while A2's stayed at -30.7 uV, so the macro's figure went from -2.35 to -4.92 uV (emi bench, tt). That is still 2000 times under the limit, but the model of the shift must include the lead capacitor.

## MIM plates sized by a rule the kit does not have

- Seen: C1 was twelve plates of 19.85 um, whose comment cited a 20 um capm size rule, while the op-amp's Cn1 used 35 um plates.
- Cause: neither the kit's KLayout deck (sky130A_mr) nor its Magic technology file sets a maximum MIM plate size. capm.1 is a 1 um minimum width in both. The kit's Magic MIM generator limits each side to 30 um.
- Fix: every MIM capacitor in the macro is built from square plates of at most 30 um. C1 is six plates of 28.13 um (9.60 pF at tt from the kit model, within 0.03 % of the twelve plates) and the lead capacitor one plate of 22.21 um (1.00 pF). Without the lead capacitor, the new C1 gives A1 the same margin as the old one (56.9 degrees at ff and -40 C).

## Wake overshoot at ss with vstep = +50 mV

- Seen: OUT peaks at 1.480 V 3.1 us after PD release against a final 1.398 V, and settles in 5.58 us (`signoff sim signoff/leeshift.toml wake --corner ss --at vstep=50m`). Without the lead capacitor it takes 5.64 us.
- Cause: the n1 preset window closes 1.9 us after release, about 1 us after the bias arrives, while A1's n1 is still 104 mV above its operating level (1.013 V against 0.909 V). Cn1 is pulled down from VDD by the replica's 2.5 uA and the first stage's tail, through a transmission gate with little overdrive at ss and -40 C (n1 stood 113 mV above the replica node 1.8 us after release), and the window is too short for that at ss. A1's driver then conducts too little, the feedforward path holds V1 alone and V1 sits 60 to 75 mV low. A2 settles first and follows OUT = 10 INP - 9 V1, so OUT rises above its final value. V1's error then decays as a single exponential with a time constant of 0.57 us, the slow pole-zero pair of the feedforward compensation, and OUT falls with it. This is not a stability problem. A1 has 75.5 and A2 92.6 degrees at ss, and there is no ringing at either crossover.
- Probes: a copy of the wake deck at ss saved V1, FB1, FB2, both n1, both replica nodes and the preset window. With the window twice as long (six MOS capacitors instead of three, on a copy of the op-amp), A1's n1 is within 2 mV of its level when the window closes, OUT peaks at 1.442 V and settles in 4.63 us. With the main tail doubled (copy), V1's error is gone 3 us after release and OUT settles in 2.97 us, but it peaks at 1.52 V because A2 also gets faster.
- Fix: none, because the cause is not the loop and the wake row holds with 14 us to spare. The preset window stays at three MOS capacitors in the drawn op-amp. If the overshoot must go, six capacitors lower the peak to 1.442 V (the copy above).

## Model block at the wrong common mode

- Seen: the first cut of the model bench agreed at tt (-0.55 dB) but read +1.37 dB at ss and -0.91 dB at ff, and the tail phasor that the held op-amp block predicted missed the one probed in the macro by 2.7 % at ss and 1.2 % at ff (`signoff sim` on a scratch copy of the model bench, op-amps extracted).
- Cause: the op-amp block ran as a follower at REF (0.9 V), while the macro's inputs sit at VDD/2, which is 0.81 V at ss and 0.99 V at ff. The pair's gm, gp and output conductance were taken at the wrong operating point.
- Fix: the block follows the bridge's common mode, VDD/2, and its 100 kOhm return sits as far from VDD/2 as REF, so the output carries A2's load current. The tail phasors now agree within 0.02 % and the agreement is -0.55, +1.04 and -0.44 dB at tt, ss and ff.

## Lead capacitor against the nine-unit R2

- Seen: with R2 built from nine 20 kOhm units (three in parallel by three in series), the units' own capacitance sits on R2's inner nodes and lags A1's feedback factor near its crossover at ff. Without a lead capacitor A1 had 41.7 degrees at ff and -40 C (loop bench, schematic, before the overload clamp).
- Cause: each 20 kOhm unit carries 62 to 91 fF of the kit's parasitics, so R2's inner nodes carry about 0.2 pF each.
- Fix: the lead capacitor across R2, sized on the schematic at ff -40 C / tt / ss / ff: none 41.7 / 45.3 / 48.5 / 42.5 degrees; 0.75 pF 64.7 / 66.9 / 68.8 / 64.3; 1.0 pF 69.4 / 71.4 / 73.2 / 68.9; 1.25 pF 73.0 / 74.9 / 76.7 / 72.4. It is 1.0 pF, one 22.21 um plate. With the overload clamp, ff and -40 C gives 69.4 degrees for A1 and 76.3 for A2 on the schematic.

## Pair dummies on the tail

- Seen: with the bridge fed from the disturbed VDD pin, each drawn op-amp shifted by about 9.4 mV at tt, against 1.1 to 2.1 mV on the schematic.
- Cause: the first layout tied every pair dummy's gate, source and drain to the tail. LVS drops such devices, so the drawn op-amp matched its schematic while 160 um2 of dummy gate sat on tail1 (75.2 fF of wiring and the four gates, 980 fF in all at 13.56 MHz at tt).
- Fix: each dummy sits on its own diffusion, 0.3 um from the pair's, with gate, source and drain on VSS. tail1 carries 49.4 fF of wiring and 726 fF in all at 13.56 MHz. A planted fault (dummy_gates_on_tail) puts the gates back on the tail, and the rows on each op-amp's own bridge shift must catch it.

## Implant gap after the broken diffusion

- Seen: the first layout with the dummies on their own diffusion failed the kit's DRC on nsdm.1 in the 0.3 um gap between pair and dummy.
- Cause: the n+ implant was drawn per diffusion, so across the gap two implant shapes stood closer than the implant rules allow.
- Fix: one implant runs across the gap over the pair and its dummies. `signoff run signoff/ncff_opamp.toml` passes drc on both cells.

## Overload clamp that leaks

- Seen: the first overload clamp, a 144/0.5 standard-threshold PMOS diode from VDD to n1, brought the overload recovery at ss from 23.7 to 7.9 us, but took the chord gain at ss and 85 C to 9.73 on the schematic and 9.68 extracted (gain_low needs at least 9.85), A2's loop gain at ss and 85 C from 51.5 to 33 dB, and model_agreement at ss to 6.55 dB.
- Cause: with OUT high on a low supply n1 sits lowest, about 0.3 V nearer the clamp's threshold, and a short, wide diode leaks into n1 there.
- Fix: a 40/1 diode (design notes of the op-amp, section Overload clamp). The gain at ss and 85 C is 9.95 on the schematic.

## Overload recovery at ss

- Seen: with the 40/1 clamp the overload bench gives 12.6 us at ss and 15.2 us at ff, 1.62 V (sign-off run and `make crossings`, op-amps extracted), against an aim of 10 us.
- Cause: clamps large enough for 10 us at ss (72/0.5 or more) leak enough to take the gain row's margin at ss and 85 C (section Overload clamp that leaks). An lvt diode gave 12 to 19 us.
- Status: the overload row (at most 20 us) is met at every corner and crossing; the 10 us aim is missed. A recovery aid that acts only while an input is at a rail would reach it without the leakage.

## Planted fault that no longer applied

- Seen: tests/faults/lead_cap_across_r3.patch was refused by patch after rnet was rebuilt from nine units a resistor.
- Cause: the patch's context lines were those of the old rnet.
- Fix: the patch was written again against the new rnet. The loop rows still catch it (A1 at 42.0, 45.7 and 38.4 degrees at tt, ss and ff), and `make fault-model` shows that it still turns the model's figure over (8.9 to -18.2 uV at tt, op-amps extracted).

## Common-mode sweep that ngspice would not read

- Seen: the first cm_range deck failed in ngspice on a file name built as `$sign.dat`, and the waveform reader refused its DC sweep.
- Cause: ngspice parses `$sign.dat` as a variable named sign.dat, and the down-sweep gives a falling scale, which the reader refuses as garbled.
- Fix: the deck writes `{$sign}.dat`, and the down-sweep is saved against the common-mode source's value with setscale so that the scale rises.

## Mismatch samples at a corner that did not ask for them

- Seen: a one-corner `signoff sim` of emi_bridge also ran the 20 mismatch samples of the emi_bridge_mismatch row, at the corner asked for rather than at ss.
- Cause: the command runs a row's samples at whatever corner it is given.
- Fix: one-corner runs while working pass `--samples 0`. `signoff run` runs the samples at ss, as the row sets.

## Design configurations without A2's cell

- Seen: `make crossings` failed at once after A2 became its own cell.
- Cause: design/crossings.toml and the other design configurations listed only ncff_opamp, so the macro's netlist had no ncff_opamp_b7.
- Fix: every configuration lists both cells with their layouts, and the model bench refuses a mix of extracted and schematic op-amp cells.

## Start-up time read long from integration ringing

- Seen: CI at commit 19fecf0 gave startup_time 17.76 us at ss with the 1 us ramp, against a limit of 20 us and 9.67 us on the first cut. OUT alternated by up to +-9 mV about its final value from one time point to the next for 20 us after the ramp, and the 5 mV settling band (1 % of the 0.5 V step) read that as a slow settle.
- Cause: the startup bench let ngspice's step grow to 1 us, so that the 1 ms ramp ran quickly. After the ramp the loop's poles lie far above 1 MHz, and trapezoidal integration at 1 us steps rings point to point. The other transient benches hold the step to 100 ns or less.
- Fix: the startup bench holds the step to 100 ns. At ss the 1 us ramp then settles in 8.43 us, and OUT is smooth after the ramp (`signoff sim signoff/leeshift.toml startup --corner ss`, 32 s for both ramps).

## Bias start-up time read from a ringing ammeter

- Seen: the first bias_start run at ss gave IB1 and IB2 stepping by up to 9 % from one time point to the next long after PD was released, so the 2 % band was left late and the settling time read high.
- Cause: trapezoidal integration rings on the ammeters in series with the two load diodes, whose gate nodes are stiff once the bias has settled.
- Fix: the bias_start bench integrates with method=gear. The currents are then smooth, and the bias settles in 3.1 to 3.9 us over the corners (bias configuration, extracted).

## Start-up fault reported as a failed run

- Seen: with startup_never_fires planted in the bias configuration's copy, `signoff run` reported the bias_start bench as a run that could not be measured, not as a missed row, so the fault did not count as caught.
- Cause: measure/bias_start.py exited non-zero when the final current stayed under half its typical value, which signoff takes for a broken run.
- Fix: the post script prints the reason and no figure, and exits 0. The row then has no figure and fails, which is the catch.

## Top-level wires that stopped short of their vias

- Seen: the first extraction of the whole macro failed DRC (m4.3_a, met4.2) and LVS found opens on several top-level nets.
- Cause: the straight-wire helpers of layout/leeshift.py extend a wire by half its width beyond each end point. Given the end points in falling order, the box came out half a width short at both ends instead, and left the via landings at its ends uncovered.
- Fix: both helpers sort their end points before drawing. DRC is clean and LVS matches on the whole macro (leeshift_macro configuration).

## Model agreement at ss with every block extracted

- Seen: once the bias, rnet and out_hold were simulated from their extractions, the model bench gave -4.88 dB at ss against the +-3 dB of model_agreement: model -2.07 uV, transistors -3.63 uV (`make fault-model` at commit 1c7c456). tt (-1.19 dB) and ff (+1.75 dB) were met. With those blocks on the schematic and their estimated wire loads the same bench gave +0.67, +2.13 and +0.54 dB.
- Cause: the extracted leaves brought A2's own shift down from about 81 to 73 uV at ss, level with A1's 77 uV, so the macro's figure became 5 % of each term. The model was then the input pairs' second-order gp form alone. Each op-amp's term was within 3 % of its transient shift (A1 -3.0 %, A2 -1.0 % at ss), and that spread of 2 % between the two terms is 1.5 uV on the macro.
- Attempt 1, the pair form as it stood: -4.88 dB at ss.
- Attempt 2, each op-amp's pair fixture and held runs at that op-amp's own operating point in the macro instead of the follower block's (its n1 lies 2 to 2.4 mV off and its output up to 88 mV off): -4.72 dB at ss (`signoff sim signoff/leeshift.toml model --corner ss` on the working tree at commit c20cc08 with the change, which was not kept).
- Attempt 3, every second-order term of every MOSFET of the macro, each device's rectified current fed back through the macro's own DC network (`PYTHONPATH=. python3 design/second_order.py build/signoff/leeshift.sim.model/spec/model/ss --breakdown 25` after `signoff sim signoff/leeshift.toml model --corner ss`, 9 min for the breakdown): -8.10 uV against -3.63 uV, +6.96 dB. It put A1 at 84.2 uV and A2 at 76.1 uV, 10 % and 4 % above their transient shifts, so the orders above the second are not small at 200 mV peak. Its breakdown showed a mechanism outside the input pairs that acts with opposite signs in A1 and A2: the output header XMH, which carries each driver's 13.56 MHz current, adds +2.6 uV to A1's term and -2.5 uV to A2's.
- Fix, attempt 4: the same sum over every MOSFET, with each device's DC current averaged over 16 points of the carrier period at its own phasors instead of its second-order term, so that every even order is kept (model/devices.py). With nothing else changed it gave -0.14 dB at tt, +1.25 dB at ss and +0.97 dB at ff (a copy of design/second_order.py with the average in place of the Hessian, not kept, on the run folders of `signoff sim signoff/leeshift.toml model` at commit dc5a198; A1 78.1 against 76.7 uV and A2 73.9 against 73.1 uV at ss). It is now the model's figure, and the pair form is printed beside it as a check on the mechanism.

## Rectified currents read back through two operating points

- Seen: the first cut of the device model read the macro's answer as the difference of two operating points, with and without the rectified currents. Tightening ngspice's tolerances moved that difference on V1 from 86.4 to 89.6 uV at ss, and OUT's operating point itself by 6 mV.
- Cause: an operating point is only converged to Newton's tolerance, about a microvolt on V1 by default, and A1's term is 0.9 dV1 with a few tenths of a microvolt to spare.
- Fix: the currents go in as small-signal sources of one AC run at 1 mHz, which solves the linear network at the operating point exactly (85.9 uV on V1 at ss). The run fails if OUT's answer has an imaginary part above 0.1 % of its real part.

## Chopper switch with its p-well junctions on VDDF

- Seen: the first chop_switch tied each NMOS's isolated p-well to its input and the deep n-well to VDDF, with the kit's pw2dn and ps2dn diodes for the junctions. A direct ngspice run of the clock block, drive and switch at tt stopped with "timestep too small" on VDDF 0.68 us into the supply ramp, and the same cells stopped the first chopped offset run at its initial timepoint.
- Cause: the kit's well diodes have a series resistance near 1e-11 Ohm, so with the anode away from ground ngspice resolves their current only to about a microamp (a p-well to deep n-well diode at 0.99 V read 7.6 uA), and a forward-biased sidewall stops the transient.
- Fix: the p-well and the deep n-well of each tub are both tied to that input, which shorts the p-well junction, and only the tub-to-substrate junction is modelled, with its anode on VSS. The switch's design notes give its resistance and the tub leakage.

## One analysis a run with the co-simulated logic

- Seen: the first chopped emi deck set the source amplitude from an AC run, as the unchopped deck does. The transient then ran with PHASE stuck low, and the log read "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 4/0" (emi bench at tt, clkphase 0).
- Cause: ngspice's Icarus co-simulation runs its compiled design once per ngspice run, and the AC analysis used it up.
- Fix: the chopped emi, emi_bridge and emirr decks run one transient. It stops 1 us after the wave starts, scales the source to the pin's peak over the last 0.4 us and resumes (200 mV peak within 0.2 % after one correction at tt).

## Steps taken back by ngspice under the co-simulation

- Seen: the chopped emi_bridge run at tt printed "Error: time reversal (2.1829061e-05->2.182898231e-05) in Icarus Shim VPI!" twelve times, each at a PHASE edge, and signoff voided the run. With a 100 ps tick, the first CI run of the chopped configuration at commit 839ab46 still lost the emirr runs at tt and ff the same way ("2.18291e-05->2.182899062e-05", a step back of 110 ps).
- Cause: at a chopper edge ngspice rejects a step after the co-simulation has already run to the end of it, and takes back 40 to 110 ps. Icarus's shim cannot go back, and it reports any step back of more than one tick of the design's time precision, 1 ps with the kit's cell models.
- Fix: the co-simulation is compiled with a 1 ns tick, from copies of the kit's cell models in build/chop/kit with only their timescale changed, and a unit delay of one tick for the flops and latches. A step back below 1 ns now passes silently, and the logic's edges may then lie up to one tick late, against a 73.7 ns CLK. The emirr runs at tt and ff then gave 33.1 and 34.7 dB with no message (copies of the CI runs).

## Ideal logic outputs on the drivers' gates

- Seen: ideal phase sources straight onto chop_drive's inputs stopped some of the drive runs on the schematic with "timestep too small" at a phase edge. The first chopped offset run at tt also stopped, at "b.xdut.xclock.bph2#branch", but that run still had the first switch's well diodes, and it ran through without the resistor once they were gone.
- Cause: an ideal voltage source with a 0.3 ns edge onto the inverters' gates leaves the solver no series element at the edge.
- Fix: the drive runs drive each phase input through 1 kOhm, about the output resistance of the kit's smallest flops. The co-simulated view first did the same and now drives them from inverters (section Timestep too small at a PHASE edge under the co-simulation).

## Timestep too small at a PHASE edge under the co-simulation

- Seen: the chopped emi runs at ss stopped with "Timestep too small" at a PHASE edge (17.11 us with clkphase 0, 17.13 and then 26.57 us with clkphase 0.25), with the step cut to 1.25e-12 of the largest step, while the same runs at tt and ff and the chopped offset run at ss ran through.
- Tried on copies of the clkphase 0 run to 17.4 us: Gear integration, a largest step of 1.2 ns or 50 ns, minbreak of 1 and 10 ps, a d_cosim delay of 0.25 ns, an input bridge delay of 20 or 37 ps and logic output edges of 0.25 ns all stopped at a PHASE edge. The run went through with the bias tee replaced by 1 Ohm, with the logic outputs scaled by a fixed 1.62 V instead of v(VDD, VSS), and with output edges of 0.5 or 1 ns. Output edges of 0.5 ns then passed both ss runs and the first CI run's emi runs, but with the co-simulation's 1 ns tick (next entry) the clkphase 0.25 run at ss stopped again at the first PHASE edge (7.69 us).
- Cause: Newton fails to converge at the instant a logic output steps, when the output is an ideal source whose value is the product of a bridge's ramp and the supply node behind the bias tee's inductor.
- Fix: each output of the co-simulated view is a two-inverter buffer of the kit's inv_1 sizes on the logic's own VDD, driven by the bridge with 0.3 ns edges, as the cells' own output stages are. Both emi runs at ss then ran through (copies of the runs, the 1 ns tick), and so did every emi run in CI at commit 7d6c352. The emi_bridge run at ss in that CI still stopped the same way at the PHASE edge at 35.99 us, so the cause is not removed, and that run stays open.

## CI time of the chopped configuration

- Seen: the first CI run of the chopped configuration (commit 839ab46, 8 cores) took 1381 s for its spec check, against the 15 minutes that its share of CI may take. The logic on transistors cost 19 to 23 ms a point at about 600 points a microsecond, against the 8 ms and 540 points of the plan's estimate, and the six wake runs on transistors took 380 to 558 s each.
- Cause: the extracted standard cells and the 5 ns steps that the logic on transistors needs.
- Fix: wake co-simulates the logic, as the long benches do. PD resets the flops before the release, so the wake figure does not rest on the logic's own power-on state (the start-up rows hold that on transistors). At ss with vstep = 50 mV it gave 16.659 us against 16.661 us on transistors. The wake and start-up runs also stop after two settled pairs instead of three.
