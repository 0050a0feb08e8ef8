# CMRR attempts

The cmrr row asks for 80 dB in every one of 50 mismatch samples at tt. These runs split each attempt's common-mode error into the resistor, op-amp and systematic parts, so that the part that limits it is known before the next change.

## Running

    design/cmrr/run.sh NAME RNET OPAMP OPAMP_B7 [SAMPLES]

The script writes mismatch-off copies of every block (`.param MC_MM_SWITCH=0` inside the subcircuit) to build/cmrr/NAME and runs the cmrr bench four times through cmrr.toml, with logs in build/work/rnet/cmrr_NAME:

| Split | Mismatch on in |
|---|---|
| full | every block |
| resistors | rnet alone |
| opamps | both op-amps alone |
| systematic | no block (two samples, which must agree) |

The bench prints cmrr_db and the signed error cm_ppm = 1e6 Re(Acm/Adm), so the parts add. It also prints each op-amp's input error per volt of common mode (a1_error_ppm, a2_error_ppm). With OUT = 10 (INP - e2) - 10 (INN - e1), the macro's error is e1 - e2 plus the REF source's share, 0.1 x 100 Ohm / R1 (56 ppm with 20 kOhm units). Every run is on the schematic, because a mismatch-off copy of a drawn cell cannot be extracted.

cmrr.toml takes each block's netlist from a var, so the same file also runs function, loop, ac, dcgain, emi, emi_bridge, offset, wake, startup, supply and model on a variant (`-D rnet=design/cmrr/rnet_area2.spice`).

## Variants

| File | Change |
|---|---|
| ncff_opamp_cascode.spice, ncff_opamp_b7_cascode.spice | NMOS cascode on the main pair's drains, gate at a standard-threshold diode above the feedforward tail |
| rnet_area2.spice | every unit 4.03 um x 247.05 um, twice the area, still 20.0 kOhm at tt |

## Results

Worst of 50 samples at tt, schematic, signoff's fixed seeds. The sigma columns are of cm_ppm.

| Attempt | Worst (dB) | Resistors, sigma (ppm) | Op-amps, sigma (ppm) | Systematic (ppm) |
|---|---|---|---|---|
| a, nine 20 kOhm units a resistor | 63.7 | 61.7 | 46.1 | 467 (66.6 dB) |
| b, a with the cascode | 68.8 | 63.4 | 37.3 | 223 (73.0 dB) |
| c, b with twice the resistor area | 69.6 | 44.6 | 37.3 | 223 (73.0 dB) |

Twice the resistor area doubles the units' parasitic capacitance along R4, which takes A2's margin from 76 to 64 degrees at ss with the cascode. Four times the area gave A2 49 degrees at ff, -40 C, so c stops at twice.

The op-amps in these rows carry the overload clamp (XMC) of cells/ncff_opamp.spice. Its leakage at n1 costs A1 gain, and the same attempts on the op-amp without it give 65.4, 71.0 and 72.1 dB, with systematic parts of 360, 118 and 118 ppm.

Without the clamp, the 118 ppm left in b and c is the REF source (56 ppm) and the op-amps' input errors (e1 - e2 = 62 ppm). e1 - e2 follows A1's first-stage gain: it is 303 ppm on the plain op-amp, 410 with the clamp, 167 with the cascode and the clamp and 62 with the cascode alone, while A1's loop gain at 10 Hz on the schematic reads 63.7, 61.3, 69.3 and 77.6 dB. A fixed 118 ppm alone caps the row at 78.5 dB, and the random part (62 ppm sigma in c) adds about 2.3 sigma in the worst of 50 samples. 80 dB needs the worst sample under 100 ppm, which takes a systematic part near zero and a random sigma near 30 ppm. Resistor area alone would need about six times today's unit area, and the op-amps' own random part (32 to 37 ppm) stays. We therefore expect a trim, rather than more area or gain, to be the step that reaches 80 dB.

## Cascode headroom

vds - vdsat in mV from design/headroom.py, A1 (A2 within 20 mV), with the cascode variants.

| Case | Pair XM1, XM2 | Cascode XM1C, XM2C | Diode XMCD | Source XMCB2 |
|---|---|---|---|---|
| ss, -40 C, 1.42 V, inputs 0.81 V | 111, 110 | 235, 182 | 665 | 314 |
| ss, -40 C, 1.98 V, inputs 0.99 V | 134, 134 | 617, 559 | 700 | 667 |
| ss, -40 C, 1.98 V, inputs 1.09 V | 137, 137 | 523, 468 | 716 | 565 |
| ff, 85 C, 1.42 V, inputs 0.81 V | 173, 171 | 407, 281 | 560 | 95 |
| ff, 85 C, 1.98 V, inputs 0.99 V | 197, 196 | 785, 655 | 591 | 447 |
| ff, 85 C, 1.98 V, inputs 1.09 V | 200, 199 | 689, 563 | 607 | 344 |

    python3 design/headroom.py --header build/corner/ss.spice --vdd 1.98 --vin 1.09 \
        --cell cells/ncff_opamp.spice=design/cmrr/ncff_opamp_cascode.spice \
        --cell cells/ncff_opamp_b7.spice=design/cmrr/ncff_opamp_b7_cascode.spice
