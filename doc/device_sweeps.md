# Device sweeps for the op-amp

These figures are schematic, device-level results from the SKY130 models in ngspice. They were made by design/opamp/sweep_devices.sh, which writes one sweep deck per corner from the corner headers (`make corners`) and tabulates it with design/opamp/sweep_table.py. Each device is W = 10 um with vbs = 0 and |vds| = 0.45 V, and its gate is swept from 0 to 1.3 V in 5 mV steps. The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C).

## Bias points at fixed gm/Id

Current density is the drain current per square (W/L). |VGS| and vdsat are the model's values at that point.

| Device | L (um) | Corner | gm/Id 18: nA/sq | \|VGS\| (V) | vdsat (V) | gm/Id 14: nA/sq | \|VGS\| (V) | vdsat (V) |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | tt | 869 | 0.565 | 0.087 | 2091 | 0.620 | 0.119 |
| nfet_01v8_lvt | 0.5 | ss | 1474 | 0.655 | 0.083 | 3026 | 0.700 | 0.109 |
| nfet_01v8_lvt | 0.5 | ff | 432 | 0.470 | 0.082 | 1460 | 0.545 | 0.122 |
| nfet_01v8_lvt | 8 | tt | 714 | 0.475 | 0.079 | 1744 | 0.530 | 0.112 |
| nfet_01v8_lvt | 8 | ss | 1384 | 0.570 | 0.082 | 2852 | 0.615 | 0.110 |
| nfet_01v8_lvt | 8 | ff | 483 | 0.400 | 0.081 | 1272 | 0.460 | 0.115 |
| pfet_01v8_lvt | 0.75 | tt | 22 | 0.365 | 0.051 | 211 | 0.505 | 0.098 |
| pfet_01v8_lvt | 0.75 | ss | 148 | 0.695 | 0.066 | 535 | 0.775 | 0.110 |
| pfet_01v8_lvt | 0.75 | ff | 9 | 0.110 | 0.055 | 108 | 0.265 | 0.093 |
| pfet_01v8_lvt | 2 | tt | 37 | 0.425 | 0.060 | 220 | 0.535 | 0.106 |
| pfet_01v8_lvt | 2 | ss | 164 | 0.725 | 0.075 | 507 | 0.795 | 0.117 |
| pfet_01v8_lvt | 2 | ff | 11 | 0.160 | 0.057 | 131 | 0.310 | 0.104 |
| pfet_01v8_lvt | 8 | tt | 33 | 0.425 | 0.053 | 198 | 0.535 | 0.096 |
| pfet_01v8_lvt | 8 | ss | 148 | 0.720 | 0.066 | 459 | 0.790 | 0.103 |
| pfet_01v8_lvt | 8 | ff | 9 | 0.155 | 0.049 | 104 | 0.305 | 0.092 |
| pfet_01v8 | 2 | tt | 7 | 0.870 | 0.044 | 377 | 1.110 | 0.107 |
| pfet_01v8 | 2 | ss | 295 | 1.210 | 0.084 | 662 | 1.260 | 0.116 |
| pfet_01v8 | 2 | ff | 5 | 0.720 | 0.051 | 187 | 0.955 | 0.093 |

The full tables (L = 0.5, 0.75, 1, 2 and 8 um, gm/Id = 22, 18, 14 and 10) are printed by the script. The PMOS models reach gm/Id of 18 only at very low density at tt and ff, so the PMOS rows at gm/Id 18 are of little use there, and the rows at 14 are the ones to size with.

## Off current in power-down

The same decks set vgs = 0 and |vds| = VDD - REF (1.08 V at ff) and print the off current per square.

| Device | Corner | L = 0.5 | L = 0.75 | L = 1 | L = 2 | L = 8 |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt | ff | 4.9 nA | 1.5 nA | 0.93 nA | 0.56 nA | 0.45 nA |
| pfet_01v8_lvt | tt | 14 pA | 4.7 pA | 3.2 pA | 1.6 pA | 1.5 pA |
| pfet_01v8 | ff | 0.8 fA | 0.3 fA | 0.2 fA | 0.08 fA | 0.06 fA |
| nfet_01v8_lvt | ff | 16 pA | 17 pA | 18 pA | 21 pA | 30 pA |

## What follows for the op-amp

- The standard pfet_01v8 needs 1.21 to 1.26 V of source-gate voltage at ss for gm/Id between 18 and 14. At the 1.42 V ripple trough this puts the mirror node near 0.2 V, below the source of the NMOS input pair (about 0.26 V with the inputs at 0.81 V), so the standard device cannot keep 50 mV of saturation margin. The mirrors, the driver and the feedforward PMOS therefore use pfet_01v8_lvt, which needs 0.72 to 0.80 V there.
- The lvt PMOS leaks about 1 nA a square at L = 1 um and 5 nA at L = 0.5 um at ff. The two output PMOS of the op-amp add up to about 410 squares, so their sources sit under a pfet_01v8 header that is off in power-down.
- The nfet_01v8_lvt pairs are biased near gm/Id 20 to 25, below 0.3 uA a square at tt. Current sources use the standard nfet_01v8, whose off current does not matter behind the header and the gate clamps.
