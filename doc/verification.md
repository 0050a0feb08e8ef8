# Verification notes

These are the runs made outside sign-off, each with the command that made it. Every figure is from the schematic with estimated wire loads, on the circuits of commit 564ad3c.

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

## Limit-case runs

dcgain at ss with an offset added at INP (`signoff sim signoff/leeshift.toml dcgain --corner ss --at vos_add=6m`, and `-6m`):

| Added offset | gain_min | gain_max | OUT at vid = +50 mV (V) | OUT at vid = -50 mV (V) |
|---|---|---|---|---|
| +6 mV | 9.9635 | 9.9669 | 1.4575 | 0.4611 |
| -6 mV | 9.9624 | 9.9664 | 1.3380 | 0.3416 |

OUT reaches 1.4575 V on the 1.62 V supply at -40 C with no loss of chord gain.

Not run yet: emi at ss with vid = +50 mV, emi with the bridge fed from the VDD pin (with and without C1), the vstep sweep of wake at ss, loop without C1, and each block's shortest bench at the crossings (ss at 85 C, ff at 1.62 V, passives opposite to the transistors).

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

The whole sign-off run (`signoff run signoff/leeshift.toml`, all corners, mismatch and the planted fault, on 8 cores) took about 40 s of wall time.
