# Verification notes

These are the runs made outside sign-off, each with the command that made it and the netlists it used. Since the op-amp is drawn, the crossing and limit-case runs simulate both op-amps from the netlist that Magic extracts from layout/ncff_opamp.py, and the bias, rnet and out_hold from their schematics. The headroom, EMI measurability and bench-time sections are older runs on the schematic with estimated wire loads in the op-amp (commit 564ad3c), and were not repeated on the drawn op-amp.

## The drawn op-amp

layout/ncff_opamp.py draws one ncff_opamp with klayout.db in four bands under Cn1: the input pairs with the tails, bias diode and wake-up timer, then the PMOS mirrors, replica, power-down clamps and header, then the NMOS sinks and the timer's MOS capacitors, then the driver (32 fingers of 20/2) and the feedforward output device. The main pair and the feedforward pair are each a two-row common-centroid array (A A B B over B B A A) with a dummy at each end whose gate, source and drain are on the tail, so the dummies carry no current and netgen drops them as shorted devices. Their capacitance is in the extracted netlist. The PMOS mirrors are interdigitated on shared VDD stripes with VDD-tied dummies. Every module sits in its own tap ring. Cn1 is three 28.6 um MIM plates on one metal3 sheet, which is their bottom plate and is tied to VDD; the top plates meet on metal4 and go to n1. Ports are labelled on metal3 in the top cell. The cell is 90.8 x 164.0 um (14888 um2).

`signoff run signoff/ncff_opamp.toml` at commit e33daac: SIGNOFF PASS. The kit's KLayout and Magic decks find no violation (density and antenna rules are not run), netgen matches 40 devices and 8 ports, and Magic extracts 1690 fF of wiring capacitance (no wire resistance). The planted fault, a patch to layout/ncff_opamp.py that ties Cn1's bottom plate to VSS (tests/faults/cn1_bottom_plate_on_vss.patch), is caught by lvs: port VDD lacks one cap_mim_m3_1 bottom plate.

The opamp_loop bench holds one op-amp in A1's connection, with the kit's resistor units, C1 and the lead capacitor as its load and IBIAS from the bias cell. Its phase margin, extracted against schematic (`signoff sim signoff/ncff_opamp.toml opamp_loop --corner CORNER`, with `--schematic` for the second line):

| Netlist | tt | ss | ff |
|---|---|---|---|
| extracted | 68.8 deg at 9.70 MHz | 72.6 deg at 7.71 MHz | 64.6 deg at 12.2 MHz |
| schematic | 72.1 deg at 10.2 MHz | 75.3 deg at 8.04 MHz | 68.5 deg at 12.7 MHz |

The layout costs 3 to 4 degrees. In the macro, A1 has 69.2, 72.7 and 65.3 degrees at tt, ss and ff with the op-amps extracted (`signoff run signoff/leeshift.toml`, commit e33daac), 65.3 at ff and -40 C, and the least over the five crossings below is 65.3 degrees.

## Crossings

`make crossings` runs function, loop, wake, startup, supply and emi through `signoff sim` on design/crossings.toml at five crossings of the specification's ranges that the sign-off corners do not reach. Only the named quantity moves away from its sign-off corner:

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high |
| ff_lowv | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_rclow | ss | 1.62 | -40 | low |
| ff_rchigh | ff | 1.98 | 85 | high |

Run at commit 0e6ed29 (the table printer and rnet variant script were changed during the run, which touches no netlist), 308 s of wall time beside the limit-case runs. Every row is met at every crossing.

| Figure | Limit | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| function, worst input error (mV) | at most 6.75 | 0.264 | 0.430 | 0.251 | 0.248 | 0.421 |
| pm_a1 (deg) | at least 55 | 72.6 | 66.6 | 65.3 | 67.7 | 71.1 |
| pm_a2 (deg) | at least 55 | 95.6 | 96.6 | 95.5 | 93.4 | 96.5 |
| emi_dc_shift (mV) | within +-10 | 0.0038 | 0.0028 | 0.0034 | 0.0002 | 0.0060 |
| supply current, PD low (uA) | | 243.5 | 315.9 | 302.5 | 279.7 | 258.2 |
| powerdown_current (uA) | at most 1 | 0.0071 | 0.121 | 0.0023 | 0.0017 | 0.138 |
| wake, vstep = +50 / -50 mV (us) | at most 20 | 4.74 / 4.23 | 4.19 / 3.38 | 2.46 / 3.01 | 4.08 / 3.48 | 4.11 / 4.80 |
| startup_time, 1 us ramp (us) | at most 20 | 8.43 | 5.35 | 1.82 | 9.75 | 3.33 |
| startup_level, 1 us / 1 ms ramp (mV) | within +-50 | -2.66 / -2.64 | -4.30 / -4.30 | -1.42 / -1.40 | -2.49 / -2.48 | -2.21 / -2.21 |

The 1 ms ramp settles before the ramp ends at every crossing (startup_time 0). The powerdown row is judged only at the two ff crossings at 85 C, where the specification sets it; the others are printed. The whole table, with each op-amp's loop crossover and DC loop gain and each bench's other figures, is printed by the command into build/crossings.md.

## Limit cases

`make limit-cases` runs the design review's limit cases through `signoff sim` on design/limit_cases.toml, at the sign-off corners tt, ss and ff. Run at commit e33daac, clean, 2222 s of wall time beside the crossing runs and one whole sign-off run. Every case below is met. The whole table is printed by the command into build/limit_cases.md.

dcgain at ss with 6 mV added in series with INP, the untrimmed offset's limit (R3):

| Added offset | gain_min | gain_max | OUT at vid = +50 mV (V) | OUT at vid = -50 mV (V) |
|---|---|---|---|---|
| +6 mV | 9.9564 | 9.9606 | 1.457 | 0.461 |
| -6 mV | 9.9565 | 9.9603 | 1.338 | 0.342 |

emi with vid held at -50, 0 and +50 mV (R17), input-referred shift in uV:

| vid | tt | ss | ff |
|---|---|---|---|
| -50 mV | 3.1 | 2.0 | 3.4 |
| 0 | 3.9 | 2.3 | 4.0 |
| +50 mV | 0.2 | -72.9 | 2.7 |

At ss with vid = +50 mV, OUT stands at 1.40 V, only 20 mV under the ripple's trough on the 1.62 V supply, and A2's own shift changes sign (-24 uV against +49 uV at vid = 0), so the input range's edge sets the worst figure. It is still 137 times under the limit.

emi with the bridge (four 5 kOhm arms) fed from the disturbed VDD pin (R12). Each op-amp then sees about half the ripple as common mode at its input, and its own input-referred shift grows to 7 to 12 mV. The macro's figure is what is left of their difference:

| Corner | A1 shift (mV) | A2 shift (mV) | Macro shift (mV) | Macro, step halved | Macro at 100 mV peak | Macro at reltol 1e-7 |
|---|---|---|---|---|---|---|
| tt | 9.429 | 9.182 | -0.247 | -0.248 (+0.3 %) | -0.0120 (26.3 dB below) | -0.245 |
| ss | 12.11 | 11.44 | -0.671 | -0.670 (-0.2 %) | -0.107 (16.0 dB below) | -0.669 |
| ff | 7.147 | 7.191 | 0.0436 | 0.0399 (-8.5 %) | 0.0318 (2.7 dB below) | 0.0444 |

Under 20 fixed-seed mismatch samples at tt, the macro's shift spans -0.490 to +0.137 mV (sigma 0.168 mV), with A1's own shift 9.24 to 9.68 mV and A2's 9.05 to 9.40 mV. The worst, -0.49 mV, is 20 times under the limit.

Measurability in this setting (R7): each op-amp's shift moves by at most 0.2 % when the step is halved and falls 11.5 to 12.4 dB at half the peak, so it is resolved and follows the square of the amplitude. The macro's figure is a 0.6 to 5.5 % residue of those terms and does not follow the square law (2.7 to 26 dB below at half the peak, because the two op-amps' higher-order terms differ). At the sign-off tolerance, halving the step moves it by 0.3 % at tt and ss but by 8.5 % at ff, where it is smallest (44 uV). At reltol = 1e-7 (`--at emi_reltol=1e-7`), halving the step changes no printed digit at any corner, and the figures lie within 2 % of those at the sign-off tolerance at 200 mV, and within 4 % at 100 mV. The residue is resolved at the tighter tolerance, and the sign-off tolerance is within 10 % of it at 200 mV.

wake at ss over the input step, time from PD release until OUT stays within 1 % of its step (R18):

| vstep (mV) | -50 | -37.5 | -25 | -12.5 | +12.5 | +25 | +37.5 | +50 |
|---|---|---|---|---|---|---|---|---|
| t_wake (us) | 4.94 | 4.58 | 3.57 | 5.07 | 5.56 | 5.31 | 5.22 | 5.52 |

The worst is 5.56 us at +12.5 mV, where the 1 % band is narrowest, 14 us inside the limit.

loop with and without C1 and the lead capacitor across R2 (R1, R13), on copies of rnet written by design/limit/variants.py, A1's margin in degrees:

| C1 | Lead capacitor | tt | ss | ff |
|---|---|---|---|---|
| 9.6 pF | 1.0 pF | 69.2 | 72.7 | 65.3 |
| 9.6 pF | none | 58.0 | 62.4 | 53.6 |
| none | 1.0 pF | 45.0 | 50.4 | 41.2 |
| none | none | 18.6 | 24.8 | 14.2 |

With the op-amps extracted, C1 alone leaves A1 at 53.6 degrees at ff, under the 55 degree row, so both C1 and the lead capacitor are needed. A2 keeps 94.3 to 97.2 degrees in every case.

## Headroom at the ripple trough

`make headroom` runs design/headroom.sp: the whole macro at ss, -40 C, with VDD = 1.42 V DC and both inputs at 0.81 V, settled by a 40 us transient, and prints vds - vdsat of every MOSFET. Devices that work as switches, logic, capacitors or start-up aids sit in triode or off by design; their margin is printed with their role and not judged.

Result: 106 MOSFETs, 49 judged, none below 50 mV. The least margin is 158 mV, in the feedforward tail (XM13) of both op-amps, then 194 mV in the main tails (XM5). The judged rows with the least margin:

| Device | vds (V) | vdsat (V) | vgs (V) | id (uA) | vds - vdsat (mV) |
|---|---|---|---|---|---|
| xa2.xm13 | 0.235 | 0.077 | 0.691 | 14.879 | 158 |
| xa1.xm13 | 0.235 | 0.077 | 0.691 | 14.879 | 158 |
| xa2.xm5 | 0.265 | 0.071 | 0.691 | 1.344 | 194 |
| xa1.xm5 | 0.265 | 0.071 | 0.691 | 1.344 | 194 |
| xa1.xm2 | 0.379 | 0.048 | 0.546 | 0.673 | 331 |
| xa2.xm2 | 0.379 | 0.048 | 0.546 | 0.672 | 331 |
| xa2.xm1 | 0.426 | 0.047 | 0.545 | 0.672 | 379 |
| xa1.xm1 | 0.433 | 0.047 | 0.545 | 0.672 | 385 |
| xa1.xm12 | 0.450 | 0.040 | 0.575 | 7.477 | 410 |
| xa2.xm12 | 0.450 | 0.040 | 0.575 | 7.473 | 410 |
| xa2.xm11 | 0.451 | 0.040 | 0.575 | 7.406 | 411 |
| xa1.xm11 | 0.451 | 0.040 | 0.575 | 7.402 | 411 |

The whole table is printed by the command.

## EMI measurability

The emi bench at tt, with its parameters changed on the command line (`signoff sim signoff/leeshift.toml emi --corner tt --at emi_step=0.75n`, `--at emi_peak=0.1`, `--at emi_peak=0`).

| Run | dc_shift_mv | a1_shift_mv | a2_shift_mv | vdd_peak_mv | Check |
|---|---|---|---|---|---|
| sign-off settings (200 mV, step 1.5 ns) | -0.0023473 | -0.028407 | -0.030754 | 199.73 | |
| step halved (0.75 ns) | -0.0023450 | -0.028362 | -0.030707 | 199.93 | 0.1 % from sign-off, within 10 % |
| 100 mV peak | -0.00058543 | -0.0070760 | -0.0076614 | 99.864 | 12.0 dB below, within 12 +- 1 dB |
| no interferer | 2.8e-12 | -2.4e-12 | 4.0e-13 | 0 | below 1 mV |

The shift scales with the square of the amplitude and does not move with the step, so it is resolved. It is the difference of two shifts about 12 times larger, one in each op-amp.

## Bench run times

Each bench once at tt, `signoff sim signoff/leeshift.toml BENCH --corner tt -j 1`, wall time on this machine with one ngspice thread. offset and cmrr run their 50 mismatch samples one after the other here.

| Bench | Seconds |
|---|---|
| function | 3.1 |
| dcgain | 3.0 |
| offset | 86.7 |
| loop | 2.6 |
| emi | 24.8 |
| supply | 2.7 |
| wake | 4.6 |
| startup | 4.6 |
| ac | 1.9 |
| cmrr | 40.8 |
| model (its two transients side by side, op-amps extracted, commit 4da5626, run beside the ss and ff runs) | 77 |

The whole sign-off run (`signoff run signoff/leeshift.toml`, all corners, mismatch and the planted fault, on 8 cores) took about 40 s of wall time at commit 564ad3c, on the schematic.

With both op-amps extracted, CI on a fresh clone of commit f4e946e (`bash .ci/run` with an empty HOME, 8 cores) took 149 s of wall time: building the venv and the layout, 203 pytest tests, the whole sign-off run of signoff/leeshift.toml (SIGNOFF OPEN, spec 106 s) and of signoff/ncff_opamp.toml (SIGNOFF PASS). CI aims at 30 minutes.

With the model bench added, CI on a fresh clone of commit dc2114f (`bash .ci/run` with an empty HOME, 8 cores) took 201 s: 320 pytest tests, the sign-off run of signoff/leeshift.toml (SIGNOFF PASS, spec 149 s, both planted circuit faults caught in 7 s) and of signoff/ncff_opamp.toml (SIGNOFF PASS).
