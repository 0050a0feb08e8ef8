# ncff_opamp design notes

The op-amp is a two-stage main path in parallel with a current-mirror feedforward OTA, both driving OUT. The main path is an nfet_01v8_lvt pair in weak inversion (2 uA tail) into an lvt PMOS mirror, whose output n1 drives a wide lvt PMOS common-source stage against an NMOS current source. The feedforward OTA has its own nfet_01v8_lvt pair (19.3 uA tail) and lvt PMOS mirrors with B = 4 into OUT. Cn1 (three MIM plates, 4.9 pF) returns n1 to VDD. Every current is mirrored from the IBIAS diode (2.5 uA sunk). PMOS in the signal path are lvt because the standard device fails the 1.42 V trough at ss (see Device sweeps for the op-amp, section What follows for the op-amp).

## Sizes

| Group | Devices | W/L (um) | Current at tt |
|---|---|---|---|
| Bias diode | XMB0 nfet_01v8 | 4/2 | 2.5 uA |
| Main pair | XM1, XM2 nfet_01v8_lvt | 20/8 (160 um2) | 0.93 uA each |
| Main mirror | XM3, XM4 pfet_01v8_lvt | 14/8 (112 um2) | 0.93 uA |
| Main tail | XM5 nfet_01v8 | 3.2/2 | 1.86 uA |
| Driver | XM6 pfet_01v8_lvt | 640/2 | 56 uA |
| Driver load | XM7 nfet_01v8 | 112/4 | 49 uA |
| Feedforward pair | XM11, XM12 nfet_01v8_lvt | 40/0.5 | 9.6 uA each |
| Feedforward tail | XM13 nfet_01v8 | 28/2 | 19 uA |
| Feedforward mirrors | XM14 to XM16 pfet_01v8_lvt, XM17 nfet_01v8 | 17/0.75, 10/1 | 9.6 to 11.5 uA |
| Feedforward outputs | XM18 pfet_01v8_lvt, XM19 nfet_01v8 | 68/0.75, 40/1 (A2: 119/0.75, 70/1) | 40 uA, 47 uA (A1) |
| Output header | XMH pfet_01v8, gate PD | 240/0.5 | carries XM6 and XM18 |
| Overload clamp | XMC pfet_01v8, diode from VDD to n1 | 40/1 | under 1 nA at vid = 0 |
| Cn1 | three cap_mim_m3_1 | 28.6 x 28.6 each | |

The NMOS current sources use nfet_01v8 for low leakage. The feedforward NMOS mirror runs about 20 % high because XM16 sees a larger vds than its diode, so the driver carries the difference. With the operating-point gm values and Cn1 taken as the 4.9 pF of MIM plus the driver's 3.5 pF of gate capacitance, the feedforward zero gm1 gm2 / (Gm3 Cn1) lies at 340 kHz at tt, 446 kHz at ss and 293 kHz at ff, about a third of A2's crossover.

## A2's cell

A2 is ncff_opamp_b7, the same circuit with B = 7, so XM18 and XM19 have seven units in place of four. layout/ncff_opamp.py draws both cells, with B as its second argument, and `make layout` builds both GDS files. A1 and A2 must stay alike apart from B, because the macro's shift with the bridge on the disturbed supply is the difference of their own shifts.

## Overload clamp

With INP held at VDD (an open bridge arm), A2's first stage pulls n1 down to about 0.44 V at tt. After release the pair sees only a tenth of OUT's excess at FB2, so it works at a small fraction of its tail current, and n1 climbs back at about 0.05 V/us. OUT then stays high for 14 to 24 us.

XMC is a standard-threshold PMOS diode from VDD to n1 in both cells. Its threshold is 0.3 to 0.4 V above the lvt driver's, so it carries the tail current only a few tenths of a volt beyond n1's operating level and leaves the first stage that much less to recover. The clamp is referenced to VDD, as n1 is, so it follows the supply ripple. Its size is a trade between recovery and leakage: the diode leaks into n1 when OUT is high on a low supply, where n1 sits lowest, and that leakage costs A2 first-stage gain. 144/0.5 (the first cut) took the chord gain at ss and 85 C to 9.73, 40/1 leaves 9.95 (dcgain, schematic).

| Clamp (W/L um) | gain_min, ss 85 C | Recovery ss / ss 85 C / ff 1.62 V / tt 1.62 V |
|---|---|---|
| none | not run | 23.7 us at ss (extracted op-amps, first cut) |
| 20/1 | 9.958 | 13.8 / 15.3 / 16.4 / 15.5 us |
| 40/1 (adopted) | 9.951 | 12.7 / 13.7 / 15.3 / 14.2 us |
| 40/2 | 9.959 | 14.8 / 16.3 / 17.3 / 16.4 us |
| 72/0.5 | 9.836 | 9.3 / 8.4 / 11.2 / 10.3 us |
| 144/0.5 | 9.729 | 8.1 / 6.9 / 10.1 / 9.2 us |

These are schematic runs of the dcgain and overload benches on copies of both cells, INP at VDD for 20 us and then back to vid = +50 mV, timed until OUT stays within 5 mV (1 % of the 0.5 V output step) of its final value. Each size was set in both cells. An lvt diode, tried on copies, gave 12 to 19 us. The sizes that come near 10 us at ss, 72/0.5 and larger, miss gain_low (at least 9.85) at ss and 85 C, so the overload row's 20 us is met with 40/1 and the 10 us aim is missed (Design failures, section Overload recovery at ss). The figures for the adopted clamp with the op-amps extracted are in the datasheet.

## Pair dummies

Each row of both input pairs has a dummy at each end on a diffusion of its own, with gate, source and drain on VSS. The first cut tied them to the tail, and their gates added about 0.25 pF to tail1 at 13.56 MHz (small-signal admittance, tt). That capacitance turns the inputs' common-mode ripple into a DC shift. LVS drops both kinds as shorted devices, so only a simulation can tell them apart, and the planted fault dummy_gates_on_tail keeps that difference visible to the bridge rows.

| Node | Wiring capacitance, dummies on tail1 / tail3 | Dummies on VSS |
|---|---|---|
| tail1 | 75.2 fF and four dummy gates (160 um2) | 49.4 fF |
| tail3 | 53.8 fF and four dummy gates (20 um2) | 39.8 fF |
| tail1, total at 13.56 MHz, tt | 980 fF | 726 fF |
| tail3, total at 13.56 MHz, tt | 760 fF | 652 fF |

The wiring figures sum every capacitor on the node in the netlist that Magic extracts from ncff_opamp. The totals are the imaginary part of the node admittance over 2 pi f, in A1's loop with the extracted op-amp, and include the pair's own gate-source capacitance.

## Power-down and wake-up

PD opens the header and pulls the NMOS gate line (IBIAS) to VSS. PDB pulls n1, the main mirror gate and both feedforward mirror gates to VDD. The lvt output PMOS (410 squares) then sit behind the off header.

On wake-up, a diode replica of the driver (28/2 at 2.5 uA) is switched onto n1 for about 2 us. The window is timed by the bias current itself: a node precharged to VDD in power-down is discharged by a 2.5 uA mirror into three nfet_01v8 gate capacitors, and the aid stays on until that node crosses the first inverter. An RC window started by PD was tried first and was useless whenever the bias arrived after the window closed (ss, bias 3 us late: 11.3 us with or without the aid).

## Testbenches

All decks run in the macro's connection (macro_harness.inc): both op-amps, the unit res_high_po array, C1 as a plain capacitor, 10 MOhm parallel 10 pF at OUT, ideal IBIAS sources, an ideal 1 kOhm switch from OUT to REF in power-down in place of out_hold, and inputs through 2.5 kOhm. `run.sh DECK CORNER OUTDIR [param=value ...]` writes and runs the deck, and CELL=path in the environment swaps in another netlist of the cell. operating_point.spice is generated from the cell by make_operating_point.py.

| Deck | Measures |
|---|---|
| loop.spice | loop gain of A1 and A2 by double injection at each output, crossover, margin, open-loop gain from the loop gain at 10 Hz |
| operating_point.spice | operating point from a 30 us transient, supply current, vds - vdsat of every biased device |
| powerdown.spice | supply current per op-amp with PD high, no bias current, OUT held at REF |
| wake.spice | time from PD release to OUT within 1 % of the step, time for n1 to settle, length of the aid window |

## Results

Schematic simulations with IBIAS = 2.5 uA at every corner, made while the op-amp was first sized: the harness then held the first cut's 10 kOhm array, B = 4 in both op-amps and no overload clamp. They were not repeated on today's cells; the figures of the op-amps as they are now, extracted and in the macro, are in the datasheet and the Verification notes. Supply current is for both op-amps with their 2.5 uA bias inputs.

| Figure | tt | ss | ff | Deck and settings |
|---|---|---|---|---|
| A1 phase margin, C1 = 4 pF | 44.7 deg at 19.0 MHz | 43.7 deg at 19.1 MHz | 47.3 deg at 18.5 MHz | loop, vid = 0 |
| A1 phase margin, C1 = 9 pF | 60.2 deg at 11.2 MHz | 57.9 deg at 11.5 MHz | 63.4 deg at 10.7 MHz | loop, vid = 0 |
| A1 phase margin, C1 = 10 pF | 62.1 deg at 10.4 MHz | 59.8 deg at 10.7 MHz | 65.3 deg at 9.8 MHz | loop, vid = 0 |
| A2 phase margin | 94.3 deg at 1.28 MHz | 90.1 deg at 1.33 MHz | 97.1 deg at 1.21 MHz | loop, C1 = 9 pF, vid = 0 |
| A2 open-loop gain, OUT = 0.4 / 0.9 / 1.46 V | 69.6 / 72.2 / 72.1 dB | 71.0 / 73.1 / 64.3 dB | 62.9 / 67.3 / 69.5 dB | loop, vid = -50, 0, +56 mV |
| A1 open-loop gain (9 kOhm load) | 60.1 dB | 61.7 dB | 55.1 dB | loop, vid = 0 |
| Gm3 | 0.90 mS | 1.06 mS | 0.78 mS | loop |
| Supply current, two op-amps | 263.5 uA | 263.9 uA | 263.6 uA | operating_point |
| Worst vds - vdsat | 269 mV | 144 mV | 150 mV | operating_point |
| Power-down current per op-amp | 0.18 nA | 0.02 nA | 43.7 nA | powerdown |
| Wake-up, vid = -50 mV, with / without aid | 4.4 / 7.5 us | 5.0 / 8.3 us | 5.2 / 6.1 us | wake |

At ss with VDD = 1.42 V and the inputs at 0.81 V, the smallest margin is 141 mV (feedforward tail), the main tail has 176 mV and the main pair 317 mV (operating_point, vdd_dc=1.42 vcm=0.81). At ss with vid = +56 mV, OUT reaches 1.458 V, where the driver carries 83 uA at vds 0.162 V and vdsat 0.097 V and the feedforward PMOS keeps 65 mV of margin (operating_point, vid=0.056). Wake-up at ss with vid = +50 mV takes 5.3 us with the aid and 9.1 us without. With the bias current arriving 3 us after PD at ss, it takes 8.0 us with the aid and 11.3 us without.

With IBIAS at 70 % and 130 % of nominal, A1's margin at C1 = 9 pF spans 53.4 to 68.9 deg and A2's open-loop gain at OUT = 0.9 V spans 65.8 to 74.0 dB over ss and ff.

## Open points

These were written with the results above, on the first cut.


- A1 needs C1 of about 10 pF for 60 deg at ss (9 pF gives 57.9 deg). With the 4 pF in the resistor array it has 44 to 47 deg. The macro took C1 = 9.6 pF and a 1.0 pF lead capacitor across R2, which gives back what the input pair's gate capacitance at FB1 costs (Design failures, section A1 margin at ff and -40 C).
- A2's open-loop gain falls below 66 dB at ff with OUT = 0.4 V (62.9 dB) and at ss with OUT = 1.46 V (64.3 dB). A1's gain into 9 kOhm is 55 to 62 dB.
- The driver load is 49 uA rather than 20 uA, for gain. Each op-amp draws about 132 uA with its bias.
- Offset, noise and supply rejection were not simulated.
