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

Worst of 50 samples at tt, schematic, signoff's fixed seeds, with the 40/1 overload clamp (XMC) of cells/ncff_opamp.spice in every op-amp copy (`design/cmrr/run.sh` on 2026-12-24, commit 50c937d with the cascode copies' clamp set to 40/1). The sigma columns are of cm_ppm.

| Attempt | Worst (dB) | Resistors, sigma (ppm) | Op-amps, sigma (ppm) | Systematic (ppm) |
|---|---|---|---|---|
| a, nine 20 kOhm units a resistor | 65.2 | 61.7 | 47.8 | 365 (68.8 dB) |
| b, a with the cascode | 71.7 | 63.3 | 37.8 | 122 (78.3 dB) |
| c, b with twice the resistor area | 72.8 | 44.6 | 37.8 | 122 (78.3 dB) |

    design/cmrr/run.sh a cells/rnet.spice cells/ncff_opamp.spice cells/ncff_opamp_b7.spice
    design/cmrr/run.sh b cells/rnet.spice design/cmrr/ncff_opamp_cascode.spice design/cmrr/ncff_opamp_b7_cascode.spice
    design/cmrr/run.sh c design/cmrr/rnet_area2.spice design/cmrr/ncff_opamp_cascode.spice design/cmrr/ncff_opamp_b7_cascode.spice

Attempt a is the product's circuit. The sign-off row, with the op-amps extracted, gives 64.8 dB on the same seeds.

Twice the resistor area doubles the units' parasitic capacitance along R4, which took A2's margin from 76 to 64 degrees at ss with the cascode (loop bench, schematic, with the earlier 144/0.5 clamp). Four times the area gave A2 49 degrees at ff, -40 C, so c stops at twice.

The systematic part is the REF source (0.1 x 100 Ohm / R1 = 56 ppm) and the op-amps' input errors, e1 - e2: 199 + 109 = 308 ppm on the product's op-amp and 52 + 15 = 67 ppm with the cascode. e1 - e2 follows A1's first-stage gain. Earlier runs of the same attempts with the first clamp (144/0.5, which leaked into n1) gave 63.7, 68.8 and 69.6 dB, and without any clamp 65.4, 71.0 and 72.1 dB with systematic parts of 360, 118 and 118 ppm, so the adopted 40/1 clamp costs the cascode's attempts about 4 ppm.

A fixed 122 ppm alone caps the row at 78.3 dB, and the random part (50 ppm sigma in c, resistors and op-amps together) adds about 2.1 sigma in the worst of 50 samples. 80 dB needs the worst sample under 100 ppm, which takes a systematic part near zero and a random sigma near 30 ppm. Resistor area alone would need about six times today's unit area, and the op-amps' own random part (38 to 48 ppm) stays. We therefore expect a trim, rather than more area or gain, to be the step that reaches 80 dB. The cascode was not adopted: with it the row still stops under 78.3 dB and a trim is needed anyway. Its headroom (table below) would have allowed it.

## Cascode headroom

vds - vdsat in mV from design/headroom.py, A1 (A2 within 20 mV), with the cascode variants. This table was run while the copies carried the earlier 144/0.5 clamp and was not repeated with 40/1.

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
