# Verification notes

These are the runs made outside sign-off, each with the command that made it and the netlists it used. Every block is now drawn (section The drawn leaves and the whole macro). The crossing and limit-case runs below were made before the bias, rnet and out_hold were drawn, so they simulate A1 and A2 from the netlists that Magic extracts from build/gds/ncff_opamp.gds and build/gds/ncff_opamp_b7.gds, and the bias, rnet and out_hold from their schematics with estimated wire loads. They were not repeated on the leaf extractions. The headroom and CMRR runs are on the schematic of every block. The EMI measurability and bench-time sections are older runs on the schematic with estimated wire loads in the op-amp (commit 564ad3c), and were not repeated on the drawn op-amp.

## The drawn op-amp

layout/ncff_opamp.py draws both op-amp cells with klayout.db, ncff_opamp (A1) with a feedforward output ratio B = 4 and ncff_opamp_b7 (A2) with B = 7, the script's second argument. Each is drawn in four bands under Cn1: the input pairs with the tails, bias diode and wake-up timer, then the PMOS mirrors, replica, power-down clamps, overload clamp and header, then the NMOS sinks and the timer's MOS capacitors, then the driver (32 fingers of 20/2) and the feedforward output device. The main pair and the feedforward pair are each a two-row common-centroid array (A A B B over B B A A). Each row has a dummy at each end on a diffusion of its own, 0.3 um from the pair's under one n+ implant, with gate, source and drain on VSS, so the dummies carry no current, load no tail and are dropped by netgen as shorted devices. The PMOS mirrors are interdigitated on shared VDD stripes with VDD-tied dummies. Every module sits in its own tap ring. Cn1 is three 28.6 um MIM plates on one metal3 sheet, which is their bottom plate and is tied to VDD; the top plates meet on metal4 and go to n1. Ports are labelled on metal3 in the top cell. Each cell is 90.8 x 163.47 um (14843 um2).

In the extracted netlists (run folder of `signoff sim signoff/leeshift.toml cm_range`, commit 50c937d) no device has gate, source and drain on a tail: the twelve devices with all three on one net are the eight pair dummies on VSS and four mirror dummies on VDD, in each cell. Magic extracts 1676 fF of wiring capacitance in ncff_opamp and 1706 fF in ncff_opamp_b7 (no wire resistance).

Extracted wiring capacitance of the op-amp's nodes, ncff_opamp (ncff_opamp_b7 in brackets where it differs), summed from the extracted netlists above. The whole load of the two tails at 13.56 MHz at tt is the small-signal admittance of the node with its devices, as C = Im(Y) / omega, from AC runs on the extracted op-amp while the dummies were repaired (not repeated after the overload clamp was resized, which touches no tail):

| Node | Wiring (fF) | Note |
|---|---|---|
| tail1 | 49.4 | 75.2 with the first cut's four dummy gates on it; whole load 726 fF at 13.56 MHz, 980 on the first cut |
| tail3 | 39.8 | 53.8 on the first cut; whole load 652 fF at 13.56 MHz, 760 on the first cut |
| n1 | 428.7 | |
| m1 | 100.7 | |
| fa | 89.1 (95.0) | |
| fb | 70.2 | |
| fc | 45.2 (48.8) | |
| OUT | 137.9 (153.6) | |
| INP, INN | 35.7, 35.5 | |
| vddh | 158.1 (163.6) | |

`signoff run signoff/ncff_opamp.toml` in CI on a clean clone (commit b60b497): SIGNOFF PASS. The kit's KLayout and Magic decks find no violation in either cell (density and antenna rules are not run), netgen matches 41 devices and 8 ports in each, and Magic extracts 1676 and 1706 fF of wiring capacitance. The planted fault, a patch to layout/ncff_opamp.py that ties Cn1's bottom plate to VSS (tests/faults/cn1_bottom_plate_on_vss.patch), is caught by lvs.

The opamp_loop bench holds ncff_opamp in A1's connection, with the kit's resistor units, C1 and the lead capacitor as its load and IBIAS from the bias cell, and opamp_loop_a2 holds ncff_opamp_b7 in A2's connection. Phase margin, extracted (commit b60b497):

| Bench | tt | ss | ff |
|---|---|---|---|
| opamp_loop, ncff_opamp as A1 | 68.5 deg at 7.41 MHz | 71.2 deg at 5.82 MHz | 65.2 deg at 9.46 MHz |
| opamp_loop_a2, ncff_opamp_b7 as A2 | 81.4 deg at 1.86 MHz | 81.7 deg at 1.54 MHz | 82.1 deg at 2.21 MHz |

In the macro (same CI run), A1 has 69.1, 71.4 and 66.1 degrees at tt, ss and ff, 66.6 at ff and -40 C, and A2 78.8 to 79.7 degrees; the least over the five crossings below is 66.4 degrees for A1 and 75.5 for A2. The schematic-against-extracted comparison of the first cut (3 to 4 degrees lost to the layout) was not repeated on these cells.

The planted layout fault of the macro, dummy_gates_on_tail (tests/faults/dummy_gates_on_tail.patch, applied to both cells), was also run by hand on a clean copy with the emi_bridge bench at tt (`signoff sim signoff/leeshift.toml emi_bridge --corner tt`, commit 50c937d): A1's own shift 9.94 mV and A2's 8.23 mV, both outside the +-5 mV of their rows, while the macro's -1.71 mV stays inside its +-10 mV. Over 20 mismatch samples at tt the macro spanned -2.23 to -1.33 mV. So only the rows on each op-amp's own shift see this slip. In sign-off (faults dummy_gates_on_tail_a1 and _a2, CI at commit b60b497) the patched copy gave A1 7.86 to 12.66 mV and A2 6.76 to 10.63 mV over tt, ss and ff, and both rows caught it at every corner.

## The drawn leaves and the whole macro

Each leaf is drawn by its own klayout.db script in layout/ and signed off alone on its extraction, and layout/leeshift.py places them and writes the macro's LEF. From the sign-off runs of CI on a clean clone (commit d5a32d2):

| Configuration | DRC | LVS | Wiring extracted | Rows |
|---|---|---|---|---|
| signoff/rnet.toml | no violation | 43 devices and 6 ports match | 695 fF | rnet_gain, every one of 50 mismatch samples at tt: 9.991 to 10.011 against 9.85 to 10.15 |
| signoff/bias.toml | no violation | 32 devices and 7 ports match | 784 fF | bias_start 3.46, 3.89 and 3.10 us at tt, ss and ff against 20 us; the project's own row holds it to the wake budget's 5 us |
| signoff/out_hold.toml | no violation | 2 devices and 6 ports match | 18.6 fF | out_hold_leakage 2.6 pA at ff, printed only while OUT is held within 1 mV of REF; held level, on-resistance and OUT-to-REF leakage as own rows (Design review, R28) |
| signoff/leeshift_macro.toml | no violation | 159 devices and 7 ports match | 5148 fF | emi_dc_shift 0.0052, 0.0052 and 0.0105 mV; function, emi_bridge, each op-amp's bridge shift and a1_peaking as own rows |

bias_start loads each of IB1 and IB2 with the op-amp's own bias diode (XMB0) behind an ammeter, releases PD at 5 us and reads the time until both currents stay within 2 % of their final values (measure/bias_start.py). A final current under half of its typical value prints the reason and no figure, so a bias that never starts fails the row. rnet_gain forces DC currents into the array's own nodes near 0.9 V and computes the macro's gain with ideal op-amps from the four resistances. The out_hold benches each load OUT with the 10 MOhm of the specification.

On the whole macro's extraction A1's output and V1 are one net, so the loop bench cannot break A1's loop there. a1_peaking reads A1 with its real top-level wiring as the peaking of V1 over the INN pin above its 1 kHz value (benches/a1_closed.sp). The limit of 2.5 dB lies between the 1.1 to 1.4 dB that A1 shows with 66 to 71 degrees of margin and the 4.5 dB at ff with 40 degrees once the lead capacitor is removed, both on the leaf configuration.

The LVS of leeshift_macro takes the leaves' subcircuits from the top cell's own schematic files, cells/leeshift.spice with the five leaf cells. The lef check holds the committed macro/leeshift.lef to the macro's size, its seven pins and no uncovered metal, and the rebuilt check holds it equal to the LEF that layout/leeshift.py has just written. The planted fault feedback_pads_swapped (tests/faults/feedback_pads_swapped.patch) lands A1's feedback track on the array's V1 pad and A1's output on FB1 in layout/leeshift.py; LVS of the whole macro finds the two nets unmatched.

## Crossings

`make crossings` runs function, dcgain, loop, wake, startup, supply, emi, emi_bridge, emirr and overload through `signoff sim` on design/crossings.toml at five crossings of the specification's ranges that the sign-off corners do not reach. Only the named quantity moves away from its sign-off corner:

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high |
| ff_lowv | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_rclow | ss | 1.62 | -40 | low |
| ff_rchigh | ff | 1.98 | 85 | high |

Run on 2026-12-24 at commit b60b497, clean, 394 s of wall time with four runs at once. Every row is met at every crossing. An earlier run at commit 50c937d, before the startup bench held its step to 100 ns, gave the same figures for every other bench.

| Figure | Limit | ss_hot | ff_lowv | ff_cold | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|---|
| function, worst input error (mV) | at most 6.75 | 0.490 | 0.563 | 0.233 | 0.344 | 0.387 |
| gain_low / gain_high, chord gain | 9.85 to 10.15 | 9.943 / 9.952 | 9.939 / 9.948 | 9.962 / 9.967 | 9.961 / 9.963 | 9.938 / 9.951 |
| pm_a1 (deg) | at least 55 | 71.1 | 66.4 | 66.6 | 67.4 | 70.8 |
| pm_a2 (deg) | at least 55 | 79.3 | 82.8 | 78.4 | 82.8 | 75.5 |
| A1 / A2 loop crossover (MHz) | | 5.29 / 1.54 | 8.52 / 2.08 | 10.3 / 2.66 | 9.14 / 2.20 | 5.79 / 1.76 |
| emi_dc_shift (mV) | within +-10 | 0.0049 | 0.0114 | 0.0144 | 0.0035 | 0.0095 |
| emi_bridge, the macro (mV) | within +-10 | -0.501 | -0.690 | -1.096 | -0.887 | -0.518 |
| emi_bridge_a1 / _a2, each op-amp (mV) | within +-5 | 1.086 / 0.585 | 0.684 / -0.005 | 0.572 / -0.524 | 1.037 / 0.150 | 0.717 / 0.199 |
| emirr (dB) | at least 30 | 34.9 | 39.4 | 40.3 | 36.1 | 36.9 |
| overload recovery (us) | at most 20 | 13.4 | 15.2 | 6.7 | 9.1 | 9.8 |
| supply current, PD low (uA) | | 276.8 | 360.0 | 343.5 | 315.9 | 295.0 |
| powerdown_current (uA) | at most 1 | 0.0061 | 0.120 | 0.0018 | 0.0011 | 0.137 |
| wake, vstep = +50 / -50 mV (us) | at most 20 | 5.75 / 4.99 | 4.21 / 4.12 | 2.60 / 3.50 | 4.31 / 5.46 | 3.72 / 5.82 |
| startup_time, 1 us ramp (us) | at most 20 | 8.29 | 7.08 | 2.82 | 5.84 | 5.01 |
| startup_level, 1 us / 1 ms ramp (mV) | within +-50 | -4.90 / -4.90 | -5.63 / -5.63 | -2.33 / -2.33 | -3.44 / -3.44 | -3.87 / -3.87 |

The 1 ms ramp settles before the ramp ends at every crossing (startup_time 0). The powerdown row is judged only at the two ff crossings at 85 C, where the specification sets it; the others are printed. The overload row's worst is 15.2 us at ff and 1.62 V, 4.8 us inside its limit and 5.2 us over the 10 us aim (Design failures, section Overload recovery at ss). The whole table, with each op-amp's DC loop gain and each bench's other figures, is printed by the command into build/crossings.md.

## Limit cases

`make limit-cases` runs the design review's limit cases through `signoff sim` on design/limit_cases.toml, at the sign-off corners tt, ss and ff. Run on 2026-12-24 at commit 50c937d, with the rnet variants of design/limit/ written again by design/limit/variants.py from the 20 kOhm array in the working tree (committed after the run) and the CMRR copies changed, which no limit case reads; 2865 s of wall time with three runs at once, beside the model sweeps and the crossing runs. Every case below is met. The whole table is printed by the command into build/limit_cases.md.

dcgain at ss with 6 mV added in series with INP, the untrimmed offset's limit (R3):

| Added offset | gain_min | gain_max | OUT at vid = +50 mV (V) | OUT at vid = -50 mV (V) |
|---|---|---|---|---|
| +6 mV | 9.9571 | 9.9632 | 1.456 | 0.460 |
| -6 mV | 9.9586 | 9.9629 | 1.337 | 0.341 |

emi with vid held at -50, 0 and +50 mV (R17), input-referred shift in uV:

| vid | tt | ss | ff |
|---|---|---|---|
| -50 mV | 6.3 | 5.4 | 11.0 |
| 0 | 8.2 | 6.7 | 13.6 |
| +50 mV | 3.7 | -79.8 | 12.6 |

At ss with vid = +50 mV, OUT stands at 1.40 V, only 20 mV under the ripple's trough on the 1.62 V supply, and A2's own shift changes sign (-4.0 uV against +81.2 uV at vid = 0), so the input range's edge sets the worst figure. It is still 125 times under the limit.

emi with the bridge (four 5 kOhm arms) fed from the disturbed VDD pin (R12, R19, R25). Each op-amp then sees about half the ripple as common mode at its input. With the pair dummies off the tails, each op-amp's own shift stays under 1.3 mV, and the macro's figure no longer rests on their cancellation:

| Corner | A1 shift (mV) | A2 shift (mV) | Macro shift (mV) | Macro, step halved | Macro at 100 mV peak | Macro at reltol 1e-7 |
|---|---|---|---|---|---|---|
| tt | 0.877 | 0.171 | -0.706 | -0.707 (+0.2 %) | -0.199 (11.0 dB below) | -0.708 |
| ss | 1.299 | 0.692 | -0.607 | -0.608 (+0.1 %) | -0.179 (10.6 dB below) | -0.608 |
| ff | 0.563 | -0.200 | -0.763 | -0.764 (+0.1 %) | -0.209 (11.3 dB below) | -0.764 |

Measurability in this setting (R7): every figure moves by at most 1 % when the step is halved (A2's at tt, the smallest), From the sign-off tolerance to reltol = 1e-7 the macro's and A1's figures move by at most 0.3 % and A2's by at most 1.3 % (tt); at reltol = 1e-7 halving the step changes no printed digit. A1's shift falls 11.8 to 11.9 dB at half the peak, the square law. The macro's falls 10.6 to 11.3 dB, and A2's, the smallest term, 9.6 to 17.4 dB, because its higher-order terms are not small beside it. The figures are resolved at the sign-off tolerance.

Under 20 fixed-seed mismatch samples at tt, the macro's shift spans -0.890 to -0.422 mV (sigma 0.140 mV), with A1's own shift 0.644 to 0.976 mV and A2's -0.030 to 0.445 mV. The sign-off row emi_bridge_mismatch runs 20 samples at ss.

wake at ss over the input step, time from PD release until OUT stays within 1 % of its step (R18):

| vstep (mV) | -50 | -37.5 | -25 | -12.5 | +12.5 | +25 | +37.5 | +50 |
|---|---|---|---|---|---|---|---|---|
| t_wake (us) | 7.78 | 7.70 | 7.73 | 7.98 | 7.35 | 6.59 | 6.07 | 5.74 |

The worst is 7.98 us at -12.5 mV, 12 us inside the limit. A2's n1 reaches its level 3.4 to 4.6 us after release, later for negative steps, against 2.8 to 2.9 us for A1's.

loop with and without C1 and the lead capacitor across R2 (R1, R13, R27), on copies of rnet written by design/limit/variants.py, A1's margin in degrees:

| C1 | Lead capacitor | tt | ss | ff |
|---|---|---|---|---|
| 9.6 pF | 1.0 pF | 69.1 | 71.4 | 66.1 |
| 9.6 pF | none | 43.5 | 47.1 | 40.0 |
| none | 1.0 pF | 56.5 | 64.4 | 49.7 |
| none | none | 11.6 | 18.3 | 6.7 |

With the nine-unit R2 the lead capacitor matters more than C1: without it A1 has 40.0 degrees at ff, and without C1 49.7. Both are needed. A2 keeps 78.8 to 80.4 degrees in every case.

## Headroom at the ripple trough

`make headroom` runs design/headroom.sp: the whole macro at ss, -40 C, with VDD = 1.42 V DC and both inputs at 0.81 V, settled by a 40 us transient, and prints vds - vdsat of every MOSFET. Devices that work as switches, logic, capacitors or start-up aids sit in triode or off by design; their margin is printed with their role and not judged. The run is on the schematic of every block (2026-12-24, commit 50c937d, with the overload clamp and A2's cell with B = 7).

Result: 108 MOSFETs, 49 judged, none below 50 mV. The least margin is 158 mV, in the feedforward tail (XM13) of both op-amps, then 194 mV in the main tails (XM5). The judged rows with the least margin:

| Device | vds (V) | vdsat (V) | vgs (V) | id (uA) | vds - vdsat (mV) |
|---|---|---|---|---|---|
| xa2.xm13 | 0.235 | 0.077 | 0.691 | 14.879 | 158 |
| xa1.xm13 | 0.235 | 0.077 | 0.691 | 14.879 | 158 |
| xa2.xm5 | 0.265 | 0.071 | 0.691 | 1.344 | 194 |
| xa1.xm5 | 0.265 | 0.071 | 0.691 | 1.344 | 194 |
| xa1.xm2 | 0.379 | 0.048 | 0.546 | 0.672 | 331 |
| xa2.xm2 | 0.379 | 0.048 | 0.546 | 0.672 | 331 |
| xa2.xm1 | 0.417 | 0.047 | 0.545 | 0.672 | 370 |
| xa1.xm1 | 0.431 | 0.047 | 0.545 | 0.672 | 384 |
| xa1.xm12 | 0.450 | 0.040 | 0.575 | 7.475 | 410 |
| xa2.xm12 | 0.450 | 0.040 | 0.575 | 7.465 | 410 |
| xa2.xm11 | 0.451 | 0.040 | 0.575 | 7.414 | 411 |
| xa1.xm11 | 0.451 | 0.040 | 0.575 | 7.404 | 411 |

The whole table is printed by the command. The cascode attempt's headroom at 1.42 and 1.98 V is in the section CMRR attempts.

## CMRR attempts

The cmrr stretch row asks for 80 dB in every one of 50 mismatch samples at tt. The product, with the op-amps extracted and nine 20 kOhm units a resistor, gives 64.84 to 73.80 dB (`signoff sim signoff/leeshift.toml cmrr --corner tt`, 2026-12-24, commit 4d3cef6). Three attempts were run on the schematic, each split into its resistor, op-amp and systematic parts by copies of the blocks with `.param MC_MM_SWITCH=0` inside their subcircuits (design/cmrr/run.sh, 2026-12-24, commit 50c937d, the copies with the adopted 40/1 clamp; sigma of cm_ppm, the signed common-mode error):

| Attempt | Worst of 50 (dB) | Resistors alone, sigma (ppm) | Op-amps alone, sigma (ppm) | Systematic (ppm) |
|---|---|---|---|---|
| 1, every resistor nine 20 kOhm units (R2 and R3 three by three) | 65.2 | 61.7 | 47.8 | 365 |
| 2, 1 with an NMOS cascode on each main pair's drains, its gate a diode above the feedforward tail | 71.7 | 63.3 | 37.8 | 122 |
| 3, 2 with every unit twice the area | 72.8 | 44.6 | 37.8 | 122 |

Attempt 1 is the product. The systematic part is the REF source's 56 ppm (100 Ohm against R1 = 180 kOhm, times 0.1) and the op-amps' input errors per volt of common mode, which follow A1's first-stage gain: 308 ppm without the cascode and 67 ppm with it. 122 ppm alone caps the row at 78.3 dB, and the random part of attempt 3 (50 ppm sigma) adds about 2.1 sigma in the worst of 50. The best figure is 72.8 dB, so the row stays missed and listed in signoff/pending. Reaching 80 dB takes a systematic part near zero and a random sigma near 30 ppm, which we expect from a trim rather than from more area (about six times the unit area for the resistors alone, with the op-amps' 38 ppm left) or gain. The cascode was not adopted, because it does not reach the row without a trim.

The cascode's headroom was checked before it was run, with design/headroom.py on the variant cells (the copies then carried the earlier 144/0.5 clamp): at ss, -40 C and ff, 85 C, at 1.42 V with the inputs at 0.81 V and at 1.98 V with the inputs at 0.99 and 1.09 V, the pair keeps at least 110 mV, the cascode devices 182 mV and the cascode bias source 95 mV (at ff, 85 C, 1.42 V). The table and the command are in design/cmrr/README.md. Earlier runs of the same attempts, before the clamp was resized, gave 63.7, 68.8 and 69.6 dB with the 144/0.5 clamp and 65.4, 71.0 and 72.1 dB with no clamp.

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

With the bridge, EMIRR and overload benches, A2's own cell and the dummy fault added, CI on a fresh clone of commit b60b497 (`bash .ci/run` with an empty HOME, 8 cores) took 627 s: 380 pytest tests, the sign-off run of signoff/leeshift.toml (SIGNOFF PASS, spec 444 s, all four planted faults caught in 131 s) and of signoff/ncff_opamp.toml (SIGNOFF PASS), within the 30 minutes that CI aims at. The clean-clone run before it, at commit 19fecf0, took 732 s and differed only in the startup bench's figure at ss (Design failures, section Start-up time read long from integration ringing).

With every block drawn and the configurations bias, rnet, out_hold and leeshift_macro added, CI on a fresh clone of commit d5a32d2 (`bash .ci/run` with an empty HOME, 8 cores) took 820 s: 425 pytest tests, the sign-off run of signoff/leeshift.toml (SIGNOFF PASS, spec 464 s, all four planted faults caught in 166 s), of signoff/leeshift_macro.toml (SIGNOFF PASS, its pad-swap fault caught by lvs) and of signoff/ncff_opamp.toml, bias.toml, rnet.toml and out_hold.toml (SIGNOFF PASS each), within the 30 minutes that CI aims at.

With the chopped configuration added, CI on a fresh clone of commit 4d5facb (`bash .ci/run` with an empty HOME, 8 cores) took 1711 s: 581 pytest tests, signoff/leeshift_chop.toml SIGNOFF OPEN with only pending rows failing (its spec check 1011 s, the planted logic fault caught), and every other configuration SIGNOFF PASS (signoff/leeshift.toml spec 398 s). The chopped share is over the 15 minutes that its plan allows, and the whole CI is within 30 minutes.
